"""PNP array parameters, drawing and characterisation."""

import math

import klayout.db as db
import pytest

from rickl.checks import pnp_array as check
from rickl.checks.pnp_array import CheckError
from rickl.layout import rules
from rickl.layout.draw import layer, new_layout, nm
from rickl.layout.pnp_array import pnp_array
from rickl.params import PnpArray

CENTRED = (("e8", "e8", "e8"), ("e8", "e1", "e8"), ("e8", "e8", "e8"))
THERMAL_MV = {-40: 41.78, 27: 53.78, 125: 71.35}
HAND_MV = {-40: 42.95, 27: 55.29, 125: 73.35}


# Parameter set
@pytest.mark.parametrize("unit", [0.68, 3.4])
def test_kit_units_accepted(unit):
    print(f"PnpArray unit={unit} has a kit model")
    assert PnpArray(unit=unit).unit == unit


def test_model_names():
    assert PnpArray(unit=0.68).model == "sky130_fd_pr__pnp_05v5_W0p68L0p68"
    assert PnpArray(unit=3.4).model == "sky130_fd_pr__pnp_05v5_W3p40L3p40"


@pytest.mark.parametrize("unit", [0.675, 0.685, 3.395, 3.405, 1.0])
def test_unit_without_model_refused(unit):
    print(f"PnpArray unit={unit} has no kit model and must be refused")
    with pytest.raises(ValueError, match=r"PnpArray\.unit = .* has no kit model, use 0\.68 um or 3\.4 um"):
        PnpArray(unit=unit)


@pytest.mark.parametrize("field, value", [("unit", "0.68"), ("unit", None), ("unit", math.nan),
                                          ("unit", True), ("rows", 3.0), ("columns", "3")])
def test_garbled_refused(field, value):
    print(f"PnpArray {field}={value!r} must be refused")
    with pytest.raises(ValueError, match=rf"PnpArray\.{field}"):
        PnpArray(**{field: value})


@pytest.mark.parametrize("rows, columns", [(0, 3), (3, 0)])
def test_empty_array_refused(rows, columns):
    print(f"{rows} x {columns} array must be refused")
    with pytest.raises(ValueError, match=r"PnpArray\.(rows|columns) = 0 is outside its range, at least 1"):
        PnpArray(rows=rows, columns=columns, pattern=())


def test_smallest_array_accepted():
    print("1 x 2 array, one unit on each port")
    assert PnpArray(rows=1, columns=2, pattern=(("e1", "e8"),)).units == 2


@pytest.mark.parametrize("pattern", [
    CENTRED[:2],
    CENTRED + (("e8", "e8", "e8"),),
    (("e8", "e8"), ("e8", "e1"), ("e8", "e8")),
    (("e8", "e8", "e8", "e8"), ("e8", "e1", "e8"), ("e8", "e8", "e8")),
    [list(row) for row in CENTRED],
])
def test_pattern_size_refused(pattern):
    print(f"pattern {pattern!r} does not fit a 3 x 3 array")
    with pytest.raises(ValueError, match=r"PnpArray\.pattern"):
        PnpArray(pattern=pattern)


@pytest.mark.parametrize("port, pattern", [
    ("e1", (("e8",) * 3,) * 3),
    ("e8", (("e1",) * 3,) * 3),
])
def test_pattern_without_port_refused(port, pattern):
    print(f"pattern with no unit on {port}")
    with pytest.raises(ValueError, match=rf"PnpArray\.pattern gives no unit to {port}"):
        PnpArray(pattern=pattern)


def test_pattern_unknown_port_refused():
    with pytest.raises(ValueError, match=r"PnpArray\.pattern names 'e2'"):
        PnpArray(pattern=(("e8", "e8", "e8"), ("e8", "e2", "e8"), ("e8", "e1", "e8")))


def test_centred_pattern_counts():
    params = PnpArray()
    assert (params.count("e1"), params.count("e8")) == (1, 8)
    assert params.places("e1") == [(1, 1)]


# Drawing
def merged(cell, pair):
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), pair))).merged()


