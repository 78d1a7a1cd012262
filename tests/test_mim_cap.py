"""MiM array capacitance check."""

import pytest

from rickl.checks import mim_cap
from rickl.checks.mim_cap import CheckError
from rickl.layout import rules
from rickl.layout.draw import box, new_layout
from rickl.layout.mim_array import capacitance
from rickl.params import MimArray

HAND_FF = 994.58


def test_capacitance_worked_point():
    print(f"four 11 um units: 4 x 2.0 fF/um2 x 11.15 um x 11.15 um = 4 x 248.645 fF = {HAND_FF} fF")
    assert capacitance(MimArray()) == pytest.approx(HAND_FF * 1e-15)


def test_capacitance_of_unequal_sides_in_both_orders():
    print("one 2 x 30 um unit: 2.0 fF/um2 x 2.15 um x 30.15 um = 129.645 fF, turned or not")
    assert capacitance(MimArray(2.0, 30.0, 1, 1)) == pytest.approx(129.645e-15)
    assert capacitance(MimArray(30.0, 2.0, 1, 1)) == pytest.approx(129.645e-15)


def test_solve_splits_the_three_drives():
    between, top, bottom = mim_cap.solve(1005.0, 1011.0, 16.0)
    assert (between, top, bottom) == pytest.approx((1000.0, 5.0, 11.0))


def test_solve_keeps_plates_apart_in_both_orders():
    print("swapping the top and bottom drives swaps the substrate parts")
    _, top, bottom = mim_cap.solve(1011.0, 1005.0, 16.0)
    assert (top, bottom) == pytest.approx((11.0, 5.0))


def test_solve_refuses_negative_parts():
    with pytest.raises(CheckError):
        mim_cap.solve(1005.0, 1011.0, 3000.0)


@pytest.mark.parametrize("scale, ok", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_report_limit(scale, ok):
    print(f"plate-to-plate capacitance at {scale} of the hand value")
    between = HAND_FF * scale
    figures = {"c_top": between + 5.0, "c_bottom": between + 11.0, "c_both": 16.0}
    lines, passed = mim_cap.report(MimArray(), figures, 11.0)
    assert passed is ok
    assert lines[-2].startswith("capacitance PASS" if ok else "capacitance FAIL")


@pytest.mark.parametrize("scale, ok", [(1.24, True), (1.26, False), (0.5, False)])
def test_report_parasitic_limit(scale, ok):
    figures = {"c_top": HAND_FF + 5.0, "c_bottom": HAND_FF + 11.0 * scale,
               "c_both": 5.0 + 11.0 * scale}
    _, passed = mim_cap.report(MimArray(), figures, 11.0)
    assert passed is ok


@pytest.mark.parametrize("text", [
    "c_top = 1005\nc_bottom = 1011\n",
    "c_top = 1005\nc_bottom = 1011\nc_both = nan-ish\n",
    "c_top = 1005\nc_top = 1006\nc_bottom = 1011\nc_both = 16\n",
    "",
])
def test_parse_refuses_missing_or_garbled(text):
    print(f"parsing {text!r}")
    with pytest.raises(CheckError):
        mim_cap.parse_figures(text)


def test_parse_reads_figures():
    figures = mim_cap.parse_figures("noise\nc_top = 1.0e3\nc_bottom = 1011\nc_both = 16.5\n")
    assert figures == {"c_top": 1000.0, "c_bottom": 1011.0, "c_both": 16.5}


def test_bottom_plate_estimate_of_a_square(tmp_path):
    print("10 um square of met3: 100 um2 and 40 um of edge")
    layout = new_layout()
    cell = layout.create_cell("mim_array")
    box(cell, rules.MET3, 0, 0, 10000, 10000)
    gds = tmp_path / "square.gds"
    layout.write(str(gds))
    expected = 100 * 12.37e-3 + 40 * 40.99e-3
    assert mim_cap.bottom_plate_estimate(gds, "mim_array") == pytest.approx(expected)
    with pytest.raises(CheckError):
        mim_cap.bottom_plate_estimate(gds, "other")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(CheckError, match=r"missing input .*none\.spice"):
        mim_cap.simulate(mim_cap.ROOT / "benches" / "mim_array_ac.sp", tmp_path / "none.spice", tmp_path)
    with pytest.raises(CheckError, match=r"missing input .*none\.gds"):
        mim_cap.bottom_plate_estimate(tmp_path / "none.gds", "mim_array")


def test_deck_measures_known_capacitors(tmp_path):
    print("running the AC deck on ideal capacitors of known value")
    netlist = tmp_path / "ideal.spice"
    netlist.write_text(
        ".subckt mim_array top bot\n"
        "c1 top bot 1p\n"
        "c2 top 0 5f\n"
        "c3 bot 0 11f\n"
        ".ends\n")
    text = mim_cap.simulate(mim_cap.ROOT / "benches" / "mim_array_ac.sp", netlist, tmp_path / "run")
    figures = mim_cap.parse_figures(text)
    between, top, bottom = mim_cap.solve(*(figures[name] for name in mim_cap.FIGURES))
    assert between == pytest.approx(1000.0, rel=1e-3)
    assert top == pytest.approx(5.0, rel=1e-2)
    assert bottom == pytest.approx(11.0, rel=1e-2)
