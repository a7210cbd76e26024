"""Small LVS databases for the block LVS verdict, made with klayout.db.

Two labelled Metal1 wires A and B against a schematic with pins A and B:
`write(path)` gives a database whose every pair matches; `write(path,
short=True)` draws B onto A's wire, so one net pair no longer matches while
the circuit and pins still pair up.
"""
import klayout.db as kdb


def write(path, short=False):
    ly = kdb.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("TOP")
    m1, txt = ly.layer(8, 0), ly.layer(8, 25)
    wires = (("A", 0), ("B", 100 if short else 1000))
    for name, y in wires:
        top.shapes(m1).insert(kdb.Box(0, y, 2000, y + 200))
        top.shapes(txt).insert(kdb.Text(name, 100, y + 100))
    lvs = kdb.LayoutVsSchematic(kdb.RecursiveShapeIterator(ly, top, []))
    lm1, lt = lvs.make_layer(m1, "m1"), lvs.make_text_layer(txt, "t")
    lvs.connect(lm1)
    lvs.connect(lm1, lt)
    lvs.extract_netlist()
    lay = lvs.netlist().circuit_by_name("TOP")
    for net in list(lay.each_net()):
        lay.connect_pin(lay.create_pin(net.name), net)
    sch = kdb.Netlist()
    c = kdb.Circuit()
    c.name = "TOP"
    sch.add(c)
    for p in ("A", "B"):
        c.connect_pin(c.create_pin(p), c.create_net(p))
    lvs.reference = sch
    lvs.compare(kdb.NetlistComparer())
    lvs.write(str(path), True)   # the short form, as the kit's deck writes it
    return path