def labels(cell, pair):
    return {shape.text_string: shape.text.trans.disp
            for shape in cell.shapes(layer(cell.layout(), pair)).each() if shape.is_text()}


def under(region, point):
    hits = [polygon for polygon in region.each() if polygon.inside(db.Point(point.x, point.y))]
    assert len(hits) == 1, f"label at {point} is not on exactly one shape"
    return db.Region(hits[0])


def off_grid(cell):
    step = nm(rules.GRID)
    found = {}
    for index in cell.layout().layer_indexes():
        shapes = db.Region(cell.begin_shapes_rec(index))
        shapes.merged_semantics = False
        if not shapes.grid_check(step, step).is_empty():
            found[cell.layout().get_info(index).to_s()] = True
    return found


SETS = [
    PnpArray(),
    PnpArray(unit=3.4),
    PnpArray(rows=1, columns=2, pattern=(("e1", "e8"),)),
    PnpArray(rows=2, columns=3, pattern=(("e8", "e1", "e8"), ("e1", "e8", "e1"))),
]


@pytest.mark.parametrize("params", SETS, ids=["3x3", "3x3_w340", "1x2", "2x3"])
def test_units_ports_and_emitters(params):
    print(f"{params.rows} x {params.columns} array of {params.unit} um units")
    layout = new_layout()
    top = pnp_array(layout, params)

    # One emitter, well and marker per unit
    emitters = merged(top, rules.DIFF)
    assert emitters.count() == params.units
    assert all(polygon.bbox().width() == nm(params.unit) == polygon.bbox().height()
               for polygon in emitters.each())
    assert merged(top, rules.NWELL).count() == params.units
    assert merged(top, rules.PNPID).count() == params.units

    # Emitters under their own port's metal, each with a via up to it
    for port, pair, label_pair, cut in (("e8", rules.MET2, rules.MET2_LABEL, rules.VIA),
                                        ("e1", rules.MET3, rules.MET3_LABEL, rules.VIA2)):
        net = under(merged(top, pair), labels(top, label_pair)[port])
        reached = emitters.interacting(net & merged(top, cut))
        assert reached.count() == params.count(port), port

    # Base and collector on met1
    metal1 = merged(top, rules.MET1)
    assert set(labels(top, rules.MET1_LABEL)) == {"b", "c"}
    base = under(metal1, labels(top, rules.MET1_LABEL)["b"])
    collector = under(metal1, labels(top, rules.MET1_LABEL)["c"])
    wells = merged(top, rules.NWELL)
    assert (wells & merged(top, rules.TAP) & base).count() == params.units
    assert (collector & wells).is_empty()


@pytest.mark.parametrize("params", SETS, ids=["3x3", "3x3_w340", "1x2", "2x3"])
def test_on_grid(params):
    layout = new_layout()
    assert off_grid(pnp_array(layout, params)) == {}


@pytest.mark.parametrize("pair", [rules.TAP, rules.LI, rules.MET1, rules.PSDM])
def test_guard_ring_closed(pair):
    print(f"collector ring on {pair} is one closed loop around the units")
    layout = new_layout()
    top = pnp_array(layout, PnpArray())
    ring = db.Region(top.shapes(layer(layout, pair))).merged()
    assert ring.count() == 1
    polygon = next(ring.each())
    assert polygon.holes() == 1
    hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
    assert layout.cell("pnp_array_core").bbox().inside(hole)


# Characterisation arithmetic
def test_hand_delta_worked_points():
    for celsius, millivolts in THERMAL_MV.items():
        print(f"Vt ln 8 at {celsius} C = {millivolts} mV, times nf 1.028 = {HAND_MV[celsius]} mV")
        assert 1e3 * check.thermal_delta(celsius) == pytest.approx(millivolts, abs=0.01)
        assert 1e3 * check.hand_delta(celsius) == pytest.approx(HAND_MV[celsius], abs=0.01)


def figures(scale=None, veb=0.7):
    scale = scale or {}
    return {celsius: (veb, check.hand_delta(celsius) * scale.get(celsius, 1.0)) for celsius in HAND_MV}


