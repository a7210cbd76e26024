"""DELIBERATE TEST BUG: damages a COPY of a LEF so that the LEF check must fail.

Used only by tests/test_lef.py on files in a temporary folder; product code
never imports it.
    move_pin     shifts every PORT rect of one pin by dx um (off its layout shape)
    shrink_pin   pulls every PORT rect of one pin in by d um (stays on its shape)
    resize       changes the macro SIZE width by a number of sites
With macro=NAME, move_pin and resize damage that MACRO alone (default: the
first one in the file).
    site_height  changes the SITE height
    garble       replaces the text with something that is not LEF
    truncate     cuts the file in half
"""
import re
import sys


def _num(v):
    s = f"{v:.3f}".rstrip("0").rstrip(".")
    return "0" if s in ("-0", "") else s


def _pin_block(text, pin):
    m = re.search(rf"^  PIN {pin}\n.*?^  END {pin}\n", text, re.S | re.M)
    if not m:
        raise ValueError(f"no PIN {pin}")
    return m


def _map_rects(text, pin, fn):
    m = _pin_block(text, pin)

    def sub(r):
        x0, y0, x1, y1 = (float(v) for v in r.group(2).split())
        return r.group(1) + " ".join(_num(v) for v in fn(x0, y0, x1, y1)) + " ;"

    block = re.sub(r"(RECT )([-\d. ]+?) ;", sub, m.group(0))
    return text[:m.start()] + block + text[m.end():]


def _in_macro(text, macro, fn):
    """fn applied to one MACRO's block (the whole text when macro is None)."""
    if macro is None:
        return fn(text)
    m = re.search(rf"^MACRO {re.escape(macro)}\n.*?^END {re.escape(macro)}\n", text, re.S | re.M)
    if not m:
        raise ValueError(f"no MACRO {macro}")
    return text[:m.start()] + fn(m.group(0)) + text[m.end():]


def move_pin(text, pin="X", dx=1.0, dy=0.0, macro=None):
    return _in_macro(text, macro, lambda t: _map_rects(
        t, pin, lambda a, b, c, d: (a + dx, b + dy, c + dx, d + dy)))


def shrink_pin(text, pin="X", d=0.001):
    return _map_rects(text, pin, lambda a, b, c, e: (a + d, b + d, c - d, e - d))


def resize(text, sites=1, site_width=0.48, macro=None):
    def sub(m):
        return f"  SIZE {_num(float(m.group(1)) + sites * site_width)} BY {m.group(2)} ;"

    def one(t):
        out, n = re.subn(r"^  SIZE ([\d.]+) BY ([\d.]+) ;", sub, t, count=1, flags=re.M)
        assert n == 1
        return out
    return _in_macro(text, macro, one)


def site_height(text, delta=0.001):
    def sub(m):
        return f"    SIZE        {m.group(1)} BY {_num(float(m.group(2)) + delta)} ;"
    out, n = re.subn(r"^    SIZE\s+([\d.]+) BY ([\d.]+) ;", sub, text, count=1, flags=re.M)
    assert n == 1
    return out


def garble(text):
    return "MACRO this is not LEF ;;\n" + text[::-1]


def truncate(text):
    return text[: len(text) // 2]


if __name__ == "__main__":
    kind, src, dst = sys.argv[1:4]
    args = [float(a) if re.fullmatch(r"-?[\d.]+", a) else a for a in sys.argv[4:]]
    with open(src) as f:
        t = f.read()
    with open(dst, "w") as f:
        f.write(globals()[kind](t, *args))
