"""MiM capacitor array."""

from rickl.layout import rules
from rickl.layout.draw import box, label, nm, positions
from rickl.params import MimArray

# Plates, spine and feed, in um
MIM_BOTTOM_ENCLOSURE = 0.2   # met3 around capm, as the kit's generator draws it
MIM_FEED_CLEARANCE = 1.2     # top-plate feed to bottom-plate met3, in plan
MIM_FEED_WIDTH = 3.5         # over 3 um, so that wide-metal rules see one shape
MIM_SPINE_WIDTH = 1.0

VIA = nm(rules.VIA3_1)
VIA_SPACE = nm(rules.VIA3_2)
BOTTOM = nm(MIM_BOTTOM_ENCLOSURE)
TOP_INSET = nm(rules.CAPM_4 - rules.M4_3)

# Rows keep separate bottom plates, columns share theirs
COLUMN_GAP = nm(rules.CAPM_2A)
ROW_GAP = max(nm(rules.CAPM_2B) + 2 * BOTTOM, nm(rules.CAPM_11) + BOTTOM)


def units_right(params):
    """Right edge of the last column of capm, in database units."""
    return (params.columns - 1) * (nm(params.unit_w) + COLUMN_GAP) + nm(params.unit_w)


def spine_centre(params):
    """x of the bottom-plate spine's centre, in database units."""
    return units_right(params) + BOTTOM + nm(MIM_SPINE_WIDTH) // 2


def mim_array(layout, params=MimArray(), name="mim_array", ports=True):
    """Draw the array; ports top (met4, the RF side) and bot (met3), labelled unless ports=False."""
    cell = layout.create_cell(name)
    width = nm(params.unit_w)
    length = nm(params.unit_l)
    pitch_x = width + COLUMN_GAP
    pitch_y = length + ROW_GAP
    right = units_right(params)
    spine = right + BOTTOM + nm(MIM_SPINE_WIDTH)
    top_plate = (params.rows - 1) * pitch_y + length + BOTTOM
    feed_bottom = top_plate + nm(MIM_FEED_CLEARANCE)
    feed_top = feed_bottom + nm(MIM_FEED_WIDTH)

    # Units with their via3 fields
    for row in range(params.rows):
        y = row * pitch_y
        for column in range(params.columns):
            x = column * pitch_x
            box(cell, rules.CAPM, x, y, x + width, y + length)
            via_x = positions(x, x + width, VIA, VIA_SPACE, nm(rules.CAPM_4))
            via_y = positions(y, y + length, VIA, VIA_SPACE, nm(rules.CAPM_4))
            for left in via_x:
                for bottom in via_y:
                    box(cell, rules.VIA3, left, bottom, left + VIA, bottom + VIA)

        # Bottom plates of one row, joined to the spine on the far side from the feed
        box(cell, rules.MET3, -BOTTOM, y - BOTTOM, spine, y + length + BOTTOM)

    box(cell, rules.MET3, right + BOTTOM, -BOTTOM, spine, top_plate)

    # Top plates joined up each column to the feed, which clears the met3
    for column in range(params.columns):
        x = column * pitch_x
        box(cell, rules.MET4, x + TOP_INSET, TOP_INSET, x + width - TOP_INSET, feed_top)
    box(cell, rules.MET4, TOP_INSET, feed_bottom, right - TOP_INSET, feed_top)

    if not ports:
        return cell
    label(cell, rules.MET4_LABEL, "top", right // 2, (feed_bottom + feed_top) // 2)
    label(cell, rules.MET3_LABEL, "bot", (right + BOTTOM + spine) // 2, top_plate // 2)
    return cell


def capacitance(params):
    """Nominal plate-to-plate capacitance of the array in farads."""
    # Follows sky130_fd_pr__cap_mim_m3_1 of libs.tech/combined, sw_cap_mim_ca and sw_cap_mim_dw at nominal
    farads_per_um2 = 2.0e-15
    growth = 0.15
    return params.units * farads_per_um2 * (params.unit_w + growth) * (params.unit_l + growth)
