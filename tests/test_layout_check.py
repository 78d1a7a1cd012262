"""Project layout check on small chains."""

import contextlib
import io
import subprocess
import sys

import klayout.db as db
import pytest

from rickl.build import build_mim_array
from rickl.checks import layout as check
from rickl.layout import rules
from rickl.layout.draw import box, label, layer, new_layout, nm
from rickl.layout.guard_ring import guard_ring
from rickl.layout.mim_array import mim_array
from rickl.layout.native_diode import native_diode
from rickl.params import GuardRing, MimArray, NativeDiode

SECOND_DIODE_X = 8.0
ARRAY_Y = 7.5
CHAIN_ARRAY = "mim_array=5,5,1,1"
REFERENCE_ARRAY = MimArray(unit_w=11.0, unit_l=11.0, rows=2, columns=2)


def rect(cell, pair, x0, y0, x1, y1):
    return box(cell, pair, nm(x0), nm(y0), nm(x1), nm(y1))


def cut(cell, pair, x, y, size):
    half = size / 2
    rect(cell, pair, x - half, y - half, x + half, y + half)


def draw_chain(layout, strap_gap=1.5, bottom_on_rf=False, rf_label=True,
               names=("native_diode", "mim_array")):
    """Two diodes and a coupling array: rf -> d1 -> n1 -> d2 -> n2, array from rf to n2."""
    chain = layout.create_cell("chain")
    diode = native_diode(layout, NativeDiode(), name=names[0])
    array = mim_array(layout, MimArray(unit_w=5.0, unit_l=5.0, rows=1, columns=1), name=names[1])
    for x in (0.0, SECOND_DIODE_X):
        chain.insert(db.CellInstArray(diode.cell_index(), db.Trans(nm(x), 0)))
    chain.insert(db.CellInstArray(array.cell_index(), db.Trans(0, nm(ARRAY_Y))))

    # Route rf up from the first anode bus to a via stack
    rect(chain, rules.MET1, 1.0, 3.13, 1.7, 6.0)
    cut(chain, rules.VIA, 1.35, 5.6, 0.15)
    rect(chain, rules.MET2, 1.1, 5.35, 1.6, 5.85)
    cut(chain, rules.VIA2, 1.35, 5.6, 0.2)
    if bottom_on_rf:
        rect(chain, rules.MET3, 1.1, 5.35, 1.6, ARRAY_Y)
    else:
        rect(chain, rules.MET3, 1.1, 5.35, 1.6, 5.85)
        cut(chain, rules.VIA3, 1.35, 5.6, 0.2)
        rect(chain, rules.MET4, 1.0, 5.35, 1.7, ARRAY_Y + 0.5)
    if rf_label:
        label(chain, rules.MET1_LABEL, "rf", nm(1.35), nm(4.5))

    # Take n1 from the first cathode bus over to the second anode bus on met2
    rect(chain, rules.MET1, 2.0, -0.5, 4.5, -0.2)
    cut(chain, rules.VIA, 4.25, -0.35, 0.15)
    rect(chain, rules.MET2, 4.0, -0.5, 4.5, 5.0)
    rect(chain, rules.MET2, 4.0, 3.0, SECOND_DIODE_X + 1.5, 3.5)
    cut(chain, rules.VIA, SECOND_DIODE_X + 1.25, 3.28, 0.15)
    label(chain, rules.MET1_LABEL, "n1", nm(3.5), nm(-0.35))

    # Strap of n1 beside the rf route, strap_gap away
    left = 1.7 + strap_gap
    rect(chain, rules.MET1, left, 4.6, left + 0.3, 6.0)
    cut(chain, rules.VIA, left + 0.15, 4.75, 0.15)
    rect(chain, rules.MET2, left, 4.6, 4.5, 4.9)

    # Take n2 from the second cathode bus up to the bottom-plate spine on met3
    x = SECOND_DIODE_X + 2.35
    cut(chain, rules.VIA, x, -0.35, 0.15)
    rect(chain, rules.MET2, x - 0.35, -0.6, x + 0.35, 0.0)
    cut(chain, rules.VIA2, x, -0.3, 0.2)
    spine_reach = 8.0 if bottom_on_rf else 6.0
    rect(chain, rules.MET3, x - 0.35, -0.6, x + 0.35, ARRAY_Y + 1.0)
    rect(chain, rules.MET3, spine_reach, ARRAY_Y + 0.5, x + 0.35, ARRAY_Y + 1.0)
    label(chain, rules.MET1_LABEL, "n2", nm(SECOND_DIODE_X + 1.3), nm(-0.35))
    return chain


