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
W_TFF = 26.2
# Columns of one N and one P device at a fixed pitch, N row on vss, P row under vdd
X_COLUMN0 = 0.75
COLUMN_PITCH = 1.6
Y_NROW = 1.15
Y_PTOP = 10.7
# Metal3 rows in the channel: a gate or drain taps its net's row with a stacked via
TFF_ROWS = {"qi": 2.6, "clkn_n": 3.4, "rst": Y_RST, "clk": Y_CHAIN, "clkn_p": 5.8, "mA": 6.6, "mB": 7.4, "sB": 7.4}
# Metal1 links from a drain to the gate of the next column
Y_LINK = 8.2
X_Q = X_COLUMN0 + 15 * COLUMN_PITCH + 0.66
Q_DROP_W = 0.3

# Each column: N device (width, left strip, gate, right strip), then P device
TFF_COLUMNS = [
    ((0.64, "vss", "clk", "clkn"), (1.00, "vdd", "clk", "clkn")),    # N1 P1
    ((0.30, "vss", "rst", "rstb"), (0.30, "vdd", "rst", "rstb")),    # N2 P2
    ((0.30, "vss", "rstb", "n6"), (0.30, "vdd", "rstb", "p6")),      # N6 P7
    ((0.30, "n6", "mA", "n7"), (0.30, "p6", "mA", "vdd")),           # N7 P6
    ((0.30, "n7", "clkn", "mB"), (0.30, "p6", "clk", "mB")),         # N8 P8
    ((0.64, "mB", "clk", "n3"), (1.00, "mB", "clkn", "p3")),         # N4 P4
    ((0.64, "n3", "qi", "vss"), (1.00, "p3", "qi", "vdd")),          # N3 P3
    ((0.30, "vss", "mB", "mA"), (0.42, "vdd", "mB", "mA")),          # N5 P5
    ((0.64, "vss", "mB", "n9"), (1.00, "vdd", "mB", "p9")),          # N9 P9
    ((0.64, "n9", "clkn", "sB"), (1.00, "p9", "clk", "sB")),         # N10 P10
    ((0.64, "vss", "sB", "qi"), (1.00, "vdd", "sB", "qi")),          # N11 P11
    ((0.30, "vss", "rst", "n12"), (0.30, "vdd", "rst", "p12")),      # N13 P12
    ((0.30, "n12", "qi", "vss"), (0.30, "p12", "qi", "p13")),        # N12 P13
    ((0.30, "n12", "clk", "sB"), (0.30, "p13", "clkn", "sB")),       # N14 P14
    ((0.30, "vss", "qi", "qb"), (0.42, "vdd", "qi", "qb")),          # N15 P15
    ((0.64, "vss", "qb", "q"), (1.00, "vdd", "qb", "q")),            # N16 P16
]
# Nodes of three devices (p6, n12): a column's left strip past its own device to the next column's
# left strip, on a Metal1 line at y (row, column, next column, y)
TFF_HOPS = [("p", 3, 4, 10.03), ("n", 12, 13, 1.73)]


def via_stack(cell, x, y):
    via1(cell, x, y)
    via2(cell, x, y)


