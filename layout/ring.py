# ==============================================================================
# ring.py    Layout of the regulated ring with its band bank
# ==============================================================================
import os
import sys

KLAYOUT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KLAYOUT_PYTHON, os.path.join(KLAYOUT_PYTHON, "pycell4klayout-api", "source", "python")]

import klayout.db as db

# The kit's PCell library imports pya, which the standalone module provides
sys.modules.setdefault("pya", db)
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

# ------------------------------------------------------------------------------
# layers
# ------------------------------------------------------------------------------
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "nSD": (7, 0), "pSD": (14, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "MIM": (36, 0), "Vmim": (129, 0), "NWell": (31, 0), "nBuLay": (32, 0),
    "PWell": (46, 0), "EXTBlock": (111, 0),
}
PIN_TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25),
            "Metal5": (67, 25), "TopMetal1": (126, 25)}
PIN_SHAPE = {"Metal1": (8, 2), "Metal2": (10, 2), "Metal3": (30, 2), "Metal4": (50, 2),
             "Metal5": (67, 2), "TopMetal1": (126, 2)}


def layer(layout, name):
    return layout.layer(*LAYERS[name])


def um(value):
    return int(round(value * 1000))


def device(layout, name, **params):
    """A cell of the kit's PCell library, SG13_dev."""
    return layout.create_cell(name, "SG13_dev", params)


def place(parent, child, x, y, rotation=0, mirror=False):
    trans = db.Trans(rotation, mirror, um(x), um(y))
    parent.insert(db.CellInstArray(child.cell_index(), trans))


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer(cell.layout(), name)).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))


def pin(cell, metal, net, x1, y1, x2, y2):
    """A port: its shape on the metal, the pin shape and the text label."""
    layout = cell.layout()
    box(cell, metal, x1, y1, x2, y2)
    cell.shapes(layout.layer(*PIN_SHAPE[metal])).insert(db.Box(um(x1), um(y1), um(x2), um(y2)))
    cell.shapes(layout.layer(*PIN_TEXT[metal])).insert(
        db.Text(net, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))


# ------------------------------------------------------------------------------
# ring core: stages, band banks, decoder
# ------------------------------------------------------------------------------
def draw_core(layout):
    core = layout.create_cell("ring_core")
    return core


# ------------------------------------------------------------------------------
# supply: follower in its isolated well, drain filter, rail decap
# ------------------------------------------------------------------------------
# devices, sizes from the ring netlist
FOLLOWER        = dict(w="600u", l="0.13u", ng=60)  # XMfol1 to XMfol24, two a row
FILTER_CAP      = dict(w="170u", l="10u", ng=17)    # ten in parallel make XMfil1 and XMfil2
DECAP           = dict(w="100u", l="5u", ng=10)     # six in parallel make XMdec
FILTER_RES      = dict(w="40u", l="31u")            # XRfil
WELL            = dict(w="80u", l="140u")           # Xiso, turned upright
FOLLOWER_PAIRS  = 6
FILTER_PAIRS    = 5
DECAP_PAIRS     = 3

# mirrored rows in pairs about a shared gate bar, a tap strip between pairs
PAIR_TAP        = 0.5
PAIR_TAP_GAP    = 0.6
PAIR_ROW        = 10.0
PAIR_GATE_GAP   = 0.9
PAIR_DEVICE_GAP = 1.0
PAIR_PITCH      = PAIR_TAP + 2 * PAIR_TAP_GAP + 2 * PAIR_ROW + PAIR_GATE_GAP

# isolbox PCell: ring width, hole and Metal1 contact ring outside the hole edge
WELL_RING       = 1.05
WELL_HOLE_X     = 80.0 - 2 * WELL_RING
WELL_HOLE_Y     = 140.0 - 2 * WELL_RING
WELL_METAL      = (0.40, 0.68)

# cut size and spacing, the array spacing for vias
SUPPLY_CUTS     = {"Cont": (0.16, 0.24), "Via1": (0.19, 0.29), "Via2": (0.19, 0.29),
                   "Via3": (0.19, 0.29), "Via4": (0.19, 0.29)}
SUPPLY_METALS   = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]


def supply_snap(value):
    return round(value / 0.005) * 0.005


def supply_pitch(params):
    return float(params["l"].rstrip("u")) + 0.38


def supply_width(params):
    return params["ng"] * supply_pitch(params) + 0.3


