"""Release threshold of the detector."""

import argparse
import csv
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from rickl.benches import netlist, raw
from rickl.benches.run import BENCHES, BenchError, simulate

DECK = BENCHES / "release.sp"
SLOPES = BENCHES / "release_slopes.csv"
CELL = "detector"
PORTS = ("vdd", "valid", "0")

# Slopes in V/s, knee above the hold in V, hold and current window in s
# Run the stretch from the knee to the top and back to the hold at 10 V/ms, because it only sets the vmax rows.
# In signoff sim of the schematic at the seven corners against 1 V/ms throughout, vmax moved by at most 0.4 mV,
# iq not at all, and vrel and hyst by at most 1.4 mV save at ss_cold, where both moved by 2.2 mV. A run took 11 s
# in place of 20 s. The ss_cold shift comes from rounding at the 4 us step limit, which the old ramp also shows
# with its corners written out as numbers, and at a 1 us limit the two ramps' vrel and hyst agree within 0.14 mV.
SLOW_SLOPE = 1e3
TOP_SLOPE = 10e3
KNEE = 0.1
HOLD = 200e-6
IQ_WINDOW = 100e-6
LOW_RAIL = 0.8

# Rail at which the run stops on the way down. The falling threshold lies at 0.67 V or more at every corner
# (ss_hot, extracted), and a detector that has not fallen by 0.4 V fails on the missing crossing.
STOP_RAIL = 0.4

# Rail that one step may cover, which sets the step limit to 4 us at 1 V/ms and 40 ns at 0.1 V/us.
# At this limit the detector's schematic reads vrel 0.2 to 2.9 mV and hyst 1.0 to 4.3 mV lower than at a 1 us
# limit over the seven corners, at about a quarter of the run time.
RESOLUTION = 4e-3

# Points at or below 0.1 V of rail are not judged, because nothing in the detector conducts there and valid floats
FLOOR = 0.1

RATING_CLASSES = {
    "1v8": ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt",
            "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"),
    "3v3": ("sky130_fd_pr__nfet_03v3_nvt",),
    "5v0": ("sky130_fd_pr__nfet_05v0_nvt", "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5"),
}
UNRATED = ("sky130_fd_pr__pnp_", "sky130_fd_pr__res_")
MOS_TERMINALS = "dgsb"


class ReleaseFault(BenchError):
    """The output broke a rule of the ramp."""


@dataclass
class Run:
    """What signoff asks of one run."""

    folder: Path
    header: Path
    netlist: Path
    corner: str
    vdd: float


@dataclass
class Ramp:
    """Rail waveform: up to top, down to hold_level, held there, and down to 0 V, unless it only rises.

    The full ramp runs at top_slope between the knee, KNEE above hold_level, and the top, and at slope elsewhere.
    """

    top: float
    hold_level: float
    slope: float
    top_slope: float = TOP_SLOPE
    rising_only: bool = False

    @property
    def knee(self):
        return self.hold_level + KNEE

    @property
    def peak(self):
        if self.rising_only:
            return self.top / self.slope
        return self.knee / self.slope + (self.top - self.knee) / self.top_slope

    @property
    def hold_start(self):
        return self.peak + (self.top - self.hold_level) / self.top_slope

    @property
    def hold_end(self):
        return self.hold_start + HOLD

    @property
    def points(self):
        # The deck's source takes five corners, and a rising ramp holds its top through those that it does not use
        if self.rising_only:
            return [(0.0, 0.0)] + [(index * self.peak, self.top) for index in range(1, 6)]
        return [(0.0, 0.0), (self.knee / self.slope, self.knee), (self.peak, self.top),
                (self.hold_start, self.hold_level), (self.hold_end, self.hold_level),
                (self.hold_end + self.hold_level / self.slope, 0.0)]

    @property
    def stop(self):
        if self.rising_only:
            return self.peak
        return self.hold_end + (self.hold_level - STOP_RAIL) / self.slope

    @property
    def step(self):
        return RESOLUTION / self.slope


@dataclass
class Crossing:
    """Where valid passes half the rail."""

    rail: float
    rising: bool
    time: float = None


def conditions(environ=os.environ):
    """Read the run's conditions from signoff's environment."""
    try:
        folder = Path(environ["SIGNOFF_DIR"])
        header = Path(environ["SIGNOFF_HEADER"])
        netlist_file = Path(environ["SIGNOFF_NETLIST"])
        corner = environ["SIGNOFF_CORNER"]
        text = environ["SIGNOFF_VDD"]
    except KeyError as missing:
        raise BenchError(f"signoff did not set {missing.args[0]}") from None
    try:
        vdd = float(text)
    except ValueError:
        raise BenchError(f"SIGNOFF_VDD is not a number: {text!r}") from None
    for path in (header, netlist_file):
        if not path.is_file():
            raise BenchError(f"missing input {path}")
    if not vdd > 0:
        raise BenchError(f"SIGNOFF_VDD must be positive, got {vdd}")
    return Run(folder, header, netlist_file, corner, vdd)


