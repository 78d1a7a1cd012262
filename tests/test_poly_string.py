"""Poly resistor string: parameter set, drawing and characterisation."""

import math
from pathlib import Path

import klayout.db as db
import pytest

from rickl import build
from rickl.benches import ngspice
from rickl.checks import poly_string as check
from rickl.checks.poly_string import CheckError
from rickl.layout import rules
from rickl.layout.draw import layer, new_layout, nm
from rickl.layout.poly_string import poly_string, resistance, segment_resistance
from rickl.params import PolyString
from test_layout import labels, merged, off_grid, polygon_under

CASES = Path(__file__).resolve().parent / "cases" / "poly_string"


# Parameter set

@pytest.mark.parametrize("field, value", [
    ("width", 0.35), ("width", 5.73), ("length", 0.5), ("segments", 1), ("taps", (59,)), ("taps", (1,)),
])
def test_at_limit(field, value):
    print(f"PolyString {field}={value!r} is accepted")
    assert getattr(PolyString(**{field: value}), field) == value


@pytest.mark.parametrize("field, value, message", [
    ("width", 0.345, r"PolyString\.width = 0\.345 um is not one of the kit's widths, 0\.35, 0\.69, 1\.41, 2\.85, 5\.73 um"),
    ("width", 0.355, r"PolyString\.width .* not one of the kit's widths"),
    ("width", 5.735, r"PolyString\.width .* not one of the kit's widths"),
    ("width", 1.0, r"PolyString\.width .* not one of the kit's widths"),
    ("length", 0.495, r"PolyString\.length = 0\.495 um is outside its range, at least 0\.5 um"),
    ("length", 58.752, r"PolyString\.length = 58\.752 um is off the 0\.005 um grid"),
    ("segments", 0, r"PolyString\.segments = 0 is outside its range, at least 1"),
    ("taps", (60,), r"PolyString\.taps holds 60, outside its range, 1 to 59"),
    ("taps", (0,), r"PolyString\.taps holds 0, outside its range, 1 to 59"),
    ("taps", (10, 20, 10), r"PolyString\.taps repeats 10; each boundary from 1 to 59"),
])
def test_just_past_limit(field, value, message):
    print(f"PolyString {field}={value!r} must be refused")
    with pytest.raises(ValueError, match=message):
        PolyString(**{field: value})


def test_one_segment_takes_no_tap():
    with pytest.raises(ValueError, match=r"PolyString\.taps must be empty for one segment"):
        PolyString(segments=1, taps=(1,))
    assert PolyString(segments=1, taps=()).ports == ["p", "n"]


@pytest.mark.parametrize("field, value", [
    ("width", "0.35"), ("width", None), ("width", math.nan), ("length", math.inf), ("length", "long"),
    ("segments", 60.0), ("segments", True), ("taps", "10"), ("taps", 10), ("taps", (10.0,)),
    ("taps", (True,)),
])
def test_garbled(field, value):
    print(f"PolyString {field}={value!r} must be refused")
    with pytest.raises(ValueError, match=rf"PolyString\.{field}"):
        PolyString(**{field: value})


def test_taps_as_list_and_ports():
    assert PolyString().taps == ()
    params = PolyString(segments=8, taps=[5, 2])
    assert params.taps == (5, 2)
    assert params.ports == ["p", "n", "t5", "t2"]


# Drawing

def head_centres(cell):
    """x of every head's met1 pad, bottom and top, from the body markers."""
    bodies = sorted(merged(cell, rules.POLYRES).each(), key=lambda polygon: polygon.bbox().left)
    return [polygon.bbox() for polygon in bodies]


