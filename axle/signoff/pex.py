"""Parasitic extraction of one cell with klayout-pex (kpex), checked before use.

    python -m axle.signoff.pex --gds G --cell C --out build/pex/C.spice
        [--schematic S] [--kpex PATH] [--workdir DIR]

C is any cell: a cell of the list (axle.cells), whose hand schematic is the
default S, or a cell read in place from another GDS (a kit cell) with S given.

What is extracted: kpex's 2.5D analytical engine in capacitance-only mode
(``kpex extract --pdk ihp_sg13g2 --2.5D --mode CC``) on the connectivity
from the SG13G2 KLayout LVS runset that kpex carries (device combining off;
the LVS cache is off so that a changed GDS is always re-read).  The netlist
holds
  * every MOS device as an X instance of the kit's sg13_lv_nmos / sg13_lv_pmos
    subcircuit, one instance per gate finger, with the drawn W, L and the
    extracted AS/AD/PS/PD (junction capacitance comes from the kit's device
    models through these), and
  * lumped parasitic capacitors between conductors (Metal, poly, diffusion
    wiring): coupling between nets, and each net to what lies below it, which
    is the well's net over a well and the substrate node elsewhere (kpex
    wrote the substrate node as VSS on the kit cells tried).
What is not extracted: no wire, via or contact resistance (the 2.5D RC mode
left a sequential cell unusable, so CC mode is used), no inductance, and no
well-to-substrate junction capacitance (kpex's 2.5D source, as read, uses
wells only as the plate under conductors).  Magic extraction is not run (kpex
refuses the installed Magic).

The netlist is rejected (exit code 1, no output file written) when kpex is
missing or fails, when the cell's subcircuit is absent, when it holds no
capacitor, when its MOS gate fingers per model (ng x m summed) differ from
the hand schematic's, or when its gate width per model (w x m summed) differs
from the schematic's by more than WIDTH_TOL_UM.  The schematic's w is a
device's total width over its ng fingers (the kit's convention: sg13g2_inv_4
is one ng=4 device of w=4.48u), and kpex writes one device per finger with
that finger's width, so a schematic device of ng=4 and four extracted
one-finger devices count alike.  Device, finger and width figures are
written beside the netlist in C.pex.json.  Ports keep kpex's order, which
differs from the schematic's: users connect by port name.
"""

import argparse
import json
import shutil
import subprocess
import sys
import time
from pathlib import Path

import klayout.db as kdb

from axle import cells, kit

REPO = Path(__file__).resolve().parents[2]
DEFAULT_KPEX = REPO / "build" / "venv" / "kpex" / "bin" / "kpex"
MOS_MODELS = ("SG13_LV_NMOS", "SG13_LV_PMOS")
KPEX_TIMEOUT_S = 900       # hang guard only; a time-out is a failure
# below the 5 nm drawing grid: any drawn width difference fails, float sums pass
WIDTH_TOL_UM = 0.001


class PexError(RuntimeError):
    """The extraction or its netlist cannot be used: the gate fails."""


class _KitMosDelegate(kdb.NetlistSpiceReaderDelegate):
    """Reads M devices and X instances of the kit's MOS subcircuits as MOS4
    devices that keep their finger count (NG) and multiplier (M)."""

    def wants_subcircuit(self, name):
        return name.upper() in MOS_MODELS

    def element(self, circuit, el, name, model, value, nets, params):
        if el in ("M", "X") and model.upper() in MOS_MODELS:
            if len(nets) != 4:
                self.error("%s: a kit MOS needs 4 nodes, got %d" % (name, len(nets)))
            netlist = circuit.netlist()
            cls = netlist.device_class_by_name(model.upper())
            if cls is None:
                cls = kdb.DeviceClassMOS4Transistor()
                cls.name = model.upper()
                for extra in ("NG", "M"):
                    cls.add_parameter(kdb.DeviceParameterDefinition(extra, extra, 1.0))
                netlist.add(cls)
            dev = circuit.create_device(cls, name)
            drain, gate, source, bulk = nets
            for term, net in (("D", drain), ("G", gate), ("S", source), ("B", bulk)):
                dev.connect_terminal(term, net)
            # SPICE metres -> the MOS4 class's micrometres
            dev.set_parameter("W", params.get("W", 0.0) * 1e6)
            dev.set_parameter("L", params.get("L", 0.0) * 1e6)
            dev.set_parameter("NG", params.get("NG", 1.0))
            dev.set_parameter("M", params.get("M", 1.0))
            return True
        return super().element(circuit, el, name, model, value, nets, params)


