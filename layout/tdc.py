"""Counter core layout"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

GDS = "build/layout/tdc.gds"
PNG = "doc/tdc.png"

ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, NWELL = (49, 0), (50, 0), (31, 0)
METAL1_TEXT, METAL2_TEXT, METAL3_TEXT = (8, 25), (10, 25), (30, 25)

# Main row: vss rail at the bottom, vdd rail at the top, NWell over the upper part
ROW_H = 12.0
RAIL_W = 0.8
NWELL_Y = 6.6
# Tracks on Metal3 shared by abutment: the preset line, and the chain (clk in at a cell's left
# edge, q out at its right edge, so that q of one stage is the clk of the next)
Y_RST = 4.2
Y_CHAIN = 5.0
TRACK_W = 0.3

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"


def um(value):
    return int(round(value * 1000))


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*layer)).insert(
        db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(cell, x, y):
    square(cell, METAL1, x, y, 0.31)
    square(cell, VIA1, x, y, 0.19)
    square(cell, METAL2, x, y, 0.31)


def via2(cell, x, y):
    # Metal2 pad wide enough for the minimum area where it carries nothing else
    square(cell, METAL2, x, y, 0.45)
    square(cell, VIA2, x, y, 0.19)
    square(cell, METAL3, x, y, 0.31)


def poly_pad(cell, x, y):
    box(cell, GATPOLY, x - 0.16, y - 0.15, x + 0.16, y + 0.15)
    square(cell, CONT, x, y, 0.16)
    square(cell, METAL1, x, y, 0.31)


def device(polarity, width, fingers=1):
    model = "sg13_lv_nmos" if polarity == "n" else "sg13_lv_pmos"
    name = "nmos" if polarity == "n" else "pmos"
    return layout.create_cell(name, "SG13_dev", {"model": model, "w": f"{width}u", "l": "0.13u", "ng": str(fingers)})


def tie(kind, width=0.78, length=0.78):
    return layout.create_cell(kind, "SG13_dev", {"w": f"{width}u", "l": f"{length}u"})


def place(parent, child, x, y, mirror=False):
    trans = db.Trans(0, mirror, um(x), um(y))
    parent.insert(db.CellInstArray(child.cell_index(), trans))


def label(cell, text, layer, x, y):
    cell.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(um(x), um(y))))


def rails(cell, width):
    """Both rails on Metal1, strapped on Metal2 and Metal3, and the NWell, across a cell."""
    for y1, y2 in ((0.0, RAIL_W), (ROW_H - RAIL_W, ROW_H)):
        for layer in (METAL1, METAL2, METAL3):
            box(cell, layer, 0.0, y1, width, y2)
    box(cell, NWELL, 0.0, NWELL_Y, width, ROW_H + 0.31)


# --- tff ---


# --- front: level shifters, selector and clock gate ---


# --- tm_drv ---


# --- top ---
