"""Diode-connected native transistor."""

from rickl.layout import mos, rules
from rickl.layout.draw import box, cut_row, label, nm

# STRIP stays importable from here for code that places diodes beside their strips
from rickl.layout.mos import (BAR_CONTACT, CONTACT, MCON, MCON_SPACE, STRAP, STRIP, TAP_CENTRE, TAP_HALF,
                              UPPER_BOTTOM, UPPER_TOP, fingers, markers, tap_row)
from rickl.params import NativeDiode

# Anode bus over the gate strap
ANODE_BOTTOM = UPPER_BOTTOM
ANODE_TOP = UPPER_TOP

# Cathode bus below the diffusion
CATHODE_TOP = -nm(0.20)
CATHODE_BOTTOM = -nm(0.50)


def diffusion_length(params):
    """Length of the shared diffusion across every finger, in database units."""
    return mos.diffusion_length(params.fingers, nm(params.l))


def native_diode(layout, params=NativeDiode(), name="native_diode", ports=True):
    """Draw the fingered diode; ports a (drain and gate), k (source), b (substrate).

    A block that places many diodes passes ports=False, so that no two of its nets carry the same label.
    """
    cell = layout.create_cell(name)
    width = nm(params.w)
    drawn = fingers(cell, width, nm(params.l), params.fingers, tie_drains=True)
    right = drawn.right
    drains = drawn.drains

    # Gate strap li along the bar, tied to the drains
    bar_centre = width + BAR_CONTACT + CONTACT // 2
    poly_contacts = drawn.bar_contacts
    li_left = min([poly_contacts[0].left - nm(rules.LI_5)] + [x - CONTACT // 2 for x in drains])
    li_right = max([poly_contacts[-1].right + nm(rules.LI_5)] + [x + CONTACT // 2 for x in drains])
    box(cell, rules.LI, li_left, width + BAR_CONTACT, li_right, width + BAR_CONTACT + CONTACT)
    cut_row(cell, rules.MCON, bar_centre, li_left, li_right, MCON, MCON_SPACE, nm(rules.M1_4))

    # Drain straps up to the anode bus, source straps down to the cathode bus
    for centre, bottom in zip(drains, drawn.drain_bottoms):
        box(cell, rules.MET1, centre - STRAP // 2, bottom, centre + STRAP // 2, width + ANODE_TOP)
    for centre, top in zip(drawn.sources, drawn.source_tops):
        box(cell, rules.MET1, centre - STRAP // 2, CATHODE_BOTTOM, centre + STRAP // 2, top)
    box(cell, rules.MET1, 0, width + ANODE_BOTTOM, right, width + ANODE_TOP)
    box(cell, rules.MET1, 0, CATHODE_BOTTOM, right, CATHODE_TOP)

    # Substrate tap below the cathode bus, implants and markers
    tap_row(cell, 0, right)
    box(cell, rules.NSDM, -nm(rules.NSD_5A), -nm(rules.NSD_5A),
        right + nm(rules.NSD_5A), width + nm(rules.NSD_5A))
    box(cell, rules.PSDM, -nm(rules.PSD_5A), TAP_CENTRE - TAP_HALF - nm(rules.PSD_5A),
        right + nm(rules.PSD_5A), TAP_CENTRE + TAP_HALF + nm(rules.PSD_5A))
    markers(cell, drawn, 0, right, thick=True, low_vt=True, native_3v3=True, n_tip=True)

    # Port labels on met1
    if not ports:
        return cell
    label(cell, rules.MET1_LABEL, "a", right // 2, width + (ANODE_BOTTOM + ANODE_TOP) // 2)
    label(cell, rules.MET1_LABEL, "k", right // 2, (CATHODE_BOTTOM + CATHODE_TOP) // 2)
    label(cell, rules.MET1_LABEL, "b", right // 2, TAP_CENTRE)
    return cell
