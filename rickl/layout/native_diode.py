"""Diode-connected native transistor."""

from rickl.layout import rules
from rickl.layout.draw import box, cut_column, cut_row, label, nm
from rickl.params import NativeDiode

# Source and drain strip: one contact with its gate clearance on both sides
STRIP = nm(rules.LICON_1 + 2 * rules.LICON_5C)
CONTACT = nm(rules.LICON_1)
CONTACT_SPACE = nm(rules.LICON_2)
MCON = nm(rules.CT_1)
MCON_SPACE = nm(rules.CT_2)
CONTACT_MARGIN = nm(rules.LI_5)
MCON_MARGIN = nm(0.10)
STRAP = MCON + 2 * nm(rules.M1_4)

# Gate strap above the diffusion: poly bar, contacts, li and the anode bus
BAR_BOTTOM = nm(rules.LICON_14 - rules.LICON_8A)
BAR_CONTACT = nm(rules.LICON_14)
BAR_TOP = BAR_CONTACT + CONTACT + nm(rules.LICON_8A)
ANODE_BOTTOM = BAR_CONTACT - nm(rules.M1_5)
ANODE_TOP = BAR_CONTACT + MCON + nm(rules.M1_5)

# Cathode bus and substrate tap below the diffusion
CATHODE_TOP = -nm(0.20)
CATHODE_BOTTOM = -nm(0.50)
TAP_CENTRE = -nm(0.85)
TAP_HALF = CONTACT // 2 + nm(rules.LICON_7)
TAP_STRAP_HALF = MCON // 2 + nm(rules.M1_5)

# Thick-oxide and native markers, as Magic writes them
HVI_ENCLOSURE = nm(0.185)
LVID_ENCLOSURE = nm(0.10)


def diffusion_length(params):
    """Length of the shared diffusion across every finger, in database units."""
    return params.fingers * (STRIP + nm(params.l)) + STRIP


