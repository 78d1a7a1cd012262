"""Wake-up row with the behavioural models."""

import shutil

import pytest

from rickl.model import detector_table, osdi, rectifier_model, tracking, wakeup


def test_margins_just_past_their_bounds():
    print("10 mV over the falling threshold and 30 mV over the worst release, just inside and just outside")
    assert wakeup.Clause("fall", 0.0101, wakeup.FALL_MARGIN).passed
    assert not wakeup.Clause("fall", 0.0099, wakeup.FALL_MARGIN).passed
    assert wakeup.Clause("release", 0.0301, wakeup.RELEASE_MARGIN).passed
    assert not wakeup.Clause("release", 0.0299, wakeup.RELEASE_MARGIN).passed


def test_one_rising_edge_and_no_falling_edge():
    print("no edge, two rising edges or one falling edge each fail")
    assert wakeup.Clause("rises", 1, 1, 1).passed
    assert not wakeup.Clause("rises", 0, 1, 1).passed
    assert not wakeup.Clause("rises", 2, 1, 1).passed
    assert not wakeup.Clause("falls", 1, 0, 0).passed


def test_edges_of_a_chattering_output():
    print("valid rising at 1.2 V and falling at 0.93 V is two edges with their rails, in order")
    times = [0, 1, 2, 3, 4, 5]
    rail = [0.05, 1.0, 1.2, 1.1, 0.93, 0.9]
    valid = [0.0, 0.0, 1.2, 1.1, 0.0, 0.0]
    edges = wakeup.edges_of(times, rail, valid)
    assert [edge[2] for edge in edges] == [True, False]
    assert 1 < edges[0][0] < 2 and 3 < edges[1][0] < 4


def test_falling_threshold_of_a_card():
    print("linear in temperature between -40 and 125 C, taken from the rising one at no less than 0.8 V")
    card = {"vrel_cold": 1.0, "vrel_hot": 0.9, "hyst_cold": 0.06, "hyst_hot": 0.2}
    assert wakeup.falling(card, -40) == pytest.approx(0.94)
    assert wakeup.falling(card, 125) == pytest.approx(0.7)
    assert wakeup.falling(card, 42.5) == pytest.approx(0.95 - 0.13)
    card["vrel_hot"] = 0.7
    assert wakeup.falling(card, 125) == pytest.approx(0.8 - 0.2)


def values_csv(path, cold, hot):
    lines = ["row,where,value,unit,netlist", "release,tt_cold,1.00,V,extracted", "release,tt_hot,0.86,V,extracted"]
    lines += [f"release_mc_cold,tt_cold sample {index},{value},V,extracted" for index, value in enumerate(cold, 1)]
    lines += [f"release_mc_hot,tt_hot sample {index},{value},V,extracted" for index, value in enumerate(hot, 1)]
    path.write_text("\n".join(lines) + "\n")


def test_worst_sample_is_the_highest_release_in_either_order(tmp_path):
    print("the sample of highest release, whichever comes first")
    path = tmp_path / "values.csv"
    values_csv(path, [1.01, 1.05], [0.87, 0.85])
    found = {row[0]: row for row in detector_table.worst_samples(path)}
    assert found["tt_cold"][2:5] == ("2", 1.05, 1.0) and found["tt_hot"][2:4] == ("1", 0.87)
    values_csv(path, [1.05, 1.01], [0.85, 0.87])
    found = {row[0]: row for row in detector_table.worst_samples(path)}
    assert found["tt_cold"][2] == "1" and found["tt_hot"][2] == "2"


def test_missing_or_garbled_samples_fail(tmp_path):
    print("no figures, no samples at a corner, a garbled value and a garbled sample table each fail")
    with pytest.raises(detector_table.TableError):
        detector_table.worst_samples(tmp_path / "none.csv")
    path = tmp_path / "values.csv"
    values_csv(path, [1.01], [])
    with pytest.raises(detector_table.TableError):
        detector_table.worst_samples(path)
    values_csv(path, ["1.0x"], [0.86])
    with pytest.raises(detector_table.TableError):
        detector_table.worst_samples(path)
    with pytest.raises(wakeup.WakeupError):
        wakeup.read_samples(tmp_path / "none.csv")
    table = tmp_path / "samples.csv"
    table.write_text("corner,temp,sample,vrel,corner_vrel\ntt_cold,-40,3,1.05x,1.0\ntt_hot,125,1,0.87,0.86\n")
    with pytest.raises(wakeup.WakeupError):
        wakeup.read_samples(table)
    table.write_text("corner,temp,sample,vrel,corner_vrel\ntt_cold,-40,3,1.05,1.0\n")
    with pytest.raises(wakeup.WakeupError):
        wakeup.read_samples(table)


