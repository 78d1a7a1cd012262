"""Detector through a loss of the carrier and its return."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

from rickl.benches import release
from rickl.benches.run import BENCHES, BenchError, simulate

DECK = BENCHES / "power_cycle.sp"

# Rail before the loss, and the decay of the 20 pF storage into the 1 MOhm core
LEVEL = 1.3
TAU = 20e-12 * 1e6
HOLD = 20e-6

# Rail points on the decay every DECAY_STEP over its first DECAY_SPAN, then every PLATEAU_STEP; the source's
# points are breakpoints, so they set the step where the rail moves
DECAY_STEP = 0.5e-6
DECAY_SPAN = 5 * TAU
PLATEAU_STEP = 20e-6
MAX_STEP = 2e-6

# Hold at the top after the return, long enough for the late rise of a fast ramp to settle
TOP_HOLD = 20e-6

# Rail covered by each point of the return. The points are breakpoints, which set the time step. In the 42 runs
# of the power_cycle row on one extracted layout drawn while mending issue 32 (scratch runs, 25 December 2026),
# steps of 20 mV gave the misses, vfall, tfall and tlow of release.RESOLUTION's 4 mV, and vreturn within 0.7 mV,
# in about a third of the time
RETURN_STEP = 0.02

# valid must fall under half the rail, then under LOW_FRACTION of it until the rail returns. Below
# release.FLOOR of rail the bounds are taken at the floor, because ngspice resolves node voltages only
# to about a microvolt and a fraction of a vanishing rail means nothing.
LOW_FRACTION = 0.1

# Largest load on valid that the bench takes: a value past it is more likely a unit slip than a load
MAX_LOAD = 1e-9


@dataclass
class Cycle:
    """Rail waveform: held at LEVEL, decaying for off seconds, then rising at slope to top and held."""

    off: float
    slope: float
    top: float

    @property
    def loss(self):
        return HOLD

    @property
    def back(self):
        return self.loss + self.off

    @property
    def low_point(self):
        return LEVEL * math.exp(-self.off / TAU)

    @property
    def peak(self):
        return self.back + (self.top - self.low_point) / self.slope

    @property
    def stop(self):
        return self.peak + TOP_HOLD

    @property
    def points(self):
        points = [(0.0, LEVEL), (self.loss, LEVEL)]
        count = int(round(min(self.off, DECAY_SPAN) / DECAY_STEP))
        times = [index * DECAY_STEP for index in range(1, count + 1)]
        times += [times[-1] + index * PLATEAU_STEP
                  for index in range(1, int((self.off - times[-1]) / PLATEAU_STEP) + 1)]
        times = [time for time in times if time < self.off - DECAY_STEP / 2] + [self.off]
        points += [(self.loss + time, LEVEL * math.exp(-time / TAU)) for time in times]

        # Rise in steps of RETURN_STEP of rail
        steps = max(1, math.ceil((self.top - self.low_point) / RETURN_STEP))
        points += [(self.back + index * (self.peak - self.back) / steps,
                    self.low_point + index * (self.top - self.low_point) / steps)
                   for index in range(1, steps + 1)]
        points.append((self.stop, self.top))
        return points


def write_bench(run, cycle, load=0.0, name="bench.spice"):
    """Write the rail's source, the load on valid, the saved vectors and the analysis."""
    pairs = [f"{time:.12g} {volts:.9g}" for time, volts in cycle.points]
    lines = ["vramp ramp 0 pwl("]
    lines += ["+ " + " ".join(pairs[start:start + 6]) for start in range(0, len(pairs), 6)]
    lines += ["+ )"]
    if load > 0:
        lines += [f"cload valid 0 {load:.6g}"]
    lines += [".save v(vdd) v(valid) i(vrail)", f".tran {MAX_STEP:.6g} {cycle.stop:.12g} 0 {MAX_STEP:.6g}"]
    run.folder.mkdir(parents=True, exist_ok=True)
    (run.folder / name).write_text("\n".join(lines) + "\n")


def bound(rail, fraction):
    return fraction * max(rail, release.FLOOR)


def window(data, start, stop):
    """Times, rail and valid from start to stop."""
    times, rail, valid = release.vectors(data, "time", "v(vdd)", "v(valid)")
    slack = 1e-9 * times[-1]
    kept = [index for index, time in enumerate(times) if start - slack <= time <= stop + slack]
    return [times[index] for index in kept], [rail[index] for index in kept], [valid[index] for index in kept]


def released(data, cycle):
    """valid stands above half the rail just before the loss."""
    _, rail, valid = window(data, cycle.loss - HOLD / 2, cycle.loss)
    if not rail:
        raise BenchError("the run has no point before the loss")
    if any(output <= volts / 2 for volts, output in zip(rail, valid)):
        raise BenchError(f"valid is not high at {LEVEL} V before the loss, so the detector never released")


def fall(data, cycle):
    """The first crossing of valid down through half the rail while the carrier is off, or None, and the first
    crossing back up after it, or None."""
    times, rail, valid = window(data, cycle.loss, cycle.back)
    found = release.crossings(rail, valid, times)
    first = next((index for index, crossing in enumerate(found) if not crossing.rising), None)
    if first is None:
        return None, None
    return found[first], next((crossing for crossing in found[first:] if crossing.rising), None)


