"""Sign-off gates: DRC, LVS and the XOR against the kit's cells.

Each gate returns a `Verdict`.  A gate that cannot run (missing input, tool
crash, time-out, unreadable report) returns ok=False with the reason; it never
passes by default.
"""

import os
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from axle import kit


@dataclass
class Verdict:
    ok: bool = False
    counts: dict = field(default_factory=dict)   # rule / term name -> count
    reasons: list = field(default_factory=list)  # why it failed (empty on pass)

    def fail(self, reason):
        self.ok = False
        self.reasons.append(reason)

    def summary(self):
        head = "PASS" if self.ok else "FAIL"
        lines = [head]
        lines += [f"  {k}: {v}" for k, v in sorted(self.counts.items())]
        lines += [f"  reason: {r}" for r in self.reasons]
        return "\n".join(lines)


def kit_stdcell_gds():
    return kit.stdcell() / "gds" / "sg13g2_stdcell.gds"


def kit_stdcell_lef():
    return kit.stdcell() / "lef" / "sg13g2_stdcell.lef"


def read_layout(path, cell):
    """Read a GDS with klayout.db; returns (layout, cell) or raises ValueError."""
    import klayout.db as db

    path = Path(path)
    if not path.is_file():
        raise ValueError(f"layout file missing: {path}")
    if path.stat().st_size == 0:
        raise ValueError(f"layout file empty: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as exc:
        raise ValueError(f"layout file unreadable: {path}: {exc}") from exc
    top = layout.cell(cell)
    if top is None:
        raise ValueError(f"cell {cell} not in {path}")
    return layout, top


def run_tool(cmd, log_path, timeout_s, env=None):
    """Run one tool, stdout+stderr to log_path.  Returns (returncode or None on
    time-out, text of the log)."""
    env = dict(os.environ if env is None else env)
    env.update(PDK_ROOT=str(kit.pdk_root()), PDK=kit.KIT)
    # the kit's scripts call `klayout -b`; keep this interpreter's bin first
    env["PATH"] = str(Path(sys.executable).parent) + os.pathsep + env.get("PATH", "")
    with open(log_path, "w") as log:
        try:
            proc = subprocess.run(cmd, stdout=log, stderr=subprocess.STDOUT,
                                  env=env, timeout=timeout_s)
            rc = proc.returncode
        except subprocess.TimeoutExpired:
            rc = None
    return rc, Path(log_path).read_text(errors="replace")
