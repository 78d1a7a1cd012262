"""Rectifier bench drivers."""

import math
from pathlib import Path

import pytest

from rickl.benches import raw, start_table, startup, steady
from rickl import sizes
from rickl.benches.run import (BenchError, chain_nodes, conditions, nearest_table_corner, start_state,
                               storage_capacitance)
from rickl.params import Rectifier

ROOT = Path(__file__).resolve().parent.parent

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


def test_chain_nodes_of_five_stages():
    print("five stages: the cathodes n1 to n4 and out")
    assert chain_nodes(Rectifier(stages=5)) == ["n1", "n2", "n3", "n4", "out"]


def test_storage_capacitance_hand_value():
    print("25 units of 20 um: 25 x 2.0 fF/um2 x 20.15 um x 20.15 um = 25 x 812.045 fF = 20.301125 pF")
    assert storage_capacitance(Rectifier()) == pytest.approx(20.301125e-12)


NODES = ["n1", "out", "rf", "return"]


@pytest.mark.parametrize("name", ["straight_first.csv", "series_first.csv"])
def test_start_state_picks_the_feed_then_the_frequency(name):
    table = f"{CASES}/start_table/{name}"
    print(f"{name}: straight and series rows at tt 900 MHz hold unequal values")
    assert start_state("tt", 9e8, NODES, 0.0, table) == {"n1": 0.15, "out": 1.5, "rf": 0.0, "return": 0.0}
    assert start_state("tt", 9e8, NODES, 1e-11, table) == {"n1": 0.12, "out": 1.45, "rf": -0.31, "return": -0.32}
    print("frequencies between the straight rows pick the nearer one; the only series row fits every frequency")
    assert start_state("tt", 8.7e8, ["n1", "out"], 0.0, table) == {"n1": 0.1, "out": 1.4}
    assert start_state("tt", 8.9e8, ["n1", "out"], 0.0, table) == {"n1": 0.15, "out": 1.5}
    assert start_state("tt", 8.6e8, NODES, 10e-12, table)["rf"] == -0.31


def test_start_state_refuses_what_no_row_fits(tmp_path):
    table = f"{CASES}/start_table/straight_first.csv"
    for corner, series, nodes in [("ss_cold", 1e-11, NODES), ("tt", 2e-11, NODES), ("ff_hot", 0.0, NODES),
                                  ("tt", 0.0, ["n2", "out"])]:
        print(f"{corner} at cseries {series:g} for {nodes} must fail")
        with pytest.raises(BenchError):
            start_state(corner, 9e8, nodes, series, table)
    with pytest.raises(BenchError, match="no start table"):
        start_state("tt", 9e8, NODES, 0.0, tmp_path / "none.csv")
    print("a table without the cseries column must fail, not fall back to the straight rows")
    with pytest.raises(BenchError, match="cseries"):
        start_state("tt", 9e8, ["n1", "out"], 0.0, f"{CASES}/start_table/no_cseries.csv")


@pytest.mark.parametrize("process, temp, corner", [
    ("ss", "-40", "ss_cold"), ("ff", "125", "ff_hot"), ("ss", "125", "tt_hot"), ("ff", "27", "tt"), ("tt", "27.0", "tt"),
])
def test_nearest_table_corner_keeps_process_and_temperature(process, temp, corner):
    print(f"{process} at {temp} C starts from {corner}: the same process and temperature, else tt")
    assert nearest_table_corner(process, temp, f"{CASES}/start_table/corners.csv") == corner


@pytest.mark.parametrize("process, temp, message", [
    ("ff", "-40", "neither ff_cold nor tt_cold"), ("ss", "60", "no corners at"), ("ss", None, "no corners at"),
    ("ss", "cold", "no corners at"),
])
def test_nearest_table_corner_refuses(process, temp, message, tmp_path):
    print(f"{process} at {temp!r} C has no start corner")
    with pytest.raises(BenchError, match=message):
        nearest_table_corner(process, temp, f"{CASES}/start_table/corners.csv")
    with pytest.raises(BenchError, match="no start table"):
        nearest_table_corner("ss", "-40", tmp_path / "none.csv")


