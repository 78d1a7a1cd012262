"""Dickson efficiency model and its comparison."""

import math
import subprocess
import sys
from pathlib import Path

import pytest

from rickl.model import compare, dickson, fit, sweep

CASES = Path(__file__).parent / "cases" / "dickson"
SIMPLE_FIT = CASES / "fit_simple.json"


def run_compare(name, fit_file=None):
    arguments = [str(CASES / name)]
    if fit_file:
        arguments += ["--fit", str(fit_file)]
    print(f"comparing {name}")
    return compare.main(arguments)


def verdicts(name, fit_file=compare.FIT_FILE):
    results, worst = compare.compare(compare.load_fit(fit_file), compare.read_figures(CASES / name))
    return results, worst


def test_hand_worked_point():
    n, rl, rs, cj, freq, vth, vout = 15, 1e6, 20e3, 10e-15, 900e6, 0.1, 1.5
    omega = 2 * math.pi * freq

    # Equation 15: tan(t) - t = pi Rs / (Rl (1/N + Vth/Vout)), by Newton from t = 1
    factor = 1 / 15 + 0.1 / 1.5
    target = math.pi * 20e3 / (1e6 * factor)
    theta = 1.0
    for _ in range(20):
        theta -= (math.tan(theta) - theta - target) / math.tan(theta) ** 2
    print(f"1/N + Vth/Vout = {factor:.6f}, right side {target:.6f}, theta_on {theta:.6f} rad")
    assert factor == pytest.approx(0.133333, rel=1e-5)
    assert target == pytest.approx(0.471239, rel=1e-5)
    assert theta == pytest.approx(0.961408, rel=1e-5)

    # Equations 12 to 14
    secant2 = 1 / math.cos(theta) ** 2
    eta1 = 15 * 1e6 / (2 * math.pi * 20e3) * factor * (theta * (2 + secant2) - 3 * math.tan(theta))
    eta2 = 15 * 20e3 * 1e6 * (10e-15 * omega) ** 2 / (2 * math.pi) * factor ** 2 * (
        (math.pi - theta) * secant2 + math.tan(theta))
    eta3 = 15 * 1e6 * 0.1 / (math.pi * 20e3 * 1.5) * factor * (math.tan(theta) - theta)
    print(f"eta1 {eta1:.5f}, eta2 {eta2:.5f}, eta3 {eta3:.5f}")
    assert eta1 == pytest.approx(8.90554, rel=1e-5)
    assert eta2 == pytest.approx(21.9525, rel=1e-5)

    # Equation 15 turns equation 14 into N Vth / Vout
    assert eta3 == pytest.approx(15 * 0.1 / 1.5, rel=1e-9)

    # Equation 11
    eta = 1 / (1 + eta1 + eta2 + eta3)
    print(f"eta {eta:.6f}")
    assert eta == pytest.approx(0.0304340, rel=1e-5)

    # Compare with the module
    assert dickson.turn_on_angle(n, rl, rs, vth, vout) == pytest.approx(theta, rel=1e-12)
    assert dickson.loss_ratios(n, rl, rs, cj, omega, vth, vout) == pytest.approx((eta1, eta2, eta3), rel=1e-10)
    assert dickson.efficiency(n, rl, rs, cj, omega, vth, vout) == pytest.approx(eta, rel=1e-10)


def test_output_voltage_meets_both_relations():
    n, rl, rs, vth, vin = 15, 1e6, 1600.0, 0.218, 0.35
    vout, theta = dickson.output_voltage(n, rl, rs, vth, vin)
    print(f"vout {vout:.5f} V at theta_on {theta:.5f} rad")
    assert vin * math.cos(theta) == pytest.approx(vout / n + vth, rel=1e-9)
    assert dickson.turn_on_angle(n, rl, rs, vth, vout) == pytest.approx(theta, rel=1e-9)


def test_output_voltage_falls_with_load_current():
    high = dickson.output_voltage(15, 2e6, 1600.0, 0.2, 0.35)[0]
    low = dickson.output_voltage(15, 250e3, 1600.0, 0.2, 0.35)[0]
    print(f"2 MOhm {high:.4f} V, 250 kOhm {low:.4f} V")
    assert high > low


@pytest.mark.parametrize("change", [
    {"n": 0.5}, {"rl": 0.0}, {"rl": -1e6}, {"rs": 0.0}, {"cj": 0.0}, {"omega": 0.0},
    {"vth": math.nan}, {"vout": -1.0},
])
def test_efficiency_refuses_non_physical(change):
    values = dict(n=15, rl=1e6, rs=20e3, cj=10e-15, omega=2 * math.pi * 900e6, vth=0.1, vout=1.5)
    values.update(change)
    print(f"efficiency with {change} must be refused")
    with pytest.raises(ValueError):
        dickson.efficiency(**values)


@pytest.mark.parametrize("change", [{"n": 0}, {"rl": 0.0}, {"rs": -5.0}, {"vin": 0.0}, {"vth": 0.35}, {"vth": 0.5}])
def test_output_voltage_refuses_non_physical(change):
    values = dict(n=15, rl=1e6, rs=20e3, vth=0.1, vin=0.35)
    values.update(change)
    print(f"output voltage with {change} must be refused")
    with pytest.raises(ValueError):
        dickson.output_voltage(**values)


