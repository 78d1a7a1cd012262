"""Parameter set limits."""

import dataclasses
import math

import pytest

from rickl.params import GuardRing, MimArray, NativeDiode, Rectifier


@pytest.mark.parametrize("field, value", [
    ("l", 0.495), ("l", 0.91), ("w", 0.415), ("fingers", 0),
])
def test_native_diode_just_past_limit(field, value):
    print(f"NativeDiode {field}={value} must be refused")
    with pytest.raises(ValueError, match=rf"NativeDiode\.{field}"):
        NativeDiode(**{field: value})


@pytest.mark.parametrize("field, value", [
    ("l", 0.5), ("l", 0.905), ("w", 0.42), ("fingers", 1),
])
def test_native_diode_at_limit(field, value):
    print(f"NativeDiode {field}={value} is accepted")
    assert getattr(NativeDiode(**{field: value}), field) == value


@pytest.mark.parametrize("field, value", [
    ("l", "0.9"), ("l", None), ("w", math.nan), ("w", math.inf), ("w", 3.0001),
    ("fingers", 2.0), ("fingers", "2"), ("fingers", True),
])
def test_native_diode_garbled(field, value):
    print(f"NativeDiode {field}={value!r} must be refused")
    with pytest.raises(ValueError, match=rf"NativeDiode\.{field}"):
        NativeDiode(**{field: value})


def test_native_diode_range_named():
    with pytest.raises(ValueError, match=r"0\.5 to 0\.905 um"):
        NativeDiode(l=0.4)
    with pytest.raises(ValueError, match=r"at least 0\.42 um"):
        NativeDiode(w=0.4)


@pytest.mark.parametrize("field, value", [("width", 0.285), ("spacing", 0.265)])
def test_guard_ring_just_past_limit(field, value):
    print(f"GuardRing {field}={value} must be refused")
    with pytest.raises(ValueError, match=rf"GuardRing\.{field}"):
        GuardRing(**{field: value})


@pytest.mark.parametrize("field, value", [("width", 0.29), ("spacing", 0.27)])
def test_guard_ring_at_limit(field, value):
    assert getattr(GuardRing(**{field: value}), field) == value


@pytest.mark.parametrize("field, value", [
    ("width", "wide"), ("width", -0.41), ("spacing", None), ("spacing", 0.5002),
])
def test_guard_ring_garbled(field, value):
    print(f"GuardRing {field}={value!r} must be refused")
    with pytest.raises(ValueError, match=rf"GuardRing\.{field}"):
        GuardRing(**{field: value})


def test_parameter_sets_are_frozen():
    diode = NativeDiode()
    with pytest.raises(dataclasses.FrozenInstanceError, match=r"cannot assign to field 'w'"):
        diode.w = 4.0


@pytest.mark.parametrize("field, value", [
    ("unit_w", 1.995), ("unit_l", 1.995), ("unit_w", 30.005), ("rows", 0), ("columns", 0),
])
def test_mim_array_just_past_limit(field, value):
    print(f"MimArray {field}={value} must be refused")
    with pytest.raises(ValueError, match=rf"MimArray\.{field}"):
        MimArray(**{field: value})


@pytest.mark.parametrize("field, value", [
    ("unit_w", 2.0), ("unit_l", 30.0), ("rows", 1), ("columns", 1),
])
def test_mim_array_at_limit(field, value):
    assert getattr(MimArray(**{field: value}), field) == value


@pytest.mark.parametrize("field, value", [
    ("unit_w", "11"), ("unit_l", math.nan), ("unit_l", 11.0001), ("rows", 2.5), ("columns", None),
])
def test_mim_array_garbled(field, value):
    print(f"MimArray {field}={value!r} must be refused")
    with pytest.raises(ValueError, match=rf"MimArray\.{field}"):
        MimArray(**{field: value})


@pytest.mark.parametrize("stages", [14, 16, 1, 2])
def test_rectifier_stage_count(stages):
    print(f"Rectifier with {stages} stages must be refused")
    with pytest.raises(ValueError, match=r"Rectifier\.stages"):
        Rectifier(stages=stages)


@pytest.mark.parametrize("stages", [3, 5, 21])
def test_rectifier_odd_stage_counts(stages):
    params = Rectifier(stages=stages)
    assert len(params.pumped_nodes) + len(params.coupled_nodes) == stages - 1


