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


def _width(owner, field, value, allowed):
    value = _number(owner, field, value)
    if not any(abs(value - width) < 1e-9 for width in allowed):
        listed = ", ".join(f"{width}" for width in allowed)
        raise ValueError(f"{owner}.{field} = {value} um is not one of the kit's widths, {listed} um")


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


@dataclass(frozen=True)
class PolyString:
    """Equal sky130_fd_pr__res_xhigh_po segments in series; taps count segments from the first end."""

    width: float = 0.35
    length: float = 58.75
    segments: int = 60
    taps: tuple = ()

    def __post_init__(self):
        _width("PolyString", "width", self.width, rules.XHIGH_PO_WIDTHS)
        _length("PolyString", "length", self.length, rules.XHIGH_PO_L_MIN)
        _count("PolyString", "segments", self.segments, 1)
        if isinstance(self.taps, list):
            object.__setattr__(self, "taps", tuple(self.taps))
        if not isinstance(self.taps, tuple):
            raise ValueError(f"PolyString.taps must be a tuple of whole numbers, got {self.taps!r}")
        high = self.segments - 1
        if high < 1 and self.taps:
            raise ValueError(f"PolyString.taps must be empty for one segment, got {self.taps!r}")
        for tap in self.taps:
            if isinstance(tap, bool) or not isinstance(tap, int):
                raise ValueError(f"PolyString.taps must hold whole numbers, got {tap!r}")
            if tap < 1 or tap > high:
                raise ValueError(f"PolyString.taps holds {tap}, outside its range, 1 to {high} "
                                 f"(the boundaries between {self.segments} segments)")
        repeated = sorted({tap for tap in self.taps if self.taps.count(tap) > 1})
        if repeated:
            raise ValueError(f"PolyString.taps repeats {', '.join(map(str, repeated))}; "
                             f"each boundary from 1 to {high} may be named once")

    @property
    def tap_names(self):
        """Port name of each tap, in the order given."""
        return [f"t{tap}" for tap in self.taps]

    @property
    def ports(self):
        """Ports in schematic order: the first end, the last end, then the taps."""
        return ["p", "n"] + self.tap_names


PNP_EMITTERS = ("e1", "e8")
CENTRED_PATTERN = (("e8", "e8", "e8"), ("e8", "e1", "e8"), ("e8", "e8", "e8"))


@dataclass(frozen=True)
class PnpArray:
    """sky130_fd_pr__pnp_05v5 units with a shared base; pattern rows run bottom to top."""

    unit: float = 0.68
    rows: int = 3
    columns: int = 3
    pattern: tuple = CENTRED_PATTERN

    def __post_init__(self):
        _number("PnpArray", "unit", self.unit)
        if not any(abs(self.unit - size) < 1e-9 for size in rules.PNP_UNITS):
            sizes = " or ".join(f"{size} um" for size in rules.PNP_UNITS)
            raise ValueError(f"PnpArray.unit = {self.unit} um has no kit model, use {sizes}")
        _count("PnpArray", "rows", self.rows, 1)
        _count("PnpArray", "columns", self.columns, 1)

        # Pattern of the same size as the array, every port with a unit
        if not isinstance(self.pattern, tuple) or len(self.pattern) != self.rows:
            raise ValueError(f"PnpArray.pattern must be a tuple of {self.rows} rows, got {self.pattern!r}")
        for row in self.pattern:
            if not isinstance(row, tuple) or len(row) != self.columns:
                raise ValueError(f"PnpArray.pattern rows must be tuples of {self.columns} ports, got {row!r}")
            for port in row:
                if port not in PNP_EMITTERS:
                    raise ValueError(f"PnpArray.pattern names {port!r}, not one of {', '.join(PNP_EMITTERS)}")
        for port in PNP_EMITTERS:
            if self.count(port) == 0:
                raise ValueError(f"PnpArray.pattern gives no unit to {port}")

    @property
    def units(self):
        return self.rows * self.columns

    @property
    def model(self):
        size = f"{self.unit:.2f}".replace(".", "p")
        return f"sky130_fd_pr__pnp_05v5_W{size}L{size}"

    def count(self, port):
        return sum(row.count(port) for row in self.pattern)

    def places(self, port):
        """(row, column) of every unit on the port, bottom row first."""
        return [(row, column) for row in range(self.rows) for column in range(self.columns)
                if self.pattern[row][column] == port]


