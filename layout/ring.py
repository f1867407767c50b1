# ==============================================================================
# ring.py    Layout of the regulated ring with its band bank
# ==============================================================================
import math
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
# drawing helpers
# ------------------------------------------------------------------------------
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]
# Landing pads meet the minimum areas (M1.d, Mn.d) and the TopVia1 enclosures
PAD = {"Metal1": 0.30, "Metal2": 0.38, "Metal3": 0.38, "Metal4": 0.38, "Metal5": 0.62, "TopMetal1": 1.64}
VIA_SIZE = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
CONT = 0.16
CONT_PITCH = 0.36
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def square(cell, name, x, y, size):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, x, y, bottom, top):
    """Vias and landing pads from one metal up to another at a point."""
    first, last = METALS.index(bottom), METALS.index(top)
    for index in range(first, last + 1):
        square(cell, METALS[index], x, y, PAD[METALS[index]])
    for index in range(first, last):
        square(cell, VIAS[index], x, y, VIA_SIZE[VIAS[index]])


def contacts(cell, x1, y1, x2, y2):
    """Contacts filling a box, centred in it."""
    columns = int((x2 - x1 - CONT) / CONT_PITCH + 1e-6) + 1
    rows = int((y2 - y1 - CONT) / CONT_PITCH + 1e-6) + 1
    left = snap((x1 + x2 - (columns - 1) * CONT_PITCH - CONT) / 2)
    bottom = snap((y1 + y2 - (rows - 1) * CONT_PITCH - CONT) / 2)
    for column in range(columns):
        for row in range(rows):
            x, y = left + column * CONT_PITCH, bottom + row * CONT_PITCH
            box(cell, "Cont", x, y, x + CONT, y + CONT)


