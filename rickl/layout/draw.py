"""Drawing helpers in micrometres on the 1 nm database grid."""

import klayout.db as db

from rickl.layout import rules

DBU = 0.001


def nm(value):
    return int(round(value / DBU))


def snap(value):
    step = nm(rules.GRID)
    return (value // step) * step


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def layer(layout, pair):
    return layout.layer(pair[0], pair[1])


def box(cell, pair, x0, y0, x1, y1):
    """Add a rectangle given in database units."""
    shape = db.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))
    cell.shapes(layer(cell.layout(), pair)).insert(shape)
    return shape


def region(cell, pair, shapes):
    cell.shapes(layer(cell.layout(), pair)).insert(shapes)


def label(cell, pair, text, x, y):
    cell.shapes(layer(cell.layout(), pair)).insert(db.Text(text, db.Trans(x, y)))


def positions(low, high, size, space, margin=0):
    """Lower edges of as many cuts of `size` as fit in [low, high], centred."""
    room = high - low - 2 * margin
    count = (room + space) // (size + space)
    if count < 1:
        return []
    span = count * size + (count - 1) * space
    start = snap(low + margin + (room - span) // 2)
    return [start + index * (size + space) for index in range(count)]


def cut_column(cell, pair, x_centre, y_low, y_high, size, space, margin=0):
    """A column of square cuts centred on x_centre; returns their boxes."""
    half = size // 2
    return [box(cell, pair, x_centre - half, y, x_centre + half, y + size)
            for y in positions(y_low, y_high, size, space, margin)]


def cut_row(cell, pair, y_centre, x_low, x_high, size, space, margin=0):
    """A row of square cuts centred on y_centre; returns their boxes."""
    half = size // 2
    return [box(cell, pair, x, y_centre - half, x + size, y_centre + half)
            for x in positions(x_low, x_high, size, space, margin)]


# Metal around any via, above the two-sided rules (via.5a, via2.5, via3.5)
VIA_PAD = 0.1

# Cuts and pads of each step up the metal stack
STACK = (
    (rules.MET1, rules.VIA, rules.VIA_1A, rules.VIA_2),
    (rules.MET2, rules.VIA2, rules.VIA2_1A, rules.VIA2_2),
    (rules.MET3, rules.VIA3, rules.VIA3_1, rules.VIA3_2),
    (rules.MET4, None, None, None),
)


def via_stack(cell, x0, y0, x1, y1, bottom, top):
    """Pads on every metal from bottom to top over one rectangle, with via arrays between them."""
    metals = [step[0] for step in STACK]
    first, last = metals.index(bottom), metals.index(top)
    margin = nm(VIA_PAD)
    for index in range(first, last + 1):
        box(cell, metals[index], x0, y0, x1, y1)
        if index == last:
            break
        _, cut, size, space = STACK[index]
        size, space = nm(size), nm(space)
        for left in positions(x0, x1, size, space, margin):
            for low in positions(y0, y1, size, space, margin):
                box(cell, cut, left, low, left + size, low + size)
