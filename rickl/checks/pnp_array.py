"""PNP array emitter-base voltage and delta-VBE."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

from rickl.benches import ngspice

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
TEMPERATURES = (-40, 27, 125)
RATIO = 8

# Forward emission coefficient of sky130_fd_pr__pnp_05v5_W0p68L0p68 (nf in continuous/models_bjt.spice of the
# kit's combined library); it puts an ideal delta-VBE 2.8% above Vt ln 8
EMISSION = 1.028

DELTA_TOLERANCE = 0.03
EXTRACTED_TOLERANCE = 0.01
ROOT = Path(__file__).resolve().parents[2]
LINE = re.compile(r"^\s*temp\s+(\S+)\s+veb\s+(\S+)\s+delta\s+(\S+)\s*$")


class CheckError(Exception):
    """The check could not reach a verdict."""


def thermal_delta(celsius):
    """Vt ln 8 at the temperature, in volts."""
    return BOLTZMANN * (celsius + KELVIN) / CHARGE * math.log(RATIO)


def hand_delta(celsius):
    """nf Vt ln 8 at the temperature, in volts."""
    return EMISSION * thermal_delta(celsius)


def parse_figures(text):
    """Read 'temp T veb V delta D' lines; every temperature must appear exactly once."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            if line.strip().startswith("temp "):
                raise CheckError(f"unparsed line: {line.strip()!r}")
            continue
        try:
            celsius, veb, delta = (float(value) for value in match.groups())
        except ValueError:
            raise CheckError(f"figure is not a number: {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in (veb, delta)):
            raise CheckError(f"figure is not finite: {line.strip()!r}")
        key = round(celsius)
        if key not in TEMPERATURES or abs(celsius - key) > 1e-9:
            raise CheckError(f"unexpected temperature {celsius}")
        if key in found:
            raise CheckError(f"temperature {key} printed twice")
        found[key] = (veb, delta)
    missing = [str(celsius) for celsius in TEMPERATURES if celsius not in found]
    if missing:
        raise CheckError(f"missing temperatures: {', '.join(missing)}")
    return found


def simulate(deck, netlist, folder):
    """Run the deck on one netlist of the array and return what ngspice printed."""
    try:
        return ngspice.run_on(deck, netlist, folder, "pnp_array.spice", timeout=300)
    except ngspice.NgspiceError as error:
        raise CheckError(str(error)) from None


def deviation(measured, expected):
    return measured / expected - 1


def report(schematic, extracted):
    """Return the table lines and whether every figure holds."""
    lines = ["temp_C  veb_sch_V  veb_ext_V  vt_ln8_mV  delta_hand_mV  delta_sch_mV  delta_ext_mV"]
    worst_delta = (0.0, None)
    worst_match = (0.0, None)
    for celsius in TEMPERATURES:
        hand = hand_delta(celsius)
        veb_sch, delta_sch = schematic[celsius]
        veb_ext, delta_ext = extracted[celsius]
        lines.append(f"{celsius:6d}  {veb_sch:9.4f}  {veb_ext:9.4f}  {1e3 * thermal_delta(celsius):9.2f}  "
                     f"{1e3 * hand:13.2f}  "
                     f"{1e3 * delta_sch:12.2f}  {1e3 * delta_ext:12.2f}")
        for name, value in (("schematic", delta_sch), ("extracted", delta_ext)):
            error = deviation(value, hand)
            if abs(error) >= abs(worst_delta[0]):
                worst_delta = (error, f"{name} at {celsius} C")
        for name, value, reference in (("veb", veb_ext, veb_sch), ("delta", delta_ext, delta_sch)):
            error = deviation(value, reference)
            if abs(error) >= abs(worst_match[0]):
                worst_match = (error, f"{name} at {celsius} C")
    delta_ok = abs(worst_delta[0]) <= DELTA_TOLERANCE
    match_ok = abs(worst_match[0]) <= EXTRACTED_TOLERANCE
    lines.append(f"delta-VBE {'PASS' if delta_ok else 'FAIL'}: worst {100 * worst_delta[0]:+.2f}% "
                 f"against nf Vt ln {RATIO} ({worst_delta[1]}), limit {100 * DELTA_TOLERANCE:.0f}%")
    lines.append(f"extracted {'PASS' if match_ok else 'FAIL'}: worst {100 * worst_match[0]:+.2f}% "
                 f"against the schematic ({worst_match[1]}), limit {100 * EXTRACTED_TOLERANCE:.0f}%")
    return lines, delta_ok and match_ok


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rickl.checks.pnp_array")
    parser.add_argument("--schematic", default="build/netlist/pnp_array.spice")
    parser.add_argument("--extracted", default="build/extracted/pnp_array.spice")
    parser.add_argument("--deck", default=str(ROOT / "benches" / "pnp_array_vbe.sp"))
    parser.add_argument("--run", default="build/characterise/pnp_array")
    args = parser.parse_args(argv)
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    figures = {}
    try:
        for name in ("schematic", "extracted"):
            netlist = getattr(args, name)
            print(f"pnp_array: simulating {netlist} in {args.run}/{name}")
            figures[name] = parse_figures(simulate(args.deck, netlist, Path(args.run, name)))
        lines, ok = report(figures["schematic"], figures["extracted"])
    except (CheckError, OSError, RuntimeError) as error:
        print(f"pnp_array: ERROR {error}")
        return 2
    for line in lines:
        print(f"pnp_array: {line}")
    Path(args.run, "report.txt").write_text("\n".join(lines) + "\n")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