def write_chain(path, **options):
    layout = new_layout()
    ring = guard_ring(draw_chain(layout, **options), GuardRing(), name="chain_ring")
    layout.write(str(path))
    return layout, ring


def run(path, *extra, arrays=(CHAIN_ARRAY,)):
    options = [*extra]
    for array in arrays:
        options += ["--array", array]
    print(f"checking {path.name} {' '.join(options)}".rstrip())
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        code = check.main([str(path), *options])
    print(f"exit {code}")
    return code, output.getvalue()


def layer_name(name, pair):
    return f"{name} ({pair[0]}/{pair[1]})"


def violations(text, rule):
    return [line for line in text.splitlines() if f"VIOLATION rule {rule} " in line]


def test_clean_chain_passes(tmp_path):
    write_chain(tmp_path / "chain.gds")
    code, text = run(tmp_path / "chain.gds")
    assert code == 0, text
    assert "layout: PASS" in text
    assert "rule 2 leaves out other nets inside native_diode" in text
    assert "rule 2 leaves out other nets inside mim_array" in text


def test_device_cells_found_by_their_shapes(tmp_path):
    write_chain(tmp_path / "renamed.gds", names=("stage_diode", "stage_cap"))
    code, text = run(tmp_path / "renamed.gds", arrays=("stage_cap=5,5,1,1",))
    assert code == 0, text
    assert "device cells: stage_cap, stage_diode (3 placements)" in text


