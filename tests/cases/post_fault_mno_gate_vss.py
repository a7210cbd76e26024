"""Deliberate test bug: ties the output pull-down's gate to VSS in a COPY.

damage(src, dst) copies a SPICE netlist of axle_lsup_1 (kit MOS as X
instances, nodes D G S B on the instance line) and rewires the gate of every
sg13_lv_nmos whose drain or source is net X (the output inverter's NMOS, MNO
in the schematic) to VSS, so X can no longer be pulled low.  Raises
ValueError when no such device is found, so the damage cannot silently miss.
"""

from pathlib import Path


def damage(src, dst):
    lines = Path(src).read_text().splitlines()
    hits = 0
    for i, line in enumerate(lines):
        words = line.split()
        if len(words) >= 6 and words[0].upper().startswith("X") and words[5].lower() == "sg13_lv_nmos":
            drain, source = words[1].upper(), words[3].upper()
            if "X" in (drain, source):
                words[2] = "VSS"
                lines[i] = " ".join(words)
                hits += 1
    if hits == 0:
        raise ValueError("no NMOS on net X in %s" % src)
    Path(dst).write_text("\n".join(lines) + "\n")
    return hits
