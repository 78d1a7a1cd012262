"""Rectifier bench drivers."""

import math

import pytest

from rickl.benches import raw, start_table, startup, steady
from rickl.benches.run import BenchError, start_state, storage_capacitance
from rickl.params import Rectifier

CASES = "tests/cases"


def test_raw_reads_values():
    data = raw.read(f"{CASES}/raw/two_points.raw")
    assert data["time"] == [0.0, 1e-9]
    assert data["v(out)"] == [1.0, 3.0]
    assert data["i(vsrc)"] == [-2e-6, -4e-6]


@pytest.mark.parametrize("name", ["garbled.raw", "truncated.raw", "missing.raw"])
def test_raw_refuses_bad_files(name):
    print(f"reading {name} must fail")
    with pytest.raises(raw.RawError):
        raw.read(f"{CASES}/raw/{name}")


def test_average_and_interpolate():
    times = [0.0, 1.0, 2.0]
    values = [0.0, 2.0, 4.0]
    assert raw.interpolate(times, values, 0.25) == pytest.approx(0.5)
    assert raw.average(times, values, 0.5, 1.5) == pytest.approx(2.0)
    with pytest.raises(raw.RawError):
        raw.interpolate(times, values, 2.5)
    with pytest.raises(raw.RawError):
        raw.average(times, values, 1.0, 1.0)


def synthetic(vout_start, vout_end, conductance, cycles=300, freq=1e9, amplitude=0.35, points=40):
    """Sine input drawing a resistive current, output on a straight ramp."""
    period = 1 / freq
    count = cycles * points + 1
    times = [index * period / points for index in range(count)]
    stop = times[-1]
    vrf = [amplitude * math.sin(2 * math.pi * freq * time) for time in times]
    return {
        "time": times,
        "v(src)": vrf,
        "i(vsrc)": [-conductance * value for value in vrf],
        "v(out)": [vout_start + (vout_end - vout_start) * time / stop for time in times],
    }, stop


def test_measure_hand_values():
    print("flat 1.5 V output, 10 uS input conductance at 0.35 V: pce = 2.25 uW / 0.6125 uW")
    data, stop = synthetic(1.5, 1.5, 10e-6)
    window = steady.measure(data, 0.0, stop, 1e-9, 1e6, 20e-12)
    assert window.vout == pytest.approx(1.5)
    assert window.input_power == pytest.approx(10e-6 * 0.35 ** 2 / 2, rel=1e-3)
    assert window.pce == pytest.approx(100 * 2.25e-6 / 0.6125e-6, rel=1e-3)
    assert window.storage_power == pytest.approx(0.0, abs=1e-15)
    assert window.accepted


def test_measure_credits_the_storage_charge():
    print("a rising output charges the storage, which adds to the output power")
    data, stop = synthetic(1.5, 1.501, 10e-6)
    window = steady.measure(data, 0.0, stop, 1e-9, 1e6, 20e-12)
    expected = 20e-12 * (1.501 ** 2 - 1.5 ** 2) / (2 * stop)
    assert window.storage_power == pytest.approx(expected, rel=1e-6)
    falling, _ = synthetic(1.501, 1.5, 10e-6)
    assert steady.measure(falling, 0.0, stop, 1e-9, 1e6, 20e-12).storage_power == pytest.approx(-expected, rel=1e-6)


@pytest.mark.parametrize("drift, accepted", [(1.9e-4, True), (2.1e-4, False), (-2.1e-4, False)])
def test_drift_limit(drift, accepted):
    print(f"output drift of {100 * drift:+.3f}% over the window")
    # drift is measured between the first and last 50 cycles of 300, 250 cycles apart
    change = 1.5 * drift * 300 / 250
    data, stop = synthetic(1.5, 1.5 + change, 10e-6)
    window = steady.measure(data, 0.0, stop, 1e-9, 1e6, 1e-15)
    assert window.drift == pytest.approx(drift, rel=1e-2)
    assert window.accepted is accepted


@pytest.mark.parametrize("ratio, accepted", [(0.0099, True), (0.0101, False), (-0.0101, False)])
def test_storage_limit(ratio, accepted):
    print(f"storage term at {100 * ratio:+.2f}% of the load power")
    data, stop = synthetic(1.5, 1.5, 10e-6)
    window = steady.measure(data, 0.0, stop, 1e-9, 1e6, 0.0)
    window.storage_power = ratio * window.load_power
    assert window.accepted is accepted