def read_slope(corner, path=SLOPES):
    """Rising slope of the rail at one corner in V/s; the table gives V/us."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no slope table {path}")
    with open(path, newline="") as handle:
        rows = [row for row in csv.DictReader((line for line in handle if not line.startswith("#")),
                                              skipinitialspace=True)
                if row.get("corner") == corner]
    if not rows:
        raise BenchError(f"{path} has no row for corner {corner}")
    if len(rows) > 1:
        raise BenchError(f"{path} has {len(rows)} rows for corner {corner}")
    text = rows[0].get("slope")
    try:
        slope = float(text)
    except (TypeError, ValueError):
        raise BenchError(f"{path}: the slope at {corner} is not a number: {text!r}") from None
    if not (math.isfinite(slope) and slope > 0):
        raise BenchError(f"{path}: the slope at {corner} must be positive, got {text!r}")
    return slope * 1e6


def kit_devices(path):
    """Rated transistors of the detector, flattened from the netlist."""
    kept = {model for models in RATING_CLASSES.values() for model in models}
    devices = netlist.flatten(Path(path).read_text(), CELL, PORTS, kept, UNRATED)
    for device in devices:
        if len(device.nodes) != len(MOS_TERMINALS):
            raise BenchError(f"{device.path} has {len(device.nodes)} terminals, not {len(MOS_TERMINALS)}")
    return devices


def probes(devices):
    """Saved vectors of every device node that the deck does not save already."""
    nodes = {node for device in devices for node in device.nodes if node != "0"}
    return sorted(f"v({node})" for node in nodes - set(PORTS))


def write_bench(run, ramp, saved=(), name="bench.spice"):
    """Write the ramp's corners, the saved vectors and the analysis."""
    corners = ramp.points[1:]
    times = " ".join(f"t{index}={time:.12g}" for index, (time, _) in enumerate(corners, start=1))
    levels = " ".join(f"v{index}={volts:.9g}" for index, (_, volts) in enumerate(corners, start=1))
    lines = [f".param {times}", f".param {levels}", ".save v(vdd) v(valid) i(vrail)"]
    saved = list(saved)
    lines += [".save " + " ".join(saved[start:start + 8]) for start in range(0, len(saved), 8)]
    lines.append(f".tran {ramp.step:.6g} {ramp.stop:.12g} 0 {ramp.step:.6g}")
    run.folder.mkdir(parents=True, exist_ok=True)
    (run.folder / name).write_text("\n".join(lines) + "\n")


def vectors(data, *names):
    try:
        return [data[name] for name in names]
    except KeyError as missing:
        raise BenchError(f"the run saved no {missing.args[0]}") from None


def split(data, peak):
    """Rail and valid on the way up to the peak and on the way down from it."""
    times, rail, valid = vectors(data, "time", "v(vdd)", "v(valid)")
    slack = 1e-9 * peak
    up = [index for index, time in enumerate(times) if time <= peak + slack]
    down = [index for index, time in enumerate(times) if time >= peak - slack]
    return ([rail[index] for index in up], [valid[index] for index in up]), \
           ([rail[index] for index in down], [valid[index] for index in down])


def crossings(rail, valid, times=None):
    """Every crossing of valid through half the rail, over points where the rail is above the floor.

    With times, each crossing also carries its interpolated time.
    """
    found = []
    previous = None
    for index, (volts, output) in enumerate(zip(rail, valid)):
        if volts <= FLOOR:
            continue
        margin = output - volts / 2
        if previous is not None and (margin > 0) != (previous[2] > 0):
            fraction = previous[2] / (previous[2] - margin)
            time = None if times is None else times[previous[0]] + fraction * (times[index] - times[previous[0]])
            found.append(Crossing(previous[1] + fraction * (volts - previous[1]), margin > 0, time))
        previous = (index, volts, margin)
    return found


def one_crossing(found, rising, way):
    """The rail at the only crossing of one ramp, which must go the expected way."""
    edge = "rise" if rising else "fall"
    if not found:
        raise ReleaseFault(f"valid does not {edge} through half the rail on the way {way}")
    if len(found) > 1:
        rails = ", ".join(f"{crossing.rail:.3f}" for crossing in found)
        raise ReleaseFault(f"valid crosses half the rail {len(found)} times on the way {way}, at {rails} V")
    if found[0].rising != rising:
        raise ReleaseFault(f"valid crosses half the rail the wrong way on the way {way}, at {found[0].rail:.3f} V")
    return found[0].rail


