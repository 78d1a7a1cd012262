"""Fingered MOS drawing and the detector's layout."""

import klayout.db as db
import pytest

from rickl.layout import rules
from rickl.layout.detector import ROW, TOP, detector
from rickl.layout.draw import layer, new_layout, nm
from rickl.layout.mos import FLAVOURS, STRIP, draw, mos
from rickl.params import MOS_REFERENCES, Detector, Mos
from rickl.schematic.detector import devices


def merged(cell, pair):
    return db.Region(cell.begin_shapes_rec(layer(cell.layout(), pair))).merged()


def gates(cell):
    """Channel regions: poly over diffusion."""
    return merged(cell, rules.POLY) & merged(cell, rules.DIFF)


@pytest.mark.parametrize("fingers", [1, 2, 3, 4])
def test_fingers_share_one_diffusion(fingers):
    layout = new_layout()
    params = Mos("nfet_01v8_lvt", 2.0 * fingers, 0.5, fingers)
    cell = mos(layout, params)
    channels = gates(cell)
    print(f"{fingers} finger(s): {channels.count()} channels, {merged(cell, rules.DIFF).count()} diffusion")
    assert channels.count() == fingers
    assert merged(cell, rules.DIFF).count() == 1
    for channel in channels.each():
        box = channel.bbox()
        assert (box.width(), box.height()) == (nm(0.5), nm(2.0))
    assert merged(cell, rules.DIFF).bbox().width() == fingers * (STRIP + nm(0.5)) + STRIP


def test_ports_on_their_straps():
    layout = new_layout()
    cell, terminals = draw(layout, Mos("pfet_01v8_lvt", 16.0, 4.0, 4), "mos", ports=True)
    metal = merged(cell, rules.MET1)
    for port, shape in terminals.items():
        hits = [polygon for polygon in metal.each() if polygon.inside(shape.center())]
        assert len(hits) == 1, port
    # Four separate met1 nets: drain bus, gate pad, source bus and tap strap
    assert metal.count() == 4


@pytest.mark.parametrize("model", sorted(FLAVOURS))
def test_markers_follow_the_model(model):
    layout = new_layout()
    flavour = FLAVOURS[model]
    cell = mos(layout, Mos(model, 4.0, 2.0, 2))
    present = {name: not merged(cell, pair).is_empty() for name, pair in
               (("nwell", rules.NWELL), ("hvi", rules.HVI), ("lvtn", rules.LVTN), ("lvid", rules.LVID),
                ("hvntm", rules.HVNTM), ("psdm", rules.PSDM), ("nsdm", rules.NSDM))}
    print(model, present)
    assert present["nwell"] == (flavour.kind == "p")
    assert present["hvi"] == flavour.thick
    assert present["lvtn"] == flavour.low_vt
    assert present["lvid"] == (model == "nfet_03v3_nvt")
    assert present["hvntm"] == (flavour.thick and flavour.kind == "n")

    # The channel implant covers the diffusion, the other one the tap
    channel = rules.NSDM if flavour.kind == "n" else rules.PSDM
    assert (merged(cell, rules.DIFF) - merged(cell, channel)).is_empty()
    tap = rules.PSDM if flavour.kind == "n" else rules.NSDM
    assert (merged(cell, rules.TAP) - merged(cell, tap)).is_empty()
    if flavour.kind == "p":
        assert (merged(cell, rules.TAP) - merged(cell, rules.NWELL)).is_empty()
        assert (merged(cell, rules.DIFF) - merged(cell, rules.NWELL)).is_empty()
    if flavour.kind == "p" and flavour.thick:
        assert (merged(cell, rules.NWELL) - merged(cell, rules.HVI)).is_empty()


def test_p_device_bar_stands_off():
    """A p device's poly contacts keep 0.235 um from the p diffusion."""
    layout = new_layout()
    cell = mos(layout, Mos("pfet_01v8_lvt", 1.0, 0.5))
    contacts = merged(cell, rules.LICON) & merged(cell, rules.POLY)
    assert contacts.count() >= 1
    gap = merged(cell, rules.DIFF).bbox().top
    assert min(polygon.bbox().bottom for polygon in contacts.each()) - gap == nm(0.235)


def test_references_cover_every_model_the_detector_uses():
    used = {entry[1].model for entry in devices(Detector())}
    assert used == {mos.model for mos in MOS_REFERENCES.values()}


def test_detector_places_every_transistor_once():
    placed = [name for name in ROW + TOP if name.startswith("M")]
    assert sorted(placed) == sorted(entry[0] for entry in devices(Detector()))
    layout = new_layout()
    top = detector(layout)
    channels = gates(top)
    finger_count = sum(entry[1].fingers for entry in devices(Detector()))
    print(f"{channels.count()} channels for {finger_count} fingers")
    assert channels.count() == finger_count


def test_detector_ports():
    layout = new_layout()
    top = detector(layout)
    found = set()
    for pair in (rules.MET1_LABEL, rules.MET3_LABEL):
        for shape in top.shapes(layer(layout, pair)).each():
            if shape.is_text():
                found.add(shape.text_string)
    assert found == {"vdd", "valid", "vss"}


def test_detector_refuses_an_unplaced_transistor(monkeypatch):
    from rickl.layout import detector as module
    monkeypatch.setattr(module, "ROW", tuple(name for name in ROW if name != "M1"))
    with pytest.raises(ValueError, match="places"):
        module.detector(new_layout())
