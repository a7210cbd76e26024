"""Deliberate test bug: ties the output pull-down's gate to ground in a COPY.

damage(src, dst, output, ground) copies a SPICE netlist of a level
shifter (kit MOS as X instances, nodes D G S B on the instance line) and
rewires to `ground` the gate of every sg13_lv_nmos whose drain or source is
the output net (the output inverter's NMOS, MNO in the schematic), so the
output can no longer be pulled low.  A fingered output inverter is one
instance per finger in an extracted netlist (axle_lsup_4's MNO: four), and
every finger's gate is moved, so no finger is left to pull the output down;
in a schematic it is one instance with ng=4.  Returns the number of
instances rewired; raises ValueError when none is found, so the damage
cannot silently miss.
"""

from pathlib import Path


def damage(src, dst, output, ground):
    lines = Path(src).read_text().splitlines()
    hits = 0
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 6 and words[0].upper().startswith("X") and words[5].lower() == "sg13_lv_nmos":
            drain, source = words[1].upper(), words[3].upper()
            if output.upper() in (drain, source):
                words[2] = ground
                lines[i] = " ".join(words)
                hits += 1
    if hits == 0:
        raise ValueError("no NMOS on net %s in %s" % (output, src))
    Path(dst).write_text("\n".join(lines) + "\n")
    return hits
