"""Detector schematic and symbol."""

from dataclasses import replace

from rickl.params import Detector
from rickl.schematic import mos, poly_string
from rickl.schematic.labels import MOS_SYMBOLS, PNP_ARRAY, POLY_STRING, Sheet, box_symbol, mos_attributes
from rickl.schematic.rectifier import number

GENERATOR = "python -m rickl.schematic"
R2_CELL = "detector_r2"
PORTS = (("vdd", "iopin"), ("valid", "opin"), ("vss", "iopin"))


def half(mos):
    """The enable pair's device: half the main pair's width."""
    return replace(mos, w=mos.w / 2)


def driver(mos):
    """The second stage's driver: one and a half times its load's width."""
    return replace(mos, w=mos.w * 1.5)


def comparator(p, tag, net, diode_side, output_side):
    """A comparator on vloc: output NET3 high while the output side's inputs lie above the diode side's.

    A starved comparator leaves NET1 and NET2 equal, so the driver is 1.5 times as wide as the copy of the
    diode-connected load whose current the sink mirrors: NET3 then stays high, below the threshold, while in
    normal operation the ratio costs only its share of the first stage's gain.
    """
    one, two, three, copy, tail = f"{net}1", f"{net}2", f"{net}3", f"{net}m", f"{net}tail"
    return [
        (f"{tag}T1", p.unit, tail, "nb", "vss", "vss"),
        (f"{tag}T2", p.unit, tail, "nb", "vss", "vss"),
        *[(f"{tag}{suffix}", mos, one, gate, tail, "vss") for suffix, mos, gate in diode_side],
        *[(f"{tag}{suffix}", mos, two, gate, tail, "vss") for suffix, mos, gate in output_side],
        (f"{tag}3", p.load, one, one, "vloc", "vloc"),
        (f"{tag}4", p.load, two, one, "vloc", "vloc"),
        (f"{tag}5", driver(p.load), three, two, "vloc", "vloc"),
        (f"{tag}7", p.load, copy, one, "vloc", "vloc"),
        (f"{tag}8", p.unit, copy, copy, "vss", "vss"),
        (f"{tag}6", p.unit, three, copy, "vss", "vss"),
    ]


def devices(params=Detector()):
    """Every transistor as (name, Mos, d, g, s, b)."""
    p = params
    return [
        # Hysteresis switch across the r1 segments of branch 2 nearest n
        ("MH", p.switch, "th", "o5", "nn", "vss"),
        # Local supply: native follower, its gate clamped by two thick-oxide diodes
        ("MP", p.pass_device, "vdd", "vg", "vloc", "vss"),
        ("MC1", p.clamp, "vg", "vg", "vc1", "vss"),
        ("MC2", p.clamp, "vc1", "vc1", "vss", "vss"),
        # Bias, and the switch that passes it to the keepers' gate nk while the local supply stands high; once the
        # rail collapses the switch opens and the gate capacitor MN holds nk
        ("MB", p.unit, "nb", "nb", "vss", "vss"),
        ("MS", p.sample, "nb", "vloc", "nk", "vss"),
        ("MN", p.bias_hold, "vss", "nk", "vss", "vss"),
        # Main comparator: o3 high while p lies above nn
        *comparator(p, "M", "o", [("1", p.pair, "nn")], [("2", p.pair, "p")]),
        # Conduction comparator: e3 high until p lies n Vt ln(enable_ratio) above e8
        *comparator(p, "ME", "e", [("1", half(p.pair), "p")],
                    [(f"2{chr(ord('A') + index)}", half(p.pair), "e8") for index in range(p.enable_ratio)]),
        # NOR of the two: o5 high once both say above, o4 its inverse
        ("MG1", p.logic_p, "gm", "o3", "vloc", "vloc"),
        ("MG2", p.logic_p, "o5", "e3", "gm", "vloc"),
        ("MG3", p.logic_n, "o5", "o3", "vss", "vss"),
        ("MG4", p.logic_n, "o5", "e3", "vss", "vss"),
        ("MI1", p.logic_p, "o4", "o5", "vloc", "vloc"),
        ("MI2", p.logic_n, "o4", "o5", "vss", "vss"),
        # A bias copy pulls o5 low when the NOR's supply starves, so that a collapsed rail leaves no stale high;
        # its gate nk holds the bias after the rail collapses
        ("MG5", p.keeper, "o5", "nk", "vss", "vss"),
        # Output on the rail, and the native pull-down that holds valid low while o4 is high
        ("MO", p.output, "valid", "o4", "vdd", "vdd"),
        ("MD", p.pull_down, "valid", "o4", "vss", "vss"),
        # A bias copy under a native cascode pulls valid low wherever MO can no longer hold it up; both gates on the
        # held nk, so that the copy keeps its current and its drain stays near nk while the rail collapses
        ("MK", p.unit, "vk", "nk", "vss", "vss"),
        ("MKC", p.cascode, "valid", "nk", "vk", "vss"),
        # Gate capacitor on valid against the coupling from the rail through MO's drain junction on a fast ramp
        ("MV", p.hold, "vss", "valid", "vss", "vss"),
    ]