@pytest.mark.parametrize("series, node", [(0.0, "out"), (1e-11, "rf")])
def test_start_state_refuses_a_garbled_value(series, node):
    print(f"a garbled {node} at cseries {series:g} must fail, not start at 0 V")
    with pytest.raises(BenchError, match=node):
        start_state("tt", 9e8, NODES, series, f"{CASES}/start_table/garbled.csv")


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
    text = ("settle tt cseries=0.0 freq=900000000.0: n1=0.1, out=1.5, rf=0.2, return=-1.1\n"
            "noise\n"
            "settle ss_cold freq=860000000.0: n1=0.05, out=1.1\n"
            "settle ss_cold cseries=1e-11 freq=900000000.0: n1=0.04, out=1.09, rf=-0.33, return=-0.34\n"
            "row vout_900_series, met: 1.09 V (at least 1) at ss_cold cseries=1e-11 freq=900000000.0\n")
    rows = start_table.parse(text, ["n1", "out"])
    print(f"parsed {rows}")
    assert rows == [("tt", 9e8, 0.0, {"n1": 0.1, "out": 1.5}),
                    ("ss_cold", 8.6e8, 0.0, {"n1": 0.05, "out": 1.1}),
                    ("ss_cold", 9e8, 1e-11, {"n1": 0.04, "out": 1.09, "rf": -0.33, "return": -0.34})]


@pytest.mark.parametrize("line", [
    "settle tt freq=9e8: n1=0.1",
    "settle tt freq=9e8: n1=0.1, out=high",
    "settle tt cseries=1e-11 freq=9e8: n1=0.1, out=1.5, rf=-0.3",
    "settle tt cseries=1e-11 freq=fast: n1=0.1, out=1.5, rf=-0.3, return=-0.3",
    "settle tt cseries=1e-11: n1=0.1, out=1.5, rf=-0.3, return=-0.3",
    "settle tt freq=9e8: the bench exited 2; see build/signoff/start_table/run1/settle.log",
])
def test_start_table_parse_refuses(line):
    print(f"{line!r} must fail")
    with pytest.raises(start_table.TableError):
        start_table.parse(line + "\n", ["n1", "out"])


def test_start_table_reads_the_specification():
    wanted = start_table.steady_conditions()
    print(f"{len(wanted)} conditions")
    assert ("ss_cold", 9e8, 1e-11) in wanted and ("ff_hot", 9.6e8, 0.0) in wanted
    assert {freq for _, freq, series in wanted if series == 0} == {8.6e8, 9e8, 9.6e8}
    assert {freq for _, freq, series in wanted if series > 0} == {9e8}
    assert len(wanted) == 7 * 3 + 7
    groups = start_table.groups(wanted)
    print(f"settling commands: {groups}")
    assert [(series, frequencies) for series, _, frequencies in groups] == [(0.0, [8.6e8, 9e8, 9.6e8]),
                                                                         (1e-11, [9e8])]


def test_start_table_follows_includes_and_row_corners():
    wanted = start_table.steady_conditions("tests/cases/start_table/two_rows.toml")
    print(f"conditions {sorted(wanted)}")
    assert wanted == {("tt", 8.6e8, 0.0), ("tt", 9.6e8, 0.0), ("ss_cold", 8.6e8, 0.0), ("ss_cold", 9.6e8, 0.0),
                      ("tt", 9e8, 1e-11)}
    assert start_table.groups(wanted) == [(0.0, ["ss_cold", "tt"], [8.6e8, 9.6e8]), (1e-11, ["tt"], [9e8])]
    with pytest.raises(start_table.TableError, match="freq"):
        start_table.steady_conditions("tests/cases/start_table/no_freq.toml")


class RisingChain:
    """Stand-in for ngspice: the output rises at a fixed rate from the chunk's start state."""

    def __init__(self, rate, start=None):
        self.rate = rate
        self.start = start
        self.labels = []

    def __call__(self, run, deck, label):
        self.labels.append(label)
        begin = run.state["out"] if self.start is None or self.labels[1:] else self.start
        times = [index * 1e-6 for index in range(6)]
        return {"time": times, "v(out)": [begin + self.rate * time for time in times]}


def startup_stubs(monkeypatch, chain, final=None):
    run = type("Run", (), {"period": 1e-6, "nodes": ["out"], "corner": "tt", "freq": 9e8, "table": None})()
    run.state = {}

    def write_bench(conditions, state, step, stop, start):
        conditions.state = state

    def warm_final(conditions, state):
        if final is None:
            raise AssertionError("the warm run must be skipped")
        return final

    monkeypatch.setattr(startup, "conditions", lambda size, freq: run)
    monkeypatch.setattr(startup, "start_state", lambda corner, freq, nodes, table: {"out": 1.5})
    monkeypatch.setattr(startup, "write_bench", write_bench)
    monkeypatch.setattr(startup, "simulate", chain)
    monkeypatch.setattr(startup, "warm_final", warm_final)


