"""Detector power-cycle bench."""

import math
import shutil
from pathlib import Path

import pytest

from rickl.benches import power_cycle, raw, release
from rickl.benches import run as bench_run
from rickl.benches.power_cycle import LEVEL, TAU, Cycle
from rickl.benches.run import BenchError
from test_release import printed, shown

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "power_cycle"
RELEASE_CASES = ROOT / "tests" / "cases" / "release"

# Off for 100 us, so that the rail passes under the floor at 51 us and returns through it; back at 0.1 V/us to 1.5 V
CYCLE = Cycle(100e-6, 0.1e6, 1.5)
STEP = 50e-9


def while_off(volts):
    """Time at which the decaying rail passes volts."""
    return CYCLE.loss + TAU * math.log(LEVEL / volts)


def on_return(volts):
    """Time at which the returning rail passes volts."""
    return CYCLE.back + (volts - CYCLE.low_point) / CYCLE.slope


def cycle_data(cycle=CYCLE, falls=(0.65,), rises=(1.0,), low=0.0):
    """Made-up run every 50 ns on the cycle's rail: valid toggles each time the rail passes a level.

    valid sits at the rail while high and at low times the rail while low. It toggles at the levels of falls
    while the carrier is off and at those of rises on the return.
    """
    corners = list(zip(*cycle.points))
    times = [index * STEP for index in range(int(cycle.stop / STEP) + 1)]
    times += [cycle.stop] if times[-1] < cycle.stop else []
    rail = [raw.interpolate(corners[0], corners[1], time) for time in times]
    down, up, high = list(falls), list(rises), True
    valid = []
    for time, volts in zip(times, rail):
        pending = down if time <= cycle.back else up
        while pending and (volts <= pending[0] if pending is down else volts >= pending[0]):
            high = not high
            pending.pop(0)
        valid.append(volts if high else low * volts)
    return {"time": times, "v(vdd)": rail, "v(valid)": valid, "i(vrail)": [0.0] * len(times)}


def lift(data, start, stop, level):
    """Set valid to level(rail) at the points strictly between start and stop."""
    data["v(valid)"] = [level(volts) if start < time < stop else output
                        for time, volts, output in zip(data["time"], data["v(vdd)"], data["v(valid)"])]
    return data


def held_data(pairs):
    """Made-up run at 1 us a point: 1.3 V with valid high up to the loss, then one (rail, valid) pair a point."""
    times = [0.0, CYCLE.loss] + [CYCLE.loss + index * 1e-6 for index in range(1, len(pairs) + 1)]
    return {"time": times, "v(vdd)": [LEVEL, LEVEL] + [volts for volts, _ in pairs],
            "v(valid)": [LEVEL, LEVEL] + [output for _, output in pairs]}


def judged(data, cycle=CYCLE):
    misses, figures = power_cycle.judge(data, cycle)
    print(f"misses {misses}, figures {figures}")
    return misses, figures


def signoff_environment(monkeypatch, tmp_path, off="1e-4", corner="tt", load="0"):
    header = tmp_path / "header.spice"
    header.write_text("* made-up header\n")
    for name, value in (("SIGNOFF_DIR", tmp_path / "run"), ("SIGNOFF_HEADER", header),
                        ("SIGNOFF_NETLIST", RELEASE_CASES / "standin_detector.spice"),
                        ("SIGNOFF_CORNER", corner), ("SIGNOFF_VDD", "1.2")):
        monkeypatch.setenv(name, str(value))
    for name, value in (("SIGNOFF_OFF", off), ("SIGNOFF_CLOAD", load)):
        if value is None:
            monkeypatch.delenv(name, raising=False)
        else:
            monkeypatch.setenv(name, value)


def slopes_from(monkeypatch, name):
    """Read the slope from a test table in place of the committed one."""
    read = release.read_slope
    monkeypatch.setattr(release, "read_slope", lambda corner: read(corner, RELEASE_CASES / name))


def stub_run(monkeypatch, tmp_path, data, off="1e-4", load="0"):
    """Point the bench at a made-up run at 0.1 V/us."""
    signoff_environment(monkeypatch, tmp_path, off, load=load)
    slopes_from(monkeypatch, "slopes_tenth.csv")
    monkeypatch.setattr(power_cycle, "simulate", lambda run, deck, label: data)


