"""Poly resistor string schematic and symbol."""

from rickl.params import PolyString
from rickl.schematic.labels import RESISTOR, Sheet, box_symbol
from rickl.schematic.rectifier import number

GENERATOR = "python -m rickl.schematic"


def nodes(params):
    """Node after each segment, from the first end p to the last end n; taps keep their names."""
    names = []
    for index in range(1, params.segments + 1):
        if index == params.segments:
            names.append("n")
        elif index in params.taps:
            names.append(f"t{index}")
        else:
            names.append(f"s{index}")
    return names


def ports(params):
    return ["p", "n"] + params.tap_names + ["vss"]


def schematic(params, source, generator=GENERATOR):
    """Equal res_xhigh_po segments in series, each body on vss."""
    if params.width != 0.35:
        raise ValueError("the string schematic draws the 0.35 um resistor only")
    sheet = Sheet(source, generator, columns=10, pitch=(120, 120))
    sheet.text(f"{params.segments} segments of res_xhigh_po 0.35 um x {number(params.length)} um", 0, -200)
    previous = "p"
    for index, node in enumerate(nodes(params), start=1):
        sheet.place("sky130_fd_pr/res_xhigh_po_0p35.sym",
                    f"name=R{index} L={number(params.length)} model=res_xhigh_po_0p35 spiceprefix=X mult=1",
                    RESISTOR, {"p": previous, "m": node, "b": "vss"})
        previous = node
    sheet.ports([(port, "iopin") for port in ports(params)])
    return sheet.text_out()


def symbol(params, source, generator=GENERATOR):
    taps = [(tap, "inout") for tap in params.tap_names]
    text, _ = box_symbol(source, generator, [("vss", "inout")], taps, [("p", "inout")], [("n", "inout")],
                         f"{params.segments} x res_xhigh_po", ports(params))
    return text


def pins(params):
    """Pin offsets of the generated symbol, for a sheet that places it."""
    taps = [(tap, "inout") for tap in params.tap_names]
    _, positions = box_symbol("", "", [("vss", "inout")], taps, [("p", "inout")], [("n", "inout")], "",
                              ports(params))
    return positions


def check(params):
    if not isinstance(params, PolyString):
        raise ValueError("a poly string schematic needs a PolyString")