def release_rail(data, peak):
    """Rail at which valid rises through half of it, with valid low everywhere below 0.8 V."""
    (rail, valid), _ = split(data, peak)
    for volts, output in zip(rail, valid):
        if FLOOR < volts < LOW_RAIL and output > volts / 2:
            raise ReleaseFault(f"valid is {output:.3f} V at a rail of {volts:.3f} V on the way up, "
                               f"above half the rail below {LOW_RAIL} V")
    vrel = one_crossing(crossings(rail, valid), True, "up")
    if vrel < LOW_RAIL:
        raise ReleaseFault(f"valid rises through half the rail at {vrel:.4f} V, below {LOW_RAIL} V")
    return vrel


def fall_rail(data, peak):
    """Rail at which valid falls through half of it on the way down."""
    _, (rail, valid) = split(data, peak)
    return one_crossing(crossings(rail, valid), False, "down")


def quiescent(data, ramp):
    """Mean rail current in nA over the last part of the hold."""
    times, current = vectors(data, "time", "i(vrail)")
    try:
        return 1e9 * raw.average(times, current, ramp.hold_end - IQ_WINDOW, ramp.hold_end)
    except raw.RawError as error:
        raise BenchError(str(error)) from None


def worst_voltages(data, devices):
    """Largest voltage between two terminals of any device of each rating class, with the device."""
    length = len(vectors(data, "time")[0])
    worst = {rating: (0.0, None) for rating in RATING_CLASSES}
    for device in devices:
        rating = next(rating for rating, models in RATING_CLASSES.items() if device.model in models)
        series = [[0.0] * length if node == "0" else vectors(data, f"v({node})")[0] for node in device.nodes]
        largest = max(max(point) - min(point) for point in zip(*series))
        if largest > worst[rating][0]:
            worst[rating] = (largest, device.path)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rickl.benches.release")
    parser.add_argument("--top", type=float, required=True, help="highest rail of the ramp in V")
    parser.add_argument("--fast", action="store_true",
                        help="rising ramp only, at the corner's slope from benches/release_slopes.csv")
    args = parser.parse_args(argv)
    try:
        run = conditions()
        if not args.top > 0:
            raise BenchError(f"--top must be positive, got {args.top}")

        # Set up the ramp and the probes of its mode
        if args.fast:
            ramp = Ramp(args.top, args.top, read_slope(run.corner), rising_only=True)
            devices = []
            print(f"* {run.corner}: rising ramp to {args.top:g} V at {ramp.slope / 1e6:g} V/us, "
                  f"step {1e9 * ramp.step:.4g} ns")
        else:
            ramp = Ramp(args.top, run.vdd, SLOW_SLOPE)
            if not args.top > ramp.knee:
                raise BenchError(f"--top {args.top:g} V must lie above SIGNOFF_VDD {run.vdd:g} V "
                                 f"by more than {KNEE:g} V")

        # Stop a mismatch sample at the knee, because the sampled rows read vrel alone
        sample = not args.fast and os.environ.get("SIGNOFF_SEED", "").strip() != ""
        if sample:
            ramp = Ramp(ramp.knee, ramp.knee, SLOW_SLOPE, rising_only=True)
            devices = []
            print(f"* {run.corner} sample {os.environ['SIGNOFF_SEED']}: rising ramp to {ramp.top:g} V at "
                  f"{SLOW_SLOPE / 1e3:g} V/ms, step {1e6 * ramp.step:.4g} us, vrel only")
        elif not args.fast:
            devices = kit_devices(run.netlist)
            print(f"* {run.corner}: ramp to {args.top:g} V and back, {SLOW_SLOPE / 1e3:g} V/ms below "
                  f"{ramp.knee:g} V and {TOP_SLOPE / 1e3:g} V/ms above, hold at {run.vdd:g} V, "
                  f"step {1e6 * ramp.step:.4g} us, {len(devices)} rated transistors")

        # Simulate and judge the edges
        write_bench(run, ramp, probes(devices))
        data = simulate(run, DECK, "release_fast" if args.fast else "release")
        vrel = release_rail(data, ramp.peak)
        print(f"* valid rises at {vrel:.4f} V")
        full = not args.fast and not sample
        if full:
            vfall = fall_rail(data, ramp.peak)
            print(f"* valid falls at {vfall:.4f} V")
            iq = quiescent(data, ramp)
            worst = worst_voltages(data, devices)
            for rating, (volts, path) in worst.items():
                print(f"* {rating}: {volts:.4f} V" + (f" on {path}" if path else ", no device"))
    except ReleaseFault as error:
        print(f"release: ERROR {error}", file=sys.stderr)
        return 1
    except BenchError as error:
        print(f"release: ERROR {error}", file=sys.stderr)
        return 2
    print(f"vrel = {vrel:.6f}")
    if full:
        print(f"hyst = {1e3 * (vrel - vfall):.4f}")
        print(f"iq = {iq:.4f}")
        for rating, (volts, _) in worst.items():
            print(f"vmax_{rating} = {volts:.6f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