# Rail waveform

OFFS = [50e-6, 1e-3] + [count * power_cycle.DECAY_STEP for count in range(1, 801)] \
    + [float(f"{count / 2:g}e-6") for count in range(1, 801)]


def test_points_rise_strictly_in_time():
    print(f"{len(OFFS)} times off: 50 us, 1 ms, and 0.5 to 400 us in whole decay steps written both ways; "
          "times strictly rising, also as written to the deck")
    for off in OFFS:
        times = [time for time, _ in Cycle(off, 0.1e6, 1.5).points]
        written = [float(f"{time:.12g}") for time in times]
        assert all(later > earlier for earlier, later in zip(times, times[1:])), off
        assert all(later > earlier for earlier, later in zip(written, written[1:])), off


@pytest.mark.parametrize("off", [50e-6, 1e-3])
def test_decay_follows_the_storage_time_constant(off):
    cycle = Cycle(off, 0.1e6, 1.5)
    decay = {round(1e9 * (time - cycle.loss)): volts
             for time, volts in cycle.points if cycle.loss <= time <= cycle.back}
    print(f"{len(decay)} points over {1e6 * off:g} us off, each at 1.3 V exp(-t / 20 us)")
    for nanoseconds, volts in decay.items():
        assert volts == pytest.approx(1.3 * math.exp(-nanoseconds * 1e-9 / 20e-6), abs=1e-9)

    # Spot checks at the start, 0.5 us, one time constant and the end
    assert decay[0] == 1.3 and decay[500] == pytest.approx(1.3 * math.exp(-0.025), abs=1e-9)
    assert decay[20000] == pytest.approx(1.3 / math.e, abs=1e-9)
    assert decay[round(1e9 * off)] == pytest.approx(1.3 * math.exp(-off / 20e-6), abs=1e-9)


@pytest.mark.parametrize("off", [50e-6, 1e-3])
def test_return_starts_at_the_decay_end_and_ends_at_the_top(off):
    cycle = Cycle(off, 0.1e6, 1.5)
    points = cycle.points
    start = next(index for index, (time, _) in enumerate(points) if time == cycle.back)
    rise = points[start:-1]
    print(f"{1e6 * off:g} us off: return from {rise[0][1]:.4g} V at {1e6 * rise[0][0]:g} us to "
          f"{rise[-1][1]:g} V at {1e6 * rise[-1][0]:.4f} us, held to {1e6 * points[-1][0]:.4f} us")
    assert rise[0] == (cycle.back, cycle.low_point)
    assert rise[0][1] == pytest.approx(1.3 * math.exp(-off / 20e-6), rel=1e-12)
    assert rise[-1] == pytest.approx((cycle.peak, 1.5))
    assert points[-1] == (cycle.stop, 1.5)
    assert cycle.stop - cycle.peak == pytest.approx(power_cycle.TOP_HOLD)

    # Check the slope and the rail covered by each step
    for (earlier, low), (later, high) in zip(rise, rise[1:]):
        assert (high - low) / (later - earlier) == pytest.approx(0.1e6, rel=1e-6)
        assert 0 < high - low <= power_cycle.RETURN_STEP * (1 + 1e-9)


@pytest.mark.parametrize("off", [50e-6, 1e-3])
def test_bench_file_reads_back_as_the_points(tmp_path, off):
    cycle = Cycle(off, 0.1e6, 1.5)
    power_cycle.write_bench(release.Run(tmp_path / "run", None, None, "tt", 1.2), cycle)
    lines = (tmp_path / "run" / "bench.spice").read_text().splitlines()
    print(f"{1e6 * off:g} us off: {len(lines)} lines, ending {lines[-3:]}")

    # Parse the source and the analysis
    assert lines[0] == "vramp ramp 0 pwl("
    end = lines.index("+ )")
    words = [float(word) for line in lines[1:end] for word in line.removeprefix("+ ").split()]
    pairs = list(zip(words[::2], words[1::2]))
    assert lines[end + 1:-1] == [".save v(vdd) v(valid) i(vrail)"]
    step, stop, start, limit = (float(word) for word in lines[-1].split()[1:])

    # Compare with the points
    assert len(pairs) == len(cycle.points)
    for (time, volts), (written_time, written_volts) in zip(cycle.points, pairs):
        assert written_time == pytest.approx(time, rel=1e-11, abs=1e-18)
        assert written_volts == pytest.approx(volts, rel=1e-8)
    assert all(later > earlier for (earlier, _), (later, _) in zip(pairs, pairs[1:]))
    assert (step, start, limit) == (power_cycle.MAX_STEP, 0.0, power_cycle.MAX_STEP)
    assert stop == pairs[-1][0] and stop == pytest.approx(cycle.stop, rel=1e-11)