def read_netlist(path, case_sensitive=False):
    """klayout.db Netlist of a SPICE/CDL file; M devices and X calls of kit MOS
    become MOS4 devices with W, L (um), NG and M.  case_sensitive keeps net and
    circuit names as written (the reader upper-cases them by default)."""
    path = Path(path)
    if not path.is_file():
        raise PexError("netlist %s is missing" % path)
    netlist = kdb.Netlist()
    netlist.case_sensitive = case_sensitive
    try:
        netlist.read(str(path), kdb.NetlistSpiceReader(_KitMosDelegate()))
    except RuntimeError as exc:
        raise PexError("netlist %s does not parse: %s" % (path, exc)) from exc
    return netlist


def find_circuit(netlist, cell):
    circuit = netlist.circuit_by_name(cell.upper())
    if circuit is None:
        raise PexError("no subcircuit %s in the netlist" % cell)
    return circuit


def mos_counts(circuit):
    """{model name: number of MOS devices} of one circuit (no hierarchy)."""
    counts = {}
    for dev in circuit.each_device():
        name = dev.device_class().name.upper()
        if name in MOS_MODELS:
            counts[name] = counts.get(name, 0) + 1
    return counts


def mos_fingers(circuit):
    """{model name: gate fingers (NG x M summed)}: a schematic device with
    ng=4 and four one-finger extracted devices count alike."""
    fingers = {}
    for dev in circuit.each_device():
        name = dev.device_class().name.upper()
        if name in MOS_MODELS:
            n = dev.parameter("NG") * dev.parameter("M")
            if n < 1 or n != int(n):
                raise PexError("device %s has %g fingers" % (dev.expanded_name(), n))
            fingers[name] = fingers.get(name, 0) + int(n)
    return fingers


def mos_widths(circuit):
    """{model name: gate width in um (W x M summed)}; W is a device's total
    width over its fingers, so fingering does not change the sum."""
    widths = {}
    for dev in circuit.each_device():
        name = dev.device_class().name.upper()
        if name in MOS_MODELS:
            widths[name] = widths.get(name, 0.0) + dev.parameter("W") * dev.parameter("M")
    return widths


def capacitors(circuit):
    """[(net a, net b, farad)] of the circuit's capacitor devices."""
    caps = []
    for dev in circuit.each_device():
        if isinstance(dev.device_class(), kdb.DeviceClassCapacitor):
            nets = [dev.net_for_terminal(t.id()) for t in dev.device_class().terminal_definitions()]
            names = [n.name if n is not None else "?" for n in nets]
            caps.append((names[0], names[1], dev.parameter("C")))
    return caps


def check_extracted(netlist_path, cell, schematic_path):
    """Facts of an extracted netlist, or PexError when it cannot be used."""
    # keep the Netlist objects alive while their circuits are used
    extracted_netlist = read_netlist(netlist_path)
    schematic_netlist = read_netlist(schematic_path)
    circuit = find_circuit(extracted_netlist, cell)
    golden = find_circuit(schematic_netlist, cell)
    extracted, expected = mos_fingers(circuit), mos_fingers(golden)
    if sum(expected.values()) == 0:
        raise PexError("schematic %s holds no kit MOS device" % schematic_path)
    if extracted != expected:
        raise PexError("MOS fingers per model: extracted %s, schematic %s"
                       % (extracted, expected))
    w_extracted, w_expected = mos_widths(circuit), mos_widths(golden)
    off = {m: (round(w_extracted.get(m, 0.0), 4), round(w_expected.get(m, 0.0), 4))
           for m in set(w_extracted) | set(w_expected)
           if abs(w_extracted.get(m, 0.0) - w_expected.get(m, 0.0)) > WIDTH_TOL_UM}
    if off:
        raise PexError("MOS gate width per model (um, extracted vs schematic): %s" % off)
    caps = capacitors(circuit)
    if not caps:
        raise PexError("extracted netlist holds no parasitic capacitor")
    if any(not (c > 0.0) for _, _, c in caps):
        raise PexError("extracted netlist holds a capacitor that is not positive")
    return {
        "cell": cell,
        "ports": [p.name() for p in circuit.each_pin()],
        "mos_fingers_extracted": extracted,
        "mos_fingers_schematic": expected,
        "mos_width_um_extracted": {m: round(w, 4) for m, w in w_extracted.items()},
        "mos_width_um_schematic": {m: round(w, 4) for m, w in w_expected.items()},
        "devices_extracted": sum(mos_counts(circuit).values()),
        "devices_schematic": sum(mos_counts(golden).values()),
        "capacitors": len(caps),
        "capacitance_total_fF": round(sum(c for _, _, c in caps) * 1e15, 4),
    }