def _part(owner, field, value, kind):
    if not isinstance(value, kind):
        raise ValueError(f"{owner}.{field} must be a {kind.__name__}, got {value!r}")


@dataclass(frozen=True)
class Rectifier:
    """Odd chain of diode-connected natives with pump, coupling and storage capacitors."""

    stages: int = 15
    diode: NativeDiode = NativeDiode(w=3.0, l=0.9, fingers=2)
    pump: MimArray = MimArray(unit_w=11.0, unit_l=11.0, rows=2, columns=2)
    coupling: MimArray = MimArray(unit_w=11.0, unit_l=11.0, rows=2, columns=2)
    storage: MimArray = MimArray(unit_w=20.0, unit_l=20.0, rows=5, columns=5)
    ring: GuardRing = GuardRing(spacing=1.0, width=1.0)

    def __post_init__(self):
        _count("Rectifier", "stages", self.stages, 3)
        if self.stages % 2 == 0:
            raise ValueError(f"Rectifier.stages = {self.stages} must be odd (2k + 1, at least 3)")
        _part("Rectifier", "diode", self.diode, NativeDiode)
        for field in ("pump", "coupling", "storage"):
            _part("Rectifier", field, getattr(self, field), MimArray)
        _part("Rectifier", "ring", self.ring, GuardRing)

    @property
    def chain_nodes(self):
        """Cathode node of each diode in chain order, n1 to n(stages - 1) and then out."""
        return [f"n{index}" for index in range(1, self.stages)] + ["out"]

    @property
    def pumped_nodes(self):
        """Odd nodes below the output, each with a pump capacitor to vss."""
        return [f"n{index}" for index in range(1, self.stages, 2)]

    @property
    def coupled_nodes(self):
        """Even nodes, each with a coupling capacitor to rf."""
        return [f"n{index}" for index in range(2, self.stages, 2)]


# Kit transistors: channel kind and shortest channel of each model's bins, in um
MOS_MODELS = {
    "nfet_01v8_lvt": ("n", 0.15), "pfet_01v8_lvt": ("p", 0.35), "nfet_03v3_nvt": ("n", 0.5),
    "nfet_05v0_nvt": ("n", 0.9), "nfet_g5v0d10v5": ("n", 0.5), "pfet_g5v0d10v5": ("p", 0.5),
}
MOS_W_MIN = 0.42


@dataclass(frozen=True)
class Mos:
    """One kit transistor: model without the sky130_fd_pr__ prefix, total w and l in um, fingers of w/fingers."""

    model: str
    w: float
    l: float
    fingers: int = 1

    def __post_init__(self):
        if self.model not in MOS_MODELS:
            raise ValueError(f"Mos.model {self.model!r} is not one of {', '.join(MOS_MODELS)}")
        _length("Mos", "w", self.w, MOS_W_MIN)
        _length("Mos", "l", self.l, MOS_MODELS[self.model][1])
        _count("Mos", "fingers", self.fingers, 1)
        finger = self.w / self.fingers
        if finger < MOS_W_MIN - 1e-9:
            raise ValueError(f"Mos.w = {self.w} um over {self.fingers} fingers gives {finger:g} um a finger, "
                             f"under {MOS_W_MIN} um")
        _length("Mos", "w/fingers", finger, MOS_W_MIN)

    @property
    def kind(self):
        return MOS_MODELS[self.model][0]


# Reference cell of each transistor model that the detector uses, at one of the detector's sizes
MOS_REFERENCES = {
    "mos_nfet_01v8_lvt": Mos("nfet_01v8_lvt", 8.0, 4.0, 2),
    "mos_pfet_01v8_lvt": Mos("pfet_01v8_lvt", 16.0, 4.0, 4),
    "mos_nfet_03v3_nvt": Mos("nfet_03v3_nvt", 10.0, 0.9, 2),
    "mos_nfet_05v0_nvt": Mos("nfet_05v0_nvt", 4.0, 2.0),
    "mos_nfet_g5v0d10v5": Mos("nfet_g5v0d10v5", 4.0, 2.0),
    "mos_pfet_g5v0d10v5": Mos("pfet_g5v0d10v5", 10.0, 0.5, 2),
}


