"""Steady-state output and efficiency of the rectifier."""

import argparse
import math
import os
import sys
from dataclasses import dataclass

from rickl.benches import raw
from rickl.benches.run import (BENCHES, FEED_NODES, BenchError, conditions, final_state, point_state, read_size,
                               simulate, size_argument, start_state, write_bench)

# At 25 ps the extracted chain's PCE read 0.79% low at ss_cold against half that step;
# 10 ps holds it within 0.06% of 5 ps at ss_cold, tt and ff_hot
WINDOW_STEP = 10e-12
SETTLE_STEP = 100e-12
WINDOW_CYCLES = 500
LEAD_CYCLES = 100
EDGE_CYCLES = 50
SETTLE_CYCLES = 4000
RELAX_CYCLES = 3000
STORAGE_LIMIT = 0.01
DRIFT_LIMIT = 2e-4
ATTEMPTS = 6

# A point away from the start table first runs coarse for this many output time constants, taken with
# an output resistance of POINT_ROUT, because a window's correction closes only part of a large error
POINT_SETTLE = 4
POINT_ROUT = 0.5e6


@dataclass
class Window:
    """Figures of one averaging window."""

    vout: float
    load_power: float
    input_power: float
    storage_power: float
    drift: float
    slope: float
    state: dict = None

    @property
    def pce(self):
        return 100 * (self.load_power + self.storage_power) / self.input_power

    @property
    def storage_ratio(self):
        return self.storage_power / self.load_power

    @property
    def accepted(self):
        return abs(self.storage_ratio) < STORAGE_LIMIT and abs(self.drift) < DRIFT_LIMIT


def measure(data, start, stop, period, load, storage):
    """Average over [start, stop], which must span whole carrier cycles."""
    try:
        times = data["time"]
        vout = data["v(out)"]
        vsource = data["v(src)"]
        current = data["i(vsrc)"]
    except KeyError as missing:
        raise BenchError(f"the run saved no {missing.args[0]}") from None
    cycles = (stop - start) / period
    if abs(cycles - round(cycles)) > 1e-6 or round(cycles) < 2 * EDGE_CYCLES:
        raise BenchError(f"window of {cycles:.3f} cycles is not a whole number of at least {2 * EDGE_CYCLES}")
    try:
        mean = raw.average(times, vout, start, stop)
        load_power = raw.average(times, [value * value for value in vout], start, stop) / load
        input_power = raw.average(times, [-v * i for v, i in zip(vsource, current)], start, stop)
        edge = EDGE_CYCLES * period
        first = raw.average(times, vout, start, start + edge)
        last = raw.average(times, vout, stop - edge, stop)
        begin = raw.interpolate(times, vout, start)
        end = raw.interpolate(times, vout, stop)
    except raw.RawError as error:
        raise BenchError(str(error)) from None
    if mean <= 0 or input_power <= 0:
        raise BenchError(f"no rectified output: vout {mean:.4g} V, input power {input_power:.4g} W")

    # Power that the storage capacitor takes over the window, credited to the output
    storage_power = storage * (end * end - begin * begin) / (2 * (stop - start))
    slope = (last - first) / (stop - start - edge)
    return Window(mean, load_power, input_power, storage_power, (last - first) / mean, slope)


def next_state(state, window, history, load, storage):
    """Move the chain towards the output at which it stops drifting."""
    history.append((window.vout, window.slope))
    if len(history) >= 2 and history[-1][1] != history[-2][1]:
        (v1, s1), (v2, s2) = history[-2], history[-1]
        target = v2 - s2 * (v2 - v1) / (s2 - s1)
    else:
        # The chain's output resistance is far below the load, so the output settles much faster than RC
        target = window.vout + window.slope * load * storage / 8
    target = min(max(target, 0.7 * window.vout), 1.3 * window.vout)
    ratio = target / window.vout
    return {node: value if node in FEED_NODES else value * ratio for node, value in state.items()}


def pinned(state, level):
    """The chain scaled so that its output sits at level; the feed nodes keep their values."""
    if not state.get("out", 0.0) > 0:
        raise BenchError(f"relaxation left no positive output to scale: {state.get('out')!r}")
    ratio = level / state["out"]
    return {node: value if node in FEED_NODES else value * ratio for node, value in state.items()}