@pytest.mark.parametrize("celsius", [-40, 27, 125])
@pytest.mark.parametrize("scale, ok", [(1.0299, True), (1.0301, False), (0.9701, True), (0.9699, False)])
def test_delta_band(celsius, scale, ok):
    print(f"delta-VBE at {scale} of nf Vt ln 8 at {celsius} C on both netlists")
    lines, passed = check.report(figures({celsius: scale}), figures({celsius: scale}))
    assert passed is ok
    assert lines[-2].startswith("delta-VBE PASS" if ok else "delta-VBE FAIL")


@pytest.mark.parametrize("scale, ok", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_extracted_band_on_delta(scale, ok):
    print(f"extracted delta-VBE at {scale} of the schematic's")
    lines, passed = check.report(figures(), figures({27: scale}))
    assert passed is ok
    assert lines[-1].startswith("extracted PASS" if ok else "extracted FAIL")


@pytest.mark.parametrize("veb, ok", [(0.7069, True), (0.7071, False)])
def test_extracted_band_on_veb(veb, ok):
    print(f"extracted VEB {veb} V against the schematic's 0.7 V")
    _, passed = check.report(figures(), figures(veb=veb))
    assert passed is ok


def test_worst_named_in_both_orders():
    print("the larger deviation is named whichever netlist or temperature holds it")
    lines, _ = check.report(figures({-40: 1.02}), figures({125: 1.04}))
    assert "extracted at 125 C" in lines[-2]
    lines, _ = check.report(figures({125: 1.04}), figures({-40: 1.02}))
    assert "schematic at 125 C" in lines[-2]
    lines, _ = check.report(figures({-40: 1.0}), figures({-40: 1.005, 125: 0.98}))
    assert "delta at 125 C" in lines[-1]


GOOD = "temp -40 veb 0.77 delta 0.0435\ntemp 27 veb 0.64 delta 0.056\ntemp 125 veb 0.43 delta 0.0736\n"


def test_parse_reads_figures():
    found = check.parse_figures("noise\n" + GOOD)
    assert found[27] == (0.64, 0.056)
    assert sorted(found) == [-40, 27, 125]


@pytest.mark.parametrize("text", [
    "",
    "temp -40 veb 0.77 delta 0.0435\ntemp 27 veb 0.64 delta 0.056\n",
    GOOD.replace("0.056", "nan"),
    GOOD.replace("0.056", "0,056"),
    GOOD + "temp 27 veb 0.64 delta 0.056\n",
    GOOD.replace("temp 125", "temp 100"),
    GOOD.replace("delta 0.0736", "delta"),
])
def test_parse_refuses_missing_or_garbled(text):
    print(f"parsing {text!r}")
    with pytest.raises(CheckError):
        check.parse_figures(text)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(CheckError, match=r"missing input .*none\.spice"):
        check.simulate(check.ROOT / "benches" / "pnp_array_vbe.sp", tmp_path / "none.spice", tmp_path)
    with pytest.raises(CheckError, match=r"missing input .*none\.sp"):
        check.simulate(tmp_path / "none.sp", check.ROOT / "cells" / "pnp_array.spice", tmp_path)


def test_deck_measures_ideal_diodes(tmp_path):
    print("running the deck on ideal emitter diodes, n = 1, so delta-VBE is Vt ln 8")
    text = check.simulate(check.ROOT / "benches" / "pnp_array_vbe.sp",
                          check.ROOT / "tests" / "cases" / "pnp_array" / "ideal.spice", tmp_path / "run")
    found = check.parse_figures(text)
    for celsius, (veb, delta) in found.items():
        assert delta == pytest.approx(check.thermal_delta(celsius), rel=1e-3)
        assert 0.2 < veb < 1.0


def test_deck_failure_fails(tmp_path):
    print("a netlist without the array's subcircuit must fail the run")
    with pytest.raises(CheckError, match="ngspice failed"):
        check.simulate(check.ROOT / "benches" / "pnp_array_vbe.sp",
                       check.ROOT / "tests" / "cases" / "pnp_array" / "no_subcircuit.spice", tmp_path / "run")
