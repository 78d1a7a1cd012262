"""Power-on and wake-up detector layout."""

import klayout.db as db

from rickl.layout import rules
from rickl.layout.draw import box, label, layer, new_layout, nm, snap, via_stack
from rickl.layout.guard_ring import guard_ring
from rickl.layout.mos import draw as draw_mos
from rickl.layout.pnp_array import pnp_array
from rickl.layout.poly_string import poly_string
from rickl.params import Detector, GuardRing
from rickl.schematic.detector import devices, strings

# Floorplan, in um
PAD = 0.4                 # via stack side at every pin and track
STACK_PAD = 0.64          # width of the met3 pad in a stack down from above, which stands alone (met3.6)
COLUMN = {False: 0.6, True: 1.0}  # pin column pitch right of a transistor, below and above the channel
DEVICE_GAP = 1.5          # last pin column to the next transistor's outline
CHANNEL_MARGIN = 1.5      # device rows to the first and last track
TRACK = 0.7               # track pitch in the channel
TOP_GAP = 3.0             # between neighbouring parts above the channel

# Transistors below the channel from left to right: supply, bias, main comparator, enable comparator.
# Each comparator's input pair sits side by side, so that both gates see the same stub and track.
ROW = ("MP", "MC1", "MC2", "MH", "MB", "MS", "MN", "MK", "MKC", "MG5",
       "MT1", "MT2", "M1", "M2", "M3", "M4", "M7", "M8", "M5", "M6",
       "MET1", "MET2", "ME2A", "ME1", "ME2B", "ME2C", "ME3", "ME4", "ME7")

# Above the channel: strings, the PNP array, and the rest of the transistors; both R1 halves side by side
# in the same direction
TOP = ("XR1A", "XR1B", "XR2", "XQ", "XRB", "XRG",
       "ME8", "ME5", "ME6", "MG1", "MG2", "MG3", "MG4", "MI1", "MI2", "MD", "MV", "MO")

# Tracks from the bottom up: the comparator inputs together in the middle, valid off the rail's track
TRACK_ORDER = ("vss", "valid", "vk", "o4", "o5", "gm", "o3", "e3", "om", "em", "o2", "e2", "o1", "e1", "otail",
               "etail", "nn", "p", "e8", "th", "nb", "nk", "vc1", "vg", "vloc", "vdd")

PNP_NETS = {"e1": "p", "e8": "e8", "b": "vss", "c": "vss"}

# String taps that nothing else joins, so they get no track
UNROUTED = ("t1a", "tb", "tg")


def labels(cell):
    """Every port label in a cell as {text: (layer pair, x, y)}."""
    layout = cell.layout()
    found = {}
    for pair in (rules.MET1_LABEL, rules.MET2_LABEL, rules.MET3_LABEL):
        for shape in cell.shapes(layer(layout, pair)).each():
            if shape.is_text():
                found[shape.text_string] = (pair, shape.text.x, shape.text.y)
    return found


LABEL_METALS = {rules.MET1_LABEL: rules.MET1, rules.MET2_LABEL: rules.MET2, rules.MET3_LABEL: rules.MET3}


def string_ports(params):
    """Port label points of a poly string, read off a scratch copy drawn with its labels."""
    scratch = new_layout()
    return labels(poly_string(scratch, params, name="scratch"))


def pnp_ports(params):
    scratch = new_layout()
    return labels(pnp_array(scratch, params, name="scratch"))


def place_mos(core, drawn, name, entry, x, base, pins, from_above):
    """Place one transistor with its left edge at x and its pin columns; return the next x and its outline."""
    layout = core.layout()
    half = nm(PAD) // 2
    mos, drain, gate, source, body = entry
    if mos not in drawn:
        drawn[mos] = draw_mos(layout, mos, f"{name}_mos{len(drawn) + 1}")
    cell, terminals = drawn[mos]
    outline = cell.bbox()
    origin = db.Vector(x - outline.left, base(outline))
    core.insert(db.CellInstArray(cell.cell_index(), db.Trans(origin)))

    # Gate column at the pad, then d, s and b columns with met1 tabs out to them
    gate_box = terminals["g"]
    pins.append((gate, origin.x + gate_box.center().x, origin.y + gate_box.center().y, rules.MET1, from_above))
    right = origin.x + terminals["s"].right
    for index, (terminal, net) in enumerate((("d", drain), ("s", source), ("b", body))):
        column = right + (index + 1) * nm(COLUMN[from_above])
        shape = terminals[terminal].moved(origin)
        box(core, rules.MET1, shape.right - nm(0.1), shape.bottom, column + half, shape.top)
        pins.append((net, column, shape.center().y, rules.MET1, from_above))
    return max(origin.x + outline.right, right + 3 * nm(COLUMN[from_above]) + half) + nm(DEVICE_GAP), outline


def string_parts(params):
    """Parameter set of each string instance above the channel."""
    return {"XR1A": params.r1, "XR1B": params.r1, "XR2": params.r2, "XRB": params.bias, "XRG": params.gate}


