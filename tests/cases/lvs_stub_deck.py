# DELIBERATE TEST BUG: a stand-in for the kit's run_lvs.py that damages one output.
# It copies the outputs of an earlier real run (env AXLE_STUB_SOURCE, one folder per
# gate step: cell/ and wrapper/) into --run_dir, then, by env AXLE_STUB_MODE:
#   copy          nothing more (control case: the gate must pass)
#   crash         raises an exception before writing anything
#   exit_nonzero  exits with 3 after copying
#   no_lvsdb      deletes the copied .lvsdb
#   log_no_match  deletes the "Netlists match" line from the deck log
#   lvsdb_error   adds one error entry to the .lvsdb compare log of the top circuit
# STUB_STEP (env, default both) limits the damage to the cell/ or wrapper/ step.
import os
import re
import shutil
import sys
from pathlib import Path

mode = os.environ["AXLE_STUB_MODE"]
run_dir = Path(next(a.split("=", 1)[1] for a in sys.argv[1:] if a.startswith("--run_dir=")))
step = os.environ.get("AXLE_STUB_STEP", run_dir.name)
if step != run_dir.name:
    mode = "copy"
if mode == "crash":
    raise RuntimeError("deliberate test bug: the LVS script crashes")
run_dir.mkdir(parents=True, exist_ok=True)
for f in (Path(os.environ["AXLE_STUB_SOURCE"]) / run_dir.name).iterdir():
    if f.suffix in (".lvsdb", ".log", ".cir"):
        shutil.copy(f, run_dir / f.name)
lvsdb = next(run_dir.glob("*.lvsdb"))
deck_log = run_dir / (lvsdb.stem + ".log")
if mode == "no_lvsdb":
    lvsdb.unlink()
elif mode == "log_no_match":
    text = deck_log.read_text()
    deck_log.write_text("".join(ln for ln in text.splitlines(True) if "Netlists match" not in ln))
elif mode == "lvsdb_error":
    text = lvsdb.read_text()
    # the last circuit pair of the cross-reference is the top circuit
    xref = re.search(r"^Z\(", text, re.M).end()
    at = [m.end() for m in re.finditer(r"^ X\([^\n]*\n", text, re.M) if m.start() > xref][-1]
    entry = " L(\n  M(E B('deliberate test bug: planted compare error'))\n )\n"
    lvsdb.write_text(text[:at] + entry + text[at:])
elif mode == "exit_nonzero":
    sys.exit(3)
elif mode != "copy":
    raise SystemExit(f"unknown AXLE_STUB_MODE {mode}")
