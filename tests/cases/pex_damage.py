"""Deliberate test bugs for the extraction check, each applied to a COPY.

strip_capacitors(src, dst): drops every capacitor line (names starting
with C), as an extraction that lost its parasitics would.
drop_one_device(src, dst): drops the first instance of a kit MOS (and its
'+' continuation lines), as an extraction that lost a device would.
Each raises ValueError when there is nothing to damage.
"""

from pathlib import Path

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")


def _logical(lines):
    """[[first line, continuation lines...]] of a SPICE file."""
    groups = []
    for line in lines:
        if line.startswith("+") and groups:
            groups[-1].append(line)
        else:
            groups.append([line])
    return groups


def strip_capacitors(src, dst):
    groups = _logical(Path(src).read_text().splitlines())
    kept = [g for g in groups if not g[0][:1].upper() == "C"]
    if len(kept) == len(groups):
        raise ValueError("no capacitor in %s" % src)
    Path(dst).write_text("\n".join(l for g in kept for l in g) + "\n")
    return len(groups) - len(kept)


def drop_one_device(src, dst):
    groups = _logical(Path(src).read_text().splitlines())
    for i, g in enumerate(groups):
        text = " ".join(g).lower().split()
        if text and text[0].startswith("x") and any(m in text for m in MOS_MODELS):
            del groups[i]
            Path(dst).write_text("\n".join(l for g in groups for l in g) + "\n")
            return g[0].split()[0]
    raise ValueError("no kit MOS instance in %s" % src)
