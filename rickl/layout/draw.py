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