def string_names(params, name="detector"):
    """Cell name of each distinct string, one cell per parameter set, numbered as detector() places them."""
    parts = string_parts(params)
    names = {}
    for part in TOP:
        if part in parts and parts[part] not in names:
            names[parts[part]] = f"{name}_string{len(names) + 1}"
    return names


def detector(layout, params=Detector(), name="detector"):
    """Draw the detector in one guard ring; ports vdd and valid (met3 tracks) and vss (the ring)."""
    core = layout.create_cell(f"{name}_core")
    pad = nm(PAD)
    half = pad // 2
    pins = []   # (net, x, y, metal, from_above)

    # Transistors below the channel, each with its gate column on the left and d, s, b columns on the right
    table = {entry[0]: entry[1:] for entry in devices(params)}
    placed = sorted(device for device in ROW + TOP if device in table)
    if placed != sorted(table):
        raise ValueError(f"detector layout places {placed}, the schematic has {sorted(table)}")
    drawn = {}
    x = 0
    row_top = 0
    for device in ROW:
        x, outline = place_mos(core, drawn, name, table[device], x, lambda outline: 0, pins, False)
        row_top = max(row_top, outline.top)

    # Channel of horizontal met3 tracks above the row
    channel_bottom = row_top + nm(CHANNEL_MARGIN)
    track_y = {net: channel_bottom + index * nm(TRACK) for index, net in enumerate(TRACK_ORDER)}
    channel_top = channel_bottom + (len(TRACK_ORDER) - 1) * nm(TRACK)

    # Strings and the PNP array above the channel, their ports facing it
    top_base = channel_top + nm(CHANNEL_MARGIN) + pad
    string_table = {entry[0]: entry[2:] for entry in strings(params)}
    string_params = string_parts(params)
    cell_names = string_names(params, name)
    string_cells = {}
    x = 0
    for part in TOP:
        if part in table:
            x, _ = place_mos(core, drawn, name, table[part], x, lambda outline: top_base - outline.bottom, pins,
                             True)
            continue
        if part == "XQ":
            cell = pnp_array(layout, params.reference, name=f"{name}_pnp", ring=GuardRing())
            ports = pnp_ports(params.reference)
            nets = PNP_NETS
        else:
            part_params = string_params[part]
            if part_params not in string_cells:
                string_cells[part_params] = poly_string(layout, part_params, ports=False,
                                                        name=cell_names[part_params])
            cell = string_cells[part_params]
            ports = string_ports(part_params)
            _, nets = string_table[part]
        outline = cell.bbox()
        origin = db.Vector(x - outline.left, top_base - outline.bottom)
        core.insert(db.CellInstArray(cell.cell_index(), db.Trans(origin)))
        for port, net in nets.items():
            # A string's vss is its body, the substrate, which the ring ties
            if net in UNROUTED or (part != "XQ" and port == "vss"):
                continue
            if port not in ports:
                raise ValueError(f"{part} has no port label {port}")
            pair, px, py = ports[port]
            pins.append((net, origin.x + px, origin.y + py, LABEL_METALS[pair], True))
        x = origin.x + outline.right + nm(TOP_GAP)

    # Stubs: met2 up from the row, met4 down from the strings and the array, each to its net's track
    spans = {}
    missing = sorted({net for net, *_ in pins if net not in track_y})
    if missing:
        raise ValueError(f"nets without a track in TRACK_ORDER: {', '.join(missing)}")
    for net, px, py, metal, from_above in pins:
        px = snap(px)
        py = snap(py)
        ty = track_y[net]
        if from_above:
            wide = nm(STACK_PAD) // 2
            via_stack(core, px - half, py - half, px + half, py + half, metal, rules.MET4)
            box(core, rules.MET3, px - wide, py - half, px + wide, py + half)
            box(core, rules.MET4, px - half, ty - half, px + half, py + half)
            via_stack(core, px - half, ty - half, px + half, ty + half, rules.MET3, rules.MET4)
        else:
            via_stack(core, px - half, py - half, px + half, py + half, metal, rules.MET2)
            box(core, rules.MET2, px - half, py - half, px + half, ty + half)
            via_stack(core, px - half, ty - half, px + half, ty + half, rules.MET2, rules.MET3)
        low, high = spans.get(net, (px, px))
        spans[net] = (min(low, px), max(high, px))

    # Tracks, vdd, valid and vss reaching the channel's left end for the ports and the ring
    for net, (low, high) in spans.items():
        if net in ("vdd", "valid", "vss"):
            low = 0
        box(core, rules.MET3, low - half, track_y[net] - half, high + half, track_y[net] + half)

    # Ring, with the vss track tied to its left side
    top = guard_ring(core, params.ring, name=name)
    inner_left = db.Box(core.bbox()).left - nm(params.ring.spacing)
    ring_width = nm(params.ring.width)
    y = track_y["vss"]
    via_stack(top, inner_left - ring_width, y - half, inner_left, y + half, rules.MET1, rules.MET3)
    box(top, rules.MET3, inner_left - ring_width, y - half, half, y + half)
    for port in ("vdd", "valid"):
        label(top, rules.MET3_LABEL, port, 0, track_y[port])
    return top
