"""Rectifier layout and its own layout check."""

import klayout.db as db
import pytest

from rickl.checks import layout as layout_check
from rickl.layout import rules
from rickl.layout.draw import box, layer, new_layout, nm
from rickl.layout.rectifier import rectifier
from rickl.params import Rectifier


def build(tmp_path, stages=15, edit=None):
    layout = new_layout()
    top = rectifier(layout, Rectifier(stages=stages))
    if edit:
        edit(layout, top)
    path = tmp_path / f"rectifier_{stages}.gds"
    top.write(str(path))
    return layout, top, path


def check(path):
    lines = []
    violations = layout_check.run(str(path), None, lines.append)
    return violations, lines


def text_points(top, pair):
    return {shape.text_string: shape.text.trans.disp
            for shape in top.shapes(layer(top.layout(), pair)).each() if shape.is_text()}


@pytest.mark.parametrize("stages", [5, 15, 21])
def test_rectifier_builds_and_passes_its_layout_check(tmp_path, stages):
    print(f"building the rectifier with {stages} stages")
    layout, top, path = build(tmp_path, stages)
    flat = db.Region(top.begin_shapes_rec(layer(layout, rules.POLY))) & \
        db.Region(top.begin_shapes_rec(layer(layout, rules.DIFF)))
    assert flat.merged().count() == 2 * stages
    ports = {**text_points(top, rules.MET4_LABEL), **text_points(top, rules.MET1_LABEL)}
    assert set(ports) == {"rf", "out", "vss"}
    violations, lines = check(path)
    print("\n".join(lines[-6:]))
    assert violations == []


def test_rectifier_units():
    print("pump and coupling arrays of four units each, storage of 25")
    layout = new_layout()
    top = rectifier(layout, Rectifier())
    capm = db.Region(top.begin_shapes_rec(layer(layout, rules.CAPM))).merged()
    assert capm.count() == 14 * 4 + 25


def rf_riser(top):
    """The widest met4 box of the rf riser, at the label."""
    point = text_points(top, rules.MET4_LABEL)["rf"]
    metal = db.Region(top.begin_shapes_rec(layer(top.layout(), rules.MET4))).merged()
    polygon = next(polygon for polygon in metal.each() if polygon.inside(point))
    return polygon.bbox(), point


@pytest.mark.parametrize("gap, failing", [(0.9, True), (0.995, True), (1.0, False)])
def test_strap_near_the_rf_route(tmp_path, gap, failing):
    print(f"a met4 strap of another net {gap} um left of the rf riser")

    def add_strap(layout, top):
        riser, point = rf_riser(top)
        right = riser.left - nm(gap)
        box(top, rules.MET4, right - nm(1.0), point.y - nm(5), right, point.y - nm(2))

    _, _, path = build(tmp_path, edit=add_strap)
    violations, _ = check(path)
    assert any(rule == 2 for rule, _ in violations) is failing


def test_ring_with_a_gap_fails(tmp_path):
    def cut(layout, top):
        ring = db.Region(top.shapes(layer(layout, rules.TAP)))
        bbox = ring.bbox()
        gap = db.Region(db.Box(bbox.center().x, bbox.bottom - 10, bbox.center().x + nm(2), bbox.top + 10))
        top.shapes(layer(layout, rules.TAP)).clear()
        top.shapes(layer(layout, rules.TAP)).insert(ring - gap)

    _, _, path = build(tmp_path, edit=cut)
    violations, _ = check(path)
    assert any(rule == 1 for rule, _ in violations)


def test_bottom_plate_on_rf_fails(tmp_path):
    print("a met3 bridge from the rf riser's stack onto the first coupling array's bottom plate")

    def bridge(layout, top):
        riser, _ = rf_riser(top)
        capm = db.Region(top.begin_shapes_rec(layer(layout, rules.CAPM))).merged()
        first = min((polygon.bbox() for polygon in capm.each() if polygon.bbox().bottom > 0),
                    key=lambda item: (item.left, item.bottom))
        box(top, rules.MET3, riser.left, riser.bottom, first.left + nm(1), riser.bottom + nm(0.5))
        box(top, rules.MET3, first.left - nm(1), riser.bottom, first.left + nm(1), first.bottom + nm(1))

    _, _, path = build(tmp_path, edit=bridge)
    violations, _ = check(path)
    assert any(rule == 3 for rule, _ in violations)


def test_missing_gds_cannot_be_checked(tmp_path):
    with pytest.raises((layout_check.CheckError, OSError, RuntimeError)):
        layout_check.run(str(tmp_path / "none.gds"))
    assert layout_check.main([str(tmp_path / "none.gds")]) == 2


def test_ring_without_its_tap_fails_rule_1(tmp_path):
    print("the ring's metal stays, its tap and implant go: rule 1 must fail, not the check")

    def strip(layout, top):
        top.shapes(layer(layout, rules.TAP)).clear()
        top.shapes(layer(layout, rules.PSDM)).clear()

    _, _, path = build(tmp_path, edit=strip)
    violations, _ = check(path)
    assert violations and all(rule == 1 for rule, _ in violations)
    assert layout_check.main([str(path)]) == 1
