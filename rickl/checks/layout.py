"""Project layout check."""

import argparse
import fnmatch
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from rickl import build, sizes
from rickl.layout import detector as detector_layout
from rickl.layout import rules
from rickl.layout.rectifier import ARRAYS, array_names
from rickl.params import Detector, MimArray, Rectifier

METALS = {name: drawn for name, (drawn, _, _) in rules.METALS.items()}

DEVICE_CELLS = ("native_diode*", "mim_array*")
RF = "rf"
VSS = "vss"
SPACING = 1.0
RULES = {1: "guard ring", 2: "rf spacing", 3: "mim bottom plate", 4: "mim unit size",
         5: "poly segment size"}


class CheckError(Exception):
    """The check could not run."""


def position(where, dbu):
    return f"({where.x * dbu:.3f}, {where.y * dbu:.3f}) um"


def point(box, dbu):
    return position(box.center(), dbu)


def span(box, dbu):
    return (f"({box.left * dbu:.3f}, {box.bottom * dbu:.3f})-"
            f"({box.right * dbu:.3f}, {box.top * dbu:.3f}) um")


def layer_name(pair):
    names = {value: key for key, value in METALS.items()}
    names.update({rules.DIFF: "diff", rules.TAP: "tap", rules.CAPM: "capm", rules.POLY: "poly",
                  rules.POLYRES: "polyres"})
    return f"{names.get(pair, 'layer')} ({pair[0]}/{pair[1]})"