# Fall while the carrier is off

def test_decay_figures_against_hand_values():
    print("valid = 1.5 rail - 0.65 V between 0 V and the rail: falls at 0.65 V, 20 us ln 2 = 13.86 us after the "
          "loss, and under a tenth of the rail at 0.4643 V, 20 us ln 2.8 = 20.59 us after it")
    data = lift(cycle_data(), CYCLE.loss, CYCLE.back, lambda volts: min(volts, max(0.0, 1.5 * volts - 0.65)))
    misses, figures = judged(data)
    assert misses == []
    assert figures["vfall"] == pytest.approx(0.65, abs=1e-4)
    assert figures["tfall"] == pytest.approx(20 * math.log(2), abs=0.01)
    assert figures["tlow"] == pytest.approx(20 * math.log(2.8), abs=0.06)
    assert figures["vreturn"] == pytest.approx(1.0, abs=3e-3)


@pytest.mark.parametrize("level, seen", [(0.11, True), (0.1, False), (0.05, False)])
def test_fall_at_or_below_the_floor_is_not_seen(level, seen):
    print(f"valid falls as the rail passes {level} V, with the floor at {release.FLOOR} V")
    misses, figures = judged(cycle_data(falls=(level,)))
    if seen:
        assert misses == [] and figures["vfall"] == pytest.approx(level, abs=1e-3)
    else:
        assert misses == ["valid does not fall through half the rail within 100 us of the loss"]
        assert set(figures) == {"vreturn"}


@pytest.mark.parametrize("first, second", [(0.9, 0.7), (0.7, 0.9)])
def test_first_of_two_falls_is_reported(first, second):
    print(f"valid falls at {first} V, rises at 0.8 V and falls at {second} V while off: {first} V is reported")

    # Let the rail rebound in the second order, because a decaying rail always meets the larger fall first
    pairs = [(first, first), (first, 0.0), (0.8, 0.0), (0.8, 0.8), (second, second), (second, 0.0)]
    crossing, _ = power_cycle.fall(held_data(pairs), CYCLE)
    assert crossing.rail == pytest.approx(first) and not crossing.rising
    assert crossing.time - CYCLE.loss == pytest.approx(1.5e-6)


def test_rebound_above_half_the_rail_while_off_is_a_miss():
    print("valid falls to 0.3 of the rail at 0.9 V, rises back to the rail at 0.8 V and falls for good at 0.7 V")
    data = lift(cycle_data(falls=(0.9, 0.8, 0.7)), while_off(0.9), while_off(0.8), lambda volts: 0.3 * volts)
    misses, _ = judged(data)
    assert len(misses) == 1


# Low while the carrier is off

@pytest.mark.parametrize("fraction, fails", [(0.11, True), (0.09, False)])
def test_valid_after_the_fall_against_a_tenth_of_the_rail(fraction, fails):
    print(f"valid at {fraction} of the rail between rails of 0.5 and 0.3 V, after the fall")
    data = lift(cycle_data(), while_off(0.5), while_off(0.3), lambda volts: fraction * volts)
    misses, figures = judged(data)
    if fails:
        assert len(misses) == 1 and "above 0.1 of the rail" in misses[0] and "rises to 0.05" in misses[0]
    else:
        assert misses == []
    assert figures["tlow"] == pytest.approx(figures["tfall"], abs=0.05)


@pytest.mark.parametrize("volts, fails", [(0.011, True), (0.009, False)])
def test_valid_under_the_floor_against_10_mv(volts, fails):
    print(f"valid at {1e3 * volts:g} mV between rails of 90 and 20 mV, where the bound is 0.1 of 0.1 V")
    misses, _ = judged(lift(cycle_data(), while_off(0.09), while_off(0.02), lambda rail: volts))
    if fails:
        assert len(misses) == 1 and misses[0].startswith(f"valid rises to {volts:.4f} V at a rail of 0.08")
    else:
        assert misses == []


