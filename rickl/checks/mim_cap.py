"""MiM array capacitance against the kit's unit values."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

from rickl.benches import ngspice
from rickl.layout import rules
from rickl.layout.mim_array import capacitance
from rickl.params import MimArray

# Kit values: met3 to substrate, from the Magic extraction rules
MET3_AREA_FF_PER_UM2 = 12.37e-3
MET3_PERIMETER_FF_PER_UM = 40.99e-3

TOLERANCE = 0.05
PARASITIC_TOLERANCE = 0.25
FIGURES = ("c_top", "c_bottom", "c_both")
ROOT = Path(__file__).resolve().parents[2]


class CheckError(Exception):
    """The check could not reach a verdict."""


def bottom_plate_estimate(gds, cell):
    """Met3 of the cell to substrate by the extraction coefficients, in fF."""
    if not Path(gds).is_file():
        raise CheckError(f"missing input {gds}")
    layout = db.Layout()
    layout.read(str(gds))
    if not layout.has_cell(cell):
        raise CheckError(f"{gds} has no cell {cell}")
    top = layout.cell(cell)
    index = layout.find_layer(*rules.MET3)
    if index is None:
        raise CheckError(f"{gds} has no met3")
    metal = db.Region(top.begin_shapes_rec(index)).merged()
    area = metal.area() * layout.dbu ** 2
    perimeter = metal.perimeter() * layout.dbu
    return MET3_AREA_FF_PER_UM2 * area + MET3_PERIMETER_FF_PER_UM * perimeter


def parse_figures(text):
    """Read 'name = number' lines; every figure must appear exactly once."""
    try:
        return ngspice.figures(text, r"c_\w+", FIGURES)
    except ngspice.FigureError as error:
        raise CheckError(str(error)) from None


def solve(c_top, c_bottom, c_both):
    """Split three drive measurements into plate-to-plate and plate-to-substrate parts."""
    between = (c_top + c_bottom - c_both) / 2
    top_substrate = c_top - between
    bottom_substrate = c_bottom - between
    for name, value in (("between", between), ("top_substrate", top_substrate),
                        ("bottom_substrate", bottom_substrate)):
        if value <= 0:
            raise CheckError(f"{name} capacitance {value:.3f} fF is not positive")
    return between, top_substrate, bottom_substrate


def within(measured, expected, tolerance):
    return abs(measured - expected) <= tolerance * abs(expected)


def simulate(deck, netlist, folder):
    """Run the AC deck on one extracted netlist and return what ngspice printed."""
    try:
        return ngspice.run_on(deck, netlist, folder, "mim_array.spice", timeout=300)
    except ngspice.NgspiceError as error:
        raise CheckError(str(error)) from None


def report(params, figures, gds_estimate):
    """Return the verdict lines and whether every figure holds."""
    between, top_substrate, bottom_substrate = solve(*(figures[name] for name in FIGURES))
    expected = 1e15 * capacitance(params)
    lines = [
        f"units = {params.units} of {params.unit_w} um x {params.unit_l} um",
        f"c_hand_fF = {expected:.2f}",
        f"c_between_fF = {between:.2f}",
        f"c_top_substrate_fF = {top_substrate:.2f}",
        f"c_bottom_substrate_fF = {bottom_substrate:.2f}",
        f"c_bottom_substrate_hand_fF = {gds_estimate:.2f}",
    ]
    capacitance_ok = within(between, expected, TOLERANCE)
    parasitic_ok = within(bottom_substrate, gds_estimate, PARASITIC_TOLERANCE)
    lines.append(f"capacitance {'PASS' if capacitance_ok else 'FAIL'}: "
                 f"{100 * (between / expected - 1):+.2f}% against the hand value, limit {100 * TOLERANCE:.0f}%")
    lines.append(f"bottom plate parasitic {'PASS' if parasitic_ok else 'FAIL'}: "
                 f"{100 * (bottom_substrate / gds_estimate - 1):+.2f}% against the met3 estimate, "
                 f"limit {100 * PARASITIC_TOLERANCE:.0f}%")
    return lines, capacitance_ok and parasitic_ok


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rickl.checks.mim_cap")
    parser.add_argument("--netlist", default="build/extracted/mim_array.spice")
    parser.add_argument("--gds", default="build/gds/mim_array.gds")
    parser.add_argument("--deck", default=str(ROOT / "benches" / "mim_array_ac.sp"))
    parser.add_argument("--run", default="build/characterise/mim_array")
    args = parser.parse_args(argv)
    params = MimArray()
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    try:
        print(f"mim_cap: simulating {args.netlist} in {args.run}")
        figures = parse_figures(simulate(args.deck, args.netlist, args.run))
        lines, ok = report(params, figures, bottom_plate_estimate(args.gds, "mim_array"))
    except (CheckError, OSError, RuntimeError) as error:
        print(f"mim_cap: ERROR {error}")
        return 2
    for line in lines:
        print(f"mim_cap: {line}")
    Path(args.run, "report.txt").write_text("\n".join(lines) + "\n")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
