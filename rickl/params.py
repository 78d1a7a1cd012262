"""Parameter sets of the primitives and blocks."""

import math
from dataclasses import dataclass

from rickl.layout import rules


def _number(owner, field, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{owner}.{field} must be a number, got {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{owner}.{field} must be finite, got {value!r}")
    return float(value)


def _length(owner, field, value, low, high=None):
    value = _number(owner, field, value)
    span = f"{low} to {high} um" if high is not None else f"at least {low} um"
    if value < low - 1e-9 or (high is not None and value > high + 1e-9):
        raise ValueError(f"{owner}.{field} = {value} um is outside its range, {span}")
    steps = value / rules.GRID
    if abs(steps - round(steps)) > 1e-6:
        raise ValueError(f"{owner}.{field} = {value} um is off the {rules.GRID} um grid")


def _count(owner, field, value, low):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{owner}.{field} must be a whole number, got {value!r}")
    if value < low:
        raise ValueError(f"{owner}.{field} = {value} is outside its range, at least {low}")


@dataclass(frozen=True)
class NativeDiode:
    """Diode-connected sky130_fd_pr__nfet_03v3_nvt; w is the width of one finger."""

    w: float = 3.0
    l: float = 0.9
    fingers: int = 2

    def __post_init__(self):
        _length("NativeDiode", "w", self.w, rules.NVT_W_MIN)
        _length("NativeDiode", "l", self.l, rules.NVT_L_MIN, rules.NVT_L_MAX)
        _count("NativeDiode", "fingers", self.fingers, 1)


@dataclass(frozen=True)
class GuardRing:
    """Closed p-tap ring; spacing is measured from the wrapped cell's bounding box."""

    spacing: float = 0.5
    width: float = 0.41

    def __post_init__(self):
        _length("GuardRing", "spacing", self.spacing, rules.RING_SPACING_MIN)
        _length("GuardRing", "width", self.width, round(rules.RING_WIDTH_MIN, 3))


@dataclass(frozen=True)
class MimArray:
    """sky130_fd_pr__cap_mim_m3_1 units in parallel; unit_w and unit_l are the capm sides."""

    unit_w: float = 11.0
    unit_l: float = 11.0
    rows: int = 2
    columns: int = 2

    def __post_init__(self):
        _length("MimArray", "unit_w", self.unit_w, rules.MIM_UNIT_MIN, rules.MIM_UNIT_MAX)
        _length("MimArray", "unit_l", self.unit_l, rules.MIM_UNIT_MIN, rules.MIM_UNIT_MAX)
        _count("MimArray", "rows", self.rows, 1)
        _count("MimArray", "columns", self.columns, 1)

    @property
    def units(self):
        return self.rows * self.columns