def _lvt(w, l, fingers=1):
    return Mos("nfet_01v8_lvt", w, l, fingers)


def _plvt(w, l, fingers=1):
    return Mos("pfet_01v8_lvt", w, l, fingers)


@dataclass(frozen=True)
class Detector:
    """Power-on and wake-up detector: PNP reference with a poly divider, two comparators on a clamped
    local supply, and an output stage on the rail.

    r1 is each branch's upper resistor; the hysteresis switch shorts the r1 segments between
    its first end and the tap. r2 is the lower resistor of branch 2, and bias and gate are the
    strings that set the comparator bias and feed the clamp. keeper is the bias copy that pulls
    the NOR's output low once its supply starves. sample is the switch, gated by the local
    supply, that passes the bias to the keepers' gate nk and opens once the rail collapses;
    bias_hold is the gate capacitor that then holds nk, so that the keepers go on sinking their
    current, and cascode is the native under which the keeper on valid stays off the rail.
    """

    r1: PolyString = PolyString(width=0.35, length=58.75, segments=60, taps=(10,))
    r2: PolyString = PolyString(width=0.35, length=58.75, segments=11)
    bias: PolyString = PolyString(width=0.35, length=58.75, segments=60, taps=(10,))
    gate: PolyString = PolyString(width=0.35, length=58.75, segments=60, taps=(10,))
    reference: PnpArray = PnpArray()
    enable_ratio: int = 3
    pair: Mos = _lvt(8.0, 4.0, 2)
    load: Mos = _plvt(16.0, 4.0, 4)
    unit: Mos = _lvt(1.0, 4.0)
    logic_n: Mos = _lvt(1.0, 0.5)
    logic_p: Mos = _plvt(1.0, 0.5)
    keeper: Mos = _lvt(1.0, 8.0)
    sample: Mos = _lvt(1.0, 1.0)
    bias_hold: Mos = _lvt(4.0, 8.0)
    cascode: Mos = Mos("nfet_03v3_nvt", 1.0, 0.9)
    switch: Mos = Mos("nfet_03v3_nvt", 1.0, 0.9)
    pass_device: Mos = Mos("nfet_03v3_nvt", 40.0, 0.9, 8)
    clamp: Mos = Mos("nfet_g5v0d10v5", 4.0, 2.0)
    output: Mos = Mos("pfet_g5v0d10v5", 10.0, 0.5, 2)
    pull_down: Mos = Mos("nfet_05v0_nvt", 0.42, 4.0)
    hold: Mos = Mos("nfet_05v0_nvt", 4.0, 2.0)
    ring: GuardRing = GuardRing(spacing=1.0, width=1.0)

    def __post_init__(self):
        for field in ("r1", "r2", "bias", "gate"):
            _part("Detector", field, getattr(self, field), PolyString)
        _part("Detector", "reference", self.reference, PnpArray)
        _part("Detector", "ring", self.ring, GuardRing)
        _count("Detector", "enable_ratio", self.enable_ratio, 2)
        if len(self.r1.taps) != 1:
            raise ValueError(f"Detector.r1 needs exactly one tap for the hysteresis switch, got {self.r1.taps!r}")
        for field, kind in (("pair", "n"), ("load", "p"), ("unit", "n"), ("logic_n", "n"), ("logic_p", "p"),
                            ("keeper", "n"), ("sample", "n"), ("bias_hold", "n"), ("cascode", "n"), ("switch", "n"),
                            ("pass_device", "n"), ("clamp", "n"), ("output", "p"), ("pull_down", "n"), ("hold", "n")):
            _part("Detector", field, getattr(self, field), Mos)
            if getattr(self, field).kind != kind:
                raise ValueError(f"Detector.{field} must be an {kind}-channel device")

    @property
    def ratio(self):
        """R1/R2 of the branches while the switch is open."""
        return self.r1.segments / self.r2.segments