@pytest.mark.parametrize("segments, taps", [(1, ()), (2, (1,)), (7, (1, 4, 6)), (8, (3,))])
def test_segments_sizes_and_ports(segments, taps):
    params = PolyString(width=0.69, length=4.005, segments=segments, taps=taps)
    print(f"drawing {segments} segments with taps {taps}")
    layout = new_layout()
    cell = poly_string(layout, params)

    # One body marker of the drawn size per segment
    bodies = head_centres(cell)
    assert len(bodies) == segments
    for body in bodies:
        assert (body.width(), body.height()) == (nm(0.69), nm(4.005))

    # Poly of each segment is one straight rectangle
    poly = merged(cell, rules.POLY)
    assert poly.count() == segments
    assert all(polygon.is_box() for polygon in poly.each())

    # Ports on separate met1 shapes
    metal = merged(cell, rules.MET1)
    ports = labels(cell)
    assert set(ports) == set(params.ports)
    shapes = {name: polygon_under(metal, point) for name, point in ports.items()}
    assert len({str(polygon) for polygon in shapes.values()}) == len(ports)

    # Ends over the first and last segment, on the right end of each
    top = bodies[0].top
    assert bodies[0].left <= ports["p"].x <= bodies[0].right and ports["p"].y < 0
    assert bodies[-1].left <= ports["n"].x <= bodies[-1].right
    assert (ports["n"].y > top) == (segments % 2 == 1)

    # Each tap on the jumper between segments k and k + 1
    for tap in taps:
        jumper = shapes[f"t{tap}"].bbox()
        assert jumper.left < bodies[tap - 1].right and jumper.right > bodies[tap].left
        assert (ports[f"t{tap}"].y > top) == (tap % 2 == 1)


def test_jumpers_join_neighbours_only():
    print("every met1 shape touches the heads of at most two neighbouring segments")
    layout = new_layout()
    cell = poly_string(layout, PolyString(width=0.35, length=2.0, segments=9, taps=(4,)))
    heads = merged(cell, rules.LI)
    assert heads.count() == 18
    jumpers = [polygon for polygon in merged(cell, rules.MET1).each()
               if heads.interacting(db.Region(polygon)).count() == 2]
    assert len(jumpers) == 8


def test_contact_slots():
    layout = new_layout()
    cell = poly_string(layout, PolyString(width=2.85, length=3.0, segments=2, taps=()))
    slots = merged(cell, rules.LICON)
    assert slots.count() == 2 * 2 * 4
    for slot in slots.each():
        assert (slot.bbox().width(), slot.bbox().height()) == (nm(0.19), nm(2.0))


@pytest.mark.parametrize("width", rules.XHIGH_PO_WIDTHS)
def test_on_grid(width):
    layout = new_layout()
    cell = poly_string(layout, PolyString(width=width, length=1.005, segments=3, taps=(2,)))
    assert off_grid(cell) == {}


def test_reference_cell():
    print("reference cell: 60 segments inside one closed ring, ports p, n, t10 and vss on met1")
    layout = new_layout()
    top = build.build_poly_string(layout)
    assert top.name == "poly_string"
    assert merged(top, rules.POLYRES).count() == 60
    assert off_grid(top) == {}

    # Ring closed around the string
    inner = layout.cell("poly_string_core")
    ring = db.Region(top.shapes(layer(layout, rules.TAP))).merged()
    assert ring.count() == 1
    polygon = next(ring.each())
    assert polygon.holes() == 1
    hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
    assert inner.bbox().inside(hole)

    # Ports on met1
    metal = merged(top, rules.MET1)
    assert set(labels(top)) == {"p", "n", "t10", "vss"}
    for point in labels(top).values():
        polygon_under(metal, point)


def test_resistor_markers_cover_the_string():
    layout = new_layout()
    cell = poly_string(layout, PolyString(width=0.35, length=1.0, segments=1, taps=()))
    poly = merged(cell, rules.POLY).bbox()
    urpm = merged(cell, rules.URPM).bbox()
    assert urpm.width() >= nm(rules.URPM_1A)
    for pair, grow in ((rules.URPM, rules.URPM_3), (rules.PSDM, rules.RPM_4), (rules.NPC, rules.RPM_5)):
        assert poly.enlarged(nm(grow), nm(grow)).inside(merged(cell, pair).bbox())


# Hand value

