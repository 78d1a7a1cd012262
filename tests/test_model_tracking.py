"""Tracking check of the behavioural models."""

import math
import shutil
from dataclasses import replace

import pytest

from rickl.model import detector_fit, detector_table, osdi, rectifier_fit, rectifier_model, rectifier_table, tracking

NODES = ["out", "n1"]


def test_relative_tolerance_just_past_either_side():
    print("relative tolerance of 5% taken just inside and just outside on both sides")
    assert tracking.relative("vout", 1.0499, 1.0, 0.05).passed
    assert not tracking.relative("vout", 1.0501, 1.0, 0.05).passed
    assert tracking.relative("vout", 0.9501, 1.0, 0.05).passed
    assert not tracking.relative("vout", 0.9499, 1.0, 0.05).passed


def test_absolute_tolerance_just_past_either_side():
    print("threshold tolerance of 5 mV taken just inside and just outside on both sides")
    assert tracking.absolute("vrel", 0.9049, 0.9, 5e-3).passed
    assert not tracking.absolute("vrel", 0.9051, 0.9, 5e-3).passed
    assert tracking.absolute("vrel", 0.8951, 0.9, 5e-3).passed
    assert not tracking.absolute("vrel", 0.8949, 0.9, 5e-3).passed


def test_a_value_that_cannot_be_compared_fails():
    print("a zero or non-finite value is an error, not a pass")
    with pytest.raises(tracking.TrackingError):
        tracking.relative("pin", 1.0, 0.0, 0.1)
    with pytest.raises(tracking.TrackingError):
        tracking.relative("pin", math.nan, 1.0, 0.1)
    with pytest.raises(tracking.TrackingError):
        tracking.absolute("vrel", math.inf, 1.0, 5e-3)


def test_verdict_needs_every_miss_listed_and_every_listed_miss_missed():
    print("an unlisted miss fails, a listed one does not, and a listed name that passes fails")
    passed = tracking.relative("a", 1.0, 1.0, 0.05)
    missed = tracking.relative("b", 1.2, 1.0, 0.05)
    assert not tracking.verdict([passed, missed], [])[1]
    assert tracking.verdict([passed, missed], ["b"])[1]
    assert not tracking.verdict([passed, missed], ["a", "b"])[1]
    assert tracking.verdict([passed], [])[1]


def test_listed_misses_come_from_the_model_tracking_row(tmp_path):
    print("names in brackets on the rickl:check:model_tracking row, and nowhere else")
    pending = tmp_path / "pending"
    pending.write_text("rickl:check:model_tracking   misses [x y] and [z]\nrickl:check:other  [w]\n")
    assert tracking.listed(pending) == ["x y", "z"]
    with pytest.raises(tracking.TrackingError):
        tracking.listed(tmp_path / "none")


def printed_point(corner="tt", amplitude=0.35, load=1e6, storage=0.5, drift=0.01, nodes=NODES):
    values = f"vout=1.5, pce=23.0, storage_pct={storage}, drift_pct={drift}, attempts=1, pin=1e-05"
    values += "".join(f", {node}=1.0" for node in nodes)
    return f"point {corner} amplitude={amplitude} freq=9e+08 load={load}: {values}"


def test_table_keeps_only_points_settled_by_the_bench_rule():
    print("storage and drift just inside and just past the steady bench's limits, both signs")
    for storage, drift, settled in ((0.99, 0.0199, True), (-0.99, -0.0199, True), (1.01, 0.0, False),
                                    (-1.01, 0.0, False), (0.0, 0.0201, False), (0.0, -0.0201, False)):
        point = rectifier_table.key("tt", 0.35, 1e6)
        values = rectifier_table.parse(printed_point(storage=storage, drift=drift), "point")[point]
        if settled:
            rectifier_table.settled(point, values, NODES)
        else:
            with pytest.raises(rectifier_table.TableError):
                rectifier_table.settled(point, values, NODES)


def test_table_refuses_a_point_without_its_nodes_or_with_a_garbled_figure():
    print("a missing node voltage or a garbled figure fails the table's build")
    point = rectifier_table.key("tt", 0.35, 1e6)
    values = rectifier_table.parse(printed_point(nodes=["out"]), "point")[point]
    with pytest.raises(rectifier_table.TableError):
        rectifier_table.settled(point, values, NODES)
    with pytest.raises(rectifier_table.TableError):
        rectifier_table.parse(printed_point().replace("vout=1.5", "vout=1.5x"), "point")
    with pytest.raises(rectifier_table.TableError):
        rectifier_table.parse(printed_point() + "\n" + printed_point(), "point")


