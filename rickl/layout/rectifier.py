"""Zero-threshold multiplier layout."""

import klayout.db as db

from rickl.layout import rules
from rickl.layout.draw import box, label, nm, snap, via_stack
from rickl.layout.guard_ring import guard_ring
from rickl.layout.mim_array import (MIM_BOTTOM_ENCLOSURE, MIM_FEED_WIDTH, mim_array, spine_centre,
                                    units_right)
from rickl.layout.native_diode import (ANODE_BOTTOM, ANODE_TOP, CATHODE_BOTTOM, CATHODE_TOP,
                                       diffusion_length, native_diode)
from rickl.params import Rectifier

# Floorplan, in um
DIODE_GAP = 10.0          # between neighbouring diodes, room for the node strap
STRAP = 0.5               # node strap width on met1
PAD = 1.2                 # via stack pad side
CAP_CLEARANCE = 3.0       # diode row to the capacitor arrays
RF_SIDE = 4.0             # RF riser west of the first diode
RF_WIDTH = 1.5
OUT_WIDTH = 1.5
STORAGE_GAP = 3.0         # last strap to the storage feed
CAP_SPACING = 2.0         # between neighbouring arrays, over capm to unrelated met3 (capm.11)

ARRAYS = ("pump", "coupling", "storage")


def array_names(params=Rectifier(), name="rectifier"):
    """Cell name of the pump, coupling and storage array; equal pump and coupling share one cell."""
    if params.coupling == params.pump:
        return {"pump": f"{name}_capacitor", "coupling": f"{name}_capacitor",
                "storage": f"{name}_storage"}
    return {role: f"{name}_{role}" for role in ARRAYS}