@pytest.mark.parametrize("field, value", [
    ("stages", 15.0), ("stages", "15"), ("diode", MimArray()), ("pump", NativeDiode()),
    ("coupling", None), ("storage", 20e-12),
])
def test_rectifier_garbled(field, value):
    print(f"Rectifier {field}={value!r} must be refused")
    with pytest.raises(ValueError, match=rf"Rectifier\.{field}"):
        Rectifier(**{field: value})


def test_rectifier_passes_on_primitive_errors():
    with pytest.raises(ValueError, match=r"NativeDiode\.l"):
        Rectifier(diode=NativeDiode(l=0.3))


def test_rectifier_baseline():
    params = Rectifier()
    assert params.stages == 15
    assert (params.diode.w, params.diode.l, params.diode.fingers) == (3.0, 0.9, 2)
    assert params.pumped_nodes == ["n1", "n3", "n5", "n7", "n9", "n11", "n13"]
    assert params.coupled_nodes == ["n2", "n4", "n6", "n8", "n10", "n12", "n14"]


def test_detector_defaults():
    from rickl.params import Detector
    print("the detector's divider: R1 of 60 segments over R2 of 11")
    assert Detector().ratio == pytest.approx(60 / 11)


@pytest.mark.parametrize("field, value, message", [
    ("pair", ("pfet_01v8_lvt", 8.0, 4.0), "n-channel"),
    ("output", ("nfet_g5v0d10v5", 10.0, 0.5), "p-channel"),
    ("hold", ("pfet_g5v0d10v5", 4.0, 2.0), "n-channel"),
    ("pair", ("nfet_nokit", 8.0, 4.0), "not one of"),
    ("pair", ("nfet_01v8_lvt", 0.415, 4.0), "Mos.w"),
    ("enable_ratio", 1, "enable_ratio"),
])
def test_detector_refuses(field, value, message):
    from rickl.params import Detector, Mos
    print(f"Detector {field}={value!r} must be refused")
    with pytest.raises(ValueError, match=message):
        Detector(**{field: Mos(*value) if isinstance(value, tuple) else value})


def test_detector_needs_one_hysteresis_tap():
    from rickl.params import Detector, PolyString
    with pytest.raises(ValueError, match="exactly one tap"):
        Detector(r1=PolyString(segments=60, taps=(10, 20)))


@pytest.mark.parametrize("model, l", [("nfet_01v8_lvt", 0.145), ("pfet_01v8_lvt", 0.345),
                                      ("nfet_03v3_nvt", 0.495), ("nfet_05v0_nvt", 0.895),
                                      ("nfet_g5v0d10v5", 0.495), ("pfet_g5v0d10v5", 0.495)])
def test_mos_length_just_past_its_model(model, l):
    from rickl.params import Mos
    print(f"Mos {model} l={l} must be refused, and l + 5 nm taken")
    with pytest.raises(ValueError, match="Mos.l"):
        Mos(model, 1.0, l)
    assert Mos(model, 1.0, round(l + 0.005, 3)).l == pytest.approx(l + 0.005)


@pytest.mark.parametrize("w, fingers, message", [
    (0.835, 2, "under 0.42 um"),
    (1.3, 3, "off the 0.005 um grid"),
    (1.0, 0, "Mos.fingers"),
    (1.0, 1.5, "whole number"),
    (1.0, True, "whole number"),
])
def test_mos_fingers_refused(w, fingers, message):
    from rickl.params import Mos
    print(f"Mos w={w} over {fingers!r} fingers must be refused")
    with pytest.raises(ValueError, match=message):
        Mos("nfet_01v8_lvt", w, 4.0, fingers)


def test_mos_fingers_at_limit():
    from rickl.params import MOS_REFERENCES, Mos
    assert Mos("nfet_01v8_lvt", 0.84, 4.0, 2).fingers == 2
    assert {mos.model for mos in MOS_REFERENCES.values()} == {
        "nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt", "nfet_05v0_nvt", "nfet_g5v0d10v5", "pfet_g5v0d10v5"}


def test_detector_ring_must_be_a_guard_ring():
    from rickl.params import Detector
    with pytest.raises(ValueError, match="Detector.ring"):
        Detector(ring=(1.0, 1.0))
