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
from dataclasses import dataclass, field
from pathlib import Path

import yaml

ROOT = Path(__file__).resolve().parents[1]
CELLS_DIR = Path(os.environ.get("AXLE_CELLS_DIR", ROOT / "cells"))

KINDS = ("level shifter", "flip-flop", "bench reference")
DIRECTIONS = ("input", "output", "inout")
ROLES = ("data input", "data output", "power", "ground", "low supply")
VIEWS = ("layout", "lef", "extraction", "liberty", "verilog", "block")
# the module of each family: axle/<family>.py draws it, axle/char/<family>.py
# characterises it
FAMILIES = ("lsup",)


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

    def pin(self, name) -> Pin:
        for p in self.pins:
            if p.name == name:
                return p
        raise CellError(f"{self.name}: no pin {name}")

    def fault_patches(self) -> list:
        """This cell's own planted faults (cells/<name>/faults/*.patch)."""
        return sorted((self.folder / "faults").glob("*.patch"))


def _need(d, key, where):
    if key not in d:
        raise CellError(f"{where}: '{key}' missing")
    return d[key]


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
    unknown = [v for v in views if v not in VIEWS]
    if unknown:
        raise CellError(f"{where}: unknown views {unknown}")
    cell = Cell(name=name, kind=kind, family=family, drive=int(_need(d, "drive", where)),
                description=str(_need(d, "description", where)).strip(), pins=tuple(pins),
                function=dict(_need(d, "function", where)), views=views, layout=dict(d.get("layout") or {}),
                liberty=dict(d.get("liberty") or {}), faults=tuple(d.get("faults") or ()))
    outputs = {p.name for p in cell.outputs}
    if set(cell.function) != outputs:
        raise CellError(f"{where}: function given for {sorted(cell.function)}, outputs are "
                        f"{sorted(outputs)}")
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


def device_sizes(cell: Cell) -> dict:
    """{device name as in the CDL (MP1 ...): (W um, L um, ng)} from the hand
    schematic, read with klayout.db (which drops the element letter M)."""
    import klayout.db as kdb

    netlist = kdb.Netlist()
    netlist.read(str(cell.cdl), kdb.NetlistSpiceReader())
    circuit = netlist.circuit_by_name(cell.name.upper())
    if circuit is None:
        raise CellError(f"{cell.cdl}: no .SUBCKT {cell.name}")
    text = {}
    for line in cell.cdl.read_text().splitlines():
        words = line.split()
        if words and words[0][:1] in "Mm":
            ng = [w.split("=")[1] for w in words if w.lower().startswith("ng=")]
            text[words[0].upper()] = int(float(ng[0])) if ng else 1
    out = {}
    for dev in circuit.each_device():
        name = "M" + dev.expanded_name().upper()
        out[name] = (round(dev.parameter("W"), 6), round(dev.parameter("L"), 6), text.get(name, 1))
    return out


def main(argv=None):
    """Print the cell list (one name a line) for the Makefile and the stage runner."""
    import argparse

    ap = argparse.ArgumentParser(description=main.__doc__)
    ap.add_argument("--view", help="only cells that get this view")
    ap.add_argument("--field", help="print one field of each cell: sites, family, kind")
    a = ap.parse_args(argv)
    cells = with_view(a.view) if a.view else all_cells()
    for c in cells:
        if a.field == "sites":
            print(c.name, c.layout.get("sites"))
        elif a.field:
            print(c.name, getattr(c, a.field))
        else:
            print(c.name)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
