"""Where the kit and the flow are: from the environment, never a built-in path.

PDK_ROOT must name the folder that holds ihp-sg13g2, FLOW_HOME the
OpenROAD-flow-scripts flow folder.  An unset variable or a missing kit is an
error, so no gate can run against something else by default.
"""

import os
from pathlib import Path

KIT = "ihp-sg13g2"   # the project's one kit; PDK in the caller's environment is not trusted


def _env_dir(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return Path(value)


def pdk_root():
    return _env_dir("PDK_ROOT")


def kit_root():
    root = pdk_root() / KIT
    if not root.is_dir():
        raise FileNotFoundError(f"kit not found at {root}")
    return root


def stdcell():
    """sg13g2_stdcell's libs.ref folder."""
    return kit_root() / "libs.ref" / "sg13g2_stdcell"


def flow_home():
    return _env_dir("FLOW_HOME")


def tool_env(base=None, **extra):
    """Environment for a kit tool (ngspice, kpex, the decks): PDK_ROOT and PDK
    name this kit, one thread unless told otherwise."""
    env = dict(os.environ if base is None else base)
    env.update(PDK_ROOT=str(pdk_root()), PDK=KIT, OMP_NUM_THREADS="1")
    env.update(extra)
    return env