def test_card_parameters_are_read_or_refused(tmp_path):
    print("a card's parameters by name; a missing card or a garbled value fails")
    cards = tmp_path / "cards.spice"
    cards.write_text(".model detector_tt detector vrel_cold=1.0 vrel_hot=0.86 hyst_cold=0.06 hyst_hot=0.2\n")
    card = wakeup.parameters(cards, "detector_tt")
    assert card["vrel_hot"] == 0.86
    with pytest.raises(wakeup.WakeupError):
        wakeup.parameters(cards, "detector_ss_low")
    cards.write_text(".model detector_tt detector vrel_cold=1.0x\n")
    with pytest.raises(wakeup.WakeupError):
        wakeup.parameters(cards, "detector_tt")


def test_loaded_rail_against_the_model_equations(tmp_path):
    print("ss_cold at 350 mV with the core on: ngspice against the rectifier's equations with the core and the "
          "detector's current after release, solved in Python")
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.skip("openvaf and ngspice are needed to run the models")
    built = osdi.compile_models(built=tmp_path / "osdi")[0].parent
    case = wakeup.Case("ss_cold", "ss_cold", -40.0)
    simulated = wakeup.simulate(case, 0.35, "on", tmp_path / "work", built).rail
    rectifier = wakeup.parameters(tracking.RECTIFIER_CARDS, "rectifier_ss_cold")
    detector = wakeup.parameters(tracking.DETECTOR_CARDS, "detector_ss_low")
    p = rectifier_model.Parameters(**rectifier)
    low, high = 0.0, rectifier_model.open_circuit(p, 0.35)
    for _ in range(80):
        rail = 0.5 * (low + high)
        load = rail / wakeup.CORE + detector["iq_cold"] * (rail / 1.2) ** detector["nq_cold"]
        if rectifier_model.current(p, 0.35, rail) > load:
            low = rail
        else:
            high = rail
    print(f"ngspice {simulated:.5f} V, equations {rail:.5f} V")
    assert simulated == pytest.approx(rail, abs=2e-3)


def test_missing_or_garbled_study_figures_fail(tmp_path):
    print("no study table, a garbled rail, an unknown kind and a table without a loaded row each fail")
    with pytest.raises(wakeup.WakeupError):
        wakeup.read_study(tmp_path / "none.csv")
    path = tmp_path / "results.csv"
    header = "kind,corner,amplitude,rise,rail\n"
    for body in ("wake,tt,350,10.95,1.4494x\nloaded,ss_cold,256.5,,0.6589\n",
                 "wake,tt,350,10.95,1.4494\nasleep,ss_cold,256.5,,0.6589\n",
                 "wake,tt,350,10.95,1.4494\n"):
        path.write_text(header + body)
        with pytest.raises(wakeup.WakeupError):
            wakeup.read_study(path)
    path.write_text(header + "wake,tt,350,10.95,1.4494\nloaded,ss_cold,256.5,,0.6589\n")
    assert [row["kind"] for row in wakeup.read_study(path)] == ["wake", "loaded"]


def test_study_comparison_misses_a_rail_moved_past_its_tolerance(tmp_path):
    print("the models against a study rail at ss_cold and 350 mV put 0.1% of the models' own rail past the "
          "tolerance on each side miss, and 0.1% inside it pass")
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.skip("openvaf and ngspice are needed to run the models")
    built = osdi.compile_models(built=tmp_path / "osdi")[0].parent
    rows = [row for row in wakeup.read_study() if row["corner"] == "ss_cold" and row["kind"] == "wake"]

    # Read the models' own rail, then move the study's rail around it
    rail = next(result.model for result in wakeup.against_study(rows, tmp_path / "work", built)
                if result.name.endswith("rail"))
    for error, passes in ((wakeup.STUDY_RAIL + 1e-3, False), (-wakeup.STUDY_RAIL - 1e-3, False),
                          (wakeup.STUDY_RAIL - 1e-3, True), (-wakeup.STUDY_RAIL + 1e-3, True)):
        moved = [dict(rows[0], rail=rail / (1 + error))]
        results = wakeup.against_study(moved, tmp_path / "work", built)
        assert [result.passed for result in results if result.name.endswith("rail")] == [passes], error


def test_sample_card_keeps_both_delays(tmp_path, monkeypatch):
    print("a sample's card moves the rising threshold by its offset and keeps the rising and falling delays")
    cards = tmp_path / "cards.spice"
    cards.write_text(".model detector_tt detector vrel_cold=1.0 vrel_hot=0.86 tau_cold=1e-05 tau_hot=5e-06 "
                     "tau_fall_cold=7e-06 tau_fall_hot=1.2e-05\n")
    monkeypatch.setattr(tracking, "DETECTOR_CARDS", cards)
    text = wakeup.deck(wakeup.Case("tt_cold sample 6", "tt_cold", -40.0, 0.04), 0.3, "off")
    card = next(line for line in text.splitlines() if line.startswith(".model detector_sample "))
    values = {key: float(value) for key, _, value in (word.partition("=") for word in card.split()[3:])}
    assert values["vrel_cold"] == pytest.approx(1.04) and values["vrel_hot"] == pytest.approx(0.90)
    assert (values["tau_cold"], values["tau_hot"]) == (1e-05, 5e-06)
    assert (values["tau_fall_cold"], values["tau_fall_hot"]) == (7e-06, 1.2e-05)