def test_grid_holds_the_plan_points_and_held_out_ones():
    print("the tt grid, the corner sets at two loads or more, and the held-out points")
    points = rectifier_table.grid()
    assert len(set(points)) == len(points)
    assert {(amplitude, load) for corner, amplitude, load in points if corner == "tt"} == {
        (amplitude, load) for amplitude in (0.25, 0.30, 0.35, 0.40, 0.50)
        for load in (250e3, 500e3, 1e6, 2e6, 5e6)}
    for corner in ("ss_cold", "ff_hot"):
        assert len({load for name, _, load in points if name == corner}) >= 2
    held = [point for point in points if rectifier_table.held_out(point)]
    assert rectifier_table.key("tt", 0.30, 500e3) in held and rectifier_table.key("tt", 0.40, 500e3) in held
    assert {corner for corner, _, _ in held} >= {"ss_cold", "ff_hot"}


def test_missing_or_garbled_tables_fail(tmp_path):
    print("a missing table, a missing column and a garbled number each fail")
    with pytest.raises(rectifier_table.TableError):
        rectifier_table.read(tmp_path / "none.csv")
    table = tmp_path / "table.csv"
    table.write_text("# made here\ncorner,amplitude,load,use,vout,pin,pce,t90\ntt,0.35,1e6,fit,1.5,1e-5,23,9\n")
    with pytest.raises(rectifier_table.TableError):
        rectifier_table.read(table)
    table.write_text("# made here\ncorner,amplitude,load,use,vout,pin,pce,t90,attempts\n"
                     "tt,0.35,1e6,fit,1.5x,1e-5,23,9,1\n")
    with pytest.raises(rectifier_table.TableError):
        rectifier_table.read(table)
    with pytest.raises(detector_table.TableError):
        detector_table.read(tmp_path / "none.csv")
    table.write_text("# made here\n" + ",".join(detector_table.COLUMNS) + "\ntt,tt,27,held,0.9,60,1.8,0.24,1,2,3\n")
    with pytest.raises(detector_table.TableError):
        detector_table.read(table)


CYCLE_LINE = ("power_cycle ss_cold cload=0.0 off=5e-05 temp=125.0: vfall=0.46523, tfall=20.552, tlow=20.653, vreturn=1.9451, "
              "misses=0\n")
PRINTED = ("release ss_cold temp=125.0: vrel=0.86, hyst=150.0, iq=300.0\n"
           "release_fast ss_cold temp=125.0: vrel=1.6\n"
           "currents ss_cold temp=125.0: ipre_0v6=122.0, ipre_0v8=202.0, iq_1v5=416.0, iq_1v2=335.0\n"
           + CYCLE_LINE +
           "release tt: vrel=0.93, hyst=60.0, iq=259.0\n"
           "release_fast tt: vrel=2.4\n"
           "currents tt: ipre_0v6=72.0, ipre_0v8=138.0, iq_1v5=405.0, iq_1v2=306.0\n"
           "power_cycle tt cload=0.0 off=5e-05: vfall=0.54806, tfall=17.276, tlow=21.039, vreturn=2.2449, misses=0\n")


def test_detector_table_parses_every_bench_and_refuses_a_repeat():
    print("one row per corner and temperature from the four benches' lines")
    rows = detector_table.parse(PRINTED)
    assert rows[("ss_cold", 125.0)]["vrel_fast"] == 1.6 and rows[("tt", 27.0)]["hyst"] == 60.0
    assert rows[("ss_cold", 125.0)]["vfall"] == 0.46523 and rows[("tt", 27.0)]["vfall"] == 0.54806
    with pytest.raises(detector_table.TableError):
        detector_table.parse(PRINTED + "release_fast ss_cold temp=125.0: vrel=1.7\n")
    with pytest.raises(detector_table.TableError):
        detector_table.parse("release nokit_corner: vrel=0.9, hyst=60.0\n")


def test_detector_table_keeps_the_fall_of_a_power_cycle_that_misses_on_the_return():
    print("a cycle that falls and gets low but misses on the return keeps its vfall and its count of misses")
    rows = detector_table.parse(PRINTED.replace(CYCLE_LINE, CYCLE_LINE.replace("misses=0", "misses=1")))
    assert rows[("ss_cold", 125.0)]["vfall"] == 0.46523 and rows[("ss_cold", 125.0)]["cycle_misses"] == 1