@pytest.mark.parametrize("first, second", [(0.15, 0.09), (0.06, 0.09)])
def test_first_of_two_breaches_is_reported(first, second):
    print(f"valid at {first} V near a 0.4 V rail and {second} V near a 0.2 V rail while off, both under half "
          f"the rail: {first} V is reported")
    data = lift(cycle_data(), while_off(0.4), while_off(0.39), lambda volts: first)
    data = lift(data, while_off(0.2), while_off(0.19), lambda volts: second)
    misses, _ = judged(data)
    assert len(misses) == 1 and misses[0].startswith(f"valid rises to {first:.4f} V at a rail of 0.39")


def test_valid_that_never_gets_low_is_a_miss():
    print("valid falls at 0.66 V to 0.2 of the rail, or 30 mV under 0.15 V, until the rail returns: no tlow")
    data = lift(cycle_data(), while_off(0.66), CYCLE.back + STEP / 2, lambda volts: max(0.2 * volts, 0.03))
    misses, figures = judged(data)
    assert misses == ["valid does not fall under 0.1 of the rail before the carrier returns"]
    assert "tlow" not in figures and figures["vfall"] == pytest.approx(0.66, abs=0.01)


# Return

@pytest.mark.parametrize("rail, offset, early", [(0.79, 1e-3, True), (0.79, -1e-3, False), (0.81, 1e-3, False)])
def test_valid_on_the_return_against_half_the_rail(rail, offset, early):
    print(f"valid {1e3 * offset:+g} mV from half the rail at one point near {rail} V on the return")
    data = lift(cycle_data(), on_return(rail - 0.0025), on_return(rail + 0.0025), lambda volts: volts / 2 + offset)
    misses, figures = judged(data)
    assert any("above half the rail below 0.8 V" in miss for miss in misses) == early
    assert (misses == []) == (offset < 0)
    if offset < 0:
        assert figures["vreturn"] == pytest.approx(1.0, abs=3e-3)


@pytest.mark.parametrize("volts, fails", [(0.051, True), (0.049, False)])
def test_valid_under_the_floor_on_the_return_against_50_mv(volts, fails):
    print(f"valid at {1e3 * volts:g} mV on the return until the rail reaches 95 mV, where the bound is half of 0.1 V")
    misses, _ = judged(lift(cycle_data(), CYCLE.back + STEP / 2, on_return(0.095), lambda rail: volts))
    if fails:
        assert len(misses) == 1 and misses[0].startswith(f"valid is {volts:.3f} V at a rail of 0.01")
    else:
        assert misses == []


@pytest.mark.parametrize("first, second", [(0.45, 0.4), (0.4, 0.45)])
def test_first_early_high_on_the_return_is_reported(first, second):
    print(f"valid at {first} V near a 0.3 V rail and {second} V near a 0.6 V rail on the return: {first} V is reported")
    data = lift(cycle_data(), on_return(0.3), on_return(0.31), lambda volts: first)
    data = lift(data, on_return(0.6), on_return(0.61), lambda volts: second)
    misses, _ = judged(data)
    assert misses[0].startswith(f"valid is {first:.3f} V at a rail of 0.30")


@pytest.mark.parametrize("rises, message", [
    ((1.0,), None),
    ((0.9, 1.0), "2 times on the way up on the return"),
    ((0.9, 1.0, 1.1), "3 times on the way up on the return"),
    ((), "does not rise"),
])
def test_valid_rises_once_on_the_return(rises, message):
    print(f"valid toggles at {rises} V on the return")
    misses, figures = judged(cycle_data(rises=rises))
    if message is None:
        assert misses == [] and figures["vreturn"] == pytest.approx(1.0, abs=3e-3)
    else:
        assert len(misses) == 1 and message in misses[0] and "vreturn" not in figures


# Before the loss

@pytest.mark.parametrize("offset, fails", [(1e-3, False), (-1e-3, True)])
def test_release_before_the_loss_against_half_the_rail(offset, fails):
    print(f"valid {1e3 * offset:+g} mV from half the rail over the last 10 us before the loss")
    data = lift(cycle_data(), CYCLE.loss / 2 - STEP, CYCLE.loss + STEP / 2, lambda volts: volts / 2 + offset)
    if fails:
        with pytest.raises(BenchError, match="never released"):
            power_cycle.released(data, CYCLE)
    else:
        power_cycle.released(data, CYCLE)


