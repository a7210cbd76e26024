# DELIBERATE TEST BUG: a stand-in for the kit's run_drc.py that damages one output.
# It copies the outputs of an earlier real run (env AXLE_STUB_SOURCE) into --run_dir,
# then, by env AXLE_STUB_MODE:
#   copy         nothing more (control case: the gate must pass)
#   crash        raises an exception before writing anything
#   exit_nonzero exits with 3 after copying
#   no_lyrdb     deletes the copied .lyrdb
#   short        drops one rule category from the .lyrdb
#   log_error    appends an ERROR line to the deck log
# It also writes its own arguments to stub_argv.txt in --run_dir.
import os
import shutil
import sys
import xml.etree.ElementTree as ET
from pathlib import Path

mode = os.environ["AXLE_STUB_MODE"]
if mode == "crash":
    raise RuntimeError("deliberate test bug: the DRC script crashes")
run_dir = Path(next(a.split("=", 1)[1] for a in sys.argv[1:] if a.startswith("--run_dir=")))
run_dir.mkdir(parents=True, exist_ok=True)
(run_dir / "stub_argv.txt").write_text("\n".join(sys.argv[1:]) + "\n")
for f in Path(os.environ["AXLE_STUB_SOURCE"]).iterdir():
    if f.suffix in (".lyrdb", ".log"):
        shutil.copy(f, run_dir / f.name)
lyrdb = next(run_dir.glob("*.lyrdb"))
if mode == "no_lyrdb":
    lyrdb.unlink()
elif mode == "short":
    tree = ET.parse(lyrdb)
    cats = tree.getroot().find("categories")
    cats.remove(cats.findall("category")[-1])
    tree.write(lyrdb, encoding="utf-8", xml_declaration=True)
elif mode == "log_error":
    log = next(p for p in run_dir.glob("*_main.log"))
    with open(log, "a") as fh:
        fh.write("ERROR: deliberate test bug: a deck error line\n")
elif mode == "exit_nonzero":
    sys.exit(3)
elif mode != "copy":
    raise SystemExit(f"unknown AXLE_STUB_MODE {mode}")
