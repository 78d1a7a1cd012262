"""Fingered MOS transistor."""

from dataclasses import dataclass

from rickl.layout import rules
from rickl.layout.draw import box, cut_column, cut_row, label, nm
from rickl.params import Mos

# Source and drain strip: one contact with its gate clearance on both sides
STRIP = nm(rules.LICON_1 + 2 * rules.LICON_5C)
CONTACT = nm(rules.LICON_1)
CONTACT_SPACE = nm(rules.LICON_2)
MCON = nm(rules.CT_1)
MCON_SPACE = nm(rules.CT_2)
CONTACT_MARGIN = nm(rules.LI_5)
MCON_MARGIN = nm(0.10)
STRAP = MCON + 2 * nm(rules.M1_4)

# Gate bar above the diffusion and the met1 bus over it, from the diffusion's top edge. A p device's
# bar stands further off, because a poly contact keeps 0.235 um from p diffusion (licon.9 with psdm.5a).
P_LIFT = nm(0.235 - rules.LICON_14)
BAR_BOTTOM = nm(rules.LICON_14 - rules.LICON_8A)
BAR_CONTACT = nm(rules.LICON_14)
BAR_TOP = BAR_CONTACT + CONTACT + nm(rules.LICON_8A)
UPPER_BOTTOM = BAR_CONTACT - nm(rules.M1_5)
UPPER_TOP = BAR_CONTACT + MCON + nm(rules.M1_5)

# Lower bus and body tap below the diffusion
LOWER_TOP = -nm(0.20)
LOWER_BOTTOM = -nm(0.50)
TAP_CENTRE = -nm(0.85)
TAP_HALF = CONTACT // 2 + nm(rules.LICON_7)
TAP_STRAP_HALF = MCON // 2 + nm(rules.M1_5)

# Gate pad left of the diffusion, wide enough for a via on met1
GATE_PAD_CENTRE = -nm(0.40)
GATE_PAD_HALF = nm(0.17)

# Thick-oxide and native markers, as Magic writes them
HVI_ENCLOSURE = nm(0.185)
LVID_ENCLOSURE = nm(0.10)

# N-well around p diffusion and n tap, thin and thick oxide (diff/tap.8, diff/tap.10)
WELL_ENCLOSURE = {False: nm(rules.NWELL_ENCLOSURE), True: nm(0.33)}


@dataclass(frozen=True)
class Flavour:
    """Implants and markers of one kit device."""

    kind: str
    thick: bool
    low_vt: bool
    native_3v3: bool = False


FLAVOURS = {
    "nfet_01v8_lvt": Flavour("n", thick=False, low_vt=True),
    "pfet_01v8_lvt": Flavour("p", thick=False, low_vt=True),
    "nfet_03v3_nvt": Flavour("n", thick=True, low_vt=True, native_3v3=True),
    "nfet_05v0_nvt": Flavour("n", thick=True, low_vt=True),
    "nfet_g5v0d10v5": Flavour("n", thick=True, low_vt=False),
    "pfet_g5v0d10v5": Flavour("p", thick=True, low_vt=False),
}


@dataclass(frozen=True)
class Fingers:
    """What fingers() drew, in database units."""

    width: int
    base: int
    right: int
    gates: list
    sources: list
    drains: list
    source_tops: list
    drain_bottoms: list
    bar_contacts: list


def diffusion_length(fingers, length):
    """Length of the shared diffusion across every finger, in database units."""
    return fingers * (STRIP + length) + STRIP