def printed(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line and not line.startswith("*"))


def test_startup_stops_just_past_the_limit_without_a_warm_run(monkeypatch, capsys):
    print("a chain that rises 10 mV/us never reaches 0.9 V; the warm run must not start")
    chain = RisingChain(1e4)
    startup_stubs(monkeypatch, chain)
    assert startup.main([]) == 0
    figures = printed(capsys.readouterr().out)
    print(f"printed {figures} after {len(chain.labels)} chunks")
    assert figures["t90_reached"] == "0"
    assert 50.0 < float(figures["t90"]) <= 51.0
    assert "vfinal" not in figures
    assert len(chain.labels) == 11


def test_startup_runs_on_to_the_target_of_its_own_final_value(monkeypatch, capsys):
    print("40 mV/us reaches 0.9 V at 22.5 us; a final of 1.5 V moves the target to 1.35 V at 33.75 us")
    chain = RisingChain(4e4)
    startup_stubs(monkeypatch, chain, final=1.5)
    assert startup.main([]) == 0
    figures = printed(capsys.readouterr().out)
    print(f"printed {figures}")
    assert figures["t90_reached"] == "1"
    assert float(figures["t90"]) == pytest.approx(33.75)
    assert float(figures["vfinal"]) == pytest.approx(1.5)
    assert len(chain.labels) == 7


@pytest.mark.parametrize("final, t90", [(0.95, 22.5), (1.05, 23.625)])
def test_startup_target_just_either_side_of_the_floor(monkeypatch, capsys, final, t90):
    print(f"final {final} V: t90 at {t90} us")
    startup_stubs(monkeypatch, RisingChain(4e4), final=final)
    assert startup.main([]) == 0
    assert float(printed(capsys.readouterr().out)["t90"]) == pytest.approx(t90)


def test_startup_refuses_a_warm_cold_start(monkeypatch, capsys):
    print("a cold start that begins at 0.5 V fails before any warm run")
    startup_stubs(monkeypatch, RisingChain(1e4, start=0.5))
    assert startup.main([]) == 1
    output = capsys.readouterr()
    assert "not at 0 V" in output.err


def test_startup_fails_on_a_garbled_run(monkeypatch, capsys):
    print("a run with no output vector is an error, not a figure")
    startup_stubs(monkeypatch, lambda run, deck, label: {"time": [0.0, 1e-6]})
    assert startup.main([]) == 2
    assert "t90" not in capsys.readouterr().out


def test_conditions_follow_the_parameter_file(tmp_path):
    print("a 21-stage parameter file gives 21 chain nodes, its storage and its own start table")
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
               "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "tt", "SIGNOFF_FREQ": "9e8"}
    size = sizes.read(ROOT / "cells" / "sizes" / "rectifier_s21.toml")
    run = conditions(environ, size)
    assert run.nodes[:2] == ["n1", "n2"] and run.nodes[19:] == ["n20", "out", "rf", "return"]
    assert run.storage == pytest.approx(20.301125e-12)
    assert run.table.name == "steady_start_rectifier_s21.csv"
    assert run.load == 1e6
    baseline = conditions(environ)
    assert len(baseline.nodes) == 15 + 2 and baseline.table.name == "steady_start.csv"


@pytest.mark.parametrize("config, size", [
    ("signoff/rectifier.toml", "cells/sizes/rectifier.toml"),
    ("signoff/rectifier_sizes.toml", "cells/sizes/rectifier_s21.toml"),
])
def test_start_table_holds_every_steady_condition(config, size):
    print(f"every steady condition of {config} has a row for {size}")
    parameters = sizes.read(ROOT / size)
    nodes = chain_nodes(parameters.params)
    for corner, freq, series in sorted(start_table.steady_conditions(config)):
        state = start_state(corner, freq, nodes, series, sizes.start_table(parameters))
        assert len(state) == parameters.params.stages


def test_pinned_scales_the_chain_to_the_target():
    print("a relaxed chain at 1.0 V pinned to 1.1 V; rf and return keep their values")
    state = {"n1": 0.5, "out": 1.0, "rf": 0.2, "return": 0.2}
    assert steady.pinned(state, 1.1) == pytest.approx({"n1": 0.55, "out": 1.1, "rf": 0.2, "return": 0.2})
    print("and pinned back down to 0.9 V")
    assert steady.pinned(state, 0.9) == pytest.approx({"n1": 0.45, "out": 0.9, "rf": 0.2, "return": 0.2})


