"""Release slopes of the cold start."""

import math

import pytest

from rickl.benches import raw
from rickl.benches.release_slopes import (LEVELS, WINDOW_CYCLES, SlopeError, main, slope_at, slopes, steeper,
                                          steepest, trace, write)

CASES = "tests/cases/release_slopes"
FREQ = 900e6
PERIOD = 1 / FREQ
RAMP = 1e5
START = 0.7


def ramp(stop, step=97e-12, ripple=5e-3, slope=RAMP):
    """Straight ramp from 0.7 V with a carrier-rate sine on top, sampled off the carrier's grid."""
    times = [index * step for index in range(int(stop / step) + 1)]
    values = [START + slope * time + ripple * math.sin(2 * math.pi * FREQ * time + 0.3) for time in times]
    return times, values


def test_ramp_with_ripple_gives_its_slope():
    print("0.1 V/us ramp with 5 mV ripple at 900 MHz: every level reads 0.1 V/us")
    times, values = ramp(4.5e-6)
    found = slopes(times, values, PERIOD)
    assert list(found) == list(LEVELS)
    for level, (crossing, slope) in found.items():
        print(f"  {level:.2f} V at {1e6 * crossing:.4f} us: {1e-6 * slope:.6f} V/us")
        assert slope == pytest.approx(RAMP, rel=1e-4)
        assert crossing == pytest.approx((level - START) / RAMP, abs=5e-3 / RAMP + 97e-12)


def test_ripple_would_count_in_a_two_point_slope():
    print("the same ramp read from two points a window apart is off by more than 1%")
    times, values = ramp(4.5e-6)
    window = WINDOW_CYCLES * PERIOD
    begin = raw.interpolate(times, values, 1.0e-6)
    end = raw.interpolate(times, values, 1.0e-6 + window + 0.25 * PERIOD)
    assert abs((end - begin) / (window + 0.25 * PERIOD) / RAMP - 1) > 0.01
    assert slope_at(times, values, 1.0e-6 + window / 2, PERIOD) == pytest.approx(RAMP, rel=1e-4)


def test_level_just_above_the_trace_fails():
    print("a ramp whose peak lies 1 mV under 1.10 V has no crossing there")
    times, values = ramp(4.0e-6 - 1e-3 / RAMP, ripple=0.0)
    with pytest.raises(SlopeError, match="never reaches 1.10 V"):
        slopes(times, values, PERIOD)
    assert set(slopes(times, values, PERIOD, LEVELS[:-1])) == set(LEVELS[:-1])


def test_window_just_past_the_end_fails():
    print("the trace must run half a window past the last crossing")
    half = WINDOW_CYCLES * PERIOD / 2
    crossing = (LEVELS[-1] - START) / RAMP
    times, values = ramp(crossing + half + 1e-9, ripple=0.0, step=1e-10)
    assert slopes(times, values, PERIOD)[LEVELS[-1]][1] == pytest.approx(RAMP, rel=1e-6)
    times, values = ramp(crossing + half - 1e-9, ripple=0.0, step=1e-10)
    with pytest.raises(SlopeError, match="outside the trace"):
        slopes(times, values, PERIOD)


def test_window_just_past_the_start_fails():
    times, values = ramp(1e-6, ripple=0.0)
    with pytest.raises(SlopeError, match="outside the trace"):
        slope_at(times, values, WINDOW_CYCLES * PERIOD / 2 - 1e-9, PERIOD)


@pytest.mark.parametrize("first, second, level", [(2e5, 1e5, 0.8), (1e5, 2e5, 0.9)])
def test_steepest_level_in_both_orders(first, second, level):
    found = {0.8: (1e-6, first), 0.9: (2e-6, second)}
    assert steepest(found) == (level, max(first, second))


@pytest.mark.parametrize("light, heavy, load", [(3e5, 2e5, 20e6), (2e5, 3e5, 1e6)])
def test_steeper_load_in_both_orders(light, heavy, load):
    by_load = {1e6: {0.8: (1e-6, heavy), 0.9: (2e-6, 1e4)}, 20e6: {0.8: (1e-6, light), 0.9: (2e-6, 1e4)}}
    assert steeper(by_load) == (load, 0.8, max(light, heavy))


def test_nothing_to_choose_from_fails():
    with pytest.raises(SlopeError):
        steepest({})
    with pytest.raises(SlopeError):
        steeper({})


def test_chunks_join_end_to_end():
    print("the second chunk starts where the first one ends, without its repeated first point")
    times, values = trace(f"{CASES}/joined_1M")
    assert times == pytest.approx([0.0, 1e-6, 2e-6, 3e-6, 4e-6])
    assert values == pytest.approx([0.0, 0.5, 0.8, 0.9, 0.95])


@pytest.mark.parametrize("name, error", [("garbled_1M", raw.RawError), ("gap_1M", SlopeError),
                                         ("no_vout_1M", SlopeError), ("missing_1M", SlopeError)])
def test_bad_chunks_fail(name, error):
    print(f"reading the chunks of {name} must fail")
    with pytest.raises(error):
        trace(f"{CASES}/{name}")


def test_command_fails_on_a_garbled_chunk(tmp_path, capsys):
    print("a garbled raw file stops the command before it writes a table")
    table = tmp_path / "slopes.csv"
    status = main(["--slopes-only", "--corner", "garbled", "--light-corners", "", "--out", CASES,
                   "--table", str(table)])
    assert status == 1
    assert "bad value line" in capsys.readouterr().err
    assert not table.exists()


def test_table_holds_volts_per_microsecond(tmp_path):
    print("the table gives one row per corner in V/us under a comment line that names the command")
    table = tmp_path / "slopes.csv"
    write({"tt": (1e6, 0.8, 2.44e5), "ss_cold": (20e6, 0.8, 1.225e5)}, table, "python -m x", "ngspice-45",
          ["ss_cold"])
    lines = table.read_text().splitlines()
    assert lines[0].startswith("# written by python -m x on ")
    assert "ngspice-45" in lines[0] and "20 MOhm at ss_cold" in lines[0]
    assert lines[1:] == ["corner,slope", "tt,0.2440", "ss_cold,0.1225"]