def test_detector_table_refuses_a_power_cycle_that_is_missing_or_does_not_fall():
    print("no power_cycle line, one without vfall or tlow, one at 1 ms off, one loaded or with no load given "
          "and a garbled one each fail")
    cases = {"no line": PRINTED.replace(CYCLE_LINE, ""),
             "no vfall": PRINTED.replace("vfall=0.46523, ", ""),
             "no tlow": PRINTED.replace("tlow=20.653, ", ""),
             "a miss without vfall": PRINTED.replace(CYCLE_LINE, CYCLE_LINE.replace("misses=0", "misses=2")
                                                     .replace("vfall=0.46523", "vfall=none")),
             "no misses": PRINTED.replace(CYCLE_LINE, CYCLE_LINE.replace(", misses=0", "")),
             "1 ms off": PRINTED.replace("off=5e-05 temp", "off=0.001 temp"),
             "100 fF on valid": PRINTED.replace("cload=0.0 off=5e-05 temp", "cload=1e-13 off=5e-05 temp"),
             "no load given": PRINTED.replace("cload=0.0 off=5e-05 temp", "off=5e-05 temp"),
             "garbled vfall": PRINTED.replace("vfall=0.46523", "vfall=0.465x")}
    for name, text in cases.items():
        print(f"  {name}")
        with pytest.raises(detector_table.TableError):
            detector_table.parse(text)


def detector_row(**changes):
    row = {"set": "tt", "corner": "tt", "temp": 27.0, "use": "held", "vrel": 0.96, "hyst": 140.0,
           "vrel_fast": 2.4, "slope": 0.244, "ipre_0v6": 72.0, "ipre_0v8": 138.0, "iq_1v2": 306.0, "iq_1v5": 405.0,
           "vfall": 0.55, "cycle_misses": 0.0}
    return row | changes


def detector_table_file(path, row, vfall="0.55", columns=detector_table.COLUMNS):
    cells = {name: str(row[name]) for name in detector_table.COLUMNS} | {"temp": f"{row['temp']:g}", "vfall": vfall}
    path.write_text("# made here\n" + ",".join(columns) + "\n" + ",".join(cells[name] for name in columns) + "\n")
    return path


def test_detector_table_without_or_with_a_garbled_vfall_fails(tmp_path):
    print("the table read back; then without the vfall column, with vfall garbled and with vfall empty, each fails")
    row = detector_row()
    assert detector_table.read(detector_table_file(tmp_path / "good.csv", row))[0]["vfall"] == 0.55
    without = [name for name in detector_table.COLUMNS if name != "vfall"]
    for name, path in (("no column", detector_table_file(tmp_path / "none.csv", row, columns=without)),
                       ("garbled", detector_table_file(tmp_path / "garbled.csv", row, vfall="0.55x")),
                       ("empty", detector_table_file(tmp_path / "empty.csv", row, vfall=""))):
        print(f"  {name}")
        with pytest.raises(detector_table.TableError):
            detector_table.read(path)


def model_figures(row, **changes):
    """A model that meets every figure of the row, with a clean power cycle."""
    figures = {name: row[name] for name in ("vrel", "hyst", "vrel_fast", "iq_1v2", "iq_1v5", "ipre_0v6",
                                            "ipre_0v8", "vfall")}
    return figures | {"cycle_misses": []} | changes


def vfall_result(row, figures):
    return next(result for result in tracking.compare_detector(row, figures) if result.name.endswith(" vfall"))


def test_vfall_tolerance_just_past_either_side():
    print("vfall of 0.55 V taken 10% off just inside and just outside, above and below")
    row = detector_row()
    for factor, passed in ((1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)):
        result = vfall_result(row, model_figures(row, vfall=factor * row["vfall"]))
        print(f"  {result.line()}")
        assert result.passed is passed and result.limit == tracking.FAST


def test_a_model_power_cycle_that_misses_is_a_listable_miss():
    print("a model run with misses and no fall fails its power_cycle and vfall results, unless both are listed")
    row = detector_row()
    misses = ["valid does not fall through half the rail within 50 us of the loss"]
    figures = model_figures(row, cycle_misses=misses)
    del figures["vfall"]
    results = tracking.compare_detector(row, figures)
    failed = [result.name for result in results if not result.passed]
    assert failed == ["detector tt 27 C (held) power_cycle misses", "detector tt 27 C (held) vfall"]
    assert misses[0] in results[-2].line() and results[-2].line().startswith("MISS")
    assert not tracking.verdict(results, [])[1]
    assert not tracking.verdict(results, failed[:1])[1]
    assert tracking.verdict(results, failed)[1]

    # Fail the run's own misses even where vfall is within tolerance
    results = tracking.compare_detector(row, model_figures(row, cycle_misses=misses))
    assert [result.name for result in results if not result.passed] == failed[:1]
    assert all(result.passed for result in tracking.compare_detector(row, model_figures(row)))
    with pytest.raises(tracking.TrackingError):
        tracking.compare_detector(row, {key: value for key, value in model_figures(row).items()
                                        if key != "cycle_misses"})