def test_hand_value_worked_point():
    print("0.35 x 58.75 um at 25 C: 2000 x 58.6908 / 0.271152 + 2 x 188.2 / 1.681152 = 433123.5 ohm")
    assert segment_resistance(PolyString(), 25.0) == pytest.approx(433123.5, abs=0.1)
    print("at 27 C the body falls by 2 x 2.47e-3 and the heads by 2 x 4.3e-4")
    assert resistance(PolyString()) == pytest.approx(60 * 430989.47, rel=1e-7)


def test_hand_value_without_crowding_above_0p69():
    params = PolyString(width=1.41, length=10.0, segments=1, taps=())
    expected = 2000 * 9.9408 / 1.354 + 2 * 188.2 / (1.354 + 1.41)
    assert segment_resistance(params, 25.0) == pytest.approx(expected)


# Characterisation arithmetic

def figures(scale_whole=1.0, scale_short=1.0, scale_long=1.0):
    found = {}
    for temp in check.TEMPERATURES:
        for drive, count, scale in (("whole", 60, scale_whole), ("short", 10, scale_short),
                                    ("long", 50, scale_long)):
            found[f"r_{drive}_{temp}"] = scale * resistance(check.REFERENCE, count, check.ROOM)
    return found


@pytest.mark.parametrize("drive", check.DRIVES)
@pytest.mark.parametrize("scale, ok", [(1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)])
def test_report_limit(drive, scale, ok):
    print(f"{drive} resistance at {scale} of the hand value")
    lines, passed = check.report(check.REFERENCE, figures(**{f"scale_{drive}": scale}))
    assert passed is ok
    verdict = next(line for line in lines if line.startswith(f"{drive} ("))
    assert ("PASS" in verdict) is ok


def test_temperature_coefficient_in_both_orders():
    print("falling and rising resistance give slopes of opposite sign")
    assert check.temperature_coefficient(1.1e6, 1.0e6, 0.9e6) == pytest.approx(-1e6 * 0.2e6 / (1e6 * 165))
    assert check.temperature_coefficient(0.9e6, 1.0e6, 1.1e6) == pytest.approx(1e6 * 0.2e6 / (1e6 * 165))


def test_report_prints_the_coefficients():
    found = figures()
    found["r_whole_-40"] *= 1.1
    lines, _ = check.report(check.REFERENCE, found)
    measured = next(line for line in lines if line.startswith("tc_ppm_per_K"))
    hand = next(line for line in lines if line.startswith("tc_hand_ppm_per_K"))
    assert float(measured.split("=")[1]) == pytest.approx(-1e6 * 0.1 / 165, rel=1e-3)
    assert float(hand.split("=")[1]) < -2000


def test_segment_counts_need_a_tap():
    assert check.segment_counts(PolyString(segments=8, taps=(3, 5))) == {"whole": 8, "short": 3, "long": 5}
    with pytest.raises(CheckError, match="no tap"):
        check.segment_counts(PolyString(segments=8, taps=()))


def printed(found):
    return "".join(f"{name} = {value:.6e}\n" for name, value in found.items())


def test_parse_reads_figures():
    found = figures()
    parsed = check.parse_figures("noise\n" + printed(found))
    assert parsed == pytest.approx(found, rel=1e-6)


@pytest.mark.parametrize("change", ["drop", "garble", "twice", "negative", "zero"])
def test_parse_refuses_missing_or_garbled(change):
    text = printed(figures())
    line = "r_long_125 = "
    if change == "drop":
        text = "\n".join(row for row in text.splitlines() if not row.startswith(line))
    elif change == "garble":
        text = text.replace(line, line + "x")
    elif change == "twice":
        text += "r_short_27 = 4.3e6\n"
    elif change == "negative":
        text = text.replace(line, line + "-")
    else:
        text += "r_spare_27 = 0\n"
    print(f"figures with one {change}")
    with pytest.raises(CheckError):
        check.parse_figures(text)


def test_parse_refuses_empty_output():
    with pytest.raises(CheckError, match="missing figures"):
        check.parse_figures("")


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(CheckError, match=r"missing input .*none\.spice"):
        check.simulate(check.ROOT / "benches" / "poly_string_dc.sp", tmp_path / "none.spice", tmp_path)
    with pytest.raises(CheckError, match=r"missing input .*none\.sp"):
        check.simulate(tmp_path / "none.sp", CASES / "ideal.spice", tmp_path)