def test_measure_refuses_partial_cycles_and_missing_vectors():
    data, stop = synthetic(1.5, 1.5, 10e-6)
    with pytest.raises(BenchError):
        steady.measure(data, 0.0, stop - 0.5e-9, 1e-9, 1e6, 20e-12)
    del data["i(vsrc)"]
    with pytest.raises(BenchError):
        steady.measure(data, 0.0, stop, 1e-9, 1e6, 20e-12)


def test_measure_refuses_no_output():
    data, stop = synthetic(0.0, 0.0, 10e-6)
    with pytest.raises(BenchError):
        steady.measure(data, 0.0, stop, 1e-9, 1e6, 20e-12)


def test_next_state_moves_towards_the_fixed_point():
    print("two windows at 1.40 V (rising) and 1.50 V (falling) put the fixed point between them")
    history = []
    first = steady.Window(1.40, 1.96e-6, 10e-6, 0.0, 0.0, 1e3)
    steady.next_state({"out": 1.40}, first, history, 1e6, 20e-12)
    second = steady.Window(1.50, 2.25e-6, 10e-6, 0.0, 0.0, -1e3)
    state = steady.next_state({"out": 1.50, "n1": 0.1}, second, history, 1e6, 20e-12)
    assert state["out"] == pytest.approx(1.45)
    assert state["n1"] == pytest.approx(0.1 * 1.45 / 1.50)


def test_storage_capacitance_hand_value():
    print("25 units of 20 um: 25 x 2 fF/um2 x 20.15 um x 20.15 um")
    assert storage_capacitance(Rectifier()) == pytest.approx(25 * 2e-15 * 20.15 ** 2)


def test_start_state_lookup(tmp_path):
    table = tmp_path / "start.csv"
    table.write_text("# test table\ncorner,freq,n1,out\ntt,8.6e8,0.1,1.4\ntt,9.6e8,0.2,1.6\nss_cold,9e8,0.3,1.1\n")
    print("frequencies between the rows pick the nearer one, in both orders")
    assert start_state("tt", 8.7e8, ["n1", "out"], table) == {"n1": 0.1, "out": 1.4}
    assert start_state("tt", 9.5e8, ["n1", "out"], table) == {"n1": 0.2, "out": 1.6}
    with pytest.raises(BenchError):
        start_state("ff_hot", 9e8, ["n1", "out"], table)
    with pytest.raises(BenchError):
        start_state("tt", 9e8, ["n2", "out"], table)
    with pytest.raises(BenchError):
        start_state("tt", 9e8, ["n1"], tmp_path / "none.csv")


@pytest.mark.parametrize("final, level", [(0.95, 0.9), (1.2, 1.08), (1.0, 0.9)])
def test_startup_target_takes_the_larger_final(final, level):
    print(f"final {final} V gives a target of {level} V")
    assert startup.target(final) == pytest.approx(level)


def test_first_crossing():
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 0.5, 1.0, 0.8]
    assert startup.first_crossing(times, values, 0.75) == pytest.approx(1.5)
    assert startup.first_crossing(times, values, 1.1) is None
    assert startup.first_crossing(times, [1.0, 1.2], 0.9) == 0.0


def test_start_table_parse():
    text = ("settle tt freq=900000000.0: n1=0.1, out=1.5\n"
            "noise\n"
            "settle ss_cold freq=860000000.0: n1=0.05, out=1.1\n")
    rows = start_table.parse(text, ["n1", "out"])
    assert rows == [("tt", 9e8, [0.1, 1.5]), ("ss_cold", 8.6e8, [0.05, 1.1])]
    with pytest.raises(start_table.TableError):
        start_table.parse("settle tt freq=9e8: n1=0.1\n", ["n1", "out"])
    with pytest.raises(start_table.TableError):
        start_table.parse("settle tt freq=9e8: n1=0.1, out=high\n", ["n1", "out"])


def test_start_table_reads_the_specification():
    corners, frequencies = start_table.corners_and_frequencies()
    assert "ss_cold" in corners and "ff_hot" in corners
    assert frequencies == [8.6e8, 9e8, 9.6e8]