def test_command_line(tmp_path):
    write_chain(tmp_path / "chain.gds")
    print("running python -m rickl.checks.layout")
    result = subprocess.run([sys.executable, "-m", "rickl.checks.layout",
                             str(tmp_path / "chain.gds"), "--cell", "chain_ring",
                             "--array", CHAIN_ARRAY],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "checking cell chain_ring" in result.stdout


def test_first_diode_straps_are_not_routing(tmp_path):
    layout, _ = write_chain(tmp_path / "chain.gds")
    diode = layout.cell("native_diode")
    metal = db.Region(diode.shapes(layer(layout, rules.MET1))).merged()
    anode = [polygon for polygon in metal.each() if polygon.bbox().top > nm(3.0)]
    cathode = metal - db.Region(anode[0])
    pairs = db.Region(anode[0]).separation_check(cathode, nm(1.0), False, db.Metrics.Euclidian,
                                                 None, nm(1.0))
    gap = min(pair.distance() for pair in pairs.each())
    print(f"drain strap to source strap inside the first diode: {gap * 0.001:.3f} um")
    assert gap < nm(1.0)

    # Measure the rf route over the anode bus against the diode's own source straps
    layout, top = check.load(tmp_path / "chain.gds")
    flat = check.Flat(layout, top)
    nets = check.Nets(flat)
    rf = [net for net, _, _ in check.labelled(flat, nets, "rf", print).values()]
    anode_metal = nets.shapes(rf, "met1")
    route = anode_metal & flat.routing(rules.MET1)
    other = flat.all(rules.MET1) - anode_metal
    reach = min(pair.distance() for pair in route.separation_check(other, nm(1.0)).each())
    print(f"rf route to the first diode's source straps: {reach * 0.001:.3f} um, inside its box")
    assert reach < nm(1.0)

    code, text = run(tmp_path / "chain.gds")
    assert code == 0, text
    assert not violations(text, 2)
    assert "inside native_diode at (-0.185, -1.240)-(2.855, 3.460) um" in text


@pytest.mark.parametrize("gap, expected", [(0.9, 1), (0.995, 1), (1.0, 0), (1.05, 0)])
def test_strap_near_rf_route(tmp_path, gap, expected):
    print(f"n1 strap {gap} um from the rf route")
    write_chain(tmp_path / "chain.gds", strap_gap=gap)
    code, text = run(tmp_path / "chain.gds")
    found = violations(text, 2)
    assert code == expected
    if expected:
        assert len(found) == 1
        assert layer_name("met1", rules.MET1) in found[0] and f"is {gap:.3f} um from net n1" in found[0]


def test_ring_with_gap_fails(tmp_path):
    layout = new_layout()
    ring = guard_ring(draw_chain(layout), GuardRing(), name="chain_ring")

    # Cut the tap ring on its left side only
    index = layer(layout, rules.TAP)
    tap = db.Region(ring.shapes(index))
    left = tap.bbox().left
    ring.shapes(index).clear()
    ring.shapes(index).insert(tap - db.Region(db.Box(left - 10, nm(2.0), left + nm(1.0), nm(2.5))))
    layout.write(str(tmp_path / "gap.gds"))

    code, text = run(tmp_path / "gap.gds")
    assert code == 1
    assert len(violations(text, 1)) == 3
    assert "0 closed tap ring(s) on vss" in text


def test_device_outside_ring_fails(tmp_path):
    layout = new_layout()
    ring = guard_ring(draw_chain(layout), GuardRing(), name="chain_ring")
    stray = ring.bbox().right + nm(3.0)
    ring.insert(db.CellInstArray(layout.cell("native_diode").cell_index(), db.Trans(stray, 0)))
    layout.write(str(tmp_path / "outside.gds"))

    code, text = run(tmp_path / "outside.gds")
    found = violations(text, 1)
    assert code == 1
    assert len(found) == 1 and layer_name("diff", rules.DIFF) in found[0]


def test_bottom_plate_on_rf_fails(tmp_path):
    write_chain(tmp_path / "bottom.gds", bottom_on_rf=True)
    code, text = run(tmp_path / "bottom.gds")
    assert code == 1
    found = violations(text, 3)
    assert len(found) == 1 and f"{layer_name('met3', rules.MET3)} under capm" in found[0]
    assert not violations(text, 1) and not violations(text, 2)


def test_missing_file(tmp_path):
    code, text = run(tmp_path / "absent.gds")
    assert code == 2
    assert "ERROR no such file" in text


def test_garbled_file(tmp_path):
    write_chain(tmp_path / "chain.gds")
    data = (tmp_path / "chain.gds").read_bytes()
    (tmp_path / "garbled.gds").write_bytes(data[:len(data) // 2])
    code, text = run(tmp_path / "garbled.gds")
    assert code == 2
    assert "ERROR cannot read" in text


def test_missing_cell(tmp_path):
    write_chain(tmp_path / "chain.gds")
    code, text = run(tmp_path / "chain.gds", "--cell", "rectifier")
    assert code == 2
    assert "has no cell rectifier" in text


def test_missing_rf_label(tmp_path):
    write_chain(tmp_path / "unlabelled.gds", rf_label=False)
    code, text = run(tmp_path / "unlabelled.gds")
    assert code == 2
    assert "no 'rf' label" in text


def test_missing_vss_label(tmp_path):
    layout, ring = write_chain(tmp_path / "chain.gds")
    texts = ring.shapes(layer(layout, rules.MET1_LABEL))
    for shape in list(texts.each()):
        if shape.is_text() and shape.text_string == "vss":
            texts.erase(shape)
    layout.write(str(tmp_path / "no_vss.gds"))
    code, text = run(tmp_path / "no_vss.gds")
    assert code == 2
    assert "no 'vss' label" in text


def test_no_device(tmp_path):
    layout = new_layout()
    top = layout.create_cell("routing")
    rect(top, rules.MET1, 0, 0, 5, 1)
    label(top, rules.MET1_LABEL, "rf", nm(1), nm(0.5))
    layout.write(str(tmp_path / "bare.gds"))
    code, text = run(tmp_path / "bare.gds")
    assert code == 2
    assert "no device" in text


def test_chain_array_needs_its_parameter_set(tmp_path):
    print("without --array, rule 4 looks for the arrays of Rectifier() and finds none")
    write_chain(tmp_path / "chain.gds")
    code, text = run(tmp_path / "chain.gds", arrays=())
    found = violations(text, 4)
    assert code == 1
    assert len(found) == 3, found
    assert "mim_array at (0.000, 7.500)-(5.000, 12.500) um draws 1 capm shape(s)" in found[2]
    assert "no placement of the array cell chain_ring_capacitor" in text
    assert "no placement of the array cell chain_ring_storage" in text
    assert "rule 4 mim unit size: FAIL, 3 violation(s)" in text


@pytest.mark.parametrize("array, message", [
    ("mim_array=5.005,5,1,1", "is 5.000 x 5.000 um, the unit is 5.005 x 5.000 um"),
    ("mim_array=4.995,5,1,1", "is 5.000 x 5.000 um, the unit is 4.995 x 5.000 um"),
    ("mim_array=5,5.005,1,1", "is 5.000 x 5.000 um, the unit is 5.000 x 5.005 um"),
    ("mim_array=5,5,1,2", "holds 1 capm unit(s), not 1 x 2 = 2"),
    ("mim_array=5,5,2,1", "holds 1 capm unit(s), not 2 x 1 = 2"),
])
def test_chain_array_against_another_parameter_set(tmp_path, array, message):
    print(f"the chain's 5 x 5 um unit checked as {array}")
    write_chain(tmp_path / "chain.gds")
    code, text = run(tmp_path / "chain.gds", arrays=(array,))
    found = violations(text, 4)
    assert code == 1
    assert len(found) == 1 and message in found[0], found
    assert not violations(text, 1) and not violations(text, 2) and not violations(text, 3)


@pytest.mark.parametrize("array", [
    "mim_array=5,5,1", "mim_array", "=5,5,1,1", "mim_array=5,5,1.5,1", "mim_array=5,5,0,1",
    "mim_array=5.001,5,1,1", "mim_array=x,5,1,1", "mim_array=nan,5,1,1", "mim_array=1,5,1,1",
])
def test_garbled_array_option(tmp_path, array):
    write_chain(tmp_path / "chain.gds")
    code, text = run(tmp_path / "chain.gds", arrays=(array,))
    assert code == 2, text
    assert "ERROR --array" in text


def test_array_given_twice_differently(tmp_path):
    write_chain(tmp_path / "chain.gds")
    code, text = run(tmp_path / "chain.gds", arrays=(CHAIN_ARRAY, "mim_array=5,5,1,2"))
    assert code == 2
    assert "gives mim_array twice" in text


def lone_array(tmp_path, edit=None):
    layout = new_layout()
    top = build_mim_array(layout)
    if edit:
        edit(layout, top)
    path = tmp_path / "mim_array.gds"
    layout.write(str(path))
    return check.load(path)


def test_lone_reference_array_passes_rule_4(tmp_path):
    print("the mim_array reference cell, checked as the array itself")
    layout, top = lone_array(tmp_path)
    lines = []
    found = check.check_units(layout, top, {"mim_array": REFERENCE_ARRAY}, lines.append)
    print("\n".join(lines))
    assert found == []
    assert "rule 4 checks 4 capm unit(s) in 1 placement(s)" in lines[0]


def test_lone_reference_array_with_a_short_unit(tmp_path):
    print("the reference cell with one unit 5 nm short in y")

    def shorten(layout, top):
        shapes = top.shapes(layer(layout, rules.CAPM))
        unit = next(shape for shape in shapes.each() if shape.bbox().p1 == db.Point(0, 0))
        shapes.replace(unit, db.Box(0, 0, nm(11.0), nm(10.995)))

    layout, top = lone_array(tmp_path, shorten)
    found = check.check_units(layout, top, {"mim_array": REFERENCE_ARRAY}, print)
    print("\n".join(message for _, message in found))
    assert len(found) == 1
    assert "at (5.500, 5.497) um in mim_array at" in found[0][1]
    assert "is 11.000 x 10.995 um, the unit is 11.000 x 11.000 um" in found[0][1]


def test_lone_reference_array_without_a_map(tmp_path):
    print("the reference cell with no parameter set: its capm lies outside every known array")
    layout, top = lone_array(tmp_path)
    found = check.check_units(layout, top, {}, print)
    assert len(found) == 4
    assert all("drawn in mim_array itself, outside every MiM array" in message for _, message in found)


def test_lone_reference_array_with_a_notched_unit(tmp_path):
    print("the reference cell with a 1 um corner cut from one unit, inside the unit's own box")

    def notch(layout, top):
        shapes = top.shapes(layer(layout, rules.CAPM))
        unit = next(shape for shape in shapes.each() if shape.bbox().p1 == db.Point(0, 0))
        shapes.erase(unit)
        cut = db.Region(db.Box(0, 0, nm(11.0), nm(11.0))) - db.Region(db.Box(0, 0, nm(1.0), nm(1.0)))
        shapes.insert(cut)

    layout, top = lone_array(tmp_path, notch)
    found = check.check_units(layout, top, {"mim_array": REFERENCE_ARRAY}, print)
    print("\n".join(message for _, message in found))
    assert len(found) == 1
    assert "is not a rectangle (its box is 11.000 x 11.000 um)" in found[0][1]


def placed_array(transformation):
    """An 11 x 6 um, 2 x 3 array placed once in a wrapper cell."""
    layout = new_layout()
    array = mim_array(layout, MimArray(unit_w=11.0, unit_l=6.0, rows=2, columns=3), name="flat_cap")
    top = layout.create_cell("wrapper")
    top.insert(db.CellInstArray(array.cell_index(), transformation))
    return layout, top


@pytest.mark.parametrize("transformation", [
    db.ICplxTrans(db.Trans(db.Trans.R0, 0, 0)),
    db.ICplxTrans(db.Trans(db.Trans.R90, nm(50.0), 0)),
    db.ICplxTrans(db.Trans(db.Trans.R270, 0, nm(50.0))),
    db.ICplxTrans(db.Trans(db.Trans.M90, nm(50.0), 0)),
    db.ICplxTrans(db.Trans(db.Trans.M45, 0, 0)),
])
def test_turned_and_mirrored_array_passes(transformation):
    print(f"11 x 6 um units placed with {transformation}")
    layout, top = placed_array(transformation)
    arrays = {"flat_cap": MimArray(unit_w=11.0, unit_l=6.0, rows=2, columns=3)}
    assert check.check_units(layout, top, arrays, print) == []

    print("the same placement against 6 x 11 um units")
    arrays = {"flat_cap": MimArray(unit_w=6.0, unit_l=11.0, rows=2, columns=3)}
    assert len(check.check_units(layout, top, arrays, print)) == 6


def test_magnified_array_fails():
    print("the array placed at magnification 1.001, so each unit is 11 nm wider and 6 nm longer")
    layout, top = placed_array(db.ICplxTrans(1.001, 0, False, 0, 0))
    arrays = {"flat_cap": MimArray(unit_w=11.0, unit_l=6.0, rows=2, columns=3)}
    found = check.check_units(layout, top, arrays, print)
    print("\n".join(message for _, message in found))
    assert len(found) == 6
    assert all("is 11.011 x 6.006 um, the unit is 11.000 x 6.000 um" in message for _, message in found)


def test_unit_side_off_the_database_unit_cannot_be_checked():
    print("a layout on a 10 nm database unit against 11.005 um units")
    layout = db.Layout()
    layout.dbu = 0.01
    top = layout.create_cell("coarse")
    top.shapes(layout.layer(*rules.CAPM)).insert(db.Box(0, 0, 1100, 1100))
    with pytest.raises(check.CheckError, match="not a whole number of database units"):
        arrays = {"coarse": MimArray(unit_w=11.005, unit_l=11.0, rows=1, columns=1)}
        check.check_units(layout, top, arrays, print)


def write_detector(path, gap=False):
    """The detector from Detector(), with a piece of its ring's tap cut out when gap is set."""
    from rickl.layout.detector import detector
    layout = new_layout()
    top = detector(layout)
    if gap:
        index = layer(layout, rules.TAP)
        tap = db.Region(top.shapes(index))
        right = tap.bbox().right
        top.shapes(index).clear()
        top.shapes(index).insert(tap - db.Region(db.Box(right - nm(1.5), nm(5.0), right + 10, nm(6.0))))
    layout.write(str(path))


def test_clean_detector_passes_rule_1(tmp_path):
    write_detector(tmp_path / "detector.gds")
    code, text = run(tmp_path / "detector.gds", "--rules", "1", arrays=())
    assert code == 0, text
    assert "rule 1 guard ring: PASS" in text
    assert "rule 2 rf spacing: not run" in text


def test_detector_ring_with_gap_fails(tmp_path):
    write_detector(tmp_path / "gap.gds", gap=True)
    code, text = run(tmp_path / "gap.gds", "--rules", "1", arrays=())
    found = violations(text, 1)
    assert code == 1
    # Every transistor's diffusion leaves the ring; the PNP emitters keep the array's own ring
    assert len(found) == 36, found[:3]
    assert all("not inside a closed tap ring" in line for line in found)


def test_rule_2_needs_the_rf_label_even_alone(tmp_path):
    write_detector(tmp_path / "detector.gds")
    code, text = run(tmp_path / "detector.gds", "--rules", "2", arrays=())
    assert code == 2
    assert "no 'rf' label" in text


@pytest.mark.parametrize("chosen", ["", "5", "1,x", "0"])
def test_garbled_rules_option(tmp_path, chosen):
    write_chain(tmp_path / "chain.gds")
    code, text = run(tmp_path / "chain.gds", "--rules", chosen)
    assert code == 2
    assert "--rules" in text