@pytest.mark.parametrize("state", [{"n1": 0.5, "out": 0.0}, {"n1": 0.5}, {"n1": 0.5, "out": math.nan}])
def test_pinned_refuses_a_dead_output(state):
    print(f"pinning {state} must fail")
    with pytest.raises(BenchError):
        steady.pinned(state, 1.1)


def signoff_environ(folder):
    for name in ("header.spice", "cells.spice"):
        (folder / name).write_text("* stand-in\n")
    return {"SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(folder / "header.spice"),
            "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_CORNER": "tt", "SIGNOFF_FREQ": "9e8"}


@pytest.mark.parametrize("start, name", [(None, "steady_start.csv"), ("extracted", "steady_start.csv"),
                                         ("schematic", "steady_start_schematic.csv")])
def test_conditions_choose_the_start_table_of_the_netlist(tmp_path, start, name):
    print(f"RICKL_START={start} reads {name}")
    environ = signoff_environ(tmp_path)
    if start is not None:
        environ["RICKL_START"] = start
    assert conditions(environ).table == ROOT / "benches" / name
    s21 = sizes.read(ROOT / "cells" / "sizes" / "rectifier_s21.toml")
    print(f"and the 21-stage size reads its own {start or 'extracted'} table")
    assert conditions(environ, s21).table.name == name.replace(".csv", "_rectifier_s21.csv")


@pytest.mark.parametrize("start", ["Schematic", "layout", ""])
def test_conditions_refuse_an_unknown_start_table(tmp_path, start):
    print(f"RICKL_START={start!r} must fail, not fall back to the extracted table")
    environ = {**signoff_environ(tmp_path), "RICKL_START": start}
    with pytest.raises(BenchError, match="RICKL_START"):
        conditions(environ)


def test_every_schematic_row_has_a_schematic_start():
    print("every steady condition of signoff/rectifier.toml has a row in the schematic's table")
    nodes = chain_nodes()
    table = sizes.start_table(sizes.baseline(), "schematic")
    for corner, freq, series in sorted(start_table.steady_conditions()):
        state = start_state(corner, freq, nodes, series, table)
        assert set(state) == set(nodes)


def test_start_table_chooses_conditions():
    wanted = start_table.steady_conditions()
    kept = start_table.chosen(wanted, [9e8], series=0.0)
    print(f"9e8 Hz, straight feed: {sorted(kept)}")
    assert len(kept) == 7 and all(freq == 9e8 and series == 0.0 for _, freq, series in kept)
    assert start_table.chosen(wanted) == wanted
    assert len(start_table.chosen(wanted, series=1e-11)) == 7
    print("two frequencies in either order give the same 14 conditions")
    assert start_table.chosen(wanted, [9e8, 9.6e8], 0.0) == start_table.chosen(wanted, [9.6e8, 9e8], 0.0)
    assert len(start_table.chosen(wanted, [9e8, 9.6e8], 0.0)) == 14
    print("a frequency that no row asks for must fail")
    with pytest.raises(start_table.TableError):
        start_table.chosen(wanted, [9.1e8])


def test_start_table_update_replaces_only_its_rows(tmp_path):
    nodes = ["n1", "out"]
    path = tmp_path / "table.csv"
    old = [("tt", 9e8, 0.0, {"n1": 0.1, "out": 1.5}), ("ss_cold", 9e8, 0.0, {"n1": 0.05, "out": 1.1}),
           ("tt", 9.6e8, 0.0, {"n1": 0.2, "out": 1.6})]
    start_table.write(old, nodes, path, "first")
    print(path.read_text())
    assert start_table.read_rows(path, nodes) == sorted(old, key=lambda row: row[:3])

    # Replace one condition and keep the others with their comment
    new = [("tt", 9e8, 0.0, {"n1": 0.3, "out": 0.9})]
    kept = [line for line in path.read_text().splitlines() if line.startswith("#")]
    start_table.write(start_table.merged(start_table.read_rows(path, nodes), new), nodes, path, "second", kept=kept)
    text = path.read_text()
    print(text)
    assert text.startswith("# generated by first") and "# rows replaced by second" in text
    rows = {row[:3]: row[3] for row in start_table.read_rows(path, nodes)}
    assert rows[("tt", 9e8, 0.0)] == {"n1": 0.3, "out": 0.9}
    assert rows[("ss_cold", 9e8, 0.0)] == {"n1": 0.05, "out": 1.1} and len(rows) == 3


