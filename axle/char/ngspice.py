"""ngspice plumbing shared by the characterisers: corners, netlists, runs.

One ngspice process per deck, one thread each, at most two at once.  A run
that stops early, fails to converge or leaves a required measurement out is
an error (NgspiceError), never a zero.
"""

from __future__ import annotations

import re
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from axle import kit

KIT_NGSPICE = kit.kit_root() / "libs.tech" / "ngspice"
MOS_LIB = "cornerMOSlv.lib"

# Default tolerances gave delays wrong by tens of times on the slow shifter
# edges; these are the project's tolerances for every deck.
OPTIONS = ".option reltol=1e-4 abstol=1e-15 chgtol=1e-17 method=gear"

MAX_PARALLEL = 2          # the machine's share: two heavy processes at once
HANG_GUARD_S = 900        # only against a hung process; hitting it is an error


@dataclass(frozen=True)
class Corner:
    name: str
    models: str           # section of cornerMOSlv.lib
    vdd: float            # V
    temp_c: float


CORNERS = {
    "tt": Corner("tt", "mos_tt", 1.2, 25.0),
    "sf": Corner("sf", "mos_sf", 1.32, 0.0),
}


class NgspiceError(RuntimeError):
    """A run that cannot give its figures."""


# --------------------------------------------------------------------------
# netlists

def _logical_lines(text: str):
    """SPICE lines with '+' continuations joined."""
    out = []
    for raw in text.splitlines():
        line = raw.rstrip()
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckt_ports(netlist_text: str, cell: str) -> list[str]:
    """Port names of `.subckt cell`, in the order the netlist gives them."""
    for line in _logical_lines(netlist_text):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise NgspiceError(f"no .subckt {cell} in netlist")


def for_ngspice(netlist_text: str) -> str:
    """The kit's MOS models are subcircuits, so CDL 'M' devices become 'X'."""
    out = []
    for line in netlist_text.splitlines():
        if line[:1] in ("M", "m"):
            line = "X" + line
        out.append(line)
    return "\n".join(out) + "\n"


def instance(name: str, cell: str, ports: list[str], nets: dict[str, str]) -> str:
    """Instance line connected by port name, whatever the subckt's port order."""
    missing = [p for p in ports if p not in nets]
    unknown = [p for p in nets if p not in ports]
    if missing or unknown:
        raise NgspiceError(f"{cell}: ports {ports}; unconnected {missing}, "
                           f"not on the subckt {unknown}")
    return f"{name} " + " ".join(nets[p] for p in ports) + f" {cell}"


def header(corner: Corner, netlist_file, title: str) -> str:
    """Deck head: title, the corner's models, the netlist (a file name, or a
    list of them for a deck with several cells), temperature, options."""
    files = [netlist_file] if isinstance(netlist_file, (str, Path)) else list(netlist_file)
    return "\n".join([
        f"* {title}",
        f".lib {MOS_LIB} {corner.models}",
        *(f".include {f}" for f in files),
        f".temp {corner.temp_c:g}",
        OPTIONS,
    ]) + "\n"


def prepare_workdir(workdir: Path, netlist: Path, name: str = "dut.sp") -> str:
    """Copy the kit's .spiceinit and an ngspice form of the netlist beside the decks.

    The .spiceinit copy gains one line, `set num_threads=1`: ngspice's
    OpenMP default is two threads and ignores OMP_NUM_THREADS.
    """
    workdir.mkdir(parents=True, exist_ok=True)
    kit_init = KIT_NGSPICE / ".spiceinit"
    if not kit_init.is_file():
        raise NgspiceError(f"kit .spiceinit missing: {kit_init}")
    text = kit_init.read_text()
    (workdir / ".spiceinit").write_text(text + "\n* one thread per run\nset num_threads=1\n")
    netlist = Path(netlist)
    if not netlist.is_file():
        raise NgspiceError(f"netlist missing: {netlist}")
    (workdir / name).write_text(for_ngspice(netlist.read_text()))
    return name


# --------------------------------------------------------------------------
# runs

_FATAL = (
    "timestep too small",
    "simulation(s) aborted",
    "singular matrix",
    "could not find",
    "unknown subckt",
    "no such vector",
    "fatal",
    "error on line",
    "cannot open",
)
_MEAS = re.compile(r"^\s*([A-Za-z_][\w]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b")


class RunBudget:
    """Counts ngspice runs; going past the limit is an error."""

    def __init__(self, limit: int):
        self.limit = limit
        self.used = 0
        self._lock = threading.Lock()

    def take(self):
        with self._lock:
            if self.used >= self.limit:
                raise NgspiceError(f"run limit {self.limit} reached")
            self.used += 1


def parse_measurements(log: str, required, optional=()) -> dict:
    """Measurements printed by ngspice -b; a required one absent or failed is an error."""
    low = log.lower()
    for word in _FATAL:
        if word in low:
            raise NgspiceError(f"ngspice reported '{word}'")
    found = {}
    for line in log.splitlines():
        m = _MEAS.match(line)
        if m:
            found[m.group(1).lower()] = float(m.group(2))
    out = {}
    for name in required:
        if name.lower() not in found:
            raise NgspiceError(f"measurement '{name}' missing or failed")
        out[name] = found[name.lower()]
    for name in optional:
        out[name] = found.get(name.lower())
    return out


def run_deck(workdir: Path, name: str, deck: str, required, optional=(),
             budget: RunBudget | None = None) -> dict:
    """Write deck `name`.sp in workdir (already prepared), run it, parse its .meas."""
    if budget is not None:
        budget.take()
    workdir = Path(workdir)
    deck_path = workdir / f"{name}.sp"
    deck_path.write_text(deck)
    # .meas results with 12 digits: ngspice's default 6 leave a step of up to
    # 1e-5 of the value, coarser than figures are compared at
    env = kit.tool_env(NGSPICE_MEAS_PRECISION="12")
    exe = shutil.which("ngspice")
    if exe is None:
        raise NgspiceError("ngspice not found")
    try:
        proc = subprocess.run([exe, "-b", deck_path.name], cwd=workdir, env=env,
                              capture_output=True, text=True, timeout=HANG_GUARD_S)
    except subprocess.TimeoutExpired as exc:
        raise NgspiceError(f"{name}: ngspice hung past {HANG_GUARD_S} s") from exc
    log = proc.stdout + "\n" + proc.stderr
    (workdir / f"{name}.log").write_text(log)
    if proc.returncode != 0:
        raise NgspiceError(f"{name}: ngspice exit {proc.returncode}")
    try:
        return parse_measurements(log, required, optional)
    except NgspiceError as exc:
        raise NgspiceError(f"{name}: {exc}") from None


def run_decks(workdir: Path, jobs, budget: RunBudget | None = None,
              parallel: int = MAX_PARALLEL) -> list[dict]:
    """Run (name, deck, required[, optional]) jobs, at most `parallel` at once."""
    parallel = max(1, min(parallel, MAX_PARALLEL))
    with ThreadPoolExecutor(max_workers=parallel) as pool:
        futures = [pool.submit(run_deck, workdir, *job, budget=budget) for job in jobs]
        return [f.result() for f in futures]


def pwl(points) -> str:
    """PWL source text from (time s, volts) pairs."""
    return "PWL(" + " ".join(f"{t:.6e} {v:.6g}" for t, v in points) + ")"