def test_fit_recovers_known_parameters():
    point = dict(fit.FIT_POINT)
    vout, pce = dickson.predict(point["stages"], point["load"], 2000.0, 3e-15, 0.2, point["amplitude"],
                                point["freq"])
    print(f"model point: vout {vout:.5f} V, pce {100 * pce:.3f}%")
    vth, rs = fit.solve_point(vout, pce, 3e-15, point)
    assert (vth, rs) == pytest.approx((0.2, 2000.0), rel=1e-6)


@pytest.mark.parametrize("case, verdict", [
    ("vout_inside_high", "PASS"), ("vout_past_high", "MISS"),
    ("vout_inside_low", "PASS"), ("vout_past_low", "MISS"),
    ("pce_inside_high", "PASS"), ("pce_past_high", "MISS"),
    ("pce_inside_low", "PASS"), ("pce_past_low", "MISS"),
])
def test_band_edges_at_500k(case, verdict):
    cases = [line.split(",")[-1].strip() for line in (CASES / "band_edges.csv").read_text().splitlines()[1:]]
    results, _ = verdicts("band_edges.csv", SIMPLE_FIT)
    result = results[cases.index(case)]
    print(f"{case}: vout {100 * result['vout_error']:+.2f}%, pce {100 * result['pce_error']:+.2f}%")
    assert result["verdict"] == verdict


def test_worst_point_in_both_orders():
    forward, worst_forward = verdicts("loads_forward.csv")
    reversed_, worst_reversed = verdicts("loads_reversed.csv")
    print(f"worst {worst_forward['load']:g} Ohm forward, {worst_reversed['load']:g} Ohm reversed")
    assert worst_forward["load"] == worst_reversed["load"]
    assert compare.severity(worst_forward) == max(compare.severity(result) for result in forward)
    assert [result["verdict"] for result in forward] == ["PASS", "PASS"]
    assert [result["verdict"] for result in reversed_] == ["PASS", "PASS"]


def test_swapped_loads_miss():
    results, _ = verdicts("loads_swapped.csv")
    for result in results:
        print(f"{result['load']:g} Ohm with the other load's figures: vout {100 * result['vout_error']:+.1f}%")
        assert result["verdict"] == "MISS"


def test_factor_two_misses():
    results, _ = verdicts("factor_two.csv")
    for result in results:
        print(f"vout {100 * result['vout_error']:+.1f}%, pce {100 * result['pce_error']:+.1f}%")
        assert result["verdict"] == "MISS"


def test_summary_line_counts_misses(capsys):
    assert run_compare("band_edges.csv", SIMPLE_FIT) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == "8 points, 4 misses"


@pytest.mark.parametrize("name", ["garbled.csv", "missing_column.csv", "empty.csv", "no_such_file.csv"])
def test_bad_input_fails(name):
    assert run_compare(name) != 0


def test_temperature_outside_corner_data_fails(tmp_path):
    figures = tmp_path / "hot.csv"
    figures.write_text((CASES / "loads_forward.csv").read_text().replace(",27,", ",150,"))
    print("150 C lies outside the diode data")
    assert compare.main([str(figures), "--fit", str(SIMPLE_FIT)]) != 0


def test_entry_point_exit_codes():
    command = [sys.executable, "-m", "rickl.model.compare"]
    good = subprocess.run(command + [str(CASES / "factor_two.csv")], capture_output=True, text=True)
    bad = subprocess.run(command + [str(CASES / "garbled.csv")], capture_output=True, text=True)
    print(good.stdout.splitlines()[-1])
    assert good.returncode == 0 and good.stdout.splitlines()[-1] == "4 points, 4 misses"
    assert bad.returncode != 0 and "not a number" in bad.stderr


def test_chain_netlist_of_three_stages():
    lines = sweep.chain_netlist(sweep.Point("tt", 3, 1e6, 0.35))
    print("\n".join(lines))
    assert lines[:3] == [f"xd1 rf rf n1 0 {sweep.DEVICE}", f"xd2 n1 n1 n2 0 {sweep.DEVICE}",
                         f"xd3 n2 n2 out 0 {sweep.DEVICE}"]
    assert "cp1 n1 0 1e-12" in lines and "cc2 n2 rf 1e-12" in lines
    assert "cstore out 0 2e-12" in lines and "rload out 0 1e+06" in lines


def test_chain_netlist_capacitors_alternate():
    print("five stages: pump capacitors on n1 and n3, coupling capacitors on n2 and n4")
    lines = sweep.chain_netlist(sweep.Point("tt", 5, 1e6, 0.35))
    capacitors = [line for line in lines if line.startswith(("cp", "cc"))]
    assert capacitors == ["cp1 n1 0 1e-12", "cc2 n2 rf 1e-12", "cp3 n3 0 1e-12", "cc4 n4 rf 1e-12"]