@pytest.mark.parametrize("name", ["garbled.csv", "missing.csv"])
def test_start_table_update_refuses_a_bad_table(name):
    print(f"updating {name} must fail")
    with pytest.raises(start_table.TableError):
        start_table.read_rows(f"{CASES}/start_table/{name}", ["n1", "out"])


def test_start_table_settles_the_schematic_on_request(monkeypatch):
    commands = []

    def run(command, **keywords):
        commands.append(command)
        return type("Result", (), {"returncode": 0, "stdout": "", "stderr": ""})()

    monkeypatch.setattr(start_table.subprocess, "run", run)
    start_table.settle(["tt"], [9e8], 0.0, 1, "out", netlist="schematic")
    start_table.settle(["tt"], [9e8], 0.0, 1, "out")
    print(f"commands {commands}")
    assert commands[0][-1] == "--schematic" and "--schematic" not in commands[1]


def test_start_table_parses_refined_rows():
    text = "refine tt freq=900000000.0: n1=0.1, out=1.5, rf=0.2, return=-1.1\n"
    rows = start_table.parse(text, ["n1", "out"])
    print(f"parsed {rows}")
    assert rows == [("tt", 9e8, 0.0, {"n1": 0.1, "out": 1.5})]
    print("another bench's line is not a row")
    assert start_table.parse("steady tt freq=900000000.0: vout=1.5\n", ["n1", "out"]) == []


def test_refine_needs_update(capsys):
    print("--refine without --update must stop before any run")
    assert start_table.main(["--refine", "--freq", "9e8"]) == 1
    assert "needs --update" in capsys.readouterr().err


def test_refined_table_says_so(tmp_path):
    path = tmp_path / "table.csv"
    start_table.write([("tt", 9e8, 0.0, {"n1": 0.1, "out": 1.5})], ["n1", "out"], path, "first")
    kept = [line for line in path.read_text().splitlines() if line.startswith("#")]
    start_table.write([("tt", 9e8, 0.0, {"n1": 0.1, "out": 1.5})], ["n1", "out"], path, "second", kept=kept,
                      refined=True)
    text = path.read_text()
    print(text)
    assert "coarse 100 ps runs of the extracted layout" in text.splitlines()[0]
    assert "ends of accepted 10 ps windows of the steady bench" in text.splitlines()[1]


def test_refine_prints_the_state_after_the_accepted_window(monkeypatch, capsys):
    print("a window accepted at its second attempt; --refine prints that window's end state")
    run = type("Run", (), {"corner": "tt", "freq": 9e8, "nodes": ["n1", "out"], "series": 0.0, "table": None})()
    accepted = steady.Window(1.5, 2.25e-6, 1e-5, 0.0, 0.0, 0.0, {"n1": 0.12, "out": 1.5})
    monkeypatch.setattr(steady, "conditions", lambda size: run)
    monkeypatch.setattr(steady, "start_state", lambda *args: {"n1": 0.1, "out": 1.4})
    monkeypatch.setattr(steady, "steady", lambda conditions, state: (accepted, 2))
    assert steady.main(["--refine"]) == 0
    figures = printed(capsys.readouterr().out)
    print(f"printed {figures}")
    assert figures["n1"] == "0.120000" and figures["out"] == "1.500000" and figures["attempts"] == "2"


def test_refine_prints_no_state_without_an_accepted_window(monkeypatch, capsys):
    run = type("Run", (), {"corner": "tt", "freq": 9e8, "nodes": ["n1", "out"], "series": 0.0, "table": None})()
    drifting = steady.Window(1.5, 2.25e-6, 1e-5, 1e-7, 0.01, 0.0, {"n1": 0.12, "out": 1.5})
    monkeypatch.setattr(steady, "conditions", lambda size: run)
    monkeypatch.setattr(steady, "start_state", lambda *args: {"n1": 0.1, "out": 1.4})
    monkeypatch.setattr(steady, "steady", lambda conditions, state: (drifting, 6))
    print("a window that never settled must fail and print no node voltages")
    assert steady.main(["--refine"]) == 1
    assert "n1" not in printed(capsys.readouterr().out)