def test_first_guess_of_the_falling_delay_by_hand():
    print("decay from 1.3 V with 20 us, falling threshold 0.9 V, vfall 0.7 V: tau_fall = 20 us ln(0.9/0.7) / ln 2")
    row = detector_row(vrel=1.0, hyst=100.0, vfall=0.7)
    tau_fall = detector_fit.first_guess(row)["tau_fall"]
    print(f"  {1e6 * tau_fall:.4f} us")
    assert tau_fall == pytest.approx(7.25e-6, rel=0.01)


def test_cards_must_name_their_block(tmp_path):
    print("a card of another block or a file with no card fails")
    path = tmp_path / "cards.spice"
    path.write_text(".model rectifier_tt rectifier voc0=1\n.model rectifier_ss_cold rectifier voc0=1\n")
    assert tracking.cards(path, "rectifier") == {"tt": "rectifier_tt", "ss_cold": "rectifier_ss_cold"}
    path.write_text(".model rectifier_tt detector vrel_cold=1\n")
    with pytest.raises(tracking.TrackingError):
        tracking.cards(path, "rectifier")
    path.write_text("* nothing\n")
    with pytest.raises(tracking.TrackingError):
        tracking.cards(path, "rectifier")


def synthetic_rows(p, corner="tt"):
    rows = []
    for amplitude in (0.25, 0.30, 0.35, 0.40, 0.50):
        for load in (250e3, 500e3, 1e6, 2e6, 5e6):
            vout, pin = rectifier_model.steady(p, amplitude, load)
            rows.append({"corner": corner, "amplitude": amplitude, "load": load, "use": "fit", "vout": vout,
                         "pin": pin, "t90": None})
    return rows


def test_fit_recovers_a_known_set():
    print("points made by the model's own equations give back their parameters")
    known = rectifier_model.Parameters(2.1, 7.0, -3.0, 12.8, -4.0, 2.0, kin=1.3, gloss0=2e-5, gloss1=5e-5)
    fitted = rectifier_fit.fit_set(synthetic_rows(known), "tt")
    for amplitude in (0.25, 0.35, 0.5):
        for load in (250e3, 5e6):
            want = rectifier_model.steady(known, amplitude, load)
            got = rectifier_model.steady(fitted, amplitude, load)
            assert got[0] == pytest.approx(want[0], rel=1e-3)
            assert got[1] == pytest.approx(want[1], rel=1e-3)


def test_fit_refuses_a_set_at_one_load():
    print("one load cannot separate the open-circuit voltage from the output resistance")
    known = rectifier_model.Parameters(2.1, 7.0, -3.0, 12.8, -4.0, 2.0)
    rows = [row for row in synthetic_rows(known, "ss_cold") if row["load"] == 1e6]
    with pytest.raises(rectifier_fit.FitError):
        rectifier_fit.fit_set(rows, "ss_cold", known)


def test_envelope_power_is_the_carrier_mean():
    print("the model's input power is G A^2 / 2 at amplitude A, whatever the mode")
    p = rectifier_model.Parameters(2.0, 6.0, 0.0, 12.9, 0.0, 0.0, kin=1.0, gloss0=1e-5)
    vout, pin = rectifier_model.steady(p, 0.35, 1e6)
    delivered = rectifier_model.current(p, 0.35, vout) * rectifier_model.open_circuit(p, 0.35)
    assert pin == pytest.approx(delivered + 0.5 * 0.35 ** 2 * 1e-5, rel=1e-12)


needs_tools = pytest.mark.skipif(shutil.which("openvaf") is None or shutil.which("ngspice") is None,
                                 reason="openvaf and ngspice are needed to run a model")