def tap(cell, x1, y1, x2, y2, well=False):
    """A row of contacts to the substrate (p+) or to an n-well (n+)."""
    box(cell, "Activ", x1, y1, x2, y2)
    contacts(cell, x1 + 0.07, y1 + 0.07, x2 - 0.07, y2 - 0.07)
    if not well:
        box(cell, "pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)


def strap_via(cell, x, y):
    """Via1 on a 0.16 um source or drain strap, with its Metal1 widening."""
    box(cell, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
    square(cell, "Via1", x, y, 0.19)


class Mos:
    """A kit MOS placed upright, its fingers side by side along x."""

    def __init__(self, cell, kind, w, l, ng, x, y):
        self.cell, self.l, self.ng, self.x, self.y = cell, l, ng, x, y
        self.pitch = 0.38 + l
        self.finger = math.floor(w / ng / GRID + 1e-6) * GRID
        self.x2 = x + ng * self.pitch + 0.3
        self.y2 = y + self.finger
        place(cell, device(cell.layout(), kind, w=f"{w}u", l=f"{l}u", ng=str(ng)), x, y)

    def strap(self, index):
        return self.x + 0.15 + index * self.pitch

    def gate(self, index):
        return self.x + 0.34 + index * self.pitch + self.l / 2

    def gate_bar(self, top=True):
        """Gates joined by a poly bar beyond one end of the fingers, with its Metal1."""
        sign, edge = (1, self.y2) if top else (-1, self.y)
        near, far = edge + sign * 0.25, edge + sign * 0.55
        x1, x2 = self.gate(0) - self.l / 2 - 0.1, self.gate(self.ng - 1) + self.l / 2 + 0.1
        for index in range(self.ng):
            gx = self.gate(index)
            box(self.cell, "GatPoly", gx - self.l / 2, min(edge, far), gx + self.l / 2, max(edge, far))
            square(self.cell, "Cont", gx, edge + sign * 0.40, CONT)
        box(self.cell, "GatPoly", x1, min(near, far), x2, max(near, far))
        box(self.cell, "Metal1", x1, edge + sign * 0.40 - 0.13, x2, edge + sign * 0.40 + 0.13)
        return edge + sign * 0.40


# ------------------------------------------------------------------------------
# ring core: stages, band banks, decoder
# ------------------------------------------------------------------------------
ROW_PITCH = 20.0

# stage devices (ring_stage): w, l, ng
PULLUP   = (75, 0.13, 15)
PULLDOWN = (54, 0.13, 11)
STARVE   = (44, 0.26, 8)

# stage floorplan, row coordinates
STARVE_X   = 0.6
DEVICE_Y   = 1.2
PULLUP_X   = 3.0
PULLUP_Y   = 8.9
VSS_RAIL   = (0.0, 0.6)
VRING_RAIL = (14.8, 15.4)
FOOT_Y     = 1.65
DRAIN_Y    = 5.6
OUT_Y      = 9.35
INPUT_Y    = 7.5
INPUT_X    = 8.0
OUTPUT_X   = 9.2
RETURN_X   = 11.8
NODE_X     = 14.0

# left-hand supply and bias columns
VP_X        = -1.0
VSS_STRAP   = (-3.5, -2.5)
VRING_STRAP = (-5.5, -4.5)

# band bank (ring_bank): MIM sides and switch w, ng; segment 1 nearest the stage
CAP_SIDES = [6.43, 6.89, 7.42, 7.97, 8.57, 9.23, 9.93]
SWITCHES  = [(4.5, 1), (5.5, 1), (6, 1), (7, 1), (8.5, 1), (9.5, 1), (11, 2)]
BANK_X    = 16.6
CAP_GAP   = 1.8     # both plates' Metal5 margins (MIM.c) and 0.6 um between
MIM_Y     = 4.6
SWITCH_Y  = 1.2

# thermometer lines: Metal4 bus under the rows
BUS_Y     = -5.0
BUS_PITCH = 0.6

# decoder
DECODE_X    = 86.0
TRACK_Y     = -1.0
TRACK_PITCH = 0.5
GATE_TEMPLATES = {
    # inputs in column order, PMOS and NMOS source/drain nets in strap order
    "inv":   (["a"], ["vdd", "y"], ["vss", "y"]),
    "nand2": (["b", "a"], ["y", "vdd", "y"], ["vss", "mid", "y"]),
    "nand3": (["c", "b", "a"], ["vdd", "y", "vdd", "y"], ["vss", "mid2", "mid1", "y"]),
    "nor2":  (["a", "b"], ["vdd", "mid", "y"], ["y", "vss", "y"]),
    "nor3":  (["a", "b", "c"], ["vdd", "mid1", "mid2", "y"], ["vss", "y", "vss", "y"]),
}
DECODER = [
    ("inv", ["band0"], "bn0"),
    ("inv", ["band1"], "bn1"),
    ("inv", ["band2"], "bn2"),
    ("inv", ["bn0"], "b0"),
    ("inv", ["bn1"], "b1"),
    ("nand3", ["bn0", "bn1", "bn2"], "t1"),
    ("nand2", ["bn1", "bn2"], "t2"),
    ("nand2", ["b0", "b1"], "nand01"),
    ("nand2", ["nand01", "bn2"], "t3"),
    ("inv", ["bn2"], "t4"),
    ("nor2", ["b0", "b1"], "nor01"),
    ("nor2", ["bn2", "nor01"], "t5"),
    ("nor2", ["bn2", "bn1"], "t6"),
    ("nor3", ["bn2", "bn1", "bn0"], "t7"),
]
DECODE_TRACKS = ["bn0", "bn1", "bn2", "b0", "b1", "nand01", "nor01"]

# gate rows of the decoder
GATE_NMOS_Y = 1.0
GATE_PMOS_Y = 3.0
GATE_PAD_Y  = 2.24
NMOS_BAR    = (1.70, 1.88)
PMOS_BAR    = (2.60, 2.80)
VDD_RAIL    = (4.6, 5.0)
VDD_LANDING = (1.0, 3.0)

CORE_PINS = {}


def cap_columns():
    """x of each segment's MIM, left edge."""
    columns, x = [], BANK_X
    for side in CAP_SIDES:
        columns.append(x)
        x += side + CAP_GAP
    return columns


def thermometer_x(segment):
    return cap_columns()[segment] + 0.4


def draw_stage(core, y0):
    """One starved stage; returns the row's output node end for the bank."""
    ms = Mos(core, "nmos", *STARVE, STARVE_X, y0 + DEVICE_Y)
    mn = Mos(core, "nmos", *PULLDOWN, ms.x2 + 0.8, y0 + DEVICE_Y)
    mp = Mos(core, "pmos", *PULLUP, PULLUP_X, y0 + PULLUP_Y)

    # starving device: sources to vss, drains to the foot
    for index in range(0, STARVE[2] + 1, 2):
        x = ms.strap(index)
        box(core, "Metal1", x - 0.08, y0 + 0.3, x + 0.08, ms.y)
    for index in range(1, STARVE[2] + 1, 2):
        strap_via(core, ms.strap(index), y0 + FOOT_Y)

    # pull-down: sources on the foot, drains to the output
    for index in range(0, PULLDOWN[2] + 1, 2):
        strap_via(core, mn.strap(index), y0 + FOOT_Y)
    for index in range(1, PULLDOWN[2] + 1, 2):
        strap_via(core, mn.strap(index), y0 + DRAIN_Y)
    box(core, "Metal2", ms.strap(1) - 0.15, y0 + FOOT_Y - 0.145, mn.strap(PULLDOWN[2] - 1) + 0.15, y0 + FOOT_Y + 0.145)
    box(core, "Metal2", mn.strap(1) - 0.15, y0 + DRAIN_Y - 0.145, mn.strap(PULLDOWN[2]) + 0.15, y0 + DRAIN_Y + 0.145)

    # pull-up: sources to the vring rail, drains to the output
    for index in range(0, PULLUP[2] + 1, 2):
        x = mp.strap(index)
        box(core, "Metal1", x - 0.08, mp.y2, x + 0.08, y0 + VRING_RAIL[0])
    for index in range(1, PULLUP[2] + 1, 2):
        strap_via(core, mp.strap(index), y0 + OUT_Y)
    box(core, "Metal2", mp.strap(1) - 0.15, y0 + OUT_Y - 0.145, NODE_X + 0.19, y0 + OUT_Y + 0.145)
    box(core, "Metal2", OUTPUT_X - 0.15, y0 + DRAIN_Y - 0.145, OUTPUT_X + 0.15, y0 + OUT_Y + 0.145)

    # n-well on vring, its tie under the rail
    box(core, "NWell", mp.x - 0.31, mp.y - 0.31, mp.x2 + 0.31, y0 + VRING_RAIL[1] + 0.25)
    tap(core, mp.x, y0 + VRING_RAIL[0] + 0.05, mp.x2, y0 + VRING_RAIL[1] - 0.05, well=True)

    # gates: vp on the starving device, the stage input on both others
    vp_y = ms.gate_bar(top=True)
    box(core, "Metal1", VP_X - 0.2, vp_y - 0.13, ms.gate(0), vp_y + 0.13)
    square(core, "Via1", VP_X, vp_y, 0.19)
    low = mn.gate_bar(top=True)
    high = mp.gate_bar(top=False)
    box(core, "Metal1", INPUT_X - 0.13, low - 0.13, INPUT_X + 0.13, high + 0.13)
    stack(core, INPUT_X, y0 + INPUT_Y, "Metal2", "Metal3")
    square(core, "Via1", INPUT_X, y0 + INPUT_Y, 0.19)

    # output up to TopMetal1 for the bank
    stack(core, OUTPUT_X, y0 + OUT_Y, "Metal2", "Metal3")
    stack(core, NODE_X, y0 + OUT_Y, "Metal2", "TopMetal1")


def draw_switch(core, x, y0, w, ng):
    """A band switch turned on its side under its MIM; returns gate and drain points."""
    finger = w / ng
    y = y0 + SWITCH_Y
    place(core, device(core.layout(), "nmos", w=f"{w}u", l="0.13u", ng=str(ng)), x + finger, y, rotation=1)
    strap = [y + 0.15 + 0.51 * index for index in range(ng + 1)]
    gates = [y + 0.405 + 0.51 * index for index in range(ng)]

    # sources to the vss rail; a second source strap returns round the far end
    box(core, "Metal1", x, y0 + 0.3, x + finger + (0.5 if ng > 1 else 0), strap[0] + 0.08)
    if ng > 1:
        box(core, "Metal1", x + finger, strap[2] - 0.08, x + finger + 0.5, strap[2] + 0.08)
        box(core, "Metal1", x + finger + 0.2, y0 + 0.3, x + finger + 0.5, strap[2] + 0.08)

    # gate contact at the near end
    middle = sum(gates) / ng
    for gy in gates:
        box(core, "GatPoly", x - 0.30, gy - 0.065, x - 0.1, gy + 0.065)
    box(core, "GatPoly", x - 0.55, gates[0] - 0.15, x - 0.25, gates[-1] + 0.15)
    square(core, "Cont", x - 0.40, middle, CONT)
    box(core, "Metal1", x - 0.53, middle - 0.175, x - 0.27, middle + 0.175)
    square(core, "Via1", x - 0.40, middle, 0.19)
    square(core, "Metal2", x - 0.40, middle, 0.38)
    square(core, "Via2", x - 0.40, middle, 0.19)
    return (x - 0.40, middle), (x + finger / 2, strap[1])


def draw_bank(core, y0):
    """Seven MIM segments with their switches; returns the gate points."""
    gates = []
    columns = cap_columns()
    for side, x, (w, ng) in zip(CAP_SIDES, columns, SWITCHES):
        place(core, device(core.layout(), "cmim", w=f"{side}u", l=f"{side}u"), x, y0 + MIM_Y)
        gate, drain = draw_switch(core, x + 0.8, y0, w, ng)
        gates.append(gate)

        # bottom plate down to the switch drain
        stack(core, drain[0], drain[1], "Metal1", "Metal5")
        box(core, "Metal5", drain[0] - 0.31, drain[1] - 0.31, drain[0] + 0.31, y0 + MIM_Y - 0.5)

    # Top plates are joined along the row in TopMetal1, so the node climbs once
    # a row instead of once a plate, which keeps its stacks off the ring node.
    right = columns[-1] + CAP_SIDES[-1] - 0.065
    box(core, "TopMetal1", NODE_X - 0.82, y0 + OUT_Y - 0.82, right, y0 + OUT_Y + 0.82)
    return gates


def draw_gate(core, x0, kind, inputs, output):
    """One decoder gate; returns the Metal2 drop points of its nets."""
    order, pnets, nnets = GATE_TEMPLATES[kind]
    ng = len(order)
    nmos = Mos(core, "nmos", 0.5 * ng, 0.13, ng, x0, GATE_NMOS_Y)
    pmos = Mos(core, "pmos", 1.0 * ng, 0.13, ng, x0, GATE_PMOS_Y)
    names = dict(zip(["a", "b", "c"], inputs))
    drops = []

    # inputs: poly from NMOS to PMOS, contact between them
    for index, pin_name in enumerate(order):
        gx = nmos.gate(index)
        box(core, "GatPoly", gx - 0.065, nmos.y2, gx + 0.065, pmos.y)
        box(core, "GatPoly", gx - 0.15, GATE_PAD_Y - 0.15, gx + 0.15, GATE_PAD_Y + 0.15)
        square(core, "Cont", gx, GATE_PAD_Y, CONT)
        box(core, "Metal1", gx - 0.13, GATE_PAD_Y - 0.175, gx + 0.13, GATE_PAD_Y + 0.175)
        square(core, "Via1", gx, GATE_PAD_Y, 0.19)
        drops.append((names[pin_name], gx))

    # rails and the output bars
    link = nmos.strap(ng) + 0.45
    for index, net in enumerate(nnets):
        x = nmos.strap(index)
        if net == "vss":
            box(core, "Metal1", x - 0.08, VSS_RAIL[0] + 0.3, x + 0.08, nmos.y)
        elif net == "y":
            box(core, "Metal1", x - 0.08, nmos.y2, x + 0.08, NMOS_BAR[1])
        else:
            # an inner node of a series stack, lengthened for the Metal1 minimum area
            box(core, "Metal1", x - 0.08, nmos.y - 0.1, x + 0.08, nmos.y2)
    for index, net in enumerate(pnets):
        x = pmos.strap(index)
        if net == "vdd":
            box(core, "Metal1", x - 0.08, pmos.y2, x + 0.08, VDD_RAIL[0])
        elif net == "y":
            box(core, "Metal1", x - 0.08, PMOS_BAR[0], x + 0.08, pmos.y)
    first_n = nmos.strap(nnets.index("y"))
    first_p = pmos.strap(pnets.index("y"))
    box(core, "Metal1", first_n - 0.08, NMOS_BAR[0], link + 0.13, NMOS_BAR[1])
    box(core, "Metal1", first_p - 0.08, PMOS_BAR[0], link + 0.13, PMOS_BAR[1])
    box(core, "Metal1", link - 0.13, NMOS_BAR[0], link + 0.13, PMOS_BAR[1])
    square(core, "Via1", link, GATE_PAD_Y, 0.19)
    drops.append((output, link))
    return drops, nmos.x2 + 0.9


def draw_decoder(core):
    """The thermometer decoder in one gate row beside row 0, its tracks below."""
    drops, x = [], DECODE_X
    for kind, inputs, output in DECODER:
        gate_drops, x = draw_gate(core, x, kind, inputs, output)
        drops += gate_drops
    right = x

    # wells, rails and ties
    box(core, "NWell", DECODE_X - 0.5, GATE_PMOS_Y - 0.31, right + 0.5, VDD_RAIL[1] + 0.3)
    box(core, "Metal1", DECODE_X - 0.5, VDD_RAIL[0], right + 0.5, VDD_RAIL[1])
    tap(core, DECODE_X - 0.2, VDD_RAIL[0] + 0.05, right + 0.2, VDD_RAIL[1] - 0.05, well=True)
    box(core, "Metal1", right, VDD_RAIL[0], right + VDD_LANDING[1], VDD_RAIL[1])
    box(core, "Metal2", right + VDD_LANDING[0], VDD_RAIL[0], right + VDD_LANDING[1], VDD_RAIL[1])
    for index in range(4):
        square(core, "Via1", right + VDD_LANDING[0] + 0.3 + 0.46 * index, sum(VDD_RAIL) / 2, 0.19)
    CORE_PINS["vdd"] = ("Metal2", right + VDD_LANDING[0], VDD_RAIL[0], right + VDD_LANDING[1], VDD_RAIL[1])

    # Metal2 drops to the tracks
    pins = {}
    for net, x in drops:
        if net.startswith("band"):
            box(core, "Metal2", x - 0.1, -0.8, x + 0.1, GATE_PAD_Y + 0.145)
            CORE_PINS[net] = ("Metal2", x - 0.1, -0.8, x + 0.1, -0.3)
        elif net in DECODE_TRACKS:
            y = TRACK_Y - TRACK_PITCH * DECODE_TRACKS.index(net)
            box(core, "Metal2", x - 0.1, y - 0.145, x + 0.1, GATE_PAD_Y + 0.145)
            square(core, "Via2", x, y, 0.19)
            pins.setdefault(net, []).append(x)
        else:
            segment = int(net[1:]) - 1
            y = BUS_Y - BUS_PITCH * segment
            box(core, "Metal2", x - 0.1, y - 0.145, x + 0.1, GATE_PAD_Y + 0.145)
            square(core, "Via2", x, y, 0.19)
            stack(core, x, y, "Metal3", "Metal4")
            box(core, "Metal4", thermometer_x(segment) - 0.15, y - 0.12, x + 0.19, y + 0.12)
            square(core, "Via3", thermometer_x(segment), y, 0.19)
    for net, xs in pins.items():
        y = TRACK_Y - TRACK_PITCH * DECODE_TRACKS.index(net)
        box(core, "Metal3", min(xs) - 0.15, y - 0.12, max(xs) + 0.15, y + 0.12)
    return right


def draw_core(layout):
    core = layout.create_cell("ring_core")
    rows = range(3)

    for row in rows:
        y0 = row * ROW_PITCH
        draw_stage(core, y0)
        gates = draw_bank(core, y0)
        if row == 2:
            top_gates = gates
    right = draw_decoder(core)

    # vss rails on substrate ties, vring rails, joined at the left
    for row in rows:
        y0 = row * ROW_PITCH
        end = right + 0.5 if row == 0 else cap_columns()[-1] + CAP_SIDES[-1] + 0.6
        box(core, "Metal1", VSS_STRAP[0], y0 + VSS_RAIL[0], end, y0 + VSS_RAIL[1])
        tap(core, VSS_STRAP[0] + 0.1, y0 + 0.1, end - 0.1, y0 + 0.5)
        box(core, "Metal1", VRING_STRAP[0], y0 + VRING_RAIL[0], PULLUP_X + 8.4, y0 + VRING_RAIL[1])
        for offset in (-0.25, 0.25):
            square(core, "Via1", sum(VSS_STRAP) / 2 + offset, y0 + 0.3, 0.19)
            square(core, "Via1", sum(VRING_STRAP) / 2 + offset, y0 + sum(VRING_RAIL) / 2, 0.19)
    box(core, "Metal2", VSS_STRAP[0], 0.0, VSS_STRAP[1], 2 * ROW_PITCH + VSS_RAIL[1])
    box(core, "Metal2", VRING_STRAP[0], VRING_RAIL[0], VRING_STRAP[1], 2 * ROW_PITCH + VRING_RAIL[1])
    box(core, "Metal2", VP_X - 0.15, DEVICE_Y + 5.5, VP_X + 0.15, 2 * ROW_PITCH + DEVICE_Y + 6.2)
    CORE_PINS["vss"] = ("Metal2", VSS_STRAP[0], 20.0, VSS_STRAP[1], 21.0)
    CORE_PINS["vring"] = ("Metal2", VRING_STRAP[0], 20.0, VRING_STRAP[1], 21.0)
    CORE_PINS["vp"] = ("Metal2", VP_X - 0.15, 20.0, VP_X + 0.15, 21.0)

    # ring: each output rises in Metal3 to the next stage, the last returns to the first
    for row in (0, 1):
        y0 = row * ROW_PITCH
        box(core, "Metal3", OUTPUT_X - 0.15, y0 + OUT_Y, OUTPUT_X + 0.15, y0 + ROW_PITCH + INPUT_Y + 0.15)
        box(core, "Metal3", INPUT_X - 0.15, y0 + ROW_PITCH + INPUT_Y - 0.15, OUTPUT_X + 0.15, y0 + ROW_PITCH + INPUT_Y + 0.15)
    last = 2 * ROW_PITCH
    box(core, "Metal3", OUTPUT_X - 0.15, last + OUT_Y - 0.15, RETURN_X + 0.15, last + OUT_Y + 0.15)
    box(core, "Metal3", RETURN_X - 0.15, INPUT_Y - 0.15, RETURN_X + 0.15, last + OUT_Y + 0.15)
    box(core, "Metal3", INPUT_X - 0.15, INPUT_Y - 0.15, RETURN_X + 0.15, INPUT_Y + 0.15)
    for row, net in zip(rows, ["n1", "n2", "out"]):
        y = row * ROW_PITCH + OUT_Y
        CORE_PINS[net] = ("Metal2", NODE_X - 2.5, y - 0.145, NODE_X - 1.5, y + 0.145)

    # thermometer lines up the bank columns
    for segment, (x, y) in enumerate(top_gates):
        box(core, "Metal3", x - 0.15, BUS_Y - BUS_PITCH * segment - 0.145, x + 0.15, y + 0.19)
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
SUPPLY_X = -8.0     # right-hand edge of the supply, 2.5 um clear of the core
SUPPLY_Y = -14.0    # supply's vss rail below the thermometer bus
PORTS    = ["vint", "vp", "band0", "band1", "band2", "out", "vring", "vdd", "vss"]


def draw_top(layout):
    top = layout.create_cell("ring")
    core = draw_core(layout)
    supply, landings = draw_supply(layout)
    place(top, core, 0, 0)
    place(top, supply, SUPPLY_X, SUPPLY_Y)

    def moved(x1, y1, x2, y2):
        return x1 + SUPPLY_X, y1 + SUPPLY_Y, x2 + SUPPLY_X, y2 + SUPPLY_Y

    # vring: the supply's rail across to the core's strap
    rail = moved(*landings["vring"][1])
    low, high = VRING_RAIL[0], 2 * ROW_PITCH + VRING_RAIL[1]
    for metal in ("Metal3", "Metal4"):
        box(top, metal, rail[0], low, VRING_STRAP[1], high)
    supply_cuts(top, "Via2", VRING_STRAP[0] + 0.1, low + 0.1, VRING_STRAP[1] - 0.1, high - 0.1)

    # vss: the supply's rail under the core, up the core's strap
    rail = moved(*landings["vss"][1])
    box(top, "Metal2", rail[0], rail[1], VSS_STRAP[1], rail[3])
    box(top, "Metal2", VSS_STRAP[0], rail[1], VSS_STRAP[1], VSS_RAIL[1])

    # vdd: the supply's rail over the core, down to the decoder
    rail = moved(*landings["vdd"][1])
    landing = CORE_PINS["vdd"][1:]
    box(top, "Metal2", rail[0], rail[1], landing[2], rail[3])
    box(top, "Metal2", landing[0], landing[1], landing[2], rail[3])

    # ports
    pins = dict(CORE_PINS)
    pins["vint"] = (landings["vint"][0], *moved(*landings["vint"][1]))
    for net in PORTS:
        metal, *rect = pins[net]
        pin(top, metal, net, *rect)
    return top


def main(argv):
    part = None
    if argv[:1] == ["--part"]:
        part, argv = argv[1], argv[2:]
    path = argv[0] if argv else "build/gds/ring.gds"
    layout = db.Layout()
    layout.dbu = 0.001
    if part == "core":
        core = draw_core(layout)
        for net, (metal, *rect) in CORE_PINS.items():
            pin(core, metal, net, *rect)
    else:
        draw_top(layout)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path)


if __name__ == "__main__":
    main(sys.argv[1:])
