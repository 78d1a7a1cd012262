"""Rectifier layout and its own layout check."""

import klayout.db as db
import pytest

from rickl.checks import layout as layout_check
from rickl.layout import rules
from rickl.layout.draw import box, layer, new_layout, nm
from rickl.layout.rectifier import rectifier
from rickl.params import MimArray, Rectifier

# Storage unit of the 2026-12-23 fault draw, by its centre in um
DRAWN_UNIT = (241.76, 42.64)


def build(tmp_path, stages=15, edit=None, params=None):
    layout = new_layout()
    top = rectifier(layout, params or Rectifier(stages=stages))
    if edit:
        edit(layout, top)
    path = tmp_path / f"rectifier_{stages}.gds"
    top.write(str(path))
    return layout, top, path


def check(path, arrays=None):
    lines = []
    violations = layout_check.run(str(path), None, lines.append, arrays)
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
    with pytest.raises(layout_check.CheckError, match="no such file"):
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


def test_rectifier_arrays_pass_rule_4(tmp_path):
    print("default rectifier: 14 capacitor arrays of 2 x 2 and the 5 x 5 storage array")
    _, _, path = build(tmp_path)
    violations, lines = check(path)
    print("\n".join(line for line in lines if line.startswith("rule 4")))
    assert violations == []
    assert ("rule 4 array cells of Rectifier(), by the cell names that rickl.layout.rectifier "
            "gives: rectifier_capacitor 11.000 x 11.000 um, 2 x 2 units; rectifier_storage "
            "20.000 x 20.000 um, 5 x 5 units") in lines
    assert any(line.startswith("rule 4 checks 81 capm unit(s) in 15 placement(s)") for line in lines)


def test_rectifier_with_its_own_coupling_arrays(tmp_path):
    print("coupling of 10 x 10 um units, so pump and coupling are separate cells")
    params = Rectifier(coupling=MimArray(unit_w=10.0, unit_l=10.0, rows=2, columns=2))
    _, _, path = build(tmp_path, params=params)
    violations, lines = check(path, layout_check.rectifier_arrays("rectifier", params))
    assert violations == []
    assert any(line.startswith("rule 4 checks 81 capm unit(s) in 15 placement(s)") for line in lines)

    print("the same GDS against Rectifier() must fail")
    violations, _ = check(path)
    messages = [message for rule, message in violations if rule == 4]
    print("\n".join(messages))
    assert len(messages) == 15
    assert "no placement of the array cell rectifier_capacitor" in messages[0]
    assert all("is no known MiM array" in message for message in messages[1:])


def storage_unit(layout, top, centre=DRAWN_UNIT):
    """The storage cell, its placement and the capm shape whose centre in the top cell is `centre`."""
    storage = layout.cell("rectifier_storage")
    placements = layout_check.device_instances(top)
    trans = next(trans for cell, trans in placements if cell.name == storage.name)
    shapes = storage.shapes(layer(layout, rules.CAPM))
    target = db.Point(nm(centre[0]), nm(centre[1]))
    unit = next(shape for shape in shapes.each() if shape.bbox().transformed(trans).center() == target)
    return shapes, unit, trans


def resize_unit(grow_x, grow_y):
    """Move the right and top edges, in the top cell, of the drawn storage unit."""

    def edit(layout, top):
        shapes, unit, trans = storage_unit(layout, top)
        placed = unit.bbox().transformed(trans)
        changed = db.Box(placed.left, placed.bottom, placed.right + nm(grow_x), placed.top + nm(grow_y))
        shapes.replace(unit, changed.transformed(trans.inverted()))

    return edit


@pytest.mark.parametrize("grow_x, grow_y, found", [
    (-2.18, 0.0, "is 17.820 x 20.000 um"),
    (-0.005, 0.0, "is 19.995 x 20.000 um"),
    (0.005, 0.0, "is 20.005 x 20.000 um"),
    (0.001, 0.0, "is 20.001 x 20.000 um"),
    (0.0, -0.005, "is 20.000 x 19.995 um"),
    (0.0, 0.005, "is 20.000 x 20.005 um"),
])
def test_resized_storage_unit_fails(tmp_path, grow_x, grow_y, found):
    print(f"storage unit at {DRAWN_UNIT} um grown by {grow_x} um in x and {grow_y} um in y")
    _, _, path = build(tmp_path, edit=resize_unit(grow_x, grow_y))
    violations, _ = check(path)
    print("\n".join(message for _, message in violations))
    assert len(violations) == 1
    rule, message = violations[0]
    assert rule == 4
    assert message.startswith("capm (89/44) at (")
    assert "in rectifier_storage at" in message
    assert f"{found}, the unit is 20.000 x 20.000 um" in message


