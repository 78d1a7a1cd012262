"""Project layout check on small chains, the detector and the poly string."""

import contextlib
import io
import subprocess
import sys

import klayout.db as db
import pytest

from rickl import build
from rickl.build import build_mim_array
from rickl.checks import layout as check
from rickl.layout import rules
from rickl.layout.draw import box, label, layer, new_layout, nm
from rickl.layout.guard_ring import guard_ring
from rickl.layout.mim_array import mim_array
from rickl.layout.native_diode import native_diode
from rickl.layout.poly_string import pitch, poly_string
from rickl.params import Detector, GuardRing, MimArray, NativeDiode, PolyString
from rickl.schematic.detector import devices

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
    assert len(found) == len(devices(Detector())), found[:3]
    assert all("not inside a closed tap ring" in line for line in found)


def test_rule_2_needs_the_rf_label_even_alone(tmp_path):
    write_detector(tmp_path / "detector.gds")
    code, text = run(tmp_path / "detector.gds", "--rules", "2", arrays=())
    assert code == 2
    assert "no 'rf' label" in text


@pytest.mark.parametrize("chosen", ["", "6", "1,x", "0"])
def test_garbled_rules_option(tmp_path, chosen):
    write_chain(tmp_path / "chain.gds")
    code, text = run(tmp_path / "chain.gds", "--rules", chosen)
    assert code == 2
    assert "--rules" in text


# Segment of the bias string XRB that the fault draw of seed 20261224 cut, and its cut length in um
DRAWN_SEGMENT = 29
DRAWN_LENGTH = 49.695
SEGMENT = PolyString()
DETECTOR_RULES = ("--rules", "1,5", "--detector")
REFERENCE_RULES = ("--rules", "5", "--reference", "poly_string")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    for name in ("detector", "poly_string"):
        print(f"building {build.write(name, folder)}")
    return folder


def edited(built, name, edit, path):
    """The built cell `name` with `edit(layout)` applied, written to `path`."""
    layout = db.Layout()
    layout.read(str(built / f"{name}.gds"))
    edit(layout)
    layout.write(str(path))
    return path


def segment_shapes(layout, cell_name, index):
    """Poly bar and body marker of one segment of a string cell, by its index from p."""
    cell = layout.cell(cell_name)
    x = index * pitch(SEGMENT)
    found = []
    for pair in (rules.POLY, rules.POLYRES):
        shapes = cell.shapes(layer(layout, pair))
        found.append((shapes, next(shape for shape in shapes.each() if shape.bbox().left == x)))
    return found


def resize_segment(cell_name, index, width=SEGMENT.width, length=SEGMENT.length):
    """Redraw one body at `width` x `length` um from its lower left corner; the poly bar follows the width."""

    def edit(layout):
        (poly, bar), (marker, body) = segment_shapes(layout, cell_name, index)
        left = body.bbox().left
        poly.replace(bar, db.Box(left, bar.bbox().bottom, left + nm(width), bar.bbox().top))
        marker.replace(body, db.Box(left, 0, left + nm(width), nm(length)))

    return edit


def remove_segment(cell_name, index):
    def edit(layout):
        for shapes, shape in segment_shapes(layout, cell_name, index):
            shapes.erase(shape)

    return edit


def add_segment(cell_name, count):
    """One more bar and body past the last of `count` segments."""

    def edit(layout):
        (_, bar), (_, body) = segment_shapes(layout, cell_name, count - 1)
        step = db.Vector(pitch(SEGMENT), 0)
        cell = layout.cell(cell_name)
        cell.shapes(layer(layout, rules.POLY)).insert(bar.bbox().moved(step))
        cell.shapes(layer(layout, rules.POLYRES)).insert(body.bbox().moved(step))

    return edit


