"""Detector's hand calculation and operating-point check."""

import math
import shutil
from pathlib import Path

import pytest

from rickl.checks import detector

CASES = Path(__file__).resolve().parent / "cases" / "detector"


def test_hand_vrel_worked_point():
    print("R1/R2 = 60/11, R2 = 4.741 MOhm, VBE 636.5 mV at 20 nA, delta 56.05 mV, 27 C, worked step by step")
    current = 0.05605 / 4.741e6
    assert current == pytest.approx(11.822e-9, rel=1e-4)
    thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
    assert thermal == pytest.approx(0.025865, rel=1e-4)
    veb = 0.6365 + 1.028 * thermal * math.log(current / 20e-9)
    assert veb == pytest.approx(0.62252, abs=2e-5)
    expected = veb + 60 / 11 * 0.05605
    assert expected == pytest.approx(0.92825, abs=5e-5)
    assert detector.hand_vrel(0.6365, 0.05605, 60 / 11, 4.741e6) == pytest.approx(expected, rel=1e-9)


@pytest.mark.parametrize("ratio, r2", [(120 / 11, 4.741e6), (30 / 11, 4.741e6)])
def test_factor_of_two_in_the_divider_is_caught(ratio, r2):
    print(f"a divider of ratio {ratio:.3f} must miss the 0.9586 V of the bench by more than 5%")
    expected = detector.hand_vrel(0.6365, 0.05605, ratio, r2)
    assert not detector.within(0.9586, expected, detector.VRELEASE_TOLERANCE)


@pytest.mark.parametrize("measured, ok", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_band_just_inside_and_past(measured, ok):
    print(f"{measured} against 1.0 with a 5% band")
    assert detector.within(measured, 1.0, 0.05) is ok


def test_pnp_report_reads_room_temperature():
    print("VBE and delta at 27 C from a characterisation report")
    veb, delta = detector.read_pnp_report(CASES / "pnp_report.txt")
    assert (veb, delta) == pytest.approx((0.6365, 0.05605))


@pytest.mark.parametrize("name", ["pnp_bad_header.txt", "pnp_no_room.txt", "pnp_garbled.txt", "none.txt"])
def test_bad_pnp_report_fails(name):
    print(f"{name} must be refused")
    with pytest.raises(detector.CheckError):
        detector.read_pnp_report(CASES / name)


def test_figures_by_row_and_place():
    print("release at tt and quiescent at tt from a values table")
    assert detector.read_figure(CASES / "values.csv", "release", "tt") == 0.958576
    assert detector.read_figure(CASES / "values.csv", "quiescent", "tt") == 260.39


@pytest.mark.parametrize("name, row, where", [("values_twice.csv", "release", "tt"),
                                              ("values_garbled.csv", "release", "tt"),
                                              ("values.csv", "release", "ff_hot"),
                                              ("none.csv", "release", "tt")])
def test_bad_figures_fail(name, row, where):
    print(f"{row} at {where} from {name} must be refused")
    with pytest.raises(detector.CheckError):
        detector.read_figure(CASES / name, row, where)


def test_supply_split_touches_nodes_only():
    print("every branch on vdd gets its own 0 V source; a parameter named vdd keeps its value")
    text, sources = detector.split_supply((CASES / "supply.spice").read_text())
    print(text)
    assert sources == ["xr1", "xm1"]
    assert "xr1 p vdd_xr1 t vss poly_string" in text
    assert "xm1 valid g vdd_xm1 vdd_xm1 sky130_fd_pr__pfet_g5v0d10v5 W=1 L=0.5 vdd=1" in text
    assert "vxr1 vdd vdd_xr1 0" in text and "vxm1 vdd vdd_xm1 0" in text


def test_no_supply_branch_fails():
    with pytest.raises(detector.CheckError):
        detector.split_supply((CASES / "no_supply.spice").read_text())


def test_operating_point_against_a_hand_sum(tmp_path):
    print("two ideal resistors from vdd, 1 and 3 MOhm at 1.2 V: 1.2 uA and 0.4 uA")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    netlist = tmp_path / "stand_in.spice"
    netlist.write_text(".subckt detector vdd valid vss\nr1 vdd vss 1e6\nr2 vdd valid 1e6\nr3 valid vss 2e6\n.ends\n")
    header = tmp_path / "header.spice"
    header.write_text("* no models\n")
    currents = detector.branch_currents(netlist, header, tmp_path / "run", 1.2)
    assert currents == pytest.approx({"r1": 1.2e-6, "r2": 0.4e-6}, rel=1e-6)