def strings(params=Detector()):
    """Every poly string as (name, symbol, pins, nets)."""
    r2_pins = {name: position for name, position in poly_string.pins(params.r2).items()}
    return [
        ("XR1A", "poly_string.sym", {**POLY_STRING, "t10": (40, 0)}, {"p": "p", "n": "vdd", "t10": "t1a", "vss": "vss"}),
        ("XR1B", "poly_string.sym", {**POLY_STRING, "t10": (40, 0)}, {"p": "nn", "n": "vdd", "t10": "th", "vss": "vss"}),
        ("XR2", f"{R2_CELL}.sym", r2_pins, {"p": "nn", "n": "e8", "vss": "vss"}),
        ("XRB", "poly_string.sym", {**POLY_STRING, "t10": (40, 0)}, {"p": "nb", "n": "vloc", "t10": "tb", "vss": "vss"}),
        ("XRG", "poly_string.sym", {**POLY_STRING, "t10": (40, 0)}, {"p": "vg", "n": "vdd", "t10": "tg", "vss": "vss"}),
    ]


def check(params):
    """The generated schematic places the reference cells' symbols for r1, bias and gate."""
    reference = Detector().r1
    for field in ("r1", "bias", "gate"):
        if getattr(params, field) != reference:
            raise ValueError(f"Detector.{field} must be the reference poly_string ({reference}) until the "
                             "string generator serves these cells too")
    if params.reference != Detector().reference:
        raise ValueError("Detector.reference must be the reference pnp_array")


def schematic(params=Detector(), source="rickl/params.py (Detector())", generator=GENERATOR):
    check(params)
    sheet = Sheet(source, generator)
    sheet.text(f"power-on and wake-up detector: R1/R2 = {params.ratio:g}, "
               f"{params.r1.taps[0]} r1 segments shorted after release", 0, -400, 0.4)
    for name, mos, drain, gate, source_net, body in devices(params):
        sheet.place(f"sky130_fd_pr/{mos.model}.sym", mos_attributes(name, mos), MOS_SYMBOLS[mos.kind],
                    {"d": drain, "g": gate, "s": source_net, "b": body})
    for name, symbol_name, pins, nets in strings(params):
        sheet.place(symbol_name, f"name={name}", pins, nets)
    sheet.place("pnp_array.sym", "name=XQ", PNP_ARRAY, {"e1": "p", "e8": "e8", "b": "vss", "c": "vss"})
    sheet.ports(PORTS)
    return sheet.text_out()


def symbol(params=Detector(), source="rickl/params.py (Detector())", generator=GENERATOR):
    text, _ = box_symbol(source, generator, [], [("valid", "out")], [("vdd", "inout")], [("vss", "inout")],
                         f"vrel at R1/R2 = {number(params.ratio)}", [port for port, _ in PORTS])
    return text


def views(params=Detector(), source="rickl/params.py (Detector())", generator=GENERATOR):
    """File name and text of every generated file of the detector."""
    return {
        "detector.sch": schematic(params, source, generator),
        "detector.sym": symbol(params, source, generator),
        f"{R2_CELL}.sch": poly_string.schematic(params.r2, source, generator),
        f"{R2_CELL}.sym": poly_string.symbol(params.r2, source, generator),
        **mos.views(),
    }