def test_clean_detector_passes_rule_5(built):
    code, text = run(built / "detector.gds", *DETECTOR_RULES, arrays=())
    assert code == 0, text
    assert ("rule 5 string cells: detector_string1 60 segments of 0.350 x 58.750 um; "
            "detector_string2 11 segments of 0.350 x 58.750 um") in text
    assert "rule 5 checks 251 segment(s) in 5 placement(s)" in text
    assert "rule 5 poly segment size: PASS" in text
    for number in (2, 3, 4):
        assert f"rule {number} {check.RULES[number]}: not run" in text


def test_detector_strings_follow_the_parameter_set():
    print("r2 of 12 segments gets a cell of its own, bias of 0.69 um another")
    params = Detector(r2=PolyString(segments=12), bias=PolyString(width=0.69, length=30.0, segments=60,
                                                                  taps=(10,)))
    strings = check.detector_strings("block", params)
    print(strings)
    assert strings == {"block_string1": params.r1, "block_string2": params.r2, "block_string3": params.bias}


def test_clean_reference_string_passes_rule_5(built):
    code, text = run(built / "poly_string.gds", *REFERENCE_RULES, arrays=())
    assert code == 0, text
    assert "rule 5 string cells: poly_string_core 60 segments of 0.350 x 58.750 um" in text
    assert "rule 5 checks 60 segment(s) in 1 placement(s)" in text
    for number in (1, 2, 3, 4):
        assert f"rule {number} {check.RULES[number]}: not run" in text


def test_drawn_bias_segment_fails(built, tmp_path):
    print(f"the draw of seed 20261224: segment {DRAWN_SEGMENT} of XRB cut to {DRAWN_LENGTH} um, in a copy "
          f"of its string cell that XRB alone places")

    def cut_bias(layout):
        shared = layout.cell("detector_string1")
        copy = layout.create_cell("detector_string_bias")
        copy.copy_tree(shared)
        core = layout.cell("detector_core")
        # XRB is the fourth string from the west: XR1A, XR1B, XR2, XRB, XRG
        strings = sorted((instance for instance in core.each_inst()
                          if instance.cell.name.startswith("detector_string")),
                         key=lambda instance: instance.trans.disp.x)
        strings[3].cell_index = copy.cell_index()
        resize_segment("detector_string_bias", DRAWN_SEGMENT, length=DRAWN_LENGTH)(layout)

    path = edited(built, "detector", cut_bias, tmp_path / "bias_cut.gds")
    strings = {**check.detector_strings("detector"), "detector_string_bias": Detector().bias}
    found = check.run(str(path), None, print, None, (1, 5), strings)
    print("\n".join(message for _, message in found))
    assert len(found) == 1
    rule, message = found[0]
    assert rule == 5
    assert message.startswith("polyres (66/13) body at (158.415, 54.532) um in detector_string_bias at")
    assert message.endswith("is 0.350 x 49.695 um, the segment is 0.350 x 58.750 um")


def test_cut_in_the_shared_string_cell_fails_on_the_command_line(built, tmp_path):
    print(f"segment {DRAWN_SEGMENT} cut to {DRAWN_LENGTH} um in detector_string1, which XR1A, XR1B, XRB "
          f"and XRG all place")
    path = edited(built, "detector", resize_segment("detector_string1", DRAWN_SEGMENT, length=DRAWN_LENGTH),
                  tmp_path / "shared_cut.gds")
    code, text = run(path, *DETECTOR_RULES, arrays=())
    found = violations(text, 5)
    print("\n".join(found))
    assert code == 1
    assert len(found) == 4
    assert all("is 0.350 x 49.695 um, the segment is 0.350 x 58.750 um" in line for line in found)
    assert ("layout: VIOLATION rule 5 poly segment size: polyres (66/13) body at (158.415, 54.532) um in "
            "detector_string1 at (133.970, 27.405)-(183.690, 90.715) um is 0.350 x 49.695 um, "
            "the segment is 0.350 x 58.750 um") in text
    assert "rule 1 guard ring: PASS" in text
    assert "rule 5 poly segment size: FAIL, 4 violation(s)" in text


