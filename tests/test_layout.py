"""Native diode, guard ring, MiM array and rectifier drawings."""

import klayout.db as db
import pytest

from rickl.layout import rules
from rickl.layout.draw import box, layer, new_layout, nm
from rickl.layout.guard_ring import guard_ring
from rickl.layout.mim_array import MIM_BOTTOM_ENCLOSURE, MIM_FEED_CLEARANCE, mim_array
from rickl.layout.native_diode import native_diode
from rickl.layout.rectifier import rectifier
from rickl.params import GuardRing, MimArray, NativeDiode, Rectifier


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


def off_grid(cell, own=False):
    """Shape vertices off the 5 nm grid, by layer; own=True skips the subcells."""
    layout = cell.layout()
    step = nm(rules.GRID)
    found = {}
    for index in layout.layer_indexes():
        shapes = cell.begin_shapes_rec(index)
        if own:
            shapes.max_depth = 0

        # Take every vertex of every shape, not of the merged layer
        region = db.Region(shapes)
        region.merged_semantics = False
        points = sorted((pair.first.p1 for pair in region.grid_check(step, step).each()),
                        key=lambda point: (point.x, point.y))
        if points:
            info = layout.get_info(index)
            found[(info.layer, info.datatype)] = points
    return found


def plates_off_feed(cell):
    """capm units with no via3 under the met4 polygon that carries the top label."""
    feed = db.Region(polygon_under(merged(cell, rules.MET4), labels(cell, rules.MET4_LABEL)["top"]))
    contacts = merged(cell, rules.VIA3).inside(feed)
    return [unit for unit in merged(cell, rules.CAPM).each()
            if contacts.inside(db.Region(unit)).is_empty()]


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


@pytest.mark.parametrize("length", [0.5, 0.505, 0.905])
def test_native_diode_on_grid(length):
    print(f"native diode with l={length} um on the grid")
    layout = new_layout()
    cell = native_diode(layout, NativeDiode(w=1.005, l=length, fingers=3))
    assert off_grid(cell) == {}
    gates = merged(cell, rules.POLY) & merged(cell, rules.DIFF)
    assert {gate.bbox().width() for gate in gates.each()} == {nm(length)}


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


def test_guard_ring_on_grid():
    print("ring around a cell with off-grid edges, then around an odd diode")
    layout = new_layout()
    top = guard_ring(odd_cell(layout), GuardRing(spacing=0.505, width=0.415))
    assert off_grid(top, own=True) == {}
    diode = native_diode(layout, NativeDiode(w=1.005, l=0.505, fingers=3))
    assert off_grid(guard_ring(diode, GuardRing(spacing=0.505, width=0.415))) == {}


def test_off_grid_shapes_found():
    print("a box 1 nm off the grid, then a placement 3 nm off the grid")
    layout = new_layout()
    inner = layout.create_cell("inner")
    box(inner, rules.MET1, 0, 0, 500, 500)
    top = layout.create_cell("top")
    box(top, rules.MET2, 0, 0, 501, 500)
    assert off_grid(top) == {rules.MET2: [db.Point(501, 0), db.Point(501, 500)]}
    top.insert(db.CellInstArray(inner.cell_index(), db.Trans(1000, 3)))
    assert set(off_grid(top)) == {rules.MET1, rules.MET2}
    assert off_grid(top)[rules.MET1] == [db.Point(1000, 3), db.Point(1000, 503),
                                         db.Point(1500, 3), db.Point(1500, 503)]
    assert set(off_grid(top, own=True)) == {rules.MET2}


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
    assert plates_off_feed(cell) == []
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


@pytest.mark.parametrize("rows, columns, column, row", [(2, 2, 0, 0), (1, 2, 1, 0)])
def test_mim_array_plate_cut_off_found(rows, columns, column, row):
    print(f"met4 of column {column} cut above row {row} of a {rows} x {columns} array, "
          f"so that unit alone loses the feed")
    layout = new_layout()
    cell = mim_array(layout, MimArray(unit_w=5.0, unit_l=7.0, rows=rows, columns=columns))
    units = sorted(merged(cell, rules.CAPM).each(), key=lambda unit: (unit.bbox().left, unit.bbox().bottom))
    cut_unit = units[rows * column + row].bbox()
    assert plates_off_feed(cell) == []

    # Cut the column's met4 across its width, just above the unit
    index = layer(layout, rules.MET4)
    metal = db.Region(cell.shapes(index))
    gap = db.Box(cut_unit.left, cut_unit.top + nm(0.3), cut_unit.right, cut_unit.top + nm(0.6))
    cell.shapes(index).clear()
    cell.shapes(index).insert(metal - db.Region(gap))

    assert [unit.bbox() for unit in plates_off_feed(cell)] == [cut_unit]


@pytest.mark.parametrize("params", [
    MimArray(),
    MimArray(unit_w=5.005, unit_l=7.015, rows=3, columns=2),
    MimArray(unit_w=2.0, unit_l=30.0, rows=1, columns=3),
], ids=["reference", "odd", "extremes"])
def test_mim_array_on_grid(params):
    print(f"MiM array {params} on the grid")
    layout = new_layout()
    assert off_grid(mim_array(layout, params)) == {}


@pytest.mark.parametrize("params", [
    Rectifier(),
    Rectifier(stages=5, diode=NativeDiode(w=1.005, l=0.905, fingers=3),
              pump=MimArray(unit_w=4.995, unit_l=6.005, rows=1, columns=2),
              coupling=MimArray(unit_w=7.005, unit_l=5.0, rows=2, columns=1),
              storage=MimArray(unit_w=9.995, unit_l=10.005, rows=2, columns=3),
              ring=GuardRing(spacing=0.505, width=0.415)),
], ids=["reference", "odd"])
def test_rectifier_on_grid(params):
    print(f"rectifier of {params.stages} stages on the grid")
    layout = new_layout()
    assert off_grid(rectifier(layout, params)) == {}
