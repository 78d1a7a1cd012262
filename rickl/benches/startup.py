"""Cold-start time of the rectifier."""

import argparse
import os
import sys

from rickl.benches import raw
from rickl.benches.run import (BENCHES, BenchError, conditions, final_state, nearest_table_corner, point_state,
                               read_size, simulate, size_argument, start_state, write_bench)
from rickl.benches.steady import steady

STEP = 100e-12
CHUNK = 5e-6
TARGET_FRACTION = 0.9
TARGET_FLOOR = 1.0
COLD_LIMIT = 1e-3
DEFAULT_FREQ = 900e6

# The row's limit is 50 us; the cold start stops just past it, so an unreached target fails the row
STOP = 50.5e-6


class WarmStart(BenchError):
    """The cold start did not begin at 0 V."""


def target(final):
    """Ninety percent of the larger of the block's own final value and 1.0 V."""
    return TARGET_FRACTION * max(final, TARGET_FLOOR)


def first_crossing(times, values, level):
    """First time a series reaches level, interpolated, or None."""
    for index in range(1, len(values)):
        if values[index - 1] < level <= values[index]:
            span = values[index] - values[index - 1]
            return times[index - 1] + (times[index] - times[index - 1]) * (level - values[index - 1]) / span
    if values and values[0] >= level:
        return times[0]
    return None


def warm_final(run, state, report=print):
    """Settled output of a warm run from the table, by the steady bench's rule at the coarse step."""
    window, attempts = steady(run, state, report=report, step=STEP)
    if not window.accepted:
        raise BenchError(f"the warm run did not settle in {attempts} windows")
    return window.vout


class ColdStart:
    """Output trace of a cold start, run in chunks from 0 V and extended on demand."""

    def __init__(self, run, state, report=print):
        self.run = run
        self.state = state
        self.report = report
        self.times = []
        self.values = []
        self.elapsed = 0.0
        self.chunks = 0
        self.vstart = None

    @property
    def finished(self):
        return self.elapsed >= STOP - 1e-12

    def extend(self):
        """Simulate the next chunk and append its output to the trace."""
        length = min(CHUNK, STOP - self.elapsed)
        cycles = max(1, round(length / self.run.period))
        stop = cycles * self.run.period
        write_bench(self.run, self.state, STEP, stop, 0.0)
        self.chunks += 1
        data = simulate(self.run, BENCHES / "startup.sp", f"cold{self.chunks}")
        if self.vstart is None:
            self.vstart = data["v(out)"][0]
            if abs(self.vstart) > COLD_LIMIT:
                raise WarmStart(f"the cold start began at {self.vstart:.4f} V, not at 0 V")
        self.times += [self.elapsed + time for time in data["time"]]
        self.values += data["v(out)"]
        self.state = final_state(data, self.run.nodes)
        self.elapsed += stop
        self.report(f"* {1e6 * self.elapsed:.1f} us: vout {data['v(out)'][-1]:.4f} V")

    def reach(self, level):
        """First time the output reaches level, running on until then or the stop time; None if never."""
        while True:
            crossing = first_crossing(self.times, self.values, level)
            if crossing is not None or self.finished:
                return crossing
            self.extend()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rickl.benches.startup")
    size_argument(parser)
    parser.add_argument("--nearest-start", action="store_true",
                        help="start the warm run from the table's corner of the same process and temperature, "
                             "or tt, for a corner that the table does not hold")
    parser.add_argument("--point", action="store_true",
                        help="start the warm run as the steady bench's --point does, for any amplitude and load")
    args = parser.parse_args(argv)
    try:
        size = read_size(args.size)
        run = conditions(size=size, freq=DEFAULT_FREQ)
        corner = run.corner
        if args.nearest_start:
            corner = nearest_table_corner(os.environ.get("SIGNOFF_PROCESS"), os.environ.get("SIGNOFF_TEMP"), run.table)
            print(f"* warm run from the start table's {corner} state")
        if args.point:
            settled = point_state(run, size, os.environ.get("RICKL_POINT_TABLE"))
        else:
            settled = start_state(corner, run.freq, run.nodes, table=run.table)

        # Every .ic value is scaled; the cold start scales them by 0
        scale = float(os.environ.get("RICKL_COLD_SCALE", "0"))
        cold = ColdStart(run, {node: value * scale for node, value in settled.items()})

        # Run cold first: a pump that never reaches the floor of the target fails without a warm run
        floor = target(0.0)
        t90 = cold.reach(floor)
        final = None
        if t90 is not None:
            final = warm_final(run, settled)
            level = target(final)
            print(f"* final {final:.5f} V, target {level:.5f} V")
            t90 = cold.reach(level)
        else:
            print(f"* the output did not reach {floor:.3f} V by {1e6 * cold.elapsed:.1f} us; no warm run")
    except WarmStart as error:
        print(f"startup: ERROR {error}", file=sys.stderr)
        print(f"vstart = {cold.vstart:.6f}")
        return 1
    except (BenchError, raw.RawError, KeyError) as error:
        print(f"startup: ERROR {error}", file=sys.stderr)
        return 2
    print(f"vstart = {cold.vstart:.6f}")
    if final is not None:
        print(f"vfinal = {final:.6f}")
    if t90 is None:
        # Reported as the stop time, which lies past the row's limit; t90_reached says which it is
        print(f"t90 = {1e6 * cold.elapsed:.3f}")
        print("t90_reached = 0")
    else:
        print(f"t90 = {1e6 * t90:.3f}")
        print("t90_reached = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
