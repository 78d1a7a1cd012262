"""Closed p-tap guard ring around any cell."""

import klayout.db as db

from rickl.layout import rules
from rickl.layout.draw import cut_column, cut_row, label, layer, nm, region, snap
from rickl.params import GuardRing

CONTACT = nm(rules.LICON_1)
CONTACT_SPACE = nm(rules.LICON_2)
MCON = nm(rules.CT_1)
MCON_SPACE = nm(rules.CT_2)


def _frame(inner, grow_in, grow_out):
    outer = db.Region(inner.enlarged(grow_out, grow_out))
    return outer - db.Region(inner.enlarged(-grow_in, -grow_in))


def guard_ring(cell, params=GuardRing(), name=None, substrate=("b",), port="vss"):
    """Return a new cell holding `cell` inside a ring labelled `port`.

    The wrapped cell's port labels are repeated in the new top cell, except its
    substrate ports, which the ring's port replaces.
    """
    layout = cell.layout()
    top = layout.create_cell(name or f"{cell.name}_ring")
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))

    # Ring outline on the grid, spacing away from the wrapped cell
    bbox = cell.bbox()
    spacing = nm(params.spacing)
    width = nm(params.width)
    inner = db.Box(snap(bbox.left - spacing), snap(bbox.bottom - spacing),
                   -snap(-(bbox.right + spacing)), -snap(-(bbox.top + spacing)))
    ring = _frame(inner, 0, width)

    # Tap, implant, li and met1 all follow the ring
    region(top, rules.TAP, ring)
    region(top, rules.LI, ring)
    region(top, rules.MET1, ring)
    region(top, rules.PSDM, _frame(inner, nm(rules.PSD_5A), width + nm(rules.PSD_5A)))

    # Contacts on every side; the side columns stop short of the corner rows
    centre_low = inner.bottom - width // 2
    centre_high = inner.top + width // 2
    centre_left = inner.left - width // 2
    centre_right = inner.right + width // 2
    for cut, size, space, keep in ((rules.LICON, CONTACT, CONTACT_SPACE, CONTACT_SPACE),
                                   (rules.MCON, MCON, MCON_SPACE, MCON_SPACE)):
        for y in (centre_low, centre_high):
            cut_row(top, cut, snap(y), inner.left, inner.right, size, space)
        for x in (centre_left, centre_right):
            cut_column(top, cut, snap(x), inner.bottom + keep, inner.top - keep, size, space)

    # Ports of the wrapped cell and the ring's own
    for pair in (rules.LI_LABEL, rules.MET1_LABEL):
        for shape in cell.shapes(layer(layout, pair)).each():
            if shape.is_text() and shape.text_string not in substrate:
                top.shapes(layer(layout, pair)).insert(shape.text)
    label(top, rules.MET1_LABEL, port, (inner.left + inner.right) // 2, centre_low)
    return top