@needs_tools
def test_osdi_deck_rules(tmp_path):
    print("a deck without .temp, with an instance temp= or with a misspelt parameter fails")
    built = osdi.compile_models(["detector"], built=tmp_path / "osdi")
    good = ("Detector\n.model det detector\nvr vdd 0 1.2\nn1 vdd valid 0 det\n.temp 27\n"
            ".control\nop\nprint v(valid)\n.endc\n.end\n")
    assert "v(valid)" in osdi.run(tmp_path / "good", good, built)
    with pytest.raises(osdi.OsdiError):
        osdi.run(tmp_path / "notemp", good.replace(".temp 27\n", ""), built)
    with pytest.raises(osdi.OsdiError):
        osdi.run(tmp_path / "kelvin", good.replace("n1 vdd valid 0 det", "n1 vdd valid 0 det temp=300"), built)
    with pytest.raises(osdi.OsdiError):
        osdi.run(tmp_path / "misspelt", good.replace(".model det detector", ".model det detector vrel_cld=0.9"),
                 built)


# A card with a falling threshold of 0.9 V at every temperature; tau_fall is set in each test
HAND_CARD = (".model detector_tt detector vrel_cold=1.0 vrel_hot=1.0 hyst_cold=0.1 hyst_hot=0.1 "
             "tau_cold=1e-06 tau_hot=1e-06 tau_fall_cold={0} tau_fall_hot={0}\n")


def hand_cycle(tmp_path, tau_fall, mode="cycle"):
    built = tmp_path / "osdi"
    if not (built / "detector.osdi").is_file():
        osdi.compile_models(["detector"], built=built)
    path = tmp_path / f"cards_{tau_fall:g}.spice"
    path.write_text(HAND_CARD.format(f"{tau_fall:.9g}"))
    row = detector_row(vrel=1.0, hyst=100.0, vfall=0.7)
    return tracking.detector_run(row, tracking.cards(path, "detector"), mode, built, tmp_path / "work", path)


@needs_tools
def test_model_falls_with_tau_fall_and_rises_with_tau(tmp_path):
    print("the hand card on the power cycle falls at 0.7 V with tau_fall = 7.25 us, and its rise on the fast ramp "
          "does not move with tau_fall")
    tau_fall = 20e-6 * math.log(0.9 / 0.7) / math.log(2)
    found = hand_cycle(tmp_path, tau_fall)
    print(f"  vfall {found.get('vfall')} V, misses {found['cycle_misses']}")
    assert found["cycle_misses"] == [] and found["vfall"] == pytest.approx(0.7, rel=0.01)
    quick, slow = (hand_cycle(tmp_path, value, "fast")["vrel_fast"] for value in (0.2e-6, 20e-6))
    print(f"  vrel_fast {quick:.5f} V with tau_fall 0.2 us, {slow:.5f} V with 20 us")
    assert quick == pytest.approx(slow, abs=1e-3)


@needs_tools
def test_model_that_never_falls_misses_the_power_cycle(tmp_path):
    print("tau_fall of 200 us leaves valid high through the 50 us off, which the cycle's own rules miss")
    found = hand_cycle(tmp_path, 200e-6)
    print(f"  misses {found['cycle_misses']}")
    assert found["cycle_misses"] and "vfall" not in found
    row = detector_row(vrel=1.0, hyst=100.0, vfall=0.7)
    figures = {name: value for name, value in model_figures(row).items() if name != "vfall"} | found
    results = tracking.compare_detector(row, figures)
    assert {result.name for result in results if not result.passed} == {
        "detector tt 27 C (held) power_cycle misses", "detector tt 27 C (held) vfall"}


def test_missing_openvaf_fails(monkeypatch, tmp_path):
    print("no openvaf on PATH is an error")
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(osdi.OsdiError):
        osdi.compile_models(["detector"], built=tmp_path / "osdi")


@needs_tools
def test_a_model_that_does_not_compile_fails(tmp_path):
    print("a source that openvaf refuses is an error")
    (tmp_path / "detector.va").write_text("module detector(a); this is not Verilog-A\n")
    with pytest.raises(osdi.OsdiError):
        osdi.compile_models(["detector"], sources=tmp_path, built=tmp_path / "osdi")


def test_point_counts_must_agree():
    print("a model result list one point short of the table is an error")
    rows = [{"corner": "tt", "amplitude": 0.35, "load": 1e6, "use": "fit", "vout": 1.5, "pin": 1e-5}] * 2
    with pytest.raises(tracking.TrackingError):
        tracking.compare_rectifier(rows, [(1.5, 1e-5)])
    assert all(result.passed for result in tracking.compare_rectifier(rows, [(1.5, 1e-5)] * 2))


