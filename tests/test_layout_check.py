"""Project layout check on small chains."""

import contextlib
import io
import subprocess
import sys

import klayout.db as db
import pytest

from rickl.checks import layout as check
from rickl.layout import rules
from rickl.layout.draw import box, label, layer, new_layout, nm
from rickl.layout.guard_ring import guard_ring
from rickl.layout.mim_array import mim_array
from rickl.layout.native_diode import native_diode
from rickl.params import GuardRing, MimArray, NativeDiode

MET2 = (69, 20)
VIA = (68, 44)
VIA2 = (69, 44)
SECOND_DIODE_X = 8.0
ARRAY_Y = 7.5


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
    cut(chain, VIA, 1.35, 5.6, 0.15)
    rect(chain, MET2, 1.1, 5.35, 1.6, 5.85)
    cut(chain, VIA2, 1.35, 5.6, 0.2)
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
    cut(chain, VIA, 4.25, -0.35, 0.15)
    rect(chain, MET2, 4.0, -0.5, 4.5, 5.0)
    rect(chain, MET2, 4.0, 3.0, SECOND_DIODE_X + 1.5, 3.5)
    cut(chain, VIA, SECOND_DIODE_X + 1.25, 3.28, 0.15)
    label(chain, rules.MET1_LABEL, "n1", nm(3.5), nm(-0.35))

    # Strap of n1 beside the rf route, strap_gap away
    left = 1.7 + strap_gap
    rect(chain, rules.MET1, left, 4.6, left + 0.3, 6.0)
    cut(chain, VIA, left + 0.15, 4.75, 0.15)
    rect(chain, MET2, left, 4.6, 4.5, 4.9)

    # Take n2 from the second cathode bus up to the bottom-plate spine on met3
    x = SECOND_DIODE_X + 2.35
    cut(chain, VIA, x, -0.35, 0.15)
    rect(chain, MET2, x - 0.35, -0.6, x + 0.35, 0.0)
    cut(chain, VIA2, x, -0.3, 0.2)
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


def run(path, *extra):
    print(f"checking {path.name} {' '.join(extra)}".rstrip())
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        code = check.main([str(path), *extra])
    print(f"exit {code}")
    return code, output.getvalue()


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
    code, text = run(tmp_path / "renamed.gds")
    assert code == 0, text
    assert "device cells: stage_cap, stage_diode (3 placements)" in text


def test_command_line(tmp_path):
    write_chain(tmp_path / "chain.gds")
    print("running python -m rickl.checks.layout")
    result = subprocess.run([sys.executable, "-m", "rickl.checks.layout",
                             str(tmp_path / "chain.gds"), "--cell", "chain_ring"],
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
        assert "met1 (68/20)" in found[0] and f"is {gap:.3f} um from net n1" in found[0]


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
    assert len(found) == 1 and "diff (65/20)" in found[0]


def test_bottom_plate_on_rf_fails(tmp_path):
    write_chain(tmp_path / "bottom.gds", bottom_on_rf=True)
    code, text = run(tmp_path / "bottom.gds")
    assert code == 1
    found = violations(text, 3)
    assert len(found) == 1 and "met3 (70/20) under capm" in found[0]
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
