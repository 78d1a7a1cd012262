"""LEF abstracts of analog blocks."""

import argparse
import sys
from pathlib import Path

import klayout.db as db

from rickl.layout import rules

DIRECTIONS = ("INPUT", "OUTPUT", "INOUT", "FEEDTHRU")
USES = ("SIGNAL", "ANALOG", "POWER", "GROUND", "CLOCK")
SUPPLIES = {"vss": "GROUND", "vdd": "POWER"}


class LefError(Exception):
    pass


class Pin:
    def __init__(self, name):
        self.name = name
        self.direction = "INOUT"
        self.use = SUPPLIES.get(name.lower(), "SIGNAL")
        self.metal = {}


def number(value):
    """A length in nm as microns with three decimals, never -0.000."""
    sign = "-" if value < 0 else ""
    return f"{sign}{abs(value) // 1000}.{abs(value) % 1000:03d}"


def load(gds, name):
    """The layout and its cell; keep the layout, or klayout frees the cell with it."""
    path = Path(gds)
    if not path.is_file():
        raise LefError(f"no GDS at {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LefError(f"{path} is not a readable layout: {error}") from None
    if not layout.has_cell(name):
        tops = ", ".join(sorted(cell.name for cell in layout.top_cells()))
        raise LefError(f"{path} holds no cell {name} (top cells: {tops or 'none'})")
    return layout, layout.cell(name)


def flat(cell, pair, scale):
    index = cell.layout().find_layer(*pair)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).transformed(scale).merged()


def labels(cell, pair, scale):
    index = cell.layout().find_layer(*pair)
    if index is None:
        return []
    found = []
    for shape in cell.shapes(index).each():
        if shape.is_text():
            found.append(shape.text.transformed(scale))
    return found


def collect(cell, mapping=None):
    """Pins by name with their metal, and the metal left over, both per LEF layer."""
    # Work in nm whatever the GDS unit
    scale = db.ICplxTrans(cell.layout().dbu / 0.001)
    pins, rest = {}, {}

    # Take the metal under each top-cell label
    for lef, (drawn, label_layer, _) in rules.METALS.items():
        metal = flat(cell, drawn, scale)
        taken = db.Region()
        for text in labels(cell, label_layer, scale):
            hits = metal.interacting(db.Texts(text))
            if hits.is_empty():
                point = text.trans.disp
                raise LefError(f"label {text.string} at ({number(point.x)}, {number(point.y)}) "
                               f"is on no {lef} shape of {cell.name}")
            pin = pins.setdefault(text.string, Pin(text.string))
            pin.metal[lef] = pin.metal.get(lef, db.Region()) + hits
            taken += hits
        rest[lef] = metal - taken

    # Apply the caller's directions and uses
    for name, (direction, use) in (mapping or {}).items():
        if name not in pins:
            raise LefError(f"{cell.name} has no label {name}")
        if direction:
            pins[name].direction = direction
        if use:
            pins[name].use = use
    return pins, rest


def shapes(region):
    """RECT and POLYGON lines of a region, sorted."""
    lines = []
    for piece in region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids).each():
        if piece.is_box():
            box = piece.bbox()
            corners = (box.left, box.bottom, box.right, box.top)
            lines.append((0, corners, "RECT " + " ".join(number(value) for value in corners)))
        else:
            corners = tuple(value for point in piece.each_point_hull() for value in (point.x, point.y))
            lines.append((1, corners, "POLYGON " + " ".join(number(value) for value in corners)))
    return [line for _, _, line in sorted(lines)]


def layer_block(metal, indent):
    lines = []
    for lef in rules.METALS:
        region = metal.get(lef)
        if region is None or region.is_empty():
            continue
        lines.append(f"{indent}LAYER {lef} ;")
        lines += [f"{indent}  {shape} ;" for shape in shapes(region)]
    return lines


def abstract(cell, mapping=None):
    """LEF text of one cell as CLASS BLOCK."""
    scale = db.ICplxTrans(cell.layout().dbu / 0.001)
    if cell.bbox().empty():
        raise LefError(f"{cell.name} has no shapes")
    box = cell.bbox().transformed(scale)
    pins, rest = collect(cell, mapping)

    # Write the header and outline
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell.name}",
        "  CLASS BLOCK ;",
        f"  FOREIGN {cell.name} ;",
        # Shapes keep the cell's own coordinates and ORIGIN is minus its lower-left corner,
        # which is how signoff's lef check lays the outline over the GDS.
        f"  ORIGIN {number(-box.left)} {number(-box.bottom)} ;",
        f"  SIZE {number(box.width())} BY {number(box.height())} ;",
        "  SYMMETRY X Y ;",
    ]

    # Write the pins by name
    for name in sorted(pins):
        pin = pins[name]
        lines += [f"  PIN {name}", f"    DIRECTION {pin.direction} ;", f"    USE {pin.use} ;", "    PORT"]
        lines += layer_block(pin.metal, "      ")
        lines += ["    END", f"  END {name}"]

    # Cover the remaining metal with OBS
    covered = layer_block(rest, "    ")
    if covered:
        lines += ["  OBS", *covered, "  END"]

    lines += [f"END {cell.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write(gds, name, out, mapping=None):
    layout, cell = load(gds, name)
    text = abstract(cell, mapping)
    path = Path(out)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path, text


def pin_option(value):
    name, _, rest = value.partition("=")
    direction, colon, use = rest.upper().partition(":")
    if not name or direction not in DIRECTIONS or (colon and use not in USES):
        raise argparse.ArgumentTypeError(
            f"{value!r}: give NAME=DIRECTION[:USE], DIRECTION one of {' '.join(DIRECTIONS)}, "
            f"USE one of {' '.join(USES)}")
    return name, (direction, use or None)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rickl.lef",
                                     description="Write the LEF abstract of one cell of a GDS.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("out")
    parser.add_argument("--pin", action="append", type=pin_option, default=[], metavar="NAME=DIRECTION[:USE]",
                        help="direction and use of a pin (default INOUT, SIGNAL; vss GROUND, vdd POWER)")
    args = parser.parse_args(argv)
    try:
        path, text = write(args.gds, args.cell, args.out, dict(args.pin))
    except LefError as error:
        print(f"rickl.lef: {error}", file=sys.stderr)
        return 1
    pins = text.count("\n  PIN ")
    print(f"wrote {path}: {args.cell}, {pins} pins")
    return 0


if __name__ == "__main__":
    sys.exit(main())