def test_drawn_fault_fails_on_the_command_line(tmp_path, capsys):
    print("the 2026-12-23 draw: storage unit 2.18 um short in x")
    _, _, path = build(tmp_path, edit=resize_unit(-2.18, 0.0))
    capsys.readouterr()
    code = layout_check.main([str(path)])
    text = capsys.readouterr().out
    print(text[-600:])
    assert code == 1
    assert ("layout: VIOLATION rule 4 mim unit size: capm (89/44) at (240.670, 42.640) um in "
            "rectifier_storage at") in text
    assert "layout: rule 1 guard ring: PASS" in text
    assert "layout: rule 4 mim unit size: FAIL, 1 violation(s)" in text


def test_storage_unit_grown_into_its_neighbour_fails(tmp_path):
    print("storage unit grown by 2.18 um in x, past the 1.6 um gap, so it merges with the next unit")
    _, _, path = build(tmp_path, edit=resize_unit(2.18, 0.0))
    violations, _ = check(path)
    messages = [message for rule, message in violations if rule == 4]
    print("\n".join(messages))
    assert len(messages) == 2
    assert "at (252.560, 42.640) um" in messages[0] and "is 41.600 x 20.000 um" in messages[0]
    assert "holds 24 capm unit(s), not 5 x 5 = 25" in messages[1]


def test_missing_storage_unit_fails(tmp_path):
    def remove(layout, top):
        shapes, unit, _ = storage_unit(layout, top)
        shapes.erase(unit)

    _, _, path = build(tmp_path, edit=remove)
    violations, _ = check(path)
    print("\n".join(message for _, message in violations))
    assert violations == [(4, violations[0][1])]
    assert "rectifier_storage at" in violations[0][1]
    assert "holds 24 capm unit(s), not 5 x 5 = 25" in violations[0][1]


def test_extra_capacitor_unit_fails(tmp_path):
    print("a fifth 11 x 11 um unit in the shared capacitor cell, above its top row")

    def add(layout, top):
        capacitor = layout.cell("rectifier_capacitor")
        shapes = capacitor.shapes(layer(layout, rules.CAPM))
        box(capacitor, rules.CAPM, 0, nm(40.0), nm(11.0), nm(51.0))
        assert shapes.size() == 5

    _, _, path = build(tmp_path, edit=add)
    violations, _ = check(path)
    counts = [message for rule, message in violations if rule == 4 and "holds" in message]
    assert len(counts) == 14
    assert all("holds 5 capm unit(s), not 2 x 2 = 4" in message for message in counts)


def test_capm_outside_every_array_fails(tmp_path):
    print("a 5 x 5 um capm square in the top cell, above the diode row and clear of all metal")

    def add(layout, top):
        box(top, rules.CAPM, nm(50.0), nm(44.0), nm(55.0), nm(49.0))

    _, _, path = build(tmp_path, edit=add)
    violations, _ = check(path)
    print("\n".join(message for _, message in violations))
    assert len(violations) == 1
    assert violations[0] == (4, "capm (89/44) at (52.500, 46.500) um is drawn in rectifier itself, "
                                "outside every MiM array")


def test_unmapped_array_cell_fails(tmp_path):
    print("the storage cell under another name maps to no parameter set")

    def rename(layout, top):
        layout.rename_cell(layout.cell("rectifier_storage").cell_index(), "rectifier_bank")

    _, _, path = build(tmp_path, edit=rename)
    violations, _ = check(path)
    messages = [message for rule, message in violations if rule == 4]
    print("\n".join(messages))
    assert len(messages) == 2
    assert "no placement of the array cell rectifier_storage (5 x 5 units)" in messages[0]
    assert "rectifier_bank at" in messages[1]
    assert "draws 25 capm shape(s) but is no known MiM array" in messages[1]


def test_layout_check_takes_a_parameter_file(tmp_path):
    print("the 21-stage file's layout passes rule 4 with --size; a bad file or --size with --array is refused")
    from rickl import sizes
    size = sizes.read("cells/sizes/rectifier_s21.toml")
    layout = new_layout()
    path = tmp_path / "rectifier_s21.gds"
    rectifier(layout, size.params, name=size.name).write(str(path))
    assert layout_check.main([str(path), "--size", "cells/sizes/rectifier_s21.toml"]) == 0
    assert layout_check.main([str(path), "--size", "tests/cases/sizes/even_stages.toml"]) == 2
    assert layout_check.main([str(path), "--size", "cells/sizes/rectifier_s21.toml",
                              "--array", "rectifier_capacitor=11,11,2,2"]) == 2


def test_layout_check_parameter_file_catches_a_cut_pump(tmp_path):
    print("a layout with one 3.5 um pump unit fails rule 4 against the baseline file")
    from rickl import sizes
    params = sizes.baseline().params
    cut = Rectifier(stages=params.stages, diode=params.diode, pump=MimArray(3.5, 3.5, 1, 1),
                    coupling=params.coupling, storage=params.storage, ring=params.ring)
    layout = new_layout()
    path = tmp_path / "rectifier_cut.gds"
    rectifier(layout, cut).write(str(path))
    assert layout_check.main([str(path), "--size", "cells/sizes/rectifier.toml"]) != 0