def settle(conditions_, state, cycles, label):
    """Coarse run from a state; returns the state at its last whole cycle."""
    stop = cycles * conditions_.period
    write_bench(conditions_, state, SETTLE_STEP, stop, stop - 2 * conditions_.period)
    data = simulate(conditions_, BENCHES / "steady.sp", label)
    return final_state(data, conditions_.nodes)


def steady(conditions_, state, attempts=ATTEMPTS, report=print, step=WINDOW_STEP):
    """Run windows until one is accepted; returns the last window and the attempt count."""
    storage = conditions_.storage
    period = conditions_.period
    start = LEAD_CYCLES * period
    stop = (LEAD_CYCLES + WINDOW_CYCLES) * period
    history = []
    for attempt in range(1, attempts + 1):
        # Let the inner nodes follow a jump of the output before the next window
        # The coarse relaxation drifts back towards its own, slightly lower fixed point, which stalled a
        # 21-stage chain at one level for four windows, so the chain is scaled back to the target after it.
        if attempt > 1:
            level = state["out"]
            state = settle(conditions_, state, RELAX_CYCLES, f"relax{attempt}")
            state = pinned(state, level)
        write_bench(conditions_, state, step, stop, 0.0)
        data = simulate(conditions_, BENCHES / "steady.sp", f"window{attempt}")
        window = measure(data, start, stop, period, conditions_.load, storage)
        window.state = final_state(data, conditions_.nodes)
        report(f"* attempt {attempt}: vout {window.vout:.5f} V, pce {window.pce:.3f}%, "
               f"storage {100 * window.storage_ratio:+.3f}% of load, drift {100 * window.drift:+.4f}%")
        if window.accepted:
            return window, attempt
        state = next_state(window.state, window, history, conditions_.load, storage)
    return window, attempts


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rickl.benches.steady")
    parser.add_argument("--settle", action="store_true",
                        help="coarse settling from 0 V at every node; prints the node voltages")
    parser.add_argument("--refine", action="store_true",
                        help="the bench from the start table; prints the node voltages after its accepted window")
    parser.add_argument("--point", action="store_true",
                        help="a point of the model table at any amplitude and load; prints the input power and "
                             "the node voltages after its accepted window")
    size_argument(parser)
    args = parser.parse_args(argv)
    try:
        size = read_size(args.size)
        run = conditions(size=size)
        scale = float(os.environ.get("RICKL_START_SCALE", "1"))
        if args.settle:
            state = {node: 0.0 for node in run.nodes}
            for round_ in range(1, 4):
                state = settle(run, state, SETTLE_CYCLES * round_ * 4, f"settle{round_}")
            for node, value in state.items():
                print(f"{node} = {value:.6f}")
            return 0
        if args.point:
            table = os.environ.get("RICKL_POINT_TABLE")
            settled = point_state(run, size, table)
            if not table:
                constant = run.storage * run.load * POINT_ROUT / (run.load + POINT_ROUT)
                cycles = math.ceil(POINT_SETTLE * constant / run.period)
                print(f"* coarse run of {cycles} cycles from the scaled start table")
                settled = settle(run, settled, cycles, "presettle")
        else:
            settled = start_state(run.corner, run.freq, run.nodes, run.series, run.table)
        state = {node: value * scale for node, value in settled.items()}
        window, attempts = steady(run, state)
    except BenchError as error:
        print(f"steady: ERROR {error}", file=sys.stderr)
        return 2
    if (args.refine or args.point) and window.accepted:
        for node, value in window.state.items():
            print(f"{node} = {value:.6f}")
    if args.point:
        print(f"pin = {window.input_power:.6e}")
    print(f"vout = {window.vout:.6f}")
    print(f"pce = {window.pce:.4f}")
    print(f"storage_pct = {100 * window.storage_ratio:.4f}")
    print(f"drift_pct = {100 * window.drift:.5f}")
    print(f"attempts = {attempts}")
    if not window.accepted:
        print("steady: ERROR no window settled within the attempts", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