def fingers(cell, width, length, count, tie_drains=False, lift=0):
    """Draw the shared diffusion, the gates with their poly bar above it, and the contact strips.

    Even strips are sources and odd strips drains. With tie_drains the drains' li runs up to the bar.
    The bar's levels count from base, the diffusion's top edge raised by lift.
    """
    pitch = STRIP + length
    right = diffusion_length(count, length)
    base = width + lift

    # Diffusion, gates and the poly bar that ties them
    box(cell, rules.DIFF, 0, 0, right, width)
    gates = [(index * pitch + STRIP, (index + 1) * pitch) for index in range(count)]
    for left, gate_right in gates:
        box(cell, rules.POLY, left, -nm(rules.POLY_8), gate_right, base + BAR_TOP)
    bar_left, bar_right = gates[0][0], gates[-1][1]
    box(cell, rules.POLY, bar_left, base + BAR_BOTTOM, bar_right, base + BAR_TOP)

    # Contact strips with their li and mcon columns
    drains, sources, source_tops, drain_bottoms = [], [], [], []
    for index in range(count + 1):
        centre = index * pitch + STRIP // 2
        contacts = cut_column(cell, rules.LICON, centre, 0, width, CONTACT, CONTACT_SPACE,
                              CONTACT_MARGIN)
        mcons = cut_column(cell, rules.MCON, centre, 0, width, MCON, MCON_SPACE, MCON_MARGIN)
        low = min(contacts[0].bottom - CONTACT_MARGIN, mcons[0].bottom)
        high = max(contacts[-1].top + CONTACT_MARGIN, mcons[-1].top)
        if index % 2 and tie_drains:
            high = base + BAR_CONTACT + CONTACT
        box(cell, rules.LI, centre - CONTACT // 2, low, centre + CONTACT // 2, high)
        if index % 2:
            drains.append(centre)
            drain_bottoms.append(mcons[0].bottom - nm(rules.M1_5))
        else:
            sources.append(centre)
            source_tops.append(mcons[-1].top + nm(rules.M1_5))

    # Poly contacts along the bar under their nitride cut
    bar_centre = base + BAR_CONTACT + CONTACT // 2
    bar_contacts = cut_row(cell, rules.LICON, bar_centre, bar_left, bar_right, CONTACT,
                           CONTACT_SPACE, nm(rules.LICON_8A))
    box(cell, rules.NPC, bar_contacts[0].left - nm(rules.NPC_LICON),
        base + BAR_CONTACT - nm(rules.NPC_LICON),
        bar_contacts[-1].right + nm(rules.NPC_LICON),
        base + BAR_CONTACT + CONTACT + nm(rules.NPC_LICON))
    return Fingers(width, base, right, gates, sources, drains, source_tops, drain_bottoms, bar_contacts)


def tap_row(cell, left, right):
    """Body tap below the lower bus: tap diffusion, contacts, li and a met1 strap."""
    box(cell, rules.TAP, left, TAP_CENTRE - TAP_HALF, right, TAP_CENTRE + TAP_HALF)
    contacts = cut_row(cell, rules.LICON, TAP_CENTRE, left, right, CONTACT, CONTACT_SPACE,
                       nm(rules.LICON_7))
    box(cell, rules.LI, contacts[0].left - nm(rules.LI_5), TAP_CENTRE - CONTACT // 2,
        contacts[-1].right + nm(rules.LI_5), TAP_CENTRE + CONTACT // 2)
    mcons = cut_row(cell, rules.MCON, TAP_CENTRE, contacts[0].left, contacts[-1].right, MCON,
                    MCON_SPACE)
    return box(cell, rules.MET1, mcons[0].left - nm(rules.M1_5), TAP_CENTRE - TAP_STRAP_HALF,
               mcons[-1].right + nm(rules.M1_5), TAP_CENTRE + TAP_STRAP_HALF)


def markers(cell, drawn, left, right, thick, low_vt, native_3v3, n_tip):
    """Thick-oxide, n-tip, low-Vt and native markers over the diffusion and the tap below it."""
    width = drawn.width
    bar_left, bar_right = drawn.gates[0][0], drawn.gates[-1][1]
    if n_tip:
        box(cell, rules.HVNTM, -nm(rules.HVNTM_3), -nm(rules.HVNTM_3),
            drawn.right + nm(rules.HVNTM_3), width + nm(rules.HVNTM_3))
    if thick:
        box(cell, rules.HVI, left - HVI_ENCLOSURE, TAP_CENTRE - TAP_HALF - HVI_ENCLOSURE,
            right + HVI_ENCLOSURE, width + HVI_ENCLOSURE)
    if low_vt:
        box(cell, rules.LVTN, bar_left - nm(rules.LVTN_4B), -nm(rules.LVTN_4B),
            bar_right + nm(rules.LVTN_4B), width + nm(rules.LVTN_4B))
    if native_3v3:
        for gate_left, gate_right in drawn.gates:
            box(cell, rules.LVID, gate_left - LVID_ENCLOSURE, -LVID_ENCLOSURE,
                gate_right + LVID_ENCLOSURE, width + LVID_ENCLOSURE)


def finger_width(params):
    """Width of one finger in database units."""
    return nm(params.w / params.fingers)


def mos(layout, params=Mos("nfet_01v8_lvt", 1.0, 0.5), name="mos", ports=True):
    """Draw the transistor; ports d (upper bus), g (pad left of the gates), s (lower bus), b (tap strap).

    The body tap runs below the lower bus, a p tap in the substrate for n devices and an n tap in the
    device's own n-well for p devices. A block that places many transistors passes ports=False.
    """
    return draw(layout, params, name, ports)[0]


def draw(layout, params, name, ports=False):
    """Draw the transistor and return the cell with the met1 box of each terminal, d, g, s and b."""
    cell = layout.create_cell(name)
    flavour = FLAVOURS[params.model]
    width = finger_width(params)
    drawn = fingers(cell, width, nm(params.l), params.fingers, lift=P_LIFT if flavour.kind == "p" else 0)
    right = drawn.right
    base = drawn.base
    bar_centre = base + BAR_CONTACT + CONTACT // 2

    # Gate bar li out to a pad left of the diffusion
    gate_left = GATE_PAD_CENTRE - GATE_PAD_HALF
    box(cell, rules.LI, gate_left, base + BAR_CONTACT, drawn.bar_contacts[-1].right + nm(rules.LI_5),
        base + BAR_CONTACT + CONTACT)
    box(cell, rules.MCON, GATE_PAD_CENTRE - MCON // 2, bar_centre - MCON // 2,
        GATE_PAD_CENTRE + MCON // 2, bar_centre + MCON // 2)
    gate = box(cell, rules.MET1, gate_left, bar_centre - GATE_PAD_HALF, GATE_PAD_CENTRE + GATE_PAD_HALF,
               bar_centre + GATE_PAD_HALF)

    # Drain straps up to the upper bus, source straps down to the lower bus
    for centre, bottom in zip(drawn.drains, drawn.drain_bottoms):
        box(cell, rules.MET1, centre - STRAP // 2, bottom, centre + STRAP // 2, base + UPPER_TOP)
    for centre, top in zip(drawn.sources, drawn.source_tops):
        box(cell, rules.MET1, centre - STRAP // 2, LOWER_BOTTOM, centre + STRAP // 2, top)
    drain = box(cell, rules.MET1, drawn.drains[0] - STRAP // 2, base + UPPER_BOTTOM,
                drawn.drains[-1] + STRAP // 2, base + UPPER_TOP)
    source = box(cell, rules.MET1, 0, LOWER_BOTTOM, right, LOWER_TOP)

    # Body tap, and the implants of the diffusion and the tap
    body = tap_row(cell, 0, right)
    channel, tap = (rules.NSDM, rules.PSDM) if flavour.kind == "n" else (rules.PSDM, rules.NSDM)
    box(cell, channel, -nm(rules.NSD_5A), -nm(rules.NSD_5A), right + nm(rules.NSD_5A),
        width + nm(rules.NSD_5A))
    box(cell, tap, -nm(rules.PSD_5A), TAP_CENTRE - TAP_HALF - nm(rules.PSD_5A), right + nm(rules.PSD_5A),
        TAP_CENTRE + TAP_HALF + nm(rules.PSD_5A))

    # N-well of a p device around its diffusion and tap, inside the thick-oxide marker where there is one
    if flavour.kind == "p":
        edge = WELL_ENCLOSURE[flavour.thick]
        box(cell, rules.NWELL, -edge, TAP_CENTRE - TAP_HALF - edge, right + edge, width + edge)
        if flavour.thick:
            box(cell, rules.HVI, -edge, TAP_CENTRE - TAP_HALF - edge, right + edge, width + edge)
    markers(cell, drawn, 0, right, flavour.thick, flavour.low_vt, flavour.native_3v3,
            flavour.thick and flavour.kind == "n")

    terminals = {"d": drain, "g": gate, "s": source, "b": body}
    if ports:
        for port, shape in terminals.items():
            centre = shape.center()
            label(cell, rules.MET1_LABEL, port, centre.x, centre.y)
    return cell, terminals