def settle(data, cycle, after):
    """Time at which valid falls under LOW_FRACTION of the rail and stays there until the rail returns.

    Returns (time or None, the first breach after it as (rail, valid) or None).
    """
    times, rail, valid = window(data, after, cycle.back)
    start = next((index for index, (volts, output) in enumerate(zip(rail, valid))
                  if output <= bound(volts, LOW_FRACTION)), None)
    if start is None:
        return None, None
    breach = next(((volts, output) for volts, output in zip(rail[start:], valid[start:])
                   if output > bound(volts, LOW_FRACTION)), None)
    return times[start], breach


def comeback(data, cycle):
    """Misses on the return, and the rail at valid's rise when it rises once."""
    times, rail, valid = window(data, cycle.back, cycle.stop)
    misses = []
    early = next(((volts, output) for volts, output in zip(rail, valid)
                  if volts < release.LOW_RAIL and output > bound(volts, 0.5)), None)
    if early:
        misses.append(f"valid is {early[1]:.3f} V at a rail of {early[0]:.3f} V on the return, "
                      f"above half the rail below {release.LOW_RAIL} V")
    found = release.crossings(rail, valid, times)
    try:
        rise = release.one_crossing(found, True, "up on the return")
    except release.ReleaseFault as error:
        misses.append(str(error))
        rise = None
    return misses, rise


def judge(data, cycle):
    """The misses of one run and its figures."""
    times = release.vectors(data, "time", "v(vdd)", "v(valid)")[0]
    if times[-1] < cycle.stop * (1 - 1e-9):
        raise BenchError(f"the run ends at {1e6 * times[-1]:.3f} us, before its stop at {1e6 * cycle.stop:.3f} us")
    released(data, cycle)
    misses = []
    figures = {}

    # Fall while the rail collapses
    crossing, rebound = fall(data, cycle)
    if rebound is not None:
        misses.append(f"valid rises again through half the rail at {rebound.rail:.4f} V while the carrier is off")
    if crossing is None:
        misses.append(f"valid does not fall through half the rail within {1e6 * cycle.off:g} us of the loss")
        settled, breach = None, None
    else:
        figures["vfall"] = crossing.rail
        figures["tfall"] = 1e6 * (crossing.time - cycle.loss)
        settled, breach = settle(data, cycle, crossing.time)
    if crossing is not None and settled is None:
        misses.append(f"valid does not fall under {LOW_FRACTION:g} of the rail before the carrier returns")
    elif breach:
        misses.append(f"valid rises to {breach[1]:.4f} V at a rail of {breach[0]:.4f} V while the carrier is off, "
                      f"above {LOW_FRACTION:g} of the rail")
    if settled is not None:
        figures["tlow"] = 1e6 * (settled - cycle.loss)

    # Return
    late, rise = comeback(data, cycle)
    misses += late
    if rise is not None:
        figures["vreturn"] = rise
    return misses, figures


def number(given, variable, what):
    """A value and its text from the option or else the signoff variable; a missing or garbled one fails."""
    text = os.environ.get(variable, "") if given is None else str(given)
    try:
        return float(text), text
    except ValueError:
        raise BenchError(f"the {what} is not a number: {text!r}") from None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rickl.benches.power_cycle")
    parser.add_argument("--top", type=float, required=True, help="rail at the end of the return in V")
    parser.add_argument("--off", type=float, help="time the carrier stays off in s (default: SIGNOFF_OFF)")
    parser.add_argument("--cload", type=float, help="capacitance from valid to ground in F, 0 for none "
                        "(default: SIGNOFF_CLOAD)")
    args = parser.parse_args(argv)
    try:
        run = release.conditions()
        off, text = number(args.off, "SIGNOFF_OFF", "time off")
        if not (math.isfinite(off) and off >= DECAY_STEP):
            raise BenchError(f"the time off must be at least {DECAY_STEP:g} s, got {text!r}")
        load, text = number(args.cload, "SIGNOFF_CLOAD", "load on valid")
        if not (math.isfinite(load) and 0 <= load <= MAX_LOAD):
            raise BenchError(f"the load on valid must lie from 0 to {MAX_LOAD:g} F, got {text!r}")
        if not (math.isfinite(args.top) and args.top > LEVEL):
            raise BenchError(f"--top must lie above {LEVEL} V, got {args.top}")
        cycle = Cycle(off, release.read_slope(run.corner), args.top)
        print(f"* {run.corner}: {LEVEL} V, decay with {1e6 * TAU:g} us for {1e6 * off:g} us to "
              f"{cycle.low_point:.4g} V, return at {cycle.slope / 1e6:g} V/us to {args.top:g} V, "
              + (f"{1e15 * load:g} fF from valid to ground" if load else "valid unloaded"))

        write_bench(run, cycle, load)
        data = simulate(run, DECK, "power_cycle")
        misses, figures = judge(data, cycle)
    except BenchError as error:
        print(f"power_cycle: ERROR {error}", file=sys.stderr)
        return 2
    for miss in misses:
        print(f"* miss: {miss}")
    units = {"vfall": "V", "tfall": "us", "tlow": "us", "vreturn": "V"}
    for name, value in figures.items():
        print(f"* {name}: {value:.4f} {units[name]}")
    for name, value in figures.items():
        print(f"{name} = {value:.6f}")
    print(f"misses = {len(misses)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
