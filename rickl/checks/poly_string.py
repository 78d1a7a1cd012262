"""Poly string resistance against the kit's model."""

import argparse
import os
import re
import sys
from pathlib import Path

from rickl.benches import ngspice
from rickl.layout.poly_string import resistance
from rickl.params import PolyString

TOLERANCE = 0.05
TEMPERATURES = (-40, 27, 125)
ROOM = 27
DRIVES = ("whole", "short", "long")
MODEL = "sky130_fd_pr__res_xhigh_po"
SIZE_TOLERANCE_UM = 0.0005
FIGURES = tuple(f"r_{drive}_{temp}" for temp in TEMPERATURES for drive in DRIVES)
ROOT = Path(__file__).resolve().parents[2]
REFERENCE = PolyString(width=0.35, length=58.75, segments=60, taps=(10,))


class CheckError(Exception):
    """The check could not reach a verdict."""


def parse_figures(text):
    """Read 'r_DRIVE_TEMP = number' lines; every figure must appear exactly once and be positive."""
    try:
        found = ngspice.figures(text, r"r_\w+?_-?\d+", FIGURES)
    except ngspice.FigureError as error:
        raise CheckError(str(error)) from None
    for name, number in found.items():
        if not number > 0 or number == float("inf"):
            raise CheckError(f"figure {name} is not a positive resistance: {number}")
    return found


def device_sizes(text):
    """(w, l) in um of every res_xhigh_po in a netlist; w comes from the model name or a w parameter."""
    joined = re.sub(r"\n\+", " ", text)
    sizes = []
    for line in joined.splitlines():
        tokens = line.split()
        if not tokens or tokens[0].startswith(("*", ".")):
            continue
        models = [token for token in tokens if token.lower().startswith(MODEL)]
        if not models:
            continue
        values = dict(token.lower().split("=", 1) for token in tokens if "=" in token)
        suffix = re.fullmatch(rf"{MODEL}_(\d)p(\d+)", models[0].lower())
        try:
            width = float(f"{suffix.group(1)}.{suffix.group(2)}") if suffix else float(values["w"])
            length = float(values["l"])
        except (KeyError, ValueError):
            raise CheckError(f"no readable w and l in: {line.strip()}") from None
        sizes.append((width, length))
    return sizes


def check_sizes(params, sizes):
    """Return the verdict line and whether the netlist holds exactly the drawn segments."""
    wrong = [size for size in sizes
             if abs(size[0] - params.width) > SIZE_TOLERANCE_UM or abs(size[1] - params.length) > SIZE_TOLERANCE_UM]
    ok = len(sizes) == params.segments and not wrong
    line = (f"extracted segments {'PASS' if ok else 'FAIL'}: {len(sizes)} of {params.segments}, "
            f"{len(wrong)} not {params.width} um x {params.length} um")
    return line, ok


def segment_counts(params):
    """Segments between the ports of each drive; the tap is the first one in the parameter set."""
    if not params.taps:
        raise CheckError("the string has no tap to measure against")
    tap = params.taps[0]
    return {"whole": params.segments, "short": tap, "long": params.segments - tap}


def temperature_coefficient(cold, room, hot, low=TEMPERATURES[0], high=TEMPERATURES[-1]):
    """Mean slope over the range relative to the room value, in ppm/K."""
    return 1e6 * (hot - cold) / (room * (high - low))


def within(measured, expected, tolerance):
    return abs(measured - expected) <= tolerance * abs(expected)


def simulate(deck, netlist, folder):
    """Run the DC deck on one extracted netlist and return what ngspice printed."""
    try:
        return ngspice.run_on(deck, netlist, folder, "poly_string.spice", timeout=300)
    except ngspice.NgspiceError as error:
        raise CheckError(str(error)) from None


def report(params, figures):
    """Return the verdict lines and whether every resistance at room temperature holds."""
    counts = segment_counts(params)
    lines = [f"segments = {params.segments} of {params.width} um x {params.length} um, "
             f"tap after {params.taps[0]}"]
    passed = True

    # Compare each drive with its hand value at room temperature
    for drive in DRIVES:
        measured = figures[f"r_{drive}_{ROOM}"]
        expected = resistance(params, counts[drive], ROOM)
        ok = within(measured, expected, TOLERANCE)
        passed = passed and ok
        lines.append(f"r_{drive}_hand_ohm = {expected:.6g}")
        lines.append(f"r_{drive}_ohm = {measured:.6g}")
        lines.append(f"{drive} ({counts[drive]} segments) {'PASS' if ok else 'FAIL'}: "
                     f"{100 * (measured / expected - 1):+.2f}% against the hand value, "
                     f"limit {100 * TOLERANCE:.0f}%")

    # Report the temperature coefficient of the whole string, simulated and by the model card
    cold, room, hot = (figures[f"r_whole_{temp}"] for temp in TEMPERATURES)
    hand = [resistance(params, temp=temp) for temp in TEMPERATURES]
    for temp, value in zip(TEMPERATURES, (cold, room, hot)):
        lines.append(f"r_whole_{temp}C_ohm = {value:.6g}")
    lines.append(f"tc_ppm_per_K = {temperature_coefficient(cold, room, hot):.1f}")
    lines.append(f"tc_hand_ppm_per_K = {temperature_coefficient(*hand):.1f}")
    return lines, passed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rickl.checks.poly_string")
    parser.add_argument("--netlist", default="build/extracted/poly_string.spice")
    parser.add_argument("--deck", default=str(ROOT / "benches" / "poly_string_dc.sp"))
    parser.add_argument("--run", default="build/characterise/poly_string")
    args = parser.parse_args(argv)
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    try:
        print(f"poly_string: simulating {args.netlist} in {args.run}")
        figures = parse_figures(simulate(args.deck, args.netlist, args.run))
        lines, ok = report(REFERENCE, figures)
        size_line, sizes_ok = check_sizes(REFERENCE, device_sizes(Path(args.netlist).read_text()))
        lines.append(size_line)
        ok = ok and sizes_ok
    except (CheckError, OSError, RuntimeError) as error:
        print(f"poly_string: ERROR {error}")
        return 2
    for line in lines:
        print(f"poly_string: {line}")
    Path(args.run, "report.txt").write_text("\n".join(lines) + "\n")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