@pytest.mark.parametrize("edit, message", [
    (resize_segment("poly_string_core", 29, length=58.745), "is 0.350 x 58.745 um"),
    (resize_segment("poly_string_core", 29, length=58.755), "is 0.350 x 58.755 um"),
    (resize_segment("poly_string_core", 29, width=0.355), "is 0.355 x 58.750 um"),
    (resize_segment("poly_string_core", 29, width=0.345), "is 0.345 x 58.750 um"),
    (resize_segment("poly_string_core", 0, length=58.745), "is 0.350 x 58.745 um"),
    (resize_segment("poly_string_core", 59, width=0.355), "is 0.355 x 58.750 um"),
    (remove_segment("poly_string_core", 29), "holds 59 segment(s), not 60"),
    (add_segment("poly_string_core", 60), "holds 61 segment(s), not 60"),
], ids=["5 nm short", "5 nm long", "5 nm wide", "5 nm narrow", "first short", "last wide", "removed", "added"])
def test_resized_reference_segment_fails(built, tmp_path, edit, message):
    path = edited(built, "poly_string", edit, tmp_path / "poly_string.gds")
    code, text = run(path, *REFERENCE_RULES, arrays=())
    found = violations(text, 5)
    print("\n".join(found))
    assert code == 1
    assert len(found) == 1 and message in found[0], found
    assert "poly_string_core at (" in found[0]


def test_notched_reference_body_fails(built, tmp_path):
    print("a 0.1 um notch in the side of segment 29's body, inside its own box")

    def notch(layout):
        (_, _), (marker, body) = segment_shapes(layout, "poly_string_core", 29)
        box = body.bbox()
        marker.erase(body)
        marker.insert(db.Region(box) - db.Region(db.Box(box.left, nm(20.0), box.left + nm(0.1), nm(21.0))))

    path = edited(built, "poly_string", notch, tmp_path / "notch.gds")
    code, text = run(path, *REFERENCE_RULES, arrays=())
    found = violations(text, 5)
    assert code == 1
    assert len(found) == 1 and "is not a rectangle (its box is 0.350 x 58.750 um)" in found[0], found


@pytest.mark.parametrize("edit, message", [
    (remove_segment("detector_string2", 10), "detector_string2 at (105.440, 27.405)-(114.490, 90.715) um "
                                             "holds 10 segment(s), not 11"),
    (add_segment("detector_string2", 11), "detector_string2 at (105.440, 27.405)-(115.120, 90.715) um "
                                          "holds 12 segment(s), not 11"),
], ids=["removed", "added"])
def test_detector_r2_count_fails(built, tmp_path, edit, message):
    path = edited(built, "detector", edit, tmp_path / "r2.gds")
    code, text = run(path, *DETECTOR_RULES, arrays=())
    found = violations(text, 5)
    print("\n".join(found))
    assert code == 1
    assert len(found) == 1 and message in found[0], found


def test_string_cell_never_placed_fails(built, tmp_path):
    print("R2's cell deleted with its placement")

    def delete(layout):
        layout.delete_cell(layout.cell("detector_string2").cell_index())

    path = edited(built, "detector", delete, tmp_path / "no_r2.gds")
    code, text = run(path, *DETECTOR_RULES, arrays=())
    found = violations(text, 5)
    assert code == 1
    assert len(found) == 1 and "no placement of the string cell detector_string2 (11 segments) in detector" in found[0]


def test_body_marker_outside_every_string_fails(built, tmp_path):
    print("a marker over poly in the top cell, and the reference string placed again under another name")

    def stray(layout):
        top = layout.cell("detector")
        box(top, rules.POLY, 0, nm(-20.0), nm(0.35), nm(-10.0))
        box(top, rules.POLYRES, 0, nm(-18.0), nm(0.35), nm(-12.0))
        other = layout.create_cell("spare_string")
        other.copy_tree(layout.cell("detector_string2"))
        top.insert(db.CellInstArray(other.cell_index(), db.Trans(0, nm(-100.0))))

    path = edited(built, "detector", stray, tmp_path / "stray.gds")
    code, text = run(path, *DETECTOR_RULES, arrays=())
    found = violations(text, 5)
    print("\n".join(found))
    assert code == 1
    assert len(found) == 2
    assert any("spare_string at (0.000, -100.000)-(8.650, -41.250) um draws 11 polyres shape(s) but is "
               "no known poly string" in line for line in found)
    assert any("polyres (66/13) at (0.175, -15.000) um is drawn in detector itself, outside every poly string"
               in line for line in found)