def test_run_cut_short_fails():
    print("the run ends at the top of the return, before the 20 us hold")
    data = cycle_data()
    kept = sum(time <= CYCLE.peak for time in data["time"])
    with pytest.raises(BenchError):
        judged({name: values[:kept] for name, values in data.items()})


# Signoff runs

def test_run_prints_its_figures(monkeypatch, tmp_path, capsys):
    print("100 us off, back at 0.1 V/us to 1.5 V: every figure and no miss")
    stub_run(monkeypatch, tmp_path, cycle_data())
    assert power_cycle.main(["--top", "1.5"]) == 0
    output = shown(capsys)
    assert ("* tt: 1.3 V, decay with 20 us for 100 us to 0.008759 V, return at 0.1 V/us to 1.5 V, valid unloaded"
            in output.out)
    figures = printed(output.out)
    assert figures == {"vfall": pytest.approx(0.65, abs=1e-3), "tfall": pytest.approx(13.86, abs=0.03),
                       "tlow": pytest.approx(13.86, abs=0.06), "vreturn": pytest.approx(1.0, abs=3e-3), "misses": 0}
    assert "cload" not in (tmp_path / "run" / "bench.spice").read_text()


@pytest.mark.parametrize("load, argv, line, written", [
    ("1e-13", [], "100 fF from valid to ground", "cload valid 0 1e-13"),
    ("1e-12", [], "1000 fF from valid to ground", "cload valid 0 1e-12"),
    (None, ["--cload", "1e-12"], "1000 fF from valid to ground", "cload valid 0 1e-12"),
    ("1e-12", ["--cload", "0"], "valid unloaded", None),
    ("1e-9", [], "1e+06 fF from valid to ground", "cload valid 0 1e-09"),
])
def test_load_on_valid_is_written_to_the_deck(monkeypatch, tmp_path, capsys, load, argv, line, written):
    print(f"SIGNOFF_CLOAD {load!r} and {argv}: the header says {line!r}, the deck has {written!r}")
    stub_run(monkeypatch, tmp_path, cycle_data(), load=load)
    assert power_cycle.main(["--top", "1.5"] + argv) == 0
    assert line in shown(capsys).out
    bench = (tmp_path / "run" / "bench.spice").read_text().splitlines()
    assert [text for text in bench if text.startswith("cload")] == ([written] if written else [])


def test_misses_are_counted_with_exit_0(monkeypatch, tmp_path, capsys):
    print("valid never falls and never toggles: no fall, high below 0.8 V on the return, no rise")
    stub_run(monkeypatch, tmp_path, cycle_data(falls=(), rises=()), off=None)
    assert power_cycle.main(["--top", "1.5", "--off", "1e-4"]) == 0
    output = shown(capsys)
    assert printed(output.out) == {"misses": 3}
    assert output.out.count("* miss: ") == 3


def test_shortest_off_and_lowest_top_run(monkeypatch, tmp_path, capsys):
    print("0.5 us off and --top 1.301 V lie just inside their limits")
    cycle = Cycle(0.5e-6, 0.1e6, 1.301)
    stub_run(monkeypatch, tmp_path, cycle_data(cycle, falls=(), rises=()), off="5e-7")
    assert power_cycle.main(["--top", "1.301"]) == 0
    assert printed(shown(capsys).out) == {"misses": 2}


def refused(monkeypatch, capsys, argv, message):
    """The bench exits 2 with message before it simulates, and prints no figure."""
    monkeypatch.setattr(power_cycle, "simulate", lambda run, deck, label: pytest.fail("simulated"))
    assert power_cycle.main(argv) == 2
    output = shown(capsys)
    assert f"power_cycle: ERROR {message}" in output.err and printed(output.out) == {}