def run_kpex(gds, cell, workdir, kpex=DEFAULT_KPEX):
    """Runs kpex; returns (path of its SPICE netlist, seconds)."""
    gds, workdir = Path(gds), Path(workdir)
    if not gds.is_file():
        raise PexError("GDS %s is missing" % gds)
    exe = shutil.which(str(kpex))
    if exe is None:
        raise PexError("kpex executable %s not found" % kpex)
    workdir.mkdir(parents=True, exist_ok=True)
    raw = workdir / ("%s_kpex.spice" % cell)
    if raw.exists():
        raw.unlink()
    env = kit.tool_env()
    cmd = [exe, "extract", "--pdk", "ihp_sg13g2", "--2.5D", "--mode", "CC",
           "--gds", str(gds.resolve()), "--cell", cell,
           "--out-dir", str(workdir / "kpex"), "--out-netlist", str(raw),
           "--threads", "1", "--cache-lvs", "False"]
    start = time.monotonic()
    try:
        proc = subprocess.run(cmd, cwd=workdir, env=env, capture_output=True,
                              text=True, timeout=KPEX_TIMEOUT_S)
    except subprocess.TimeoutExpired as exc:
        raise PexError("kpex timed out after %d s" % KPEX_TIMEOUT_S) from exc
    seconds = time.monotonic() - start
    (workdir / "kpex.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise PexError("kpex exited %d (log %s)" % (proc.returncode, workdir / "kpex.log"))
    if not raw.is_file() or raw.stat().st_size == 0:
        raise PexError("kpex wrote no netlist (log %s)" % (workdir / "kpex.log"))
    return raw, seconds


def schematic_of(cell):
    """The hand schematic of a cell of the list, from its description."""
    try:
        return cells.load(cell).cdl
    except cells.CellError as exc:
        raise PexError("no schematic for %s (not a cell of the list: %s); pass one"
                       % (cell, exc)) from exc


def extract(gds, cell, out, schematic=None, kpex=DEFAULT_KPEX, workdir=None):
    """Extracts, checks and writes `out` and `out`.pex.json; returns the facts.
    schematic: default the hand schematic of the cell's description."""
    out = Path(out)
    for stale in (out, out.with_suffix(".pex.json")):
        if stale.exists():
            stale.unlink()
    schematic = Path(schematic) if schematic else schematic_of(cell)
    workdir = Path(workdir) if workdir else out.parent / ("%s_kpex" % cell)
    raw, seconds = run_kpex(gds, cell, workdir, kpex)
    facts = check_extracted(raw, cell, schematic)
    facts.update(gds=str(Path(gds).resolve()), schematic=str(schematic),
                 engine="klayout-pex 2.5D, mode CC", kpex_seconds=round(seconds, 2))
    out.parent.mkdir(parents=True, exist_ok=True)
    header = ("* %s: extracted by axle.signoff.pex (klayout-pex 2.5D, --mode CC):\n"
              "* MOS as kit X instances, coupling and ground capacitors, no resistors.\n"
              "* MOS devices %d (schematic %d), capacitors %d, total %.3f fF.\n"
              % (cell, facts["devices_extracted"], facts["devices_schematic"],
                 facts["capacitors"], facts["capacitance_total_fF"]))
    out.write_text(header + raw.read_text())
    out.with_suffix(".pex.json").write_text(json.dumps(facts, indent=1, sort_keys=True) + "\n")
    return facts


def kit_views():
    """(GDS, CDL) of the kit's standard cells, which extract_kit reads in place."""
    lib = kit.stdcell()
    return lib / "gds" / "sg13g2_stdcell.gds", lib / "cdl" / "sg13g2_stdcell.cdl"


def extract_kit(cell, out, kpex=DEFAULT_KPEX, workdir=None):
    """extract() of a kit standard cell from the kit's GDS, checked against the
    kit's CDL; a cell the CDL does not hold fails before kpex runs."""
    gds, cdl = kit_views()
    find_circuit(read_netlist(cdl), cell)
    return extract(gds, cell, out, cdl, kpex, workdir)


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python -m axle.signoff.pex", description=__doc__.split("\n")[0])
    ap.add_argument("--gds", required=True)
    ap.add_argument("--cell", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--schematic", help="default the hand schematic of the cell's description")
    ap.add_argument("--kpex", default=str(DEFAULT_KPEX))
    ap.add_argument("--workdir", help="kpex run folder, default beside --out")
    args = ap.parse_args(argv)
    try:
        facts = extract(args.gds, args.cell, args.out, args.schematic, args.kpex, args.workdir)
    except PexError as exc:
        print("PEX FAIL %s: %s" % (args.cell, exc), file=sys.stderr)
        return 1
    print("PEX OK %s: MOS %d (schematic %d), %d capacitors, %.3f fF, kpex %.1f s -> %s"
          % (args.cell, facts["devices_extracted"], facts["devices_schematic"],
             facts["capacitors"], facts["capacitance_total_fF"], facts["kpex_seconds"], args.out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