def rectifier(layout, params=Rectifier(), name="rectifier"):
    """Draw the chain; ports rf (met4), out (met4) and vss (met1 on the ring)."""
    core = layout.create_cell(f"{name}_core")
    diode = native_diode(layout, params.diode, name=f"{name}_diode", ports=False)
    names = array_names(params, name)
    arrays = {}
    for role in ARRAYS:
        if names[role] not in arrays:
            arrays[names[role]] = mim_array(layout, getattr(params, role), name=names[role],
                                            ports=False)
    pump, coupling, storage = (arrays[names[role]] for role in ARRAYS)

    width = nm(params.diode.w)
    diode_width = diffusion_length(params.diode)

    # Each side holds one array for every two diodes
    span = max(db.Box(pump.bbox()).width(), db.Box(coupling.bbox()).width())
    pitch = snap(max(diode_width + nm(DIODE_GAP), (span + nm(CAP_SPACING) + 1) // 2 + nm(rules.GRID)))
    strap = nm(STRAP)
    pad = nm(PAD)
    a_low, a_high = width + ANODE_BOTTOM, width + ANODE_TOP
    diode_top = db.Box(diode.bbox()).top
    diode_bottom = db.Box(diode.bbox()).bottom

    # Diodes in one row, anode buses on top and cathode buses below
    for index in range(params.stages):
        core.insert(db.CellInstArray(diode.cell_index(), db.Trans(index * pitch, 0)))

    def strap_x(index):
        """Centre of the strap right of diode index (0-based), which is node n(index + 1)."""
        return snap(index * pitch + (diode_width + pitch) // 2)

    def node_x(node):
        """Centre of the strap of a chain node."""
        return strap_x(params.chain_nodes.index(node))

    # Node straps: cathode of one diode to the anode of the next, on met1
    for index in range(params.stages):
        x = strap_x(index)
        left = index * pitch + diode_width
        box(core, rules.MET1, left, CATHODE_BOTTOM, x + strap // 2, CATHODE_TOP)
        top = a_high if index < params.stages - 1 else CATHODE_TOP
        box(core, rules.MET1, x - strap // 2, CATHODE_BOTTOM, x + strap // 2, top)
        if index < params.stages - 1:
            box(core, rules.MET1, x - strap // 2, a_low, (index + 1) * pitch, a_high)

    # Capacitor rows above and below
    coupling_box = db.Box(coupling.bbox())
    pump_box = db.Box(pump.bbox())
    coupling_y = diode_top + nm(CAP_CLEARANCE) + pad - coupling_box.bottom
    pump_y = diode_bottom - nm(CAP_CLEARANCE) - pad - pump_box.top
    coupling_spine = spine_centre(params.coupling)
    feed_middle = units_right(params.pump) // 2
    for node in params.chain_nodes:
        x = node_x(node)
        if node in params.coupled_nodes:
            # Coupling array mirrored, so its bottom-plate spine sits over the strap
            core.insert(db.CellInstArray(coupling.cell_index(),
                                         db.Trans(db.Trans.M90, x + coupling_spine, coupling_y)))
            low = a_high + nm(CAP_CLEARANCE) // 2
            via_stack(core, x - pad // 2, low, x + pad // 2, low + pad, rules.MET1, rules.MET3)
            box(core, rules.MET1, x - strap // 2, a_low, x + strap // 2, low + pad)
            box(core, rules.MET3, x - pad // 2, low, x + pad // 2, coupling_y + coupling_box.bottom + pad)
        elif node in params.pumped_nodes:
            # Pump array with its top-plate feed towards the row
            core.insert(db.CellInstArray(pump.cell_index(), db.Trans(x - feed_middle, pump_y)))
            high = diode_bottom - nm(CAP_CLEARANCE) // 2
            via_stack(core, x - pad // 2, high - pad, x + pad // 2, high, rules.MET1, rules.MET4)
            box(core, rules.MET1, x - strap // 2, high - pad, x + strap // 2, CATHODE_TOP)
            box(core, rules.MET4, x - pad // 2, pump_y + pump_box.top - pad, x + pad // 2, high)

    # RF riser west of the first diode and the feed over the coupling arrays
    rf_x = -nm(RF_SIDE)
    rf_width = nm(RF_WIDTH)
    feed_top = coupling_y + coupling_box.top
    feed_bottom = feed_top - nm(MIM_FEED_WIDTH)
    box(core, rules.MET1, rf_x, a_low, 0, a_high)
    via_stack(core, rf_x, a_low - pad, rf_x + rf_width, a_high, rules.MET1, rules.MET4)
    box(core, rules.MET4, rf_x, a_low - pad, rf_x + rf_width, feed_top)
    last_coupling = node_x(params.coupled_nodes[-1])
    box(core, rules.MET4, rf_x, feed_bottom, last_coupling + coupling_spine, feed_top)

    # Storage turned so that its feed faces the last strap
    out_x = node_x("out")
    storage_box = db.Box(storage.bbox())
    coupling_east = last_coupling + coupling_spine + nm(MIM_BOTTOM_ENCLOSURE)
    storage_left = max(out_x + pad // 2, coupling_east) + nm(STORAGE_GAP)
    storage_trans = db.Trans(db.Trans.R90, storage_left + storage_box.top,
                             (CATHODE_BOTTOM + a_high) // 2 - (storage_box.left + storage_box.right) // 2)
    core.insert(db.CellInstArray(storage.cell_index(), storage_trans))
    out_low = CATHODE_BOTTOM - pad
    via_stack(core, out_x - pad // 2, out_low, out_x + pad // 2, CATHODE_TOP, rules.MET1, rules.MET4)
    box(core, rules.MET4, out_x - pad // 2, out_low, storage_left + pad, out_low + nm(OUT_WIDTH))

    # Ring, then the bottom plates tied to it
    top = guard_ring(core, params.ring, name=name)
    ring = db.Box(core.bbox()).enlarged(nm(params.ring.spacing), nm(params.ring.spacing))
    ring_width = nm(params.ring.width)
    for node in params.pumped_nodes:
        spine = node_x(node) - feed_middle + spine_centre(params.pump)
        via_stack(top, spine - pad // 2, ring.bottom - ring_width, spine + pad // 2, ring.bottom,
                  rules.MET1, rules.MET3)
        box(top, rules.MET3, spine - pad // 2, ring.bottom - ring_width, spine + pad // 2,
            pump_y + pump_box.bottom + pad)
    storage_spine = storage_trans * db.Box(spine_centre(params.storage) - pad // 2, 0,
                                           spine_centre(params.storage) + pad // 2, 1)
    spine_x = storage_spine.right - 2 * pad
    storage_top = storage_trans.trans(storage_box).top
    via_stack(top, spine_x - pad // 2, ring.top, spine_x + pad // 2, ring.top + ring_width,
              rules.MET1, rules.MET3)
    box(top, rules.MET3, spine_x - pad // 2, storage_top - pad, spine_x + pad // 2, ring.top + ring_width)

    # Ports
    label(top, rules.MET4_LABEL, "rf", rf_x + rf_width // 2, (feed_bottom + feed_top) // 2)
    label(top, rules.MET4_LABEL, "out", storage_left, out_low + nm(OUT_WIDTH) // 2)
    return top

