"""Supply current of the detector before and after release."""

import argparse
import sys

from rickl.benches import raw
from rickl.benches.release import RESOLUTION, SLOW_SLOPE, ReleaseFault, conditions
from rickl.benches.run import BENCHES, BenchError, simulate

DECK = BENCHES / "detector_currents.sp"

# Rails held in turn, in V, with whether valid must be high there; two below every corner's release
# and two above every falling threshold, reached from below the release so that valid rises once
HOLDS = ((0.6, False), (0.8, False), (1.5, True), (1.2, True))
HOLD = 300e-6
WINDOW = 100e-6


def steps(holds=HOLDS, slope=SLOW_SLOPE, hold=HOLD):
    """PWL corners of the rail: a ramp at slope to each level, then a hold there; and each hold's end."""
    points = [(0.0, 0.0)]
    ends = []
    for level, _ in holds:
        time, volts = points[-1]
        time += abs(level - volts) / slope
        points += [(time, level), (time + hold, level)]
        ends.append(time + hold)
    return points, ends


def name(level, high):
    """Figure name of one hold, for example iq_1v2 after release and ipre_0v8 before."""
    volts = f"{level:.1f}".replace(".", "v")
    return f"{'iq' if high else 'ipre'}_{volts}"


def write_bench(run, points, step, name_="bench.spice"):
    corners = " ".join(f"{time:.12g} {volts:.9g}" for time, volts in points)
    lines = [f"vramp ramp 0 pwl({corners})", ".save v(vdd) v(valid) i(vrail)",
             f".tran {step:.6g} {points[-1][0]:.12g} 0 {step:.6g}"]
    run.folder.mkdir(parents=True, exist_ok=True)
    (run.folder / name_).write_text("\n".join(lines) + "\n")


def hold_currents(data, ends, holds=HOLDS, window=WINDOW):
    """Mean rail current in nA over the last window of each hold; valid must sit on the right side."""
    try:
        times, rail, valid, current = (data[key] for key in ("time", "v(vdd)", "v(valid)", "i(vrail)"))
    except KeyError as missing:
        raise BenchError(f"the run saved no {missing.args[0]}") from None
    figures = {}
    for (level, high), end in zip(holds, ends):
        try:
            volts = raw.interpolate(times, rail, end)
            output = raw.interpolate(times, valid, end)
            mean = raw.average(times, current, end - window, end)
        except raw.RawError as error:
            raise BenchError(str(error)) from None
        if (output > volts / 2) != high:
            raise ReleaseFault(f"valid is {output:.3f} V at the end of the hold at {level:g} V, "
                               f"expected {'high' if high else 'low'}")
        figures[name(level, high)] = 1e9 * mean
    return figures


def main(argv=None):
    argparse.ArgumentParser(prog="python -m rickl.benches.detector_currents").parse_args(argv)
    try:
        run = conditions()
        points, ends = steps()
        step = RESOLUTION / SLOW_SLOPE
        print(f"* {run.corner}: holds at {', '.join(f'{level:g}' for level, _ in HOLDS)} V, "
              f"{SLOW_SLOPE / 1e3:g} V/ms between, step {1e6 * step:.4g} us")
        write_bench(run, points, step)
        data = simulate(run, DECK, "currents")
        figures = hold_currents(data, ends)
    except ReleaseFault as error:
        print(f"detector_currents: ERROR {error}", file=sys.stderr)
        return 1
    except BenchError as error:
        print(f"detector_currents: ERROR {error}", file=sys.stderr)
        return 2
    for key, value in figures.items():
        print(f"{key} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
