"""Deliberate test bugs for the extraction check, each applied to a COPY.

strip_capacitors(src, dst): drops every capacitor line (names starting
with C), as an extraction that lost its parasitics would.
drop_one_device(src, dst): drops the first instance of a kit MOS (and its
'+' continuation lines), as an extraction that lost a device would.
narrow_one_device(src, dst, by_um): makes the first instance of a kit MOS
by_um narrower (finger count unchanged), as an extraction that misread a
gate width would.
Each raises ValueError when there is nothing to damage.
"""

import re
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


_SCALE = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
_WIDTH = re.compile(r"(?i)^w=([-+0-9.e]+?)([munp]?)$")


def narrow_one_device(src, dst, by_um):
    groups = _logical(Path(src).read_text().splitlines())
    for g in groups:
        text = " ".join(g).lower().split()
        if not (text and text[0][:1] in "xm" and any(m in text for m in MOS_MODELS)):
            continue
        for li, line in enumerate(g):
            words = line.split()
            for wi, word in enumerate(words):
                m = _WIDTH.match(word)
                if m:
                    metres = float(m.group(1)) * _SCALE[m.group(2).lower()]
                    words[wi] = "w=%.6g" % (metres - by_um * 1e-6)
                    g[li] = " ".join(words)
                    Path(dst).write_text("\n".join(l for g in groups for l in g) + "\n")
                    return text[0]
    raise ValueError("no kit MOS instance with a width in %s" % src)