def tff_cell():
    cell = layout.create_cell("tff")
    rails(cell, W_TFF)

    # Open the vss strap on Metal2 for the q drop
    metal2 = cell.shapes(layout.layer(*METAL2))
    strap = db.Region(metal2)
    metal2.clear()
    gap = db.Region(db.Box(um(X_Q - 0.45), um(-0.1), um(X_Q + 0.45), um(RAIL_W + 0.1)))
    metal2.insert(strap - gap)

    # Stitch the rails' three metals
    x = 0.4
    while x < W_TFF:
        for y in (RAIL_W / 2, ROW_H - RAIL_W / 2):
            if y > ROW_H / 2 or abs(x - X_Q) > 0.75:
                square(cell, VIA1, x, y, 0.19)
                square(cell, VIA2, x, y, 0.19)
        x += 0.8

    # Ties: substrate along vss, one long well tie along vdd
    for x in (1.6, 5.4, 9.2, 13.0, 16.8, 20.6, 24.4):
        place(cell, tie("ptap1"), x - 0.39, 0.01)
    place(cell, tie("ntap1", W_TFF - 2.2), 1.1, ROW_H - 0.79)

    taps = {}

    def tap(net, x, side):
        key = "clkn_" + side if net == "clkn" else net
        via_stack(cell, x, TFF_ROWS[key])
        taps.setdefault(key, []).append(x)

    previous_drain = None
    for k, (nmos, pmos) in enumerate(TFF_COLUMNS):
        x = X_COLUMN0 + k * COLUMN_PITCH
        y_nt = Y_NROW + nmos[0]
        y_pb = Y_PTOP - pmos[0]
        place(cell, device("n", nmos[0]), x, Y_NROW)
        place(cell, device("p", pmos[0]), x, y_pb)

        # Sources to the rails
        for (width, left, gate, right), rail_y, y1, y2 in ((nmos, 0.4, Y_NROW, y_nt), (pmos, ROW_H - 0.4, y_pb, Y_PTOP)):
            for sx, net in ((x + 0.07, left), (x + 0.58, right)):
                if net in ("vss", "vdd"):
                    box(cell, METAL1, sx, rail_y, sx + 0.16, (y1 + y2) / 2)

        # Series nodes to the next column, inside each row
        if k + 1 < len(TFF_COLUMNS):
            following = TFF_COLUMNS[k + 1]
            xn = x + COLUMN_PITCH
            if nmos[3] == following[0][1] and nmos[3] != "vss":
                box(cell, METAL1, x + 0.58, Y_NROW + 0.07, xn + 0.23, Y_NROW + 0.23)
            if pmos[3] == following[1][1] and pmos[3] != "vdd":
                box(cell, METAL1, x + 0.58, Y_PTOP - 0.23, xn + 0.23, Y_PTOP - 0.07)

        # Gates: one poly through the column, or split where N and P differ
        pads = []
        if nmos[2] == pmos[2]:
            box(cell, GATPOLY, x + 0.34, y_nt, x + 0.47, y_pb)
            pads.append((nmos[2], "n"))
        else:
            pads += [(nmos[2], "n"), (pmos[2], "p")]
        for net, side in pads:
            linked = net == previous_drain
            y = Y_LINK if linked else TFF_ROWS["clkn_" + side if net == "clkn" else net]
            if len(pads) == 2:
                if side == "n":
                    box(cell, GATPOLY, x + 0.34, y_nt, x + 0.47, y + 0.15)
                else:
                    box(cell, GATPOLY, x + 0.34, y - 0.15, x + 0.47, y_pb)
            box(cell, GATPOLY, x - 0.57, y - 0.15, x + 0.47, y + 0.15)
            poly_pad(cell, x - 0.41, y)
            if linked:
                box(cell, METAL1, x - COLUMN_PITCH + 0.58, y - 0.155, x - 0.41, y + 0.155)
            else:
                tap(net, x - 0.41, side)

        # Drain joined through the channel
        previous_drain = None
        if nmos[3] == pmos[3]:
            net = nmos[3]
            previous_drain = net
            box(cell, METAL1, x + 0.58, Y_NROW, x + 0.74, Y_PTOP)
            if net == "clkn":
                tap(net, x + 0.66, "n")
                tap(net, x + 0.66, "p")
            elif net == "q":
                via_stack(cell, X_Q, Y_CHAIN)
                box(cell, METAL3, X_Q - 0.155, Y_CHAIN - TRACK_W / 2, W_TFF, Y_CHAIN + TRACK_W / 2)
                box(cell, METAL2, X_Q - Q_DROP_W / 2, 0.0, X_Q + Q_DROP_W / 2, Y_CHAIN)
            elif net in TFF_ROWS:
                tap(net, x + 0.66, "n")

    # Series nodes that skip a column, past the skipped device's far end
    for side, k1, k2, y in TFF_HOPS:
        x1 = X_COLUMN0 + k1 * COLUMN_PITCH + 0.07
        x2 = X_COLUMN0 + k2 * COLUMN_PITCH + 0.07
        edge = Y_NROW + 0.2 if side == "n" else Y_PTOP - 0.2
        box(cell, METAL1, x1, y - 0.08, x2 + 0.16, y + 0.08)
        for sx in (x1, x2):
            box(cell, METAL1, sx, min(y - 0.08, edge), sx + 0.16, max(y + 0.08, edge))

    # Metal3 rows: clk from the left edge, rst across the cell
    taps["clk"].append(0.155)
    taps["rst"] += [0.155, W_TFF - 0.155]
    for key, xs in taps.items():
        y = TFF_ROWS[key]
        box(cell, METAL3, min(xs) - 0.155, y - TRACK_W / 2, max(xs) + 0.155, y + TRACK_W / 2)
    return cell


# --- front: level shifters, selector and clock gate ---


# --- tm_drv ---


# --- top ---
# Placeholders for the front and the test-pin driver, until their sections are merged
FRONT_PINS = {}
TM_PINS = {}


def front_cell():
    cell = layout.create_cell("front")
    rails(cell, 10.0)
    return cell, 10.0


def tm_drv_cell():
    return layout.create_cell("tm_drv"), 10.0, 6.0, 5.0


def tdc_cell():
    top = layout.create_cell("tdc")
    front, front_w = front_cell()
    driver, tm_w, tm_h, x_tm_q = tm_drv_cell()
    flop = tff_cell()
    bottom = -tm_h

    # Front, then the ripple chain on the main row
    place(top, front, 0.0, 0.0)
    for k in range(12):
        x = front_w + k * W_TFF
        place(top, flop, x, 0.0)
        box(top, METAL2, x + X_Q - Q_DROP_W / 2, bottom, x + X_Q + Q_DROP_W / 2, 0.0)
        label(top, f"q{k}", METAL2_TEXT, x + X_Q, bottom + 0.2)
    x_end = front_w + 12 * W_TFF

    # Test-pin driver under tff5, its q5 input on the q5 drop
    x_driver = front_w + 5 * W_TFF + X_Q - x_tm_q
    place(top, driver, x_driver, bottom)

    # Labels
    label(top, "gclk", METAL3_TEXT, front_w + 0.2, Y_CHAIN)
    label(top, "vss", METAL3_TEXT, x_end - 0.4, RAIL_W / 2)
    label(top, "vdd", METAL3_TEXT, x_end - 0.4, ROW_H - RAIL_W / 2)
    for name, (x, y, layer) in FRONT_PINS.items():
        label(top, name, layer, x, y)
    for name, (x, y, layer) in TM_PINS.items():
        label(top, name, layer, x_driver + x, bottom + y)
    return top


top = tdc_cell()
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"tdc: wrote {GDS}")

# Picture of the block with the kit's layer colours, texts hidden
view = lay.LayoutView()
view.set_config("text-visible", "false")
view.load_layout(GDS, False)
view.load_layer_props(os.path.join(KIT, "tech", "sg13g2.lyp"))
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 900, 260)
print(f"tdc: wrote {PNG}")