@pytest.mark.parametrize("off, argv, message", [
    (None, [], "the time off is not a number: ''"),
    ("soon", [], "the time off is not a number: 'soon'"),
    ("-1e-4", [], "the time off must be at least 5e-07 s, got '-1e-4'"),
    ("4.9e-7", [], "the time off must be at least 5e-07 s"),
    ("nan", [], "the time off must be at least 5e-07 s"),
    (None, ["--off=-1e-4"], "the time off must be at least 5e-07 s"),
    (None, ["--off", "4e-7"], "the time off must be at least 5e-07 s"),
    ("1e-4", ["--top", "1.3"], "--top must lie above 1.3 V"),
    ("1e-4", ["--top", "1.29"], "--top must lie above 1.3 V"),
])
def test_bad_input_fails_before_the_run(monkeypatch, tmp_path, capsys, off, argv, message):
    argv = argv if "--top" in argv else argv + ["--top", "1.5"]
    print(f"SIGNOFF_OFF {off!r} and {argv}: exit 2 with {message!r}")
    signoff_environment(monkeypatch, tmp_path, off)
    refused(monkeypatch, capsys, argv, message)


@pytest.mark.parametrize("load, argv, message", [
    (None, [], "the load on valid is not a number: ''"),
    ("1 pF", [], "the load on valid is not a number: '1 pF'"),
    ("-1e-15", [], "the load on valid must lie from 0 to 1e-09 F, got '-1e-15'"),
    ("1.001e-9", [], "the load on valid must lie from 0 to 1e-09 F, got '1.001e-9'"),
    ("nan", [], "the load on valid must lie from 0 to 1e-09 F"),
    ("inf", [], "the load on valid must lie from 0 to 1e-09 F"),
    (None, ["--cload=-1e-12"], "the load on valid must lie from 0 to 1e-09 F"),
])
def test_bad_load_fails_before_the_run(monkeypatch, tmp_path, capsys, load, argv, message):
    argv = argv + ["--top", "1.5"]
    print(f"SIGNOFF_CLOAD {load!r} and {argv}: exit 2 with {message!r}")
    signoff_environment(monkeypatch, tmp_path, load=load)
    refused(monkeypatch, capsys, argv, message)


def test_top_that_is_not_finite_fails(monkeypatch, tmp_path, capsys):
    print("--top inf: exit 2")
    signoff_environment(monkeypatch, tmp_path)
    monkeypatch.setattr(power_cycle, "simulate", lambda run, deck, label: pytest.fail("simulated"))
    assert power_cycle.main(["--top", "inf"]) == 2
    assert printed(shown(capsys).out) == {}


@pytest.mark.parametrize("name, message", [
    ("slopes_garbled.csv", "the slope at ss_cold is not a number: 'fast'"),
    ("slopes_missing_corner.csv", "has no row for corner ss_cold"),
])
def test_bad_slope_row_fails(monkeypatch, tmp_path, capsys, name, message):
    print(f"{name} at ss_cold: exit 2 with {message!r}")
    signoff_environment(monkeypatch, tmp_path, corner="ss_cold")
    slopes_from(monkeypatch, name)
    monkeypatch.setattr(power_cycle, "simulate", lambda run, deck, label: pytest.fail("simulated"))
    assert power_cycle.main(["--top", "1.5"]) == 2
    output = shown(capsys)
    assert message in output.err and printed(output.out) == {}


@pytest.mark.parametrize("source, message", [
    (CASES / "no_valid.raw", "the run saved no v(valid)"),
    (RELEASE_CASES / "garbled.raw", "bad value line"),
    (None, "no raw file"),
])
def test_bad_raw_file_fails(monkeypatch, tmp_path, capsys, source, message):
    print(f"ngspice leaves {source.name if source else 'nothing'}: exit 2 with {message!r}")
    signoff_environment(monkeypatch, tmp_path)
    slopes_from(monkeypatch, "slopes_tenth.csv")
    monkeypatch.setattr(bench_run.ngspice, "run",
                        lambda folder, log, timeout: source and shutil.copy(source, Path(folder) / "result.raw"))
    assert power_cycle.main(["--top", "1.5"]) == 2
    output = shown(capsys)
    assert message in output.err and printed(output.out) == {}


def test_detector_not_released_fails(monkeypatch, tmp_path, capsys):
    print("valid low from the start: exit 2 and no figures")
    stub_run(monkeypatch, tmp_path, lift(cycle_data(), -1.0, CYCLE.back, lambda volts: 0.0))
    assert power_cycle.main(["--top", "1.5"]) == 2
    output = shown(capsys)
    assert "never released" in output.err and printed(output.out) == {}
