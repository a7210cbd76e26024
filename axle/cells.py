"""The library's cells: one folder each under cells/, read from its description.

cells/<name>/ holds
  <name>.cdl   the hand schematic, the only source of device sizes (W, L, ng)
  cell.yaml    the description: kind, family, function, pins in .SUBCKT order
               (direction, supply domain, role), the views it gets, what is
               particular to its layout, and its planted faults
  faults/      faults planted on this cell (patches to copies, first line says so)

Every generator and gate takes a cell name and reads the rest from here; the
cell list is the folders that hold a cell.yaml.  A description that breaks a
rule below is an error, never a default.
"""

from __future__ import annotations

import os
import math
from dataclasses import dataclass, field
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[1]
CELLS_DIR = Path(os.environ.get("AXLE_CELLS_DIR", ROOT / "cells"))

KINDS = ("level shifter", "flip-flop", "bench reference")
DIRECTIONS = ("input", "output", "inout")
ROLES = ("data input", "data output", "clock", "reset", "power", "ground", "low supply")
# the roles of supply pins; every other pin carries data
SUPPLY_ROLES = ("power", "low supply", "ground")
VIEWS = ("layout", "lef", "extraction", "liberty", "verilog", "block")
# figures a cell's drawing may aim at, judged on its post-layout sweep at the
# library's VDDL (mos_tt unless named): area, both delays, energy per
# transition, and the minimum working VDDL at each corner
TARGETS = ("area_um2", "delay_s", "energy_J", "min_vddl_tt_V", "min_vddl_sf_V")
# the module of each family: axle/<family>.py draws it, axle/char/<family>.py
# characterises it
FAMILIES = ("lsup", "lsdff")


class CellError(ValueError):
    """A cell folder or description that cannot be used."""


@dataclass(frozen=True)
class Pin:
    name: str
    direction: str
    domain: str
    role: str


@dataclass(frozen=True)
class Cell:
    name: str
    kind: str
    family: str
    drive: int
    description: str
    pins: tuple                       # Pin, in the schematic's .SUBCKT order
    function: dict                    # output pin -> Liberty function of the inputs
    views: tuple
    layout: dict = field(default_factory=dict)
    liberty: dict = field(default_factory=dict)
    faults: tuple = ()                # names of the family faults run on this cell
    targets: dict = field(default_factory=dict)   # figures the drawing aims at (see TARGETS)

    @property
    def folder(self) -> Path:
        return CELLS_DIR / self.name

    @property
    def cdl(self) -> Path:
        return self.folder / f"{self.name}.cdl"

    @property
    def ports(self) -> list:
        """Port order the gates expect, from the description (not the schematic)."""
        return [p.name for p in self.pins]

    def pins_of(self, role) -> list:
        return [p for p in self.pins if p.role == role]

    @property
    def inputs(self) -> list:
        return self.pins_of("data input")

    @property
    def outputs(self) -> list:
        return self.pins_of("data output")

    @property
    def supplies(self) -> list:
        """The supply pins, in description order."""
        return [p for p in self.pins if p.role in SUPPLY_ROLES]

    def fault_patches(self) -> list:
        """This cell's own planted faults (cells/<name>/faults/*.patch)."""
        return sorted((self.folder / "faults").glob("*.patch"))


def _need(d, key, where):
    if key not in d:
        raise CellError(f"{where}: '{key}' missing")
    return d[key]


def _is_number(v):
    return isinstance(v, (int, float)) and not isinstance(v, bool) and math.isfinite(v)


def _check_view_fields(cell, where):
    """What the views' generators read from the description.  The Liberty
    area is sites x site width x height too, so the liberty view needs the
    sites as much as the layout view does."""
    if "layout" in cell.views or "liberty" in cell.views:
        sites = cell.layout.get("sites")
        if not isinstance(sites, int) or isinstance(sites, bool) or sites <= 0:
            raise CellError(f"{where}: layout sites {sites!r} is not a positive whole number")
    if "liberty" in cell.views:
        rng = cell.liberty.get("input_voltage_range")
        if not (isinstance(rng, (list, tuple)) and len(rng) == 2 and all(map(_is_number, rng))
                and rng[0] < rng[1]):
            raise CellError(f"{where}: liberty input_voltage_range {rng!r} is not two numbers "
                            "lo < hi")


