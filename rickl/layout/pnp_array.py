"""PNP array with a shared base."""

import klayout.db as db

from rickl.layout import rules
from rickl.layout.draw import box, cut_column, cut_row, label, nm, positions, region, via_stack
from rickl.layout.guard_ring import guard_ring
from rickl.params import GuardRing, PnpArray

CONTACT = nm(rules.LICON_1)
CONTACT_SPACE = nm(rules.LICON_2)
MCON = nm(rules.CT_1)
MCON_SPACE = nm(rules.CT_2)

# Base tap ring around the emitter, one contact wide
TAP_GAP = nm(rules.DIFFTAP_3)
TAP_WIDTH = CONTACT + 2 * nm(rules.LICON_7)
IMPLANT_EDGE = TAP_GAP // 2
WELL_EDGE = TAP_GAP + TAP_WIDTH + nm(rules.NWELL_ENCLOSURE)
MARKER_EDGE = WELL_EDGE + nm(rules.PNPID_ENCLOSURE)
WELL_SPACE = nm(rules.NWELL_2A)

# Emitter pads stand back from the tap ring, because a 3.40 um pad is wide metal and needs 0.28 um (met1.3b)
PAD_INSET = nm(rules.M1_3B - rules.DIFFTAP_3)

# Emitter feeds: e8 on met2 to the left spine, e1 on met3 to the right spine
STRAP = nm(0.4)
EMITTER_METAL = {"e8": rules.MET2, "e1": rules.MET3}
EMITTER_LABEL = {"e8": rules.MET2_LABEL, "e1": rules.MET3_LABEL}


def pitch(params):
    """Unit pitch in both directions, in database units."""
    return nm(params.unit) + 2 * WELL_EDGE + WELL_SPACE


def _frame(inner, width):
    return db.Region(inner.enlarged(width, width)) - db.Region(inner)


def unit(layout, params=PnpArray(), name="pnp_unit"):
    """One pnp_05v5 with its emitter at the origin; no labels."""
    cell = layout.create_cell(name)
    side = nm(params.unit)
    emitter = db.Box(0, 0, side, side)

    # Draw the emitter and its p implant
    box(cell, rules.DIFF, 0, 0, side, side)
    box(cell, rules.PSDM, -IMPLANT_EDGE, -IMPLANT_EDGE, side + IMPLANT_EDGE, side + IMPLANT_EDGE)

    # Contact the emitter up to met1
    for x in positions(0, side, CONTACT, CONTACT_SPACE, nm(rules.LICON_5C)):
        for y in positions(0, side, CONTACT, CONTACT_SPACE, nm(rules.LICON_5C)):
            box(cell, rules.LICON, x, y, x + CONTACT, y + CONTACT)
    box(cell, rules.LI, 0, 0, side, side)
    pad_low, pad_high = PAD_INSET, side - PAD_INSET
    for x in positions(pad_low, pad_high, MCON, MCON_SPACE, nm(rules.M1_5)):
        for y in positions(pad_low, pad_high, MCON, MCON_SPACE, nm(rules.M1_5)):
            box(cell, rules.MCON, x, y, x + MCON, y + MCON)
    box(cell, rules.MET1, pad_low, pad_low, pad_high, pad_high)

    # Draw the base tap ring with its n implant, li and met1
    inner = emitter.enlarged(TAP_GAP, TAP_GAP)
    ring = _frame(inner, TAP_WIDTH)
    for pair in (rules.TAP, rules.LI, rules.MET1):
        region(cell, pair, ring)
    region(cell, rules.NSDM, _frame(emitter.enlarged(IMPLANT_EDGE, IMPLANT_EDGE),
                                    TAP_GAP - IMPLANT_EDGE + TAP_WIDTH + nm(rules.NSD_5A)))

    # Cut the ring contacts, side columns short of the corner rows
    low, high = inner.bottom - TAP_WIDTH // 2, inner.top + TAP_WIDTH // 2
    left, right = inner.left - TAP_WIDTH // 2, inner.right + TAP_WIDTH // 2
    for cut, size, space in ((rules.LICON, CONTACT, CONTACT_SPACE), (rules.MCON, MCON, MCON_SPACE)):
        for y in (low, high):
            cut_row(cell, cut, y, inner.left, inner.right, size, space)
        for x in (left, right):
            cut_column(cell, cut, x, inner.bottom + space, inner.top - space, size, space)

    # Mark the base well as a PNP
    box(cell, rules.NWELL, -WELL_EDGE, -WELL_EDGE, side + WELL_EDGE, side + WELL_EDGE)
    box(cell, rules.PNPID, -MARKER_EDGE, -MARKER_EDGE, side + MARKER_EDGE, side + MARKER_EDGE)
    return cell


def pnp_array(layout, params=PnpArray(), name="pnp_array", ring=GuardRing()):
    """Draw the array in a p-tap ring; ports e1 (met3), e8 (met2), b (met1), c (the ring)."""
    core = layout.create_cell(f"{name}_core")
    cell = unit(layout, params, f"{name}_unit")
    side = nm(params.unit)
    step = pitch(params)
    half = STRAP // 2
    centre = side // 2
    ring_outer = TAP_GAP + TAP_WIDTH

    # Place the units and stack each emitter up to its port's metal
    for row in range(params.rows):
        for column in range(params.columns):
            x, y = column * step, row * step
            core.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))
            port = params.pattern[row][column]
            via_stack(core, x + PAD_INSET, y + PAD_INSET, x + side - PAD_INSET, y + side - PAD_INSET,
                      rules.MET1, EMITTER_METAL[port])

    # Join the base rings on met1 across every gap
    for row in range(params.rows):
        for column in range(params.columns):
            x, y = column * step, row * step
            if column + 1 < params.columns:
                box(core, rules.MET1, x + side + ring_outer, y + centre - TAP_WIDTH // 2,
                    x + step - ring_outer, y + centre + TAP_WIDTH // 2)
            if row + 1 < params.rows:
                box(core, rules.MET1, x + centre - TAP_WIDTH // 2, y + side + ring_outer,
                    x + centre + TAP_WIDTH // 2, y + step - ring_outer)

    # Run emitter stubs to the channel above each row, then straps to each port's spine
    channel = side + WELL_EDGE + WELL_SPACE // 2
    spine_x = {"e8": -WELL_EDGE - WELL_SPACE // 2,
               "e1": (params.columns - 1) * step + side + WELL_EDGE + WELL_SPACE // 2}
    spines = {}
    for port, metal in EMITTER_METAL.items():
        rows = sorted({row for row, _ in params.places(port)})
        for row in rows:
            columns = [column for place_row, column in params.places(port) if place_row == row]
            y = row * step + channel
            for column in columns:
                x = column * step + centre
                box(core, metal, x - half, row * step + side - half, x + half, y + half)
            stubs = [column * step + centre for column in columns]
            reach = spine_x[port]
            box(core, metal, min(stubs + [reach]) - half, y - half, max(stubs + [reach]) + half, y + half)
        first, last = rows[0] * step + channel, rows[-1] * step + channel
        box(core, metal, spine_x[port] - half, first - half, spine_x[port] + half, last + half)
        spines[port] = (spine_x[port], (first + last) // 2)

    # Wrap in the collector ring and label the ports
    top = guard_ring(core, ring, name=name, substrate=(), port="c")
    for port, (x, y) in spines.items():
        label(top, EMITTER_LABEL[port], port, x, y)
    label(top, rules.MET1_LABEL, "b", centre, -TAP_GAP - TAP_WIDTH // 2)
    return top
