# DELIBERATE TEST BUG: damages a COPY of a CDL schematic so that LVS must fail.
# Never applied to the project's own files; tests write the output to a tmp dir.
"""Schematic damage for the LVS gate's fault tests.

    python tests/faults/cdl_damage.py w IN OUT --cell C [--device NAME] --w VALUE
    python tests/faults/cdl_damage.py swap_ports IN OUT --cell C [--ports P,Q]

w           sets the w= of one device of .SUBCKT C (default: its first device)
            to VALUE (SPICE units, e.g. 300.0004n)
swap_ports  swaps two ports in the .SUBCKT C line (default: the first two);
            the subcircuit body is left as it was
"""

import argparse
import re
import sys
from pathlib import Path


def _subckt_span(lines, cell):
    """Index of the .SUBCKT line of cell and of its .ENDS."""
    start = None
    for i, line in enumerate(lines):
        words = line.split()
        if start is None and len(words) >= 2 and words[0].upper() == ".SUBCKT" \
                and words[1].upper() == cell.upper():
            start = i
        elif start is not None and words and words[0].upper() == ".ENDS":
            return start, i
    raise SystemExit(f"no complete .SUBCKT {cell}")


def set_w(lines, cell, device, value):
    start, end = _subckt_span(lines, cell)
    for i in range(start + 1, end):
        words = lines[i].split()
        if not words or words[0].startswith("*") or not words[0].upper().startswith("M"):
            continue
        if device and words[0].upper() != device.upper():
            continue
        new, n = re.subn(r"(?i)\bw=\S+", f"w={value}", lines[i])
        if n != 1:
            raise SystemExit(f"device line without one w=: {lines[i]!r}")
        lines[i] = new
        return words[0]
    raise SystemExit(f"device {device or '(first)'} not found in {cell}")


def swap_ports(lines, cell, pair):
    start, _ = _subckt_span(lines, cell)
    if start + 1 < len(lines) and lines[start + 1].lstrip().startswith("+"):
        raise SystemExit(".SUBCKT line continues on the next line; not handled")
    words = lines[start].split()
    ports = words[2:]
    upper = [p.upper() for p in ports]
    a, b = pair if pair else (ports[0], ports[1])
    ia, ib = upper.index(a.upper()), upper.index(b.upper())
    ports[ia], ports[ib] = ports[ib], ports[ia]
    lines[start] = " ".join(words[:2] + ports) + "\n"
    return ports


def main(argv=None):
    ap = argparse.ArgumentParser()
    ap.add_argument("kind", choices=["w", "swap_ports"])
    ap.add_argument("src")
    ap.add_argument("dst")
    ap.add_argument("--cell", required=True)
    ap.add_argument("--device", default=None)
    ap.add_argument("--w", default=None)
    ap.add_argument("--ports", default=None)
    args = ap.parse_args(argv)
    lines = Path(args.src).read_text().splitlines(keepends=True)
    if args.kind == "w":
        if not args.w:
            raise SystemExit("--w VALUE required")
        done = set_w(lines, args.cell, args.device, args.w)
        print(f"{done}: w={args.w}")
    else:
        pair = args.ports.split(",") if args.ports else None
        print("ports:", " ".join(swap_ports(lines, args.cell, pair)))
    Path(args.dst).write_text("".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
