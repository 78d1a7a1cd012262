"""Poly resistor string."""

from rickl.layout import rules
from rickl.layout.draw import box, cut_column, label, nm, positions, snap
from rickl.params import PolyString

SLOT_WIDTH = nm(rules.LICON_1B)
SLOT_LENGTH = nm(rules.LICON_1C)
SLOT_SPACE = nm(0.52)
SLOT_MARGIN = nm(rules.POLY_RES_8)
HEAD = nm(rules.XPC_HEAD)
GAP = nm(rules.POLY_9)
MCON = nm(rules.CT_1)
MCON_SPACE = nm(rules.CT_2)
MCON_MARGIN = nm(0.10)
STRAP_HALF = MCON // 2 + nm(rules.M1_4)

# Kit model of sky130_fd_pr__res_xhigh_po at tt, from libs.tech/combined/continuous
SHEET_OHMS = 2000.0          # sw_sky130_fd_pr__res_xhigh_po_rs, parameters_res_nom.spice
HEAD_OHM_UM = 188.2          # rhead0 numerator, models_resistors.spice
HEAD_WIDTH_UM = 1.41
LENGTH_LOSS_UM = 0.0592
WIDTH_LOSS_UM = 0.056
CROWDING = 0.0672            # narrow-width term below 0.69 um
MODEL_TNOM = 25.0
HEAD_TC = (-4.3e-4, -1.3e-5)


def pitch(params):
    """Segment pitch across the string, in database units."""
    return nm(params.width) + GAP


def boundary_on_top(boundary):
    """Odd boundaries join at the top end, even ones at the bottom."""
    return boundary % 2 == 1


def poly_string(layout, params=PolyString(), name="poly_string", ports=True):
    """Draw the serpentine; ports p and n at the ends and t<k> after k segments, all on met1."""
    cell = layout.create_cell(name)
    width = nm(params.width)
    length = nm(params.length)
    step = pitch(params)
    right = (params.segments - 1) * step + width

    # Segments: body marker, poly with its heads, and a slot, li and mcon column in each head
    pads = {}
    for index in range(params.segments):
        x = index * step
        box(cell, rules.POLY, x, -HEAD, x + width, length + HEAD)
        box(cell, rules.POLYRES, x, 0, x + width, length)
        for top in (False, True):
            slot_low = length if top else -SLOT_LENGTH
            li_low, li_high = (length - SLOT_MARGIN, length + HEAD) if top else (-HEAD, SLOT_MARGIN)
            for left in positions(x, x + width, SLOT_WIDTH, SLOT_SPACE, SLOT_MARGIN):
                box(cell, rules.LICON, left, slot_low, left + SLOT_WIDTH, slot_low + SLOT_LENGTH)
            box(cell, rules.LI, x, li_low, x + width, li_high)
            centre = x + width // 2
            mcons = cut_column(cell, rules.MCON, centre, li_low, li_high, MCON, MCON_SPACE, MCON_MARGIN)
            pads[(index, top)] = (centre, mcons[0].bottom - nm(rules.M1_5), mcons[-1].top + nm(rules.M1_5))

    # Jumpers on met1 between neighbouring heads, alternating ends
    nodes = {}
    for boundary in range(1, params.segments):
        top = boundary_on_top(boundary)
        left, low, high = pads[(boundary - 1, top)]
        right_centre = pads[(boundary, top)][0]
        box(cell, rules.MET1, left - STRAP_HALF, low, right_centre + STRAP_HALF, high)
        nodes[boundary] = ((left + right_centre) // 2, (low + high) // 2)

    # End pads
    last_top = not boundary_on_top(params.segments - 1)
    for port, key in (("p", (0, False)), ("n", (params.segments - 1, last_top))):
        centre, low, high = pads[key]
        box(cell, rules.MET1, centre - STRAP_HALF, low, centre + STRAP_HALF, high)
        nodes[port] = (centre, (low + high) // 2)

    # Implants and the resistor markers over the whole string
    for pair, grow in ((rules.NPC, nm(rules.RPM_5)), (rules.PSDM, nm(rules.RPM_4)),
                       (rules.URPM, nm(rules.URPM_3))):
        low_x, high_x = -grow, right + grow
        short = nm(rules.URPM_1A) - (high_x - low_x)
        if pair == rules.URPM and short > 0:
            low_x = snap(low_x - short // 2 - nm(rules.GRID))
            high_x = low_x + nm(rules.URPM_1A)
        box(cell, pair, low_x, -HEAD - grow, high_x, length + HEAD + grow)

    if not ports:
        return cell
    label(cell, rules.MET1_LABEL, "p", *nodes["p"])
    label(cell, rules.MET1_LABEL, "n", *nodes["n"])
    for tap in params.taps:
        label(cell, rules.MET1_LABEL, f"t{tap}", *nodes[tap])
    return cell


def segment_resistance(params, temp=27.0):
    """Resistance of one segment by the kit's tt model, body and both heads, in ohms."""
    effective = params.width - WIDTH_LOSS_UM - CROWDING * max(0.69 - params.width, 0.0)
    body = SHEET_OHMS * (params.length - LENGTH_LOSS_UM) / effective
    head = HEAD_OHM_UM / (effective + HEAD_WIDTH_UM)
    rise = temp - MODEL_TNOM
    body_tc = (-1.47e-3 - 5e-7 * SHEET_OHMS, 2.7e-6)
    body *= 1 + body_tc[0] * rise + body_tc[1] * rise ** 2
    head *= 1 + HEAD_TC[0] * rise + HEAD_TC[1] * rise ** 2
    return body + 2 * head


def resistance(params, segments=None, temp=27.0):
    """Hand value of `segments` segments in series (default the whole string), in ohms."""
    count = params.segments if segments is None else segments
    return count * segment_resistance(params, temp)
