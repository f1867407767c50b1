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
def draw_supply(layout):
    supply = layout.create_cell("ring_supply")
    return supply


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
