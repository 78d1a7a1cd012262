"""Cold-start time of the rectifier."""

import os
import sys

from rickl.benches import raw
from rickl.benches.run import (BENCHES, BenchError, conditions, final_state, simulate,
                               start_state, write_bench)
from rickl.benches.steady import steady

STEP = 100e-12
CHUNK = 5e-6
STOP = 60e-6
TARGET_FRACTION = 0.9
TARGET_FLOOR = 1.0
COLD_LIMIT = 1e-3
DEFAULT_FREQ = 900e6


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


def cold_start(run, state, level, report=print):
    """Run from state in chunks until the output reaches level; returns (vstart, t90 or None)."""
    elapsed = 0.0
    vstart = None
    while elapsed < STOP - 1e-12:
        length = min(CHUNK, STOP - elapsed)
        cycles = max(1, round(length / run.period))
        stop = cycles * run.period
        write_bench(run, state, STEP, stop, 0.0)
        data = simulate(run, BENCHES / "startup.sp", f"cold{int(round(elapsed / CHUNK)) + 1}")
        if vstart is None:
            vstart = data["v(out)"][0]
        crossing = first_crossing(data["time"], data["v(out)"], level)
        report(f"* {1e6 * (elapsed + stop):.1f} us: vout {data['v(out)'][-1]:.4f} V")
        if crossing is not None:
            return vstart, elapsed + crossing
        state = final_state(data, run.nodes)
        elapsed += stop
    return vstart, None


def main(argv=None):
    try:
        run = conditions(freq=DEFAULT_FREQ)
        settled = start_state(run.corner, run.freq, run.nodes)
        final = warm_final(run, settled)
        level = target(final)
        print(f"* final {final:.5f} V, target {level:.5f} V")

        # Every .ic value is scaled; the cold start scales them by 0
        scale = float(os.environ.get("RICKL_COLD_SCALE", "0"))
        vstart, t90 = cold_start(run, {node: value * scale for node, value in settled.items()}, level)
    except (BenchError, raw.RawError, KeyError) as error:
        print(f"startup: ERROR {error}", file=sys.stderr)
        return 2
    print(f"vstart = {vstart:.6f}")
    print(f"vfinal = {final:.6f}")
    if abs(vstart) > COLD_LIMIT:
        print(f"startup: ERROR the cold start began at {vstart:.4f} V, not at 0 V", file=sys.stderr)
        return 1
    if t90 is None:
        # Reported as the stop time, which the row's limit is below; t90_reached says which it is
        print(f"t90 = {1e6 * STOP:.3f}")
        print("t90_reached = 0")
    else:
        print(f"t90 = {1e6 * t90:.3f}")
        print("t90_reached = 1")
    return 0


if __name__ == "__main__":
    sys.exit(main())