def test_deck_measures_known_resistors(tmp_path):
    print("running the DC deck on ideal resistors of 1 and 5 MOhm with a 1000 ppm/K slope")
    text = check.simulate(check.ROOT / "benches" / "poly_string_dc.sp", CASES / "ideal.spice", tmp_path / "run")
    found = check.parse_figures(text)
    assert found["r_short_27"] == pytest.approx(1e6, rel=1e-4)
    assert found["r_long_27"] == pytest.approx(5e6, rel=1e-4)
    assert found["r_whole_27"] == pytest.approx(6e6, rel=1e-4)
    coefficient = check.temperature_coefficient(*(found[f"r_whole_{temp}"] for temp in check.TEMPERATURES))
    assert coefficient == pytest.approx(1000, rel=1e-3)


def test_deck_fails_on_a_broken_netlist(tmp_path):
    print("a netlist whose subcircuit has the wrong name must stop the deck")
    with pytest.raises(CheckError, match="ngspice failed"):
        check.simulate(check.ROOT / "benches" / "poly_string_dc.sp", CASES / "misnamed.spice", tmp_path / "run")


# Extracted sizes

EXTRACTED = """* poly_string, extracted by Magic
.subckt poly_string p n t10 vss
X0 a p vss sky130_fd_pr__res_xhigh_po_0p35 l=58.75
X1 a t10 vss sky130_fd_pr__res_xhigh_po_0p35 l=58.75
X2 n t10 vss sky130_fd_pr__res_xhigh_po w=0.35
+ l=58.75
C0 p vss 1.0f
.ends
"""


def test_device_sizes_read_name_and_parameters():
    assert check.device_sizes(EXTRACTED) == [(0.35, 58.75)] * 3


@pytest.mark.parametrize("segments, length, ok", [(3, 58.75, True), (4, 58.75, False), (2, 58.75, False),
                                                  (3, 58.755, False), (3, 58.745, False)])
def test_check_sizes(segments, length, ok):
    print(f"three extracted segments of 58.75 um against {segments} drawn of {length} um")
    params = PolyString(width=0.35, length=length, segments=segments, taps=())
    line, passed = check.check_sizes(params, check.device_sizes(EXTRACTED))
    assert passed is ok
    assert line.startswith("extracted segments PASS" if ok else "extracted segments FAIL")


def test_check_sizes_wrong_width():
    params = PolyString(width=0.69, length=58.75, segments=3, taps=())
    assert check.check_sizes(params, check.device_sizes(EXTRACTED))[1] is False


@pytest.mark.parametrize("line", [
    "X0 a p vss sky130_fd_pr__res_xhigh_po_0p35 w=0.35",
    "X0 a p vss sky130_fd_pr__res_xhigh_po_0p35 l=long",
    "X0 a p vss sky130_fd_pr__res_xhigh_po l=58.75",
])
def test_device_sizes_refuse_garbled(line):
    print(f"reading {line!r}")
    with pytest.raises(CheckError, match="no readable w and l"):
        check.device_sizes(line + "\n")


@pytest.mark.parametrize("width, length", [(0.35, 58.75), (1.41, 10.0)])
def test_hand_value_matches_the_kit_model(tmp_path, width, length):
    print(f"one kit resistor of {width} x {length} um at 25 C against the hand value")
    name = f"sky130_fd_pr__res_xhigh_po_{str(width).replace('.', 'p')}"
    (tmp_path / "deck.sp").write_text(
        "One kit resistor\n"
        '.lib "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" tt\n'
        f"x1 a 0 0 {name} l={length}\n"
        "v1 a 0 dc 0.1\n"
        ".temp 25\n"
        ".control\nop\nlet r = -0.1 / i(v1)\necho r_kit = $&r\n.endc\n.end\n")
    text = ngspice.run(tmp_path, timeout=120)
    measured = float(text.split("r_kit = ")[1].split()[0])
    params = PolyString(width=width, length=length, segments=1, taps=())
    assert measured == pytest.approx(segment_resistance(params, 25.0), rel=1e-4)