def load(name) -> Cell:
    folder = CELLS_DIR / name
    desc = folder / "cell.yaml"
    if not desc.is_file():
        raise CellError(f"no cell description {desc}")
    try:
        d = yaml.safe_load(desc.read_text())
    except yaml.YAMLError as exc:
        raise CellError(f"{desc}: unreadable: {exc}") from None
    if not isinstance(d, dict):
        raise CellError(f"{desc}: not a mapping")
    where = str(desc)
    if _need(d, "name", where) != name:
        raise CellError(f"{where}: name {d['name']!r} is not the folder's {name!r}")
    kind = _need(d, "kind", where)
    if kind not in KINDS:
        raise CellError(f"{where}: kind {kind!r} not one of {KINDS}")
    family = _need(d, "family", where)
    if family not in FAMILIES:
        raise CellError(f"{where}: family {family!r} not one of {FAMILIES}")
    pins = []
    for p in _need(d, "pins", where):
        pin = Pin(str(_need(p, "name", where)), _need(p, "direction", where),
                  str(_need(p, "domain", where)), _need(p, "role", where))
        if pin.direction not in DIRECTIONS or pin.role not in ROLES:
            raise CellError(f"{where}: pin {pin}")
        pins.append(pin)
    if len({p.name for p in pins}) != len(pins):
        raise CellError(f"{where}: a pin name repeats")
    views = tuple(_need(d, "views", where))
    for key in ("layout", "liberty", "targets"):
        if not isinstance(d.get(key) or {}, dict):
            raise CellError(f"{where}: '{key}' is not a mapping")
    unknown = [v for v in views if v not in VIEWS]
    if unknown:
        raise CellError(f"{where}: unknown views {unknown}")
    cell = Cell(name=name, kind=kind, family=family, drive=int(_need(d, "drive", where)),
                description=str(_need(d, "description", where)).strip(), pins=tuple(pins),
                function=dict(_need(d, "function", where)), views=views, layout=dict(d.get("layout") or {}),
                liberty=dict(d.get("liberty") or {}), faults=tuple(d.get("faults") or ()),
                targets=dict(d.get("targets") or {}))
    for key, value in cell.targets.items():
        if key not in TARGETS or isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
            raise CellError(f"{where}: target {key}: {value!r} (targets are {TARGETS}, positive numbers)")
    outputs = {p.name for p in cell.outputs}
    if set(cell.function) != outputs:
        raise CellError(f"{where}: function given for {sorted(cell.function)}, outputs are "
                        f"{sorted(outputs)}")
    _check_view_fields(cell, where)
    if not cell.cdl.is_file():
        raise CellError(f"{name}: hand schematic {cell.cdl} missing")
    return cell


def names() -> list:
    """Every cell of the library: the folders under cells/ with a description."""
    if not CELLS_DIR.is_dir():
        raise CellError(f"no cells folder {CELLS_DIR}")
    found = sorted(p.parent.name for p in CELLS_DIR.glob("*/cell.yaml"))
    if not found:
        raise CellError(f"no cell under {CELLS_DIR}")
    return found


def all_cells() -> list:
    return [load(n) for n in names()]


def with_view(view) -> list:
    return [c for c in all_cells() if view in c.views]


@dataclass(frozen=True)
class Device:
    """One device of a hand schematic: its kind ('p' or 'n'), nets, W and L (um), fingers."""
    name: str
    kind: str
    d: str
    g: str
    s: str
    b: str
    w: float
    l: float
    ng: int


def devices(cell: Cell) -> dict:
    """{device name as in the CDL (MP1 ...): Device} in the schematic's order,
    read with the kit-MOS reader (net names upper-cased, as the reader does)."""
    from axle.signoff import pex

    try:
        netlist = pex.read_netlist(cell.cdl)   # kept alive while its circuit is read
        circuit = pex.find_circuit(netlist, cell.name)
    except pex.PexError as exc:
        raise CellError(f"{cell.cdl}: {exc}") from None
    out = {}
    for dev in circuit.each_device():
        model = dev.device_class().name.upper()
        if model not in pex.MOS_MODELS:
            raise CellError(f"{cell.cdl}: {dev.expanded_name()} is not a kit MOS device")
        nets = [dev.net_for_terminal(t).name for t in ("D", "G", "S", "B")]
        out["M" + dev.expanded_name().upper()] = Device(
            "M" + dev.expanded_name().upper(), "p" if "PMOS" in model else "n", *nets,
            round(dev.parameter("W"), 6), round(dev.parameter("L"), 6), int(dev.parameter("NG")))
    return out


def device_sizes(cell: Cell) -> dict:
    """{device name as in the CDL (MP1 ...): (W um, L um, ng)}, from devices()."""
    return {name: (d.w, d.l, d.ng) for name, d in devices(cell).items()}


def main(argv):
    """Print the cell list, one name a line (the stage runner and the Makefile
    read it); `--view V`: only the cells that get view V; `--kind K`: only the
    cells of kind K (the stage runner's sequential cells: --kind flip-flop);
    both: the cells that meet both."""
    import argparse

    ap = argparse.ArgumentParser(prog="python -m axle.cells", description="the cell list")
    ap.add_argument("--view", choices=VIEWS, help="only the cells that get this view")
    ap.add_argument("--kind", choices=KINDS, help="only the cells of this kind")
    args = ap.parse_args(argv)
    for name in names():
        cell = load(name) if args.view or args.kind else None
        if args.view and args.view not in cell.views:
            continue
        if args.kind and cell.kind != args.kind:
            continue
        print(name)
    return 0


if __name__ == "__main__":
    import sys

    raise SystemExit(main(sys.argv[1:]))