def supply_cuts(cell, name, x1, y1, x2, y2):
    """Centred array of square cuts filling the box."""
    size, space = SUPPLY_CUTS[name]
    columns = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
    rows = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
    x0 = supply_snap((x1 + x2) / 2 - (columns * size + (columns - 1) * space) / 2)
    y0 = supply_snap((y1 + y2) / 2 - (rows * size + (rows - 1) * space) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * (size + space), y0 + row * (size + space)
            box(cell, name, x, y, x + size, y + size)


def supply_stack(cell, lower, upper, x1, y1, x2, y2):
    """Metal boxes from lower to upper with via arrays between, 0.1 um inside."""
    first, last = SUPPLY_METALS.index(lower), SUPPLY_METALS.index(upper)
    for level in range(first, last + 1):
        box(cell, SUPPLY_METALS[level], x1, y1, x2, y2)
        if level < last:
            supply_cuts(cell, f"Via{level + 1}", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)


def supply_tap(cell, x1, x2, y):
    box(cell, "Activ", x1, y, x2, y + PAIR_TAP)
    box(cell, "pSD", x1 - 0.15, y - 0.15, x2 + 0.15, y + PAIR_TAP + 0.15)
    box(cell, "Metal1", x1, y, x2, y + PAIR_TAP)
    supply_cuts(cell, "Cont", x1 + 0.1, y + 0.17, x2 - 0.1, y + 0.33)


def supply_pairs(cell, params, x, y, pairs, per_row, tap_x1, tap_x2):
    """Rows of per_row devices, mirrored in pairs about a shared gate bar.

    Returns the devices' (x, Activ bottom, mirrored), the gate bars' Metal1
    spans in y, the tap strips' spans in y and the right-hand end of the devices.
    """
    layout = cell.layout()
    master = device(layout, "nmos", w=params["w"], l=params["l"], ng=str(params["ng"]))
    width = supply_width(params)
    end = x + per_row * width + (per_row - 1) * PAIR_DEVICE_GAP
    devices, gates, taps = [], [], []
    for pair in range(pairs):
        base = y + pair * PAIR_PITCH
        taps.append((base, base + PAIR_TAP))
        lower = base + PAIR_TAP + PAIR_TAP_GAP
        upper = lower + PAIR_ROW + PAIR_GATE_GAP
        for column in range(per_row):
            left = x + column * (width + PAIR_DEVICE_GAP)
            place(cell, master, left, lower)
            place(cell, master, left, upper + PAIR_ROW, mirror=True)
            devices += [(left, lower, False), (left, upper, True)]

        # gate bar
        bar = lower + PAIR_ROW
        box(cell, "GatPoly", x + 0.34, bar + 0.1, end - 0.34, bar + PAIR_GATE_GAP - 0.1)
        box(cell, "Metal1", x + 0.3, bar + 0.2, end - 0.3, bar + PAIR_GATE_GAP - 0.2)
        supply_cuts(cell, "Cont", x + 0.4, bar + 0.37, end - 0.4, bar + 0.53)
        gates.append((bar + 0.2, bar + PAIR_GATE_GAP - 0.2))
    top = y + pairs * PAIR_PITCH
    taps.append((top, top + PAIR_TAP))
    for low, _ in taps:
        supply_tap(cell, tap_x1, tap_x2, low)
    return devices, gates, taps, end


def supply_straps(params, left):
    """Centres of the source and drain straps of one device, in order."""
    pitch = supply_pitch(params)
    return [left + 0.15 + index * pitch for index in range(params["ng"] + 1)]


def supply_straps_to_taps(cell, params, devices):
    """Every strap of an NMOS capacitor joins the tap strip beside its row."""
    for left, bottom, mirrored in devices:
        for centre in supply_straps(params, left):
            if mirrored:
                box(cell, "Metal1", centre - 0.08, bottom + PAIR_ROW, centre + 0.08, bottom + PAIR_ROW + PAIR_TAP_GAP)
            else:
                box(cell, "Metal1", centre - 0.08, bottom - PAIR_TAP_GAP, centre + 0.08, bottom)


def supply_strap_vias(cell, centre, y1, y2):
    """Via1 column on a 0.16 um strap, which is widened to enclose it."""
    size, space = SUPPLY_CUTS["Via1"]
    count = int((y2 - y1 - 0.2 + space) / (size + space))
    y0 = y1 + 0.1
    for index in range(count):
        y = y0 + index * (size + space)
        box(cell, "Via1", centre - size / 2, y, centre + size / 2, y + size)
    box(cell, "Metal1", centre - 0.105, y0 - 0.06, centre + 0.105, y0 + (count - 1) * (size + space) + size + 0.06)


def draw_supply(layout):
    supply = layout.create_cell("ring_supply")

    # ----------------------------------------------------------------------
    # floorplan, left to right, before the shift that puts the right edge at 0
    # ----------------------------------------------------------------------
    rail_low   = (0.0, 4.0)                        # vss, Metal2
    rail_high  = (150.0, 154.0)                    # vdd, Metal2
    base       = 6.0
    filter_x   = 2.5
    filter_end = filter_x + supply_width(FILTER_CAP)
    vfol_bus   = (filter_end + 0.6, filter_end + 4.6)
    res_x      = vfol_bus[1] + 2.1
    res_y      = 112.0
    hole_x     = res_x + 44.0 + WELL_RING          # well 4 um clear of the resistor
    hole_y     = base + WELL_RING
    decap_x    = hole_x + WELL_HOLE_X + WELL_RING + 6.5
    decap_end  = decap_x + supply_width(DECAP)
    rail_x     = (decap_end, decap_end + 5.4)      # vring, Metal3 and Metal4
    right      = rail_x[1]

    # ----------------------------------------------------------------------
    # drain filter capacitors, gate vfol, channel vss
    # ----------------------------------------------------------------------
    devices, gates, taps, end = supply_pairs(supply, FILTER_CAP, filter_x, base, FILTER_PAIRS, 1, 0.0, filter_end + 0.3)
    supply_straps_to_taps(supply, FILTER_CAP, devices)
    box(supply, "Metal1", 0.0, rail_low[0] + 0.5, 1.5, taps[-1][1])
    supply_stack(supply, "Metal1", "Metal2", 0.0, rail_low[0] + 0.5, 1.5, rail_low[1] - 0.5)
    for low, high in gates:
        box(supply, "Metal1", end - 0.3, low, vfol_bus[1] - 0.1, high)
        supply_cuts(supply, "Via1", vfol_bus[0] + 0.1, low + 0.05, vfol_bus[1] - 0.1, high - 0.05)
    box(supply, "Metal2", vfol_bus[0], base + 0.5, vfol_bus[1], taps[-1][1])

    # ----------------------------------------------------------------------
    # drain filter resistor, vdd above, vfol below
    # ----------------------------------------------------------------------
    resistor = device(layout, "rppd", **FILTER_RES)
    place(supply, resistor, res_x, res_y)
    res_top = res_y + 31.0
    supply_cuts(supply, "Via1", res_x + 0.2, res_top + 0.185, res_x + 39.8, res_top + 0.375)
    box(supply, "Metal2", res_x, res_top + 0.1, res_x + 40.0, rail_high[1])
    supply_cuts(supply, "Via1", res_x + 0.2, res_y - 0.375, res_x + 39.8, res_y - 0.185)
    box(supply, "Metal2", res_x, res_y - 0.5, res_x + 40.0, res_y - 0.05)

    # ----------------------------------------------------------------------
    # follower in the isolated p-well
    # ----------------------------------------------------------------------
    well = device(layout, "isolbox", w=WELL["w"], l=WELL["l"], cont_ring="O")
    place(supply, well, hole_x + WELL_HOLE_X, hole_y, rotation=1)
    width = supply_width(FOLLOWER)
    row_x = hole_x + (WELL_HOLE_X - 2 * width - PAIR_DEVICE_GAP) / 2
    row_end = row_x + 2 * width + PAIR_DEVICE_GAP
    row_y = hole_y + (WELL_HOLE_Y - FOLLOWER_PAIRS * PAIR_PITCH - PAIR_TAP) / 2
    devices, gates, taps, end = supply_pairs(supply, FOLLOWER, row_x, row_y, FOLLOWER_PAIRS, 2, hole_x + 1.0, hole_x + WELL_HOLE_X - 1.0)
    drain_bus = (hole_x + 0.8, row_x - 0.8)
    source_bus = (row_end + 0.8, hole_x + WELL_HOLE_X - 0.8)
    for side in (drain_bus, source_bus):
        box(supply, "Metal2", side[0], taps[0][0], side[1], taps[-1][1])

    # drain stripe over the lower half of each row, source stripe over the upper
    for left, bottom, _ in devices:
        drain, source = (bottom + 0.5, bottom + 4.7), (bottom + 5.3, bottom + 9.5)
        for index, centre in enumerate(supply_straps(FOLLOWER, left)):
            supply_strap_vias(supply, centre, *(drain if index % 2 else source))
    for bottom in sorted({bottom for _, bottom, _ in devices}):
        box(supply, "Metal2", drain_bus[0], bottom + 0.5, row_end + 0.1, bottom + 4.7)
        box(supply, "Metal2", row_x - 0.1, bottom + 5.3, source_bus[1], bottom + 9.5)

    # vfol from the filter to the drain bus
    box(supply, "Metal2", res_x + 15.0, base + 4.0, res_x + 25.0, res_y - 0.05)
    for low in (10.0, 32.0, 54.0, 76.0, 98.0):
        box(supply, "Metal2", vfol_bus[0], low, drain_bus[1], low + 8.0)

    # gates to the n-well ring, which is vint; p-well taps to the source bus
    for low, high in gates:
        box(supply, "Metal1", hole_x - 0.5, low, hole_x + WELL_HOLE_X + 0.5, high)
    for low, high in taps:
        supply_cuts(supply, "Via1", source_bus[0] + 0.1, low + 0.155, source_bus[1] - 0.1, high - 0.155)

    # vint landing on the top side of the ring
    ring_y = hole_y + WELL_HOLE_Y + (WELL_METAL[0] + WELL_METAL[1]) / 2
    vint = (hole_x + 20.0, ring_y - 0.24, hole_x + WELL_HOLE_X - 20.0, ring_y + 3.0)
    supply_cuts(supply, "Via1", vint[0] + 0.1, ring_y - 0.095, vint[2] - 0.1, ring_y + 0.095)
    box(supply, "Metal2", *vint)
    supply_cuts(supply, "Via2", vint[0] + 0.1, ring_y + 0.5, vint[2] - 0.1, vint[3] - 0.1)
    box(supply, "Metal3", *vint)

    # ----------------------------------------------------------------------
    # rail decap, gate vring, channel vss
    # ----------------------------------------------------------------------
    devices, gates, taps, end = supply_pairs(supply, DECAP, decap_x, base, DECAP_PAIRS, 1, decap_x - 2.5, decap_end + 0.3)
    supply_straps_to_taps(supply, DECAP, devices)
    box(supply, "Metal1", decap_x - 2.5, rail_low[0] + 0.5, decap_x - 1.0, taps[-1][1])
    supply_stack(supply, "Metal1", "Metal2", decap_x - 2.5, rail_low[0] + 0.5, decap_x - 1.0, rail_low[1] - 0.5)
    gate_bus = (decap_end + 0.6, right - 0.1)
    for low, high in gates:
        box(supply, "Metal1", end - 0.3, low, gate_bus[1], high)
        supply_cuts(supply, "Via1", gate_bus[0] + 0.1, low + 0.05, gate_bus[1] - 0.1, high - 0.05)
    box(supply, "Metal2", gate_bus[0], base + 0.5, gate_bus[1], taps[-1][1])
    supply_cuts(supply, "Via2", gate_bus[0] + 0.1, base + 0.6, gate_bus[1] - 0.1, taps[-1][1] - 0.1)

    # ----------------------------------------------------------------------
    # rails
    # ----------------------------------------------------------------------
    top = hole_y + WELL_HOLE_Y - 2.0
    box(supply, "Metal3", rail_x[0], base, rail_x[1], top)
    box(supply, "Metal4", rail_x[0], base, rail_x[1], top)
    supply_cuts(supply, "Via3", rail_x[0] + 0.1, base + 0.1, rail_x[1] - 0.1, top - 0.1)
    for low in (14.0, 36.0, 58.0, 80.0, 102.0, 124.0):
        box(supply, "Metal3", source_bus[0], low, rail_x[1], low + 8.0)
        supply_cuts(supply, "Via2", source_bus[0] + 0.1, low + 0.1, source_bus[1] - 0.1, low + 7.9)
    box(supply, "Metal2", 0.0, rail_low[0], right, rail_low[1])
    box(supply, "Metal2", res_x, rail_high[0], right, rail_high[1])

    # right-hand edge at x = 0
    supply.transform(db.Trans(-um(right), 0))

    def shift(x1, y1, x2, y2):
        return tuple(round(value, 3) for value in (x1 - right, y1, x2 - right, y2))

    landings = {
        "vring": ("Metal4", shift(rail_x[0], base, rail_x[1], top)),
        "vss":   ("Metal2", shift(right - 10.0, rail_low[0], right, rail_low[1])),
        "vdd":   ("Metal2", shift(right - 10.0, rail_high[0], right, rail_high[1])),
        "vint":  ("Metal3", shift(*vint)),
        "box":   shift(0.0, rail_low[0], right, rail_high[1]),
    }
    return supply, landings


# ------------------------------------------------------------------------------
# top
# ------------------------------------------------------------------------------
def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ring")
    place(top, draw_core(layout), 0, 0)
    place(top, draw_supply(layout), 0, 0)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/gds/ring.gds")