def native_diode(layout, params=NativeDiode(), name="native_diode", ports=True):
    """Draw the fingered diode; ports a (drain and gate), k (source), b (substrate).

    A block that places many diodes passes ports=False, so that no two of its nets carry the same label.
    """
    cell = layout.create_cell(name)
    width = nm(params.w)
    length = nm(params.l)
    pitch = STRIP + length
    right = diffusion_length(params)

    # Diffusion, gates and the poly bar that ties them
    box(cell, rules.DIFF, 0, 0, right, width)
    gates = [(index * pitch + STRIP, (index + 1) * pitch) for index in range(params.fingers)]
    for left, gate_right in gates:
        box(cell, rules.POLY, left, -nm(rules.POLY_8), gate_right, width + BAR_TOP)
    bar_left, bar_right = gates[0][0], gates[-1][1]
    box(cell, rules.POLY, bar_left, width + BAR_BOTTOM, bar_right, width + BAR_TOP)

    # Contact strips, even strips sources and odd strips drains
    drains, sources = [], []
    for index in range(params.fingers + 1):
        centre = index * pitch + STRIP // 2
        contacts = cut_column(cell, rules.LICON, centre, 0, width, CONTACT, CONTACT_SPACE,
                              CONTACT_MARGIN)
        low = contacts[0].bottom - CONTACT_MARGIN
        high = contacts[-1].top + CONTACT_MARGIN
        if index % 2:
            drains.append(centre)
            high = width + BAR_CONTACT + CONTACT
        else:
            sources.append(centre)
        box(cell, rules.LI, centre - CONTACT // 2, low, centre + CONTACT // 2, high)
        mcons = cut_column(cell, rules.MCON, centre, 0, width, MCON, MCON_SPACE, MCON_MARGIN)
        if index % 2:
            box(cell, rules.MET1, centre - STRAP // 2, mcons[0].bottom - nm(rules.M1_5),
                centre + STRAP // 2, width + ANODE_TOP)
        else:
            box(cell, rules.MET1, centre - STRAP // 2, CATHODE_BOTTOM,
                centre + STRAP // 2, mcons[-1].top + nm(rules.M1_5))

    # Gate contacts along the bar, tied to the drains on li
    bar_centre = width + BAR_CONTACT + CONTACT // 2
    poly_contacts = cut_row(cell, rules.LICON, bar_centre, bar_left, bar_right, CONTACT,
                            CONTACT_SPACE, nm(rules.LICON_8A))
    li_left = min([poly_contacts[0].left - nm(rules.LI_5)] + [x - CONTACT // 2 for x in drains])
    li_right = max([poly_contacts[-1].right + nm(rules.LI_5)] + [x + CONTACT // 2 for x in drains])
    box(cell, rules.LI, li_left, width + BAR_CONTACT, li_right, width + BAR_CONTACT + CONTACT)
    box(cell, rules.NPC, poly_contacts[0].left - nm(rules.NPC_LICON),
        width + BAR_CONTACT - nm(rules.NPC_LICON),
        poly_contacts[-1].right + nm(rules.NPC_LICON),
        width + BAR_CONTACT + CONTACT + nm(rules.NPC_LICON))
    cut_row(cell, rules.MCON, bar_centre, li_left, li_right, MCON, MCON_SPACE, nm(rules.M1_4))

    # Anode and cathode buses
    box(cell, rules.MET1, 0, width + ANODE_BOTTOM, right, width + ANODE_TOP)
    box(cell, rules.MET1, 0, CATHODE_BOTTOM, right, CATHODE_TOP)

    # Substrate tap below the cathode bus
    box(cell, rules.TAP, 0, TAP_CENTRE - TAP_HALF, right, TAP_CENTRE + TAP_HALF)
    tap_contacts = cut_row(cell, rules.LICON, TAP_CENTRE, 0, right, CONTACT, CONTACT_SPACE,
                           nm(rules.LICON_7))
    box(cell, rules.LI, tap_contacts[0].left - nm(rules.LI_5), TAP_CENTRE - CONTACT // 2,
        tap_contacts[-1].right + nm(rules.LI_5), TAP_CENTRE + CONTACT // 2)
    tap_mcons = cut_row(cell, rules.MCON, TAP_CENTRE, tap_contacts[0].left,
                        tap_contacts[-1].right, MCON, MCON_SPACE)
    box(cell, rules.MET1, tap_mcons[0].left - nm(rules.M1_5), TAP_CENTRE - TAP_STRAP_HALF,
        tap_mcons[-1].right + nm(rules.M1_5), TAP_CENTRE + TAP_STRAP_HALF)

    # Implants and markers
    box(cell, rules.NSDM, -nm(rules.NSD_5A), -nm(rules.NSD_5A),
        right + nm(rules.NSD_5A), width + nm(rules.NSD_5A))
    box(cell, rules.PSDM, -nm(rules.PSD_5A), TAP_CENTRE - TAP_HALF - nm(rules.PSD_5A),
        right + nm(rules.PSD_5A), TAP_CENTRE + TAP_HALF + nm(rules.PSD_5A))
    box(cell, rules.HVNTM, -nm(rules.HVNTM_3), -nm(rules.HVNTM_3),
        right + nm(rules.HVNTM_3), width + nm(rules.HVNTM_3))
    box(cell, rules.HVI, -HVI_ENCLOSURE, TAP_CENTRE - TAP_HALF - HVI_ENCLOSURE,
        right + HVI_ENCLOSURE, width + HVI_ENCLOSURE)
    box(cell, rules.LVTN, bar_left - nm(rules.LVTN_4B), -nm(rules.LVTN_4B),
        bar_right + nm(rules.LVTN_4B), width + nm(rules.LVTN_4B))
    for left, gate_right in gates:
        box(cell, rules.LVID, left - LVID_ENCLOSURE, -LVID_ENCLOSURE,
            gate_right + LVID_ENCLOSURE, width + LVID_ENCLOSURE)

    # Port labels on met1
    if not ports:
        return cell
    label(cell, rules.MET1_LABEL, "a", right // 2, width + (ANODE_BOTTOM + ANODE_TOP) // 2)
    label(cell, rules.MET1_LABEL, "k", right // 2, (CATHODE_BOTTOM + CATHODE_TOP) // 2)
    label(cell, rules.MET1_LABEL, "b", right // 2, TAP_CENTRE)
    return cell