def test_detector_without_its_strings_fails(built):
    print("the detector checked with no string cells known")
    code, text = run(built / "detector.gds", "--rules", "1,5", arrays=())
    found = violations(text, 5)
    assert code == 1
    assert len(found) == 5
    assert all("polyres shape(s) but is no known poly string" in line for line in found)


def placed_string(transformation):
    """An 11-segment string placed once in a wrapper cell."""
    layout = new_layout()
    string = poly_string(layout, PolyString(segments=11), name="flat_string", ports=False)
    top = layout.create_cell("wrapper")
    top.insert(db.CellInstArray(string.cell_index(), transformation))
    return layout, top


@pytest.mark.parametrize("transformation", [
    db.ICplxTrans(db.Trans(db.Trans.R90, nm(100.0), 0)),
    db.ICplxTrans(db.Trans(db.Trans.M45, 0, 0)),
    db.ICplxTrans(db.Trans(db.Trans.R180, nm(50.0), nm(70.0))),
])
def test_turned_string_passes(tmp_path, transformation):
    print(f"11 segments placed with {transformation}")
    layout, top = placed_string(transformation)
    layout.write(str(tmp_path / "turned.gds"))
    strings = {"flat_string": PolyString(segments=11)}
    assert check.run(str(tmp_path / "turned.gds"), None, print, None, (5,), strings) == []


def test_magnified_string_fails(tmp_path):
    print("the string placed at magnification 1.001, so each body is 59 nm longer and 0 or 1 nm wider")
    layout, top = placed_string(db.ICplxTrans(1.001, 0, False, 0, 0))
    layout.write(str(tmp_path / "magnified.gds"))
    found = check.run(str(tmp_path / "magnified.gds"), None, print, None, (5,),
                      {"flat_string": PolyString(segments=11)})
    print("\n".join(message for _, message in found))
    assert len(found) == 11
    assert all("x 58.809 um, the segment is 0.350 x 58.750 um" in message for _, message in found)


def test_missing_gds_with_string_options(tmp_path):
    for options in (DETECTOR_RULES, REFERENCE_RULES):
        code, text = run(tmp_path / "absent.gds", *options, arrays=())
        assert code == 2
        assert "ERROR no such file" in text


@pytest.mark.parametrize("options, message", [
    (("--reference", "poly_strung"), "--reference 'poly_strung' is no reference cell"),
    (("--reference", ""), "--reference '' is no reference cell"),
    (("--reference", "mim_array"), "--reference 'mim_array' draws no poly string"),
    (("--detector", "--reference", "poly_string"), "give either --detector or --reference"),
])
def test_garbled_string_option(built, options, message):
    code, text = run(built / "poly_string.gds", "--rules", "5", *options, arrays=())
    assert code == 2, text
    assert f"ERROR {message}" in text


def test_rule_5_alone_with_nothing_to_check(tmp_path):
    write_chain(tmp_path / "chain.gds")
    code, text = run(tmp_path / "chain.gds", "--rules", "5", arrays=())
    assert code == 2
    assert "ERROR no string cell to look for and no polyres (66/13) in chain_ring" in text


def test_reference_string_with_rule_1_cannot_run(built):
    print("the poly_string reference cell has no diffusion, so rule 1 has no device")
    code, text = run(built / "poly_string.gds", "--rules", "1,5", "--reference", "poly_string", arrays=())
    assert code == 2
    assert "ERROR no device" in text
