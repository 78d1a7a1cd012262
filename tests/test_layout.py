"""Native diode, guard ring and MiM array drawings."""

import klayout.db as db
import pytest

from rickl.layout import rules
from rickl.layout.draw import box, layer, new_layout, nm
from rickl.layout.guard_ring import guard_ring
from rickl.layout.mim_array import MIM_BOTTOM_ENCLOSURE, MIM_FEED_CLEARANCE, mim_array
from rickl.layout.native_diode import native_diode
from rickl.params import GuardRing, MimArray, NativeDiode


def merged(cell, pair):
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), pair))).merged()


def labels(cell, pair=rules.MET1_LABEL):
    found = {}
    for shape in cell.shapes(layer(cell.layout(), pair)).each():
        if shape.is_text():
            found[shape.text_string] = shape.text.trans.disp
    return found


def polygon_under(region, point):
    hits = [polygon for polygon in region.each() if polygon.inside(db.Point(point.x, point.y))]
    assert len(hits) == 1, f"label at {point} is not on exactly one shape"
    return hits[0]


@pytest.mark.parametrize("fingers", [1, 2, 5])
def test_native_diode_fingers_and_ports(fingers):
    print(f"drawing a native diode with {fingers} fingers")
    layout = new_layout()
    cell = native_diode(layout, NativeDiode(w=3.0, l=0.9, fingers=fingers))
    gates = merged(cell, rules.POLY) & merged(cell, rules.DIFF)
    assert gates.count() == fingers
    for gate in gates.each():
        assert gate.bbox().width() == nm(0.9)
        assert gate.bbox().height() == nm(3.0)

    # Ports on three separate met1 shapes
    metal = merged(cell, rules.MET1)
    ports = labels(cell)
    assert set(ports) == {"a", "k", "b"}
    shapes = {name: polygon_under(metal, point) for name, point in ports.items()}
    assert len({str(polygon) for polygon in shapes.values()}) == 3


def test_native_diode_markers_cover_gates():
    layout = new_layout()
    cell = native_diode(layout, NativeDiode(w=0.42, l=0.5, fingers=5))
    gates = merged(cell, rules.POLY) & merged(cell, rules.DIFF)
    for marker in (rules.LVTN, rules.HVI, rules.NSDM, rules.LVID):
        print(f"checking marker {marker} over every gate")
        assert (gates - merged(cell, marker)).is_empty()


def test_native_diode_on_grid():
    layout = new_layout()
    cell = native_diode(layout, NativeDiode(w=1.005, l=0.505, fingers=3))
    step = nm(rules.GRID)
    for index in layout.layer_indexes():
        for shape in cell.shapes(index).each():
            if shape.is_box():
                edges = (shape.box.left, shape.box.bottom, shape.box.right, shape.box.top)
                assert all(value % step == 0 for value in edges), layout.get_info(index)


def odd_cell(layout):
    cell = layout.create_cell("odd")
    box(cell, rules.MET1, 13, -7, 1250, 764)
    return cell


@pytest.mark.parametrize("pair", [rules.TAP, rules.LI, rules.MET1, rules.PSDM])
def test_guard_ring_closed_around_odd_cell(pair):
    print(f"ring layer {pair} must be one closed loop")
    layout = new_layout()
    inner = odd_cell(layout)
    top = guard_ring(inner, GuardRing(spacing=0.5, width=0.41))
    ring = db.Region(top.shapes(layer(layout, pair))).merged()
    assert ring.count() == 1
    polygon = next(ring.each())
    assert polygon.holes() == 1
    hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
    assert inner.bbox().inside(hole)


def test_guard_ring_spacing_and_contacts():
    layout = new_layout()
    inner = odd_cell(layout)
    top = guard_ring(inner, GuardRing(spacing=0.5, width=0.41))
    tap = db.Region(top.shapes(layer(layout, rules.TAP))).merged()
    hole = db.Polygon(list(next(tap.each()).each_point_hole(0))).bbox()
    bbox = inner.bbox()
    for gap in (bbox.left - hole.left, hole.right - bbox.right,
                bbox.bottom - hole.bottom, hole.top - bbox.top):
        assert nm(0.5) <= gap < nm(0.5) + nm(rules.GRID)

    # Contacts on all four sides
    contacts = db.Region(top.shapes(layer(layout, rules.LICON)))
    sides = {
        "left": db.Box(tap.bbox().left, bbox.bottom, bbox.left, bbox.top),
        "right": db.Box(bbox.right, bbox.bottom, tap.bbox().right, bbox.top),
        "bottom": db.Box(bbox.left, tap.bbox().bottom, bbox.right, bbox.bottom),
        "top": db.Box(bbox.left, bbox.top, bbox.right, tap.bbox().top),
    }
    for side, area in sides.items():
        print(f"contacts on the {side} side")
        assert not (contacts & db.Region(area)).is_empty()
    assert (contacts - tap).is_empty()


def test_guard_ring_ports():
    layout = new_layout()
    diode = native_diode(layout, NativeDiode())
    top = guard_ring(diode, GuardRing(), name="native_diode_ring")
    assert set(labels(top)) == {"a", "k", "vss"}
    metal = db.Region(top.begin_shapes_rec(layer(layout, rules.MET1))).merged()
    for name, point in labels(top).items():
        polygon_under(metal, point)


@pytest.mark.parametrize("rows, columns", [(1, 1), (3, 2), (2, 2)])
def test_mim_array_units_and_ports(rows, columns):
    print(f"drawing a {rows} x {columns} MiM array")
    layout = new_layout()
    cell = mim_array(layout, MimArray(unit_w=5.0, unit_l=7.0, rows=rows, columns=columns))
    capm = merged(cell, rules.CAPM)
    assert capm.count() == rows * columns
    for unit in capm.each():
        assert (unit.bbox().width(), unit.bbox().height()) == (nm(5.0), nm(7.0))

    # Ports on their own plates
    top = labels(cell, rules.MET4_LABEL)
    bottom = labels(cell, rules.MET3_LABEL)
    assert set(top) == {"top"} and set(bottom) == {"bot"}
    assert merged(cell, rules.MET4).count() == 1
    assert merged(cell, rules.MET3).count() == 1
    polygon_under(merged(cell, rules.MET4), top["top"])
    polygon_under(merged(cell, rules.MET3), bottom["bot"])

    # Every top plate reaches the feed, and every via3 lands on capm
    assert (merged(cell, rules.CAPM) - merged(cell, rules.MET4)).area() > 0
    assert (merged(cell, rules.VIA3) - capm).is_empty()
    assert (capm - merged(cell, rules.MET3)).is_empty()


@pytest.mark.parametrize("rows, columns", [(1, 1), (3, 2)])
def test_mim_array_feed_clears_bottom_plates(rows, columns):
    print("met4 outside the units keeps off the met3, and met3 outside keeps off the met4")
    layout = new_layout()
    cell = mim_array(layout, MimArray(unit_w=5.0, unit_l=7.0, rows=rows, columns=columns))
    capm = merged(cell, rules.CAPM)
    top = merged(cell, rules.MET4)
    bottom = merged(cell, rules.MET3)
    feed = top - bottom.sized(nm(MIM_FEED_CLEARANCE) - 1)
    feed_label = labels(cell, rules.MET4_LABEL)["top"]
    assert any(polygon.inside(db.Point(feed_label.x, feed_label.y)) for polygon in feed.each())

    # The bottom spine never runs under the top metal
    spine = bottom - capm.sized(nm(MIM_BOTTOM_ENCLOSURE))
    assert (spine & top).is_empty()