def committed_cards(tmp_path, corners):
    """The committed tt card under each of the given corner names."""
    card = next(line for line in tracking.RECTIFIER_CARDS.read_text().splitlines()
                if line.startswith(".model rectifier_tt "))
    path = tmp_path / "cards.spice"
    path.write_text("\n".join(card.replace("rectifier_tt ", f"rectifier_{corner} ", 1) for corner in corners) + "\n")
    return path


@needs_tools
def test_table_and_cards_must_name_the_same_corners(tmp_path):
    print("a table corner without a card, and a card without a table point, each fail")
    rows = [row for row in rectifier_table.read() if row["corner"] in ("tt", "ss_cold")]
    built = osdi.compile_models(["rectifier"], built=tmp_path / "osdi")[0].parent
    with pytest.raises(tracking.TrackingError):
        tracking.rectifier_points(rows, committed_cards(tmp_path, ["tt"]), built, tmp_path / "work")
    with pytest.raises(tracking.TrackingError):
        tracking.rectifier_points(rows, committed_cards(tmp_path, ["tt", "ss_cold", "nokit_corner"]), built,
                                  tmp_path / "work")


def variant(tmp_path, old, new):
    """The committed rectifier model with one line changed, compiled into tmp_path."""
    source = (osdi.SOURCES / "rectifier.va").read_text()
    assert old in source
    folder = tmp_path / "source"
    folder.mkdir()
    (folder / "rectifier.va").write_text(source.replace(old, new))
    return osdi.compile_models(["rectifier"], sources=folder, built=tmp_path / "osdi")[0].parent


def tt_misses(tmp_path, built, rows=None):
    rows = rows or [row for row in rectifier_table.read() if row["corner"] == "tt"]
    found = tracking.rectifier_points(rows, committed_cards(tmp_path, ["tt"]), built, tmp_path / "work")
    return [result for result in tracking.compare_rectifier(rows, found) if not result.passed]


@needs_tools
def test_committed_model_tracks_the_tt_grid(tmp_path):
    print("the committed tt card meets every tt point, the control for the wrong models below")
    built = osdi.compile_models(["rectifier"], built=tmp_path / "osdi")[0].parent
    assert tt_misses(tmp_path, built) == []


@needs_tools
def test_twice_the_input_power_fails(tmp_path):
    print("a model drawing twice its input power misses pin at every point")
    built = variant(tmp_path, "gin = 2 * pin / (amp * amp);", "gin = 4 * pin / (amp * amp);")
    misses = tt_misses(tmp_path, built)
    assert misses and all(result.name.endswith("pin") for result in misses)


@needs_tools
def test_envelope_drawing_g_a_squared_fails(tmp_path):
    print("an envelope input that draws G A^2, not G A^2 / 2, misses pin")
    built = variant(tmp_path, "I(rf, vss) <+ 0.5 * gin * vrf;", "I(rf, vss) <+ gin * vrf;")
    assert any(result.name.endswith("pin") for result in tt_misses(tmp_path, built))


@needs_tools
def test_swapped_load_sense_fails(tmp_path):
    print("each tt point simulated at the load of its mirror in the grid (250 kOhm for 5 MOhm and so on) misses vout")
    rows = [row for row in rectifier_table.read() if row["corner"] == "tt"]
    loads = sorted({row["load"] for row in rows})
    swapped = [dict(row, load=loads[len(loads) - 1 - loads.index(row["load"])]) for row in rows]
    built = osdi.compile_models(["rectifier"], built=tmp_path / "osdi")[0].parent
    found = tracking.rectifier_points(swapped, committed_cards(tmp_path, ["tt"]), built, tmp_path / "work")
    misses = [result for result in tracking.compare_rectifier(rows, found) if not result.passed]
    assert any(result.name.endswith("vout") for result in misses)


def test_model_input_power_against_the_energy_balance():
    print("model pin at tt, 350 mV, 1 MOhm against p_source of the energy balance, 10.306 uW "
          "(doc/studies/energy_balance.rst, schematic)")
    card = next(line for line in tracking.RECTIFIER_CARDS.read_text().splitlines()
                if line.startswith(".model rectifier_tt "))
    values = {key: float(value) for key, _, value in (word.partition("=") for word in card.split()[3:])}
    pin = rectifier_model.steady(rectifier_model.Parameters(**values), 0.35, 1e6)[1]
    print(f"model {1e6 * pin:.3f} uW")
    assert pin == pytest.approx(10.306e-6, rel=0.10)
