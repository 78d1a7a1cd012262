"""Parameter files of the blocks."""

import argparse
import functools
import math
import sys
import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from rickl.layout.draw import new_layout
from rickl.layout.rectifier import array_names
from rickl.params import GuardRing, MimArray, NativeDiode, Rectifier

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "cells" / "sizes"
BASELINE = SIZES / "rectifier.toml"

PARTS = {
    "diode": (NativeDiode, ("w", "l", "fingers")),
    "pump": (MimArray, ("unit_w", "unit_l", "rows", "columns")),
    "coupling": (MimArray, ("unit_w", "unit_l", "rows", "columns")),
    "storage": (MimArray, ("unit_w", "unit_l", "rows", "columns")),
    "ring": (GuardRing, ("spacing", "width")),
}
TOP_KEYS = ("block", "name", "stages", "load")
LOAD_RANGE = (1e3, 1e9)


class SizeError(ValueError):
    """A parameter file that cannot give a parameter set."""


@dataclass(frozen=True)
class Size:
    """One parameter file: the cell name, the parameter set and the design load in ohms."""

    path: Path
    name: str
    params: Rectifier
    load: float

    @property
    def stem(self):
        return self.path.stem


def _fail(path, field, message):
    raise SizeError(f"{path}: {field}: {message}")


def _fields(path, table, part, allowed):
    """Check one table's keys: every field given once, none unknown."""
    if not isinstance(table, dict):
        _fail(path, part, f"must be a table of {', '.join(allowed)}")
    for key in table:
        if key not in allowed:
            _fail(path, f"{part}.{key}", f"unknown key; {part} takes {', '.join(allowed)}")
    for key in allowed:
        if key not in table:
            _fail(path, f"{part}.{key}", "missing")


def _part(path, data, part):
    kind, allowed = PARTS[part]
    if part not in data:
        _fail(path, part, "missing table")
    table = data[part]
    _fields(path, table, part, allowed)
    try:
        return kind(**table)
    except ValueError as error:
        field = next((key for key in allowed if f".{key}" in str(error)), None)
        _fail(path, f"{part}.{field}" if field else part, str(error))


def own_cells(name, params):
    """Cells of a rectifier layout named name: the top cell, its core, its diode and its arrays."""
    return {name, f"{name}_core", f"{name}_diode", *array_names(params, name).values()}


@functools.cache
def library_cells():
    """Every cell name of the library's other cells and views, each with the library cell that holds it."""
    from rickl import build
    from rickl.schematic import detector

    # Draw each reference cell in a layout of its own, so that no name is changed to keep it unique
    held = {}
    for top, make in build.CELLS.items():
        if top == "rectifier":
            continue
        layout = new_layout()
        make(layout)
        for cell in layout.each_cell():
            held.setdefault(cell.name, top)

    # Add the detector's generated schematics
    for view in detector.views():
        held.setdefault(Path(view).stem, "detector")
    return held


@functools.cache
def rectifier_cells():
    """Cells of the baseline rectifier, with its arrays shared or not, which only a size named rectifier may hold."""
    shared = Rectifier()
    split = replace(shared, coupling=replace(shared.pump, columns=shared.pump.columns + 1))
    return {name: "rectifier" for name in own_cells("rectifier", shared) | own_cells("rectifier", split)}


def _check_name(path, name, params):
    """Refuse a cell name that a library cell or one of its subcells already has."""
    taken = dict(library_cells())
    if name != "rectifier":
        taken.update(rectifier_cells())
    if name in taken:
        holder = taken[name]
        where = "a library cell" if holder == name else f"a cell of the library's {holder}"
        _fail(path, "name", f"{name!r} is already {where}; give the size a name of its own")
    for cell in sorted(own_cells(name, params) - {name}):
        if cell in taken:
            _fail(path, "name", f"{name!r} would name its subcell {cell}, which the library's "
                  f"{taken[cell]} already holds; give the size a name of its own")


def read(path):
    """Read a rectifier parameter file; every failure names the file and the field."""
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path}: no such parameter file")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SizeError(f"{path}: not a TOML file: {error}") from None

    # Top-level keys
    for key in data:
        if key not in TOP_KEYS and key not in PARTS:
            _fail(path, key, f"unknown key; a rectifier file takes {', '.join(TOP_KEYS + tuple(PARTS))}")
    if data.get("block") != "rectifier":
        _fail(path, "block", f"must be \"rectifier\", got {data.get('block')!r}")
    name = data.get("name", "rectifier")
    if not isinstance(name, str) or not name.isidentifier() or not name.islower():
        _fail(path, "name", f"must be a lower-case cell name, got {name!r}")
    stages = data.get("stages")
    if stages is None:
        _fail(path, "stages", "missing")
    if isinstance(stages, bool) or not isinstance(stages, int) or stages < 3 or stages % 2 == 0:
        _fail(path, "stages", f"must be an odd whole number of at least 3 (2k + 1), got {stages!r}")
    load = data.get("load")
    if load is None:
        _fail(path, "load", "missing")
    if isinstance(load, bool) or not isinstance(load, (int, float)) or not math.isfinite(load) \
            or not LOAD_RANGE[0] <= load <= LOAD_RANGE[1]:
        _fail(path, "load", f"must be {LOAD_RANGE[0]:g} to {LOAD_RANGE[1]:g} ohm, got {load!r}")

    # Parts
    parts = {part: _part(path, data, part) for part in PARTS}
    try:
        params = Rectifier(stages=stages, **parts)
    except ValueError as error:
        _fail(path, "stages", str(error))
    _check_name(path, name, params)
    return Size(path, name, params, float(load))


def baseline():
    """The baseline rectifier's parameter file."""
    return read(BASELINE)


NETLISTS = ("extracted", "schematic")


def start_table(size, netlist="extracted"):
    """Start table of the steady bench for a parameter file and netlist.

    The baseline's extracted table is benches/steady_start.csv; the schematic's carries _schematic.
    """
    if netlist not in NETLISTS:
        raise SizeError(f"no start table for a {netlist!r} netlist; the netlists are {', '.join(NETLISTS)}")
    kind = "" if netlist == "extracted" else f"_{netlist}"
    suffix = "" if size.stem == "rectifier" else f"_{size.stem}"
    return ROOT / "benches" / f"steady_start{kind}{suffix}.csv"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rickl.sizes", description="check a parameter file, print its cell name")
    parser.add_argument("file")
    args = parser.parse_args(argv)
    try:
        size = read(args.file)
    except SizeError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    print(size.name)
    return 0


if __name__ == "__main__":
    sys.exit(main())
