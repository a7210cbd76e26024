"""UNMET.md is the one list of what is not met: every expected-failure test
names a row of it, and every row has a key and a reason."""

import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
UNMET = ROOT / "UNMET.md"
ROW = re.compile(r"^- `([a-z0-9-]+)`: (\S.*)$")
MISS = re.compile(r"listed miss `([a-z0-9-]+)`")


def rows(text):
    return {m.group(1): m.group(2) for m in map(ROW.match, text.splitlines()) if m}


def misses():
    found = {}
    for f in sorted((ROOT / "tests").glob("test_*.py")):
        text = f.read_text()
        for m in MISS.finditer(text):
            found[m.group(1)] = f.name
        n_xfail = len(re.findall(r"pytest\.mark\.xfail\(", text))
        assert n_xfail <= len(MISS.findall(text)), f"{f.name}: an xfail names no listed miss"
    return found


def test_every_listed_miss_is_a_row():
    listed = rows(UNMET.read_text())
    assert listed, "UNMET.md has no rows"
    for key, where in misses().items():
        assert key in listed, f"{where} marks listed miss {key}, not in UNMET.md"


def test_rows_have_reasons():
    for key, reason in rows(UNMET.read_text()).items():
        assert len(reason) > 20, f"row {key} gives no reason"


def test_row_parser_sees_a_missing_row():
    text = UNMET.read_text()
    key = next(iter(rows(text)))
    cut = "\n".join(l for l in text.splitlines() if not l.startswith(f"- `{key}`"))
    assert key not in rows(cut)