def load(path, cell_name=None):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no such file {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {str(error).splitlines()[0]}") from None
    if cell_name is not None:
        if not layout.has_cell(cell_name):
            raise CheckError(f"{path} has no cell {cell_name}")
        return layout, layout.cell(cell_name)
    tops = layout.top_cells()
    if not tops:
        raise CheckError(f"{path} holds no cells")
    if len(tops) > 1:
        names = ", ".join(cell.name for cell in tops)
        raise CheckError(f"{path} has several top cells ({names}); choose one with --cell")
    return layout, tops[0]


def rectifier_arrays(name, params=Rectifier()):
    """MiM array cells that rectifier() draws below the top cell `name`, with their parameter sets."""
    names = array_names(params, name)
    return {names[role]: getattr(params, role) for role in ARRAYS}


def detector_strings(name, params=Detector()):
    """String cells that detector() draws below the top cell `name`, with their parameter sets."""
    return {cell: string for string, cell in detector_layout.string_names(params, name).items()}


def reference_strings(name):
    """String cells of the reference cell `name` as rickl.build writes it."""
    if name not in build.CELLS:
        raise CheckError(f"--reference {name!r} is no reference cell; the cells are "
                         f"{', '.join(build.CELLS)}")
    if name not in build.STRINGS:
        raise CheckError(f"--reference {name!r} draws no poly string")
    return dict(build.STRINGS[name])


def parse_array(text):
    """One --array value, CELL=UNIT_W,UNIT_L,ROWS,COLUMNS, as (cell name, MimArray)."""
    name, _, values = text.partition("=")
    fields = values.split(",")
    if not name or len(fields) != 4:
        raise CheckError(f"--array {text!r} is not CELL=UNIT_W,UNIT_L,ROWS,COLUMNS")
    try:
        params = MimArray(unit_w=float(fields[0]), unit_l=float(fields[1]),
                          rows=int(fields[2]), columns=int(fields[3]))
    except ValueError as error:
        raise CheckError(f"--array {text!r}: {error}") from None
    return name, params


def is_device(cell):
    """A cell named like a primitive, or one that draws diffusion or capm itself."""
    if any(fnmatch.fnmatchcase(cell.name, pattern) for pattern in DEVICE_CELLS):
        return True
    layout = cell.layout()
    for pair in (rules.DIFF, rules.CAPM):
        index = layout.find_layer(*pair)
        if index is not None and not cell.shapes(index).is_empty():
            return True
    return False


def device_instances(top):
    """Topmost device cell placements below `top`, with their transformations into it."""
    found = []

    def walk(cell, trans):
        for instance in cell.each_inst():
            child = instance.cell
            for step in instance.cell_inst.each_cplx_trans():
                placed = trans * step
                if is_device(child):
                    found.append((child, placed))
                else:
                    walk(child, placed)

    walk(top, db.ICplxTrans())
    return found


class Flat:
    """Flattened layers of one cell, with and without the device cells."""

    def __init__(self, layout, top):
        self.layout = layout
        self.top = top
        self.instances = device_instances(top)
        self.devices = {cell.cell_index() for cell, _ in self.instances}

    def index(self, pair):
        return self.layout.find_layer(*pair)

    def all(self, pair):
        index = self.index(pair)
        if index is None:
            return db.Region()
        return db.Region(self.top.begin_shapes_rec(index)).merged()

    def routing(self, pair):
        """Shapes of `pair` drawn outside device cells."""
        index = self.index(pair)
        if index is None:
            return db.Region()
        shapes = self.top.begin_shapes_rec(index)
        if self.devices:
            shapes.unselect_cells(list(self.devices))
        return db.Region(shapes).merged()

    def texts(self):
        """Labels drawn in the top cell itself, with the metal each one names."""
        found = []
        # Port labels may sit on the pin layer as well as the label layer
        for name, (_, *text_layers) in rules.METALS.items():
            for pair in text_layers:
                index = self.index(pair)
                if index is None:
                    continue
                for shape in self.top.shapes(index).each(db.Shapes.STexts):
                    found.append((shape.text_string, name, db.Point(shape.text.trans.disp)))
        return found


class Nets:
    """Flat connectivity of the SKY130 stack up to met5."""

    def __init__(self, flat):
        self.l2n = db.LayoutToNetlist(flat.top.name, flat.layout.dbu)
        self.layers = {}

        # Split the diffusion at the gates so that source and drain stay apart
        diff = flat.all(rules.DIFF)
        poly = flat.all(rules.POLY)
        via3 = flat.all(rules.VIA3)
        capm = flat.all(rules.CAPM)
        drawn = {
            "sd": diff - poly,
            "tap": flat.all(rules.TAP),
            "poly": poly,
            "licon": flat.all(rules.LICON),
            "mcon": flat.all(rules.MCON),
            "via": flat.all(rules.VIA),
            "via2": flat.all(rules.VIA2),
            "via3_plate": via3 & capm,
            "via3": via3 - capm,
            "capm": capm,
            "via4": flat.all(rules.VIA4),
        }
        drawn.update({name: flat.all(pair) for name, pair in METALS.items()})
        for name, region in drawn.items():
            self.l2n.register(region, name)
            self.l2n.connect(region)
            self.layers[name] = region

        # Via3 on capm is the top-plate contact; capm never touches the met3 below it
        stack = [("sd", "licon"), ("tap", "licon"), ("poly", "licon"), ("licon", "li1"),
                 ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"), ("via", "met2"),
                 ("met2", "via2"), ("via2", "met3"), ("met3", "via3"), ("via3", "met4"),
                 ("capm", "via3_plate"), ("via3_plate", "met4"), ("met4", "via4"),
                 ("via4", "met5")]
        for lower, upper in stack:
            self.l2n.connect(self.layers[lower], self.layers[upper])
        self.l2n.extract_netlist()

    def probe(self, metal, where):
        return self.l2n.probe_net(self.layers[metal], where)

    def shapes(self, nets, name):
        region = db.Region()
        for net in nets:
            region += self.l2n.shapes_of_net(net, self.layers[name], True)
        return region.merged()


def labelled(flat, nets, text, out):
    """Nets under the top-cell labels `text`, keyed by cluster id."""
    found = {}
    for string, metal, where in flat.texts():
        if string != text:
            continue
        net = nets.probe(metal, where)
        if net is None:
            out(f"the '{text}' label on {metal} at {position(where, flat.layout.dbu)} "
                f"is on no {metal} shape and is ignored")
        else:
            found[net.cluster_id] = (net, metal, where)
    return found


def net_names(flat, nets):
    names = {}
    for string, metal, where in flat.texts():
        net = nets.probe(metal, where)
        if net is not None:
            names.setdefault(net.cluster_id, string)
    return names


def inner_point(polygon):
    """A point inside the polygon, for probing its net."""
    for piece in polygon.decompose_trapezoids():
        return piece.bbox().center()
    return polygon.bbox().center()


def check_rings(flat, nets, vss, out):
    dbu = flat.layout.dbu
    tap = flat.all(rules.TAP)
    vss_tap = nets.shapes(vss, "tap")
    holes = db.Region()
    loose = db.Region()
    rings = 0
    for polygon in tap.each():
        if polygon.holes() == 0:
            continue
        target = loose
        if not db.Region(polygon).interacting(vss_tap).is_empty():
            target = holes
            rings += 1
        for hole in range(polygon.holes()):
            target.insert(db.Polygon(list(polygon.each_point_hole(hole))))

    violations = []
    counts = []
    for pair in (rules.DIFF, rules.CAPM):
        devices = flat.all(pair)
        counts.append(f"{devices.count()} {layer_name(pair)}")
        for polygon in devices.not_inside(holes.merged()).each():
            where = point(polygon.bbox(), dbu)
            if db.Region(polygon).inside(loose.merged()).count():
                reason = "sits in a closed tap ring that is not on vss"
            else:
                reason = "is not inside a closed tap ring"
            violations.append((1, f"{layer_name(pair)} at {where} {reason}"))
    out(f"rule 1 checks {' and '.join(counts)} shapes against {rings} closed tap ring(s) on vss")
    return violations


def check_spacing(flat, nets, rf, names, out):
    dbu = flat.layout.dbu
    limit = int(round(SPACING / dbu))
    rf_nets = [net for net, _, _ in rf.values()]
    rf_shapes = {name: nets.shapes(rf_nets, name) for name in METALS}

    # Find the device placements that have a terminal on rf
    excluded = db.Region()
    for cell, trans in flat.instances:
        for name, pair in METALS.items():
            index = flat.index(pair)
            if index is None:
                continue
            terminals = db.Region(cell.begin_shapes_rec(index)).transformed(trans)
            if terminals.interacting(rf_shapes[name]).count():
                box = cell.bbox().transformed(trans)
                excluded.insert(box)
                out(f"rule 2 leaves out other nets inside {cell.name} at {span(box, dbu)}, "
                    f"which has a terminal on rf")
                break

    violations = []
    routes = []
    for name, pair in METALS.items():
        route = rf_shapes[name] & flat.routing(pair)
        other = flat.all(pair) - rf_shapes[name] - excluded
        routes.append(f"{name} {route.count()}")
        pairs = route.separation_check(other, limit)
        if pairs.is_empty():
            continue

        # Report each spot once, with its smallest distance and the net it comes near
        for marker in pairs.polygons(1).merged().each():
            near = [edges for edges in pairs.each() if marker.bbox().contains(edges.bbox().center())]
            closest = min(near, key=lambda edges: edges.distance())
            neighbour = other.interacting(db.Region(closest.second.bbox().enlarged(1, 1)))
            net = None
            for polygon in neighbour.each():
                net = nets.probe(name, inner_point(polygon))
                break
            label = names.get(net.cluster_id) if net is not None else None
            target = f"net {label}" if label else "an unlabelled net"
            violations.append((2, f"{layer_name(pair)} at {point(marker.bbox(), dbu)}: rf routing "
                                  f"is {closest.distance() * dbu:.3f} um from {target}, "
                                  f"limit {SPACING:.1f} um"))
    out(f"rule 2 checks that rf routing keeps {SPACING:.1f} um from every other net on the same "
        f"metal; rf routing is the rf net drawn outside device cells "
        f"(polygons: {', '.join(routes)})")
    return violations


def check_plates(flat, nets, rf, out):
    dbu = flat.layout.dbu
    capm = flat.all(rules.CAPM)
    plates = nets.shapes([net for net, _, _ in rf.values()], "met3")
    violations = []
    for polygon in capm.each():
        if db.Region(polygon).overlapping(plates).count():
            violations.append((3, f"{layer_name(rules.MET3)} under capm at "
                                  f"{point(polygon.bbox(), dbu)} is on the rf net"))
    out(f"rule 3 checks the met3 under {capm.count()} capm shape(s)")
    return violations


def placements(top, names, index):
    """Placements of the cells in `names`, and of the other cells that draw layer `index` themselves."""
    placed = []
    loose = []

    def walk(cell, trans):
        if cell.name in names:
            placed.append((cell, trans))
            return
        if not cell.shapes(index).is_empty():
            loose.append((cell, trans))
        for instance in cell.each_inst():
            for step in instance.cell_inst.each_cplx_trans():
                walk(instance.cell, trans * step)

    walk(top, db.ICplxTrans())
    return placed, loose


def database_units(owner, value, dbu):
    steps = value / dbu
    if abs(steps - round(steps)) > 1e-6:
        raise CheckError(f"{owner} = {value} um is not a whole number of database units ({dbu} um)")
    return int(round(steps))


def size(box, dbu):
    return f"{box.width() * dbu:.3f} x {box.height() * dbu:.3f} um"


@dataclass(frozen=True)
class Pieces:
    """Words and layers of a primitive drawn in equal pieces: MiM units or poly segments."""

    rule: int
    layer: tuple
    piece: str
    kind: str
    owner: str
    short: str
    clip: tuple = None


UNITS = Pieces(4, rules.CAPM, "capm unit", "array", "MiM array", "capm")
SEGMENTS = Pieces(5, rules.POLYRES, "segment", "string", "poly string", "polyres", clip=rules.POLY)


def piece_size(params, cell, dbu):
    """Width, length, count and the count's description of one piece of a MimArray or PolyString."""
    if isinstance(params, MimArray):
        return (database_units(f"{cell} unit_w", params.unit_w, dbu),
                database_units(f"{cell} unit_l", params.unit_l, dbu),
                params.units, f"{params.rows} x {params.columns} = {params.units}",
                f"{params.rows} x {params.columns} units")
    return (database_units(f"{cell} width", params.width, dbu),
            database_units(f"{cell} length", params.length, dbu),
            params.segments, str(params.segments), f"{params.segments} segments")


def check_pieces(layout, top, cells, pieces, out):
    """Every piece of every placed cell exactly its parameter set's size, and as many as it gives."""
    dbu = layout.dbu
    index = layout.find_layer(*pieces.layer)
    if index is None:
        index = layout.layer(*pieces.layer)
    clip = None
    if pieces.clip is not None:
        clip_index = layout.find_layer(*pieces.clip)
        clip = db.Region() if clip_index is None else db.Region(top.begin_shapes_rec(clip_index)).merged()
    placed, loose = placements(top, cells, index)
    violations = []
    rule = pieces.rule

    # Compare every piece of each placed cell with its parameter set
    count = 0
    for cell, trans in placed:
        width, length, wanted, described, _ = piece_size(cells[cell.name], cell.name, dbu)
        if trans.is_ortho() and round(trans.angle) % 180 == 90:
            width, length = length, width
        expected = db.Box(0, 0, width, length)
        shapes = db.Region(cell.begin_shapes_rec(index)).transformed(trans)
        shapes = (shapes & clip if clip is not None else shapes).merged()
        where = f"{cell.name} at {span(cell.bbox().transformed(trans), dbu)}"
        count += shapes.count()
        for polygon in shapes.each():
            box = polygon.bbox()
            if not polygon.is_box():
                found = f"not a rectangle (its box is {size(box, dbu)})"
            elif (box.width(), box.height()) != (width, length):
                found = size(box, dbu)
            else:
                continue
            what = layer_name(pieces.layer) + (" body" if clip is not None else "")
            violations.append((rule, f"{what} at {point(box, dbu)} in {where} is {found}, "
                                     f"the {pieces.piece.split()[-1]} is {size(expected, dbu)}"))
        if shapes.count() != wanted:
            violations.append((rule, f"{where} holds {shapes.count()} {pieces.piece}(s), not {described}"))

    # Flag cells that are never placed
    names = {cell.name for cell, _ in placed}
    for name, params in cells.items():
        if name not in names:
            violations.append((rule, f"no placement of the {pieces.kind} cell {name} "
                                     f"({piece_size(params, name, dbu)[4]}) in {top.name}"))

    # Report the layer outside every known cell
    for cell, trans in loose:
        shapes = db.Region(cell.shapes(index)).transformed(trans).merged()
        if cell.cell_index() == top.cell_index():
            for polygon in shapes.each():
                violations.append((rule, f"{layer_name(pieces.layer)} at {point(polygon.bbox(), dbu)} "
                                         f"is drawn in {top.name} itself, outside every {pieces.owner}"))
        else:
            violations.append((rule, f"{cell.name} at {span(shapes.bbox(), dbu)} draws "
                                     f"{shapes.count()} {pieces.short} shape(s) but is no known {pieces.owner}"))
    out(f"rule {rule} checks {count} {pieces.piece}(s) in {len(placed)} placement(s) of the {pieces.kind} cells "
        f"against their {pieces.piece.split()[-1]} size and count")
    return violations


def check_units(layout, top, arrays, out):
    return check_pieces(layout, top, arrays, UNITS, out)


def check_strings(layout, top, strings, out):
    return check_pieces(layout, top, strings, SEGMENTS, out)


def parse_rules(text):
    """A --rules value such as 1 or 1,2 as a sorted tuple of rule numbers."""
    try:
        chosen = sorted({int(word) for word in text.split(",")})
    except ValueError:
        raise CheckError(f"--rules {text!r} is not a list of rule numbers such as 1,2") from None
    unknown = [number for number in chosen if number not in RULES]
    if unknown or not chosen:
        raise CheckError(f"--rules {text!r} names no rule or an unknown one; the rules are "
                         f"{', '.join(map(str, RULES))}")
    return tuple(chosen)


def run(path, cell_name=None, out=print, arrays=None, chosen=tuple(RULES), strings=None):
    """Check one cell; return the violations as (rule, message) pairs.

    `arrays` maps MiM array cell names to their MimArray. Without it, the cells that
    rectifier() names below the checked cell are taken with the parameter set Rectifier().
    `strings` maps poly string cell names to their PolyString, or is a function that takes the
    checked cell's name and returns such a map. Without it no string cell is known.
    `chosen` names the rules to run; a block without an rf net or MiM arrays runs rules 1 and 5.
    """
    layout, top = load(path, cell_name)
    out(f"checking cell {top.name} of {path}")
    flat = Flat(layout, top)
    device_rules = [number for number in chosen if number != 5]
    if device_rules and flat.all(rules.DIFF).is_empty() and flat.all(rules.CAPM).is_empty():
        raise CheckError(f"no device (diff {rules.DIFF[0]}/{rules.DIFF[1]} or capm "
                         f"{rules.CAPM[0]}/{rules.CAPM[1]}) in {top.name}")
    if callable(strings):
        strings = strings(top.name)
    strings = strings or {}

    # Rule 5 alone with no string cell and no polyres would pass any file, so it stops instead
    if 5 in chosen and not device_rules and not strings and flat.all(rules.POLYRES).is_empty():
        raise CheckError(f"no string cell to look for and no polyres "
                         f"({rules.POLYRES[0]}/{rules.POLYRES[1]}) in {top.name}")
    for number, title in RULES.items():
        if number not in chosen:
            out(f"rule {number} {title} is not run on this cell")

    violations = []
    if device_rules:
        violations += check_devices(flat, out, arrays, chosen)
    if 5 in chosen:
        listed = [f"{name} {params.segments} segments of {params.width:.3f} x {params.length:.3f} um"
                  for name, params in strings.items()]
        out(f"rule 5 string cells: {'; '.join(listed) or 'none'}")
        violations += check_strings(layout, top, strings, out)
    return violations


def check_devices(flat, out, arrays, chosen):
    """Rules 1 to 4 on the flattened cell."""
    layout = flat.layout
    top = flat.top
    nets = Nets(flat)

    # Find the rf net for rules 2 and 3, and the vss net, from the top-cell labels
    rf = {}
    if 2 in chosen or 3 in chosen:
        rf = labelled(flat, nets, RF, out)
        if not rf:
            raise CheckError(f"no '{RF}' label on a metal shape in the top cell {top.name}")
        for _, metal, where in rf.values():
            out(f"rf net from the label on {metal} at {position(where, layout.dbu)}")
        if len(rf) > 1:
            out(f"the '{RF}' labels sit on {len(rf)} separate nets; all of them count as rf")
    vss = [net for net, _, _ in labelled(flat, nets, VSS, out).values()]
    if not vss:
        raise CheckError(f"no '{VSS}' label on a metal shape in the top cell {top.name}")
    if nets.shapes(vss, "tap").is_empty():
        # A ring without its tap is a broken ring, so rule 1 reports it rather than the check stopping
        out(f"the '{VSS}' net holds no tap, so no ring counts for rule 1")

    cells = sorted({cell.name for cell, _ in flat.instances})
    out(f"device cells: {', '.join(cells) or 'none'} ({len(flat.instances)} placements); "
        f"a device cell is named {' or '.join(DEVICE_CELLS)} or draws diff or capm itself")
    names = net_names(flat, nets)
    violations = check_rings(flat, nets, vss, out) if 1 in chosen else []
    if 2 in chosen:
        violations += check_spacing(flat, nets, rf, names, out)
    if 3 in chosen:
        violations += check_plates(flat, nets, rf, out)
    if 4 not in chosen:
        out("left out: the substrate, so taps join only through metal")
        return violations

    # Take the array parameter sets from Rectifier() unless they are given
    source = "as given"
    if arrays is None:
        arrays = rectifier_arrays(top.name)
        source = "of Rectifier(), by the cell names that rickl.layout.rectifier gives"
    listed = [f"{name} {params.unit_w:.3f} x {params.unit_l:.3f} um, "
              f"{params.rows} x {params.columns} units" for name, params in arrays.items()]
    out(f"rule 4 array cells {source}: {'; '.join(listed) or 'none'}")
    violations += check_units(layout, top, arrays, out)
    out("left out: rf shapes inside device cells (device terminals and MiM plates) as the rf "
        "side of rule 2, other-net shapes inside the boxes listed above, and the substrate, "
        "so taps join only through metal")
    return violations


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m rickl.checks.layout")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="cell to check (default: the top cell)")
    parser.add_argument("--size", help="parameter file whose arrays rule 4 takes (default: Rectifier())")
    parser.add_argument("--rules", default=",".join(map(str, RULES)),
                        help="rules to run, such as 1,5 for a block with no rf net or MiM array (default: all)")
    parser.add_argument("--array", action="append", metavar="CELL=UNIT_W,UNIT_L,ROWS,COLUMNS",
                        help="MiM array cell and its parameter set for rule 4, repeated for each "
                             "array (default: the arrays of Rectifier())")
    parser.add_argument("--detector", action="store_true",
                        help="string cells for rule 5 as detector() draws them from Detector() "
                             "under the checked cell's name")
    parser.add_argument("--reference", metavar="CELL",
                        help="string cells for rule 5 as rickl.build draws the reference cell CELL")
    args = parser.parse_args(argv)

    def out(line):
        print(f"layout: {line}")

    try:
        arrays = None
        if args.size is not None and args.array is not None:
            raise CheckError("give either --size or --array")
        if args.size is not None:
            try:
                size = sizes.read(args.size)
            except sizes.SizeError as error:
                raise CheckError(str(error)) from None
            arrays = rectifier_arrays(size.name, size.params)
        if args.array is not None:
            arrays = {}
            for text in args.array:
                name, params = parse_array(text)
                if arrays.setdefault(name, params) != params:
                    raise CheckError(f"--array gives {name} twice with different parameter sets")
        strings = None
        if args.detector and args.reference is not None:
            raise CheckError("give either --detector or --reference")
        if args.detector:
            strings = detector_strings
        if args.reference is not None:
            strings = reference_strings(args.reference)
        chosen = parse_rules(args.rules)
        violations = run(args.gds, args.cell, out, arrays, chosen, strings)
    except (CheckError, OSError, RuntimeError) as error:
        out(f"ERROR {error}")
        return 2
    for rule, message in violations:
        out(f"VIOLATION rule {rule} {RULES[rule]}: {message}")
    for rule, title in RULES.items():
        count = sum(1 for number, _ in violations if number == rule)
        if rule not in chosen:
            out(f"rule {rule} {title}: not run")
            continue
        out(f"rule {rule} {title}: {'PASS' if count == 0 else f'FAIL, {count} violation(s)'}")
    out("PASS" if not violations else f"FAIL, {len(violations)} violation(s)")
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main())
