"""Counter core layout"""
import os
import sys

import klayout.db as db

import picture

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

GDS = "build/layout/tdc.gds"
PNG = "doc/tdc.png"

ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
VIA3, METAL4, NWELL, PSD = (49, 0), (50, 0), (31, 0), (14, 0)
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
    ((1.00, "vss", "clk", "clkn"), (1.60, "vdd", "clk", "clkn")),    # N1 P1
    ((0.30, "vss", "rst", "rstb"), (0.30, "vdd", "rst", "rstb")),    # N2 P2
    ((0.30, "vss", "rstb", "n6"), (0.30, "vdd", "rstb", "p6")),      # N6 P7
    ((0.30, "n6", "mA", "n7"), (0.30, "p6", "mA", "vdd")),           # N7 P6
    ((0.30, "n7", "clkn", "mB"), (0.30, "p6", "clk", "mB")),         # N8 P8
    ((1.00, "mB", "clk", "n3"), (1.60, "mB", "clkn", "p3")),         # N4 P4
    ((1.00, "n3", "qi", "vss"), (1.60, "p3", "qi", "vdd")),          # N3 P3
    ((0.30, "vss", "mB", "mA"), (0.42, "vdd", "mB", "mA")),          # N5 P5
    ((1.00, "vss", "mB", "n9"), (1.60, "vdd", "mB", "p9")),          # N9 P9
    ((1.00, "n9", "clkn", "sB"), (1.60, "p9", "clk", "sB")),         # N10 P10
    ((1.00, "vss", "sB", "qi"), (1.60, "vdd", "sB", "qi")),          # N11 P11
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

# Device rows, N active from N_Y up and P active down to P_TOP
N_Y = 1.15
P_TOP = 10.6
# Height of the test-pin driver row under the main row, where the front's control inputs start
TM_H = 6.4


def metal_gap(cell, layer, x1, y1, x2, y2):
    """Clear a window in one layer of a cell's own shapes."""
    index = layout.layer(*layer)
    region = db.Region(cell.shapes(index)) - db.Region(db.Box(um(x1), um(y1), um(x2), um(y2)))
    cell.shapes(index).clear()
    cell.shapes(index).insert(region)


def rail_vias(cell, x1, x2, y, gaps=()):
    """Via1 and Via2 along a rail, kept out of its Metal2 gaps (given as x intervals)."""
    x = x1
    while x < x2:
        if all(x < gap_left - 0.4 or x > gap_right + 0.4 for gap_left, gap_right in gaps):
            square(cell, VIA1, x, y, 0.19)
            square(cell, VIA2, x, y, 0.19)
        x += 0.8


def nfet(cell, x, width, fingers=1):
    place(cell, device("n", width, fingers), x, N_Y)
    return N_Y + width / fingers


def pfet(cell, x, width, fingers=1):
    bottom = P_TOP - width / fingers
    place(cell, device("p", width, fingers), x, bottom)
    return bottom


def strip(x, k):
    return x + 0.15 + 0.51 * k


def vertical(cell, x, y1, y2, layer=METAL1, width=0.2):
    box(cell, layer, x - width / 2, y1, x + width / 2, y2)


def horizontal(cell, x1, x2, y, layer=METAL1, width=0.2):
    box(cell, layer, x1, y - width / 2, x2, y + width / 2)


def to_vss(cell, x):
    box(cell, METAL1, x - 0.08, 0.5, x + 0.08, N_Y + 0.2)


def to_vdd(cell, x):
    box(cell, METAL1, x - 0.08, P_TOP - 0.2, x + 0.08, ROW_H - 0.5)


def gate_pad(cell, x, k, y, pad_x, device_edge):
    """Gate k of a device at x extended from its active edge to a contact pad at (pad_x, y)."""
    left = x + 0.34 + 0.51 * k
    box(cell, GATPOLY, left, device_edge, left + 0.13, y + 0.15 if y > device_edge else y - 0.15)
    box(cell, GATPOLY, min(pad_x, left), y - 0.15, max(pad_x, left + 0.13), y + 0.15)
    poly_pad(cell, pad_x, y)


def joint_gate(cell, x, k, y1, y2):
    left = x + 0.34 + 0.51 * k
    box(cell, GATPOLY, left, y1, left + 0.13, y2)


def track(cell, x1, x2, y):
    """Metal2 horizontal with Via1 at both ends, as wide as the via pads to leave no notch."""
    horizontal(cell, x1, x2, y, METAL2, 0.31)
    via1(cell, x1, y)
    via1(cell, x2, y)


def stack(cell, x, polarity, width):
    """Two equal devices in series on one active strip, sharing strip 1."""
    edge = nfet(cell, x, width) if polarity == "n" else pfet(cell, x, width)
    if polarity == "n":
        nfet(cell, x + 0.51, width)
    else:
        pfet(cell, x + 0.51, width)
    # Lengthen a short shared strip to the Metal1 minimum area
    if width < 0.6:
        y = N_Y if polarity == "n" else P_TOP - 0.6
        box(cell, METAL1, x + 0.58, y, x + 0.74, y + 0.6)
    return edge


def inverter(cell, x, n_width, p_width, pad_y):
    """N and P on one vertical gate with a pad to its left, drains joined on strip 1."""
    n_top = nfet(cell, x, n_width)
    p_bottom = pfet(cell, x, p_width)
    joint_gate(cell, x, 0, n_top, p_bottom)
    box(cell, GATPOLY, x + 0.2, pad_y - 0.15, x + 0.47, pad_y + 0.15)
    poly_pad(cell, x + 0.2, pad_y)
    to_vss(cell, strip(x, 0))
    to_vdd(cell, strip(x, 0))
    box(cell, METAL1, x + 0.58, n_top - 0.1, x + 0.74, p_bottom + 0.1)
    return n_top, p_bottom


def level_shifter(cell, x, out_y):
    """Vdd half of one level shifter, XN2 under the XP2-XP2s stack and XN3 under XP3-XP3s."""
    a, b = x, x + 1.6

    # Join XN2 and XP2s on one gate (a side)
    n_top = nfet(cell, a + 0.51, 1.0)
    p_bottom = stack(cell, a, "p", 0.3)
    joint_gate(cell, a, 1, n_top, p_bottom)
    to_vss(cell, strip(a, 1))
    to_vdd(cell, strip(a, 0))
    box(cell, METAL1, a + 1.09, n_top - 0.1, a + 1.25, p_bottom + 0.1)
    gate_pad(cell, a, 0, 9.9, a + 0.2, p_bottom)
    in_pad = (a + 0.72, n_top + 0.45)
    box(cell, GATPOLY, in_pad[0], in_pad[1] - 0.15, a + 0.98, in_pad[1] + 0.15)
    poly_pad(cell, *in_pad)

    # Join XN3 and XP3s on one gate (out side); XP3b-XP3sb mirror the stack on the same strip
    n_top = nfet(cell, b + 0.51, 1.6)
    p_bottom = stack(cell, b, "p", 2.0)
    stack(cell, b + 1.02, "p", 2.0)
    joint_gate(cell, b, 1, n_top, p_bottom)
    to_vss(cell, strip(b, 1))
    to_vdd(cell, strip(b, 0))
    to_vdd(cell, strip(b, 4))

    # Join the two inb gates over the strip's top, and the two a gates on Metal2 below it
    for k in (1, 2):
        box(cell, GATPOLY, b + 0.34 + 0.51 * k, P_TOP, b + 0.47 + 0.51 * k, P_TOP + 0.4)
    box(cell, GATPOLY, b + 0.85, P_TOP + 0.25, b + 1.49, P_TOP + 0.4)
    gate_pad(cell, b, 3, 8.2, b + 2.0, p_bottom)
    via1(cell, b + 0.2, 8.2)
    via1(cell, b + 2.0, 8.2)
    horizontal(cell, b + 0.2, b + 2.0, 8.2, METAL2, 0.31)
    # Fill the pSD notch to the next column's PMOS (pSD.b)
    box(cell, PSD, b + 2.2, 9.8, b + 3.0, P_TOP + 0.3)
    box(cell, METAL1, b + 1.09, n_top - 0.1, b + 1.25, p_bottom + 0.1)
    gate_pad(cell, b, 0, 8.2, b + 0.2, p_bottom)
    inb_y = n_top + 0.6
    box(cell, GATPOLY, b + 0.72, inb_y - 0.15, b + 0.98, inb_y + 0.15)
    poly_pad(cell, b + 0.72, inb_y)

    # Route a to XP3, and out back to XP2 over Metal2
    horizontal(cell, a + 1.09, b + 0.2, 8.2)
    vertical(cell, a + 0.2, out_y, 9.9)
    track(cell, a + 0.2, b + 1.17, out_y)
    return {"in": in_pad, "inb": (b + 0.72, inb_y), "out": b + 1.17}


FRONT_PINS = {}


def front_cell():
    cell = layout.create_cell("front")

    # Space the columns left to right
    x_ln, x_lp = 0.9, 2.4
    tap_x = x_lp + 1.17
    x_an, x_ap = 4.8, 9.2
    x_sel = x_ap + 4.4
    x_tgn = x_sel + 1.5
    x_tgp = x_tgn + 1.51
    x_buf1 = x_tgp + 1.55
    x_buf2 = x_buf1 + 1.1
    x_i1 = x_buf2 + 1.6
    x_i2 = x_i1 + 1.1
    x_i3 = x_i2 + 2.5
    x_i4 = x_i3 + 1.6
    x_i5 = x_i4 + 1.1
    x_i6 = x_i5 + 2.1
    x_rst = x_i6 + 1.4
    width = round(x_rst + 0.8, 3)

    # Assign the Metal2 tracks
    y_sel, y_selb, y_x = 3.0, 3.55, 4.1
    y_clk, y_clkb, y_l1, y_en, y_g1 = 4.6, 5.6, 6.6, 7.6, 5.6
    y_out_n, y_out_p = 7.0, 6.45
    # Assign the Metal3 tracks from the left edge
    y_ring_n, y_ring_p, y_inb_n, y_inb_p, y_ring_supply = 2.22, 1.45, 3.3, 3.85, 4.76

    # Draw the rails, with gaps in the vss Metal2 for the control inputs
    rails(cell, width)
    controls = {"sel": x_sel + 0.2, "gate": x_i2 + 0.2, "rst": x_rst}
    gaps = [(x - 0.35, x + 0.35) for x in controls.values()]
    for x1, x2 in gaps:
        metal_gap(cell, METAL2, x1, 0.0, x2, RAIL_W)
    rail_vias(cell, 0.4, width - 0.2, RAIL_W / 2, gaps)
    rail_vias(cell, 0.4, width - 0.2, ROW_H - RAIL_W / 2)

    # Tie the substrate along vss and the well along vdd
    x = 0.3
    while x < width - 0.9:
        place(cell, tie("ptap1"), x, 0.01)
        x += 4.0
    # Stop the well tie 1.0 short of the right edge, so that its nBuLay stays 1.5 from the flip-flop's (NBL.b)
    place(cell, tie("ntap1", width - 1.3), 0.3, ROW_H - RAIL_W + 0.01)

    # Put the input inverters on vdd_ring, in their own well under the vdd well
    ring_bottom = 2.6
    for x in (x_ln, x_lp):
        place(cell, device("n", 0.8), x, N_Y)
        place(cell, device("p", 1.8), x, ring_bottom)
        box(cell, GATPOLY, x + 0.34, 1.95, x + 0.47, ring_bottom)
        box(cell, GATPOLY, x - 0.57, 2.07, x + 0.47, 2.37)
        poly_pad(cell, x - 0.41, 2.22)
        to_vss(cell, strip(x, 0))
        box(cell, METAL1, x + 0.58, 1.8, x + 0.74, ring_bottom + 0.1)
        box(cell, METAL1, x + 0.07, ring_bottom + 1.7, x + 0.23, 4.92)
    place(cell, tie("ntap1", 1.0, 0.78), tap_x, 3.3)
    box(cell, METAL1, tap_x + 0.3, 3.9, tap_x + 0.7, 4.92)
    box(cell, NWELL, x_ln - 0.31, ring_bottom - 0.31, tap_x + 1.24, ring_bottom + 2.11)
    box(cell, METAL1, x_ln + 0.07, 4.6, tap_x + 0.8, 4.92)
    for x in (x_ln + 0.3, x_lp + 0.3, tap_x + 0.5):
        via1(cell, x, y_ring_supply)
        via2(cell, x, y_ring_supply)
    box(cell, METAL3, 0.0, y_ring_supply - 0.4, tap_x + 0.8, y_ring_supply + 0.4)

    # Draw the vdd halves of the two level shifters
    shifter_n = level_shifter(cell, x_an, y_out_n)
    shifter_p = level_shifter(cell, x_ap, y_out_p)

    # Bring the ring inputs on Metal3 to both input gates of each shifter
    for x, y, shifter in ((x_ln, y_ring_n, shifter_n), (x_lp, y_ring_p, shifter_p)):
        pad_x = x - 0.41
        horizontal(cell, 0.0, shifter["in"][0], y, METAL3, 0.31)
        via1(cell, pad_x, 2.22)
        vertical(cell, pad_x, y, 2.22, METAL2, 0.31)
        via2(cell, pad_x, y)
        in_x, in_y = shifter["in"]
        via1(cell, in_x, in_y)
        vertical(cell, in_x, y, in_y, METAL2, 0.31)
        via2(cell, in_x, y)

    # Carry the inverted inputs on Metal3 to XN3 and XP3s
    for x, y, shifter in ((x_ln, y_inb_n, shifter_n), (x_lp, y_inb_p, shifter_p)):
        inb_x, inb_y = shifter["inb"]
        via1(cell, x + 0.66, y)
        via2(cell, x + 0.66, y)
        horizontal(cell, x + 0.66, inb_x, y, METAL3, 0.31)
        via2(cell, inb_x, y)
        vertical(cell, inb_x, y, inb_y, METAL2, 0.31)
        via1(cell, inb_x, inb_y)

    # Build the select inverter
    inverter(cell, x_sel, 0.30, 0.42, y_sel)
    via1(cell, x_sel + 0.2, y_sel)
    via1(cell, x_sel + 0.66, y_selb)

    # Build the pass gates, N gates padded left and P gates right
    for x, tap in ((x_tgn, shifter_n["out"]), (x_tgp, shifter_p["out"])):
        n_top = nfet(cell, x, 0.64)
        p_bottom = pfet(cell, x, 0.84)
        gate_pad(cell, x, 0, 2.2, x - 0.35, n_top)
        gate_pad(cell, x, 0, 9.3, x + 1.16, p_bottom)
        for k in (0, 1):
            box(cell, METAL1, strip(x, k) - 0.08, n_top - 0.1, strip(x, k) + 0.08, p_bottom + 0.1)
        y_tap = y_out_n if x == x_tgn else y_out_p
        track(cell, tap, strip(x, 0), y_tap)
    vertical(cell, x_tgn - 0.35, 2.2, y_selb)
    vertical(cell, x_tgn + 1.16, 2.2, 9.3)
    vertical(cell, x_tgp + 1.16, y_selb, 9.3)
    track(cell, x_sel + 0.2, x_tgn + 1.16, y_sel)
    track(cell, x_sel + 0.66, x_tgp + 1.16, y_selb)
    via1(cell, x_tgn - 0.35, y_selb)
    track(cell, strip(x_tgn, 1), x_buf1 + 0.2, y_x)
    via1(cell, strip(x_tgp, 1), y_x)

    # Build the restoring buffer, XP5 as two fingers on one gate
    inverter(cell, x_buf1, 0.55, 0.94, y_x)
    horizontal(cell, x_buf1 + 0.58, x_buf2 + 0.2, 5.5)
    n_top = nfet(cell, x_buf2, 1.1)
    p_bottom = pfet(cell, x_buf2, 2.2, 2)
    joint_gate(cell, x_buf2, 0, n_top, p_bottom)
    box(cell, GATPOLY, x_buf2 + 0.34, p_bottom - 0.45, x_buf2 + 0.98, p_bottom - 0.2)
    joint_gate(cell, x_buf2, 1, p_bottom - 0.45, p_bottom)
    box(cell, GATPOLY, x_buf2 + 0.2, 5.35, x_buf2 + 0.47, 5.65)
    poly_pad(cell, x_buf2 + 0.2, 5.5)
    to_vss(cell, strip(x_buf2, 0))
    to_vdd(cell, strip(x_buf2, 0))
    to_vdd(cell, strip(x_buf2, 2))
    box(cell, METAL1, x_buf2 + 0.58, n_top - 0.1, x_buf2 + 0.74, p_bottom + 0.1)
    track(cell, strip(x_buf2, 1), x_i5 + 1.67, y_clk)

    # Build the clock gate's local inverted clock
    inverter(cell, x_i1, 0.42, 0.64, y_clk)
    via1(cell, x_i1 + 0.2, y_clk)
    track(cell, strip(x_i1, 1), x_i3 + 0.72, y_clkb)

    # Build the latch input, gate reaching XN2 and XP2 over Metal1
    n_top = stack(cell, x_i2, "n", 0.64)
    to_vss(cell, strip(x_i2, 0))
    gate_pad(cell, x_i2, 0, n_top + 0.4, x_i2 + 0.2, n_top)
    gate_pad(cell, x_i2, 1, n_top + 0.9, x_i2 + 0.72, n_top)
    p2_bottom = pfet(cell, x_i2, 1.0)
    p3_bottom = pfet(cell, x_i2 + 1.02, 0.64)
    to_vdd(cell, strip(x_i2, 0))
    gate_pad(cell, x_i2, 0, p2_bottom - 0.4, x_i2 + 0.2, p2_bottom)
    gate_pad(cell, x_i2 + 1.02, 0, p3_bottom - 0.4, x_i2 + 2.18, p3_bottom)
    box(cell, METAL1, x_i2 + 0.58, 10.15, x_i2 + 1.25, 10.35)
    vertical(cell, x_i2 + 0.2, n_top + 0.4, p2_bottom - 0.4)
    vertical(cell, x_i2 + 0.72, n_top + 0.9, y_clkb)
    via1(cell, x_i2 + 0.72, y_clkb)
    box(cell, METAL1, x_i2 + 1.09, n_top - 0.1, x_i2 + 1.25, 3.3)
    box(cell, METAL1, x_i2 + 1.09, 3.1, x_i2 + 1.76, 3.3)
    box(cell, METAL1, x_i2 + 1.6, 3.1, x_i2 + 1.76, p3_bottom + 0.1)
    vertical(cell, x_i2 + 2.18, y_clk, p3_bottom - 0.4)
    via1(cell, x_i2 + 2.18, y_clk)
    track(cell, x_i2 + 1.68, x_i4 + 0.2, y_l1)

    # Build the keeper, en reaching both halves over Metal1
    n_top = stack(cell, x_i3, "n", 0.3)
    p_bottom = stack(cell, x_i3, "p", 0.3)
    to_vss(cell, strip(x_i3, 0))
    to_vdd(cell, strip(x_i3, 0))
    gate_pad(cell, x_i3, 0, n_top + 0.4, x_i3 + 0.2, n_top)
    gate_pad(cell, x_i3, 1, n_top + 0.9, x_i3 + 0.72, n_top)
    gate_pad(cell, x_i3, 0, p_bottom - 0.4, x_i3 + 0.2, p_bottom)
    gate_pad(cell, x_i3, 1, p_bottom - 0.9, x_i3 + 0.72, p_bottom)
    vertical(cell, x_i3 + 0.2, n_top + 0.4, p_bottom - 0.4)
    vertical(cell, x_i3 + 0.72, n_top + 0.9, y_clk)
    vertical(cell, x_i3 + 0.72, y_clkb, p_bottom - 0.9)
    via1(cell, x_i3 + 0.72, y_clk)
    box(cell, METAL1, x_i3 + 1.09, n_top - 0.1, x_i3 + 1.25, p_bottom + 0.1)
    via1(cell, x_i3 + 1.17, y_l1)
    track(cell, x_i3 + 0.2, x_i5 + 0.2, y_en)

    # Build the enable inverter
    inverter(cell, x_i4, 0.64, 1.0, y_l1)
    via1(cell, strip(x_i4, 1), y_en)

    # Build the output NAND, XN8-XN7 stacked and XP8, XP7 apart
    n_top = stack(cell, x_i5, "n", 1.4)
    to_vss(cell, strip(x_i5, 0))
    gate_pad(cell, x_i5, 0, n_top + 0.4, x_i5 + 0.2, n_top)
    gate_pad(cell, x_i5, 1, n_top + 0.9, x_i5 + 0.72, n_top)
    p8_bottom = pfet(cell, x_i5, 0.42)
    p7_bottom = pfet(cell, x_i5 + 1.02, 0.84)
    to_vdd(cell, strip(x_i5, 0))
    to_vdd(cell, strip(x_i5 + 1.02, 1))
    gate_pad(cell, x_i5, 0, p8_bottom - 0.4, x_i5 + 0.2, p8_bottom)
    gate_pad(cell, x_i5 + 1.02, 0, p7_bottom - 0.4, x_i5 + 1.67, p7_bottom)
    vertical(cell, x_i5 + 0.2, n_top + 0.4, p8_bottom - 0.4)
    vertical(cell, x_i5 + 0.72, n_top + 0.9, y_clk)
    vertical(cell, x_i5 + 1.67, y_clk, p7_bottom - 0.4)
    via1(cell, x_i5 + 0.72, y_clk)
    box(cell, METAL1, x_i5 + 1.09, n_top - 0.1, x_i5 + 1.25, p7_bottom + 0.1)
    box(cell, METAL1, x_i5 + 0.58, 10.25, x_i5 + 1.25, 10.45)
    track(cell, x_i5 + 1.17, x_i6 + 0.2, y_g1)

    # Drive gclk onto the chain track
    inverter(cell, x_i6, 0.64, 1.4, y_g1)
    via1(cell, strip(x_i6, 1), Y_CHAIN)
    via2(cell, strip(x_i6, 1), Y_CHAIN)
    horizontal(cell, strip(x_i6, 1), width, Y_CHAIN, METAL3, TRACK_W)

    # Run the control inputs up from the bottom of the driver row
    vertical(cell, controls["sel"], -TM_H, y_sel, METAL2)
    vertical(cell, controls["gate"], -TM_H, N_Y + 0.64 + 0.4, METAL2)
    via1(cell, controls["gate"], N_Y + 0.64 + 0.4)
    vertical(cell, x_rst, -TM_H, Y_RST, METAL2)
    via2(cell, x_rst, Y_RST)
    horizontal(cell, x_rst, width, Y_RST, METAL3, TRACK_W)

    # Record the label points
    bottom = -TM_H + 0.2
    FRONT_PINS.update({
        "ring_n": (0.2, y_ring_n, METAL3_TEXT),
        "ring_p": (0.2, y_ring_p, METAL3_TEXT),
        "vdd_ring": (0.2, y_ring_supply, METAL3_TEXT),
        "sel": (controls["sel"], bottom, METAL2_TEXT),
        "gate": (controls["gate"], bottom, METAL2_TEXT),
        "rst": (controls["rst"], bottom, METAL2_TEXT),
        "rclk": (x_buf2 + 1.5, y_clk, METAL2_TEXT),
        "gclk": (width - 0.2, Y_CHAIN, METAL3_TEXT),
    })
    return cell, width


# --- tm_drv ---

# Driver rows under the shared vss rail, N active down from TM_N_TOP and P active up from TM_P_BOTTOM
TM_N_TOP = -1.52
TM_P_BOTTOM = -TM_H + 1.4
TM_NWELL_TOP = -3.1
TM_PAD_Y = -2.95
TM_A_Y = -2.4


def tm_fet(cell, polarity, x, width, fingers=1):
    """A driver-row device; returns its edge toward the gap."""
    finger = width / fingers
    if polarity == "n":
        place(cell, device("n", width, fingers), x, TM_N_TOP - finger)
        return TM_N_TOP - finger
    place(cell, device("p", width, fingers), x, TM_P_BOTTOM)
    return TM_P_BOTTOM + finger


def tm_column(cell, x, n_width, p_width, fingers, pad_y=TM_PAD_Y):
    """Inverter column: all gates joined by a bar at the pad, outputs on the odd strips."""
    n_edge = tm_fet(cell, "n", x, n_width, fingers)
    p_edge = tm_fet(cell, "p", x, p_width, fingers)
    for k in range(fingers):
        joint_gate(cell, x, k, p_edge, n_edge)
    box(cell, GATPOLY, x + 0.2, pad_y - 0.15, x + 0.47 + 0.51 * (fingers - 1), pad_y + 0.15)
    poly_pad(cell, x + 0.2, pad_y)
    for k in range(0, fingers + 1, 2):
        box(cell, METAL1, strip(x, k) - 0.08, TM_N_TOP - 0.2, strip(x, k) + 0.08, -0.5)
        box(cell, METAL1, strip(x, k) - 0.08, -TM_H + 0.5, strip(x, k) + 0.08, TM_P_BOTTOM + 0.2)
    for k in range(1, fingers + 1, 2):
        box(cell, METAL1, strip(x, k) - 0.08, p_edge - 0.1, strip(x, k) + 0.08, n_edge + 0.1)
    return n_edge, p_edge


TM_PINS = {}


def tm_drv_cell():
    cell = layout.create_cell("tm_drv")

    # Space the columns left to right
    x_nand = 1.4
    x_q = x_nand + 1.8
    x_a, x_b, x_out = x_nand + 2.2, x_nand + 3.3, x_nand + 4.9
    width = round(x_out + 2.9, 3)
    x_tm = x_nand + 0.2
    out_left, out_right = x_out + 0.45, x_out + 1.9

    # Draw the rails, vss on top against the main row's and vdd at the bottom, and the NWell over the P half
    for y1, y2 in ((-RAIL_W, 0.0), (-TM_H, -TM_H + RAIL_W)):
        for layer in (METAL1, METAL2, METAL3):
            box(cell, layer, 0.0, y1, width, y2)
    box(cell, NWELL, 0.0, -TM_H - 0.31, width, TM_NWELL_TOP)
    vss_gaps = [(x_q - 0.4, x_q + 0.4)]
    vdd_gaps = vss_gaps + [(x_tm - 0.35, x_tm + 0.35), (out_left - 0.3, out_right + 0.3)]
    for x1, x2 in vss_gaps:
        metal_gap(cell, METAL2, x1, -RAIL_W, x2, 0.0)
    for x1, x2 in vdd_gaps:
        metal_gap(cell, METAL2, x1, -TM_H, x2, -TM_H + RAIL_W)
    rail_vias(cell, 0.4, width - 0.2, -RAIL_W / 2, vss_gaps)
    rail_vias(cell, 0.4, width - 0.2, -TM_H + RAIL_W / 2, vdd_gaps)

    # Keep the substrate ties 0.33 below the main row's, so that their pSD regions stay apart (pSD.b)
    x = 0.3
    while x < width - 0.9:
        place(cell, tie("ptap1"), x, -1.16)
        x += 4.0
    place(cell, tie("ntap1", width - 0.6), 0.3, -TM_H + 0.01)

    # Bring vdd down from the main row's rail on Metal4
    box(cell, METAL4, 0.2, -TM_H, 1.0, ROW_H)
    for y_rail in (ROW_H - RAIL_W / 2, -TM_H + RAIL_W / 2):
        box(cell, METAL3, 0.2, y_rail - 0.4, 1.0, y_rail + 0.4)
        for dx in (-0.21, 0.21):
            for dy in (-0.21, 0.21):
                square(cell, VIA3, 0.6 + dx, y_rail + dy, 0.19)

    # Build the NAND, XN2-XN1 stacked and XP2, XP1 on a shared vdd strip
    n_edge = tm_fet(cell, "n", x_nand, 0.42)
    tm_fet(cell, "n", x_nand + 0.51, 0.42)
    p_edge = tm_fet(cell, "p", x_nand, 0.42)
    tm_fet(cell, "p", x_nand + 0.51, 0.42)
    box(cell, METAL1, x_nand + 0.58, TM_N_TOP - 0.42, x_nand + 0.74, TM_N_TOP + 0.2)
    for k in (0, 1):
        joint_gate(cell, x_nand, k, p_edge, n_edge)
    box(cell, METAL1, strip(x_nand, 0) - 0.08, TM_N_TOP - 0.2, strip(x_nand, 0) + 0.08, -0.5)
    for k in (0, 2):
        box(cell, METAL1, strip(x_nand, k) - 0.08, -TM_H + 0.5, strip(x_nand, k) + 0.08, TM_P_BOTTOM + 0.2)
    box(cell, GATPOLY, x_nand + 0.2, TM_PAD_Y - 0.15, x_nand + 0.47, TM_PAD_Y + 0.15)
    poly_pad(cell, x_tm, TM_PAD_Y)
    box(cell, GATPOLY, x_nand + 0.85, TM_PAD_Y - 0.15, x_nand + 1.12, TM_PAD_Y + 0.15)
    poly_pad(cell, x_nand + 1.12, TM_PAD_Y)

    # Route a from the N stack across to the P drain and on to the first taper stage
    box(cell, METAL1, x_nand + 1.09, TM_A_Y - 0.1, x_nand + 1.25, n_edge + 0.1)
    box(cell, METAL1, x_nand + 0.58, TM_A_Y - 0.1, x_a + 0.2, TM_A_Y + 0.1)
    box(cell, METAL1, x_nand + 0.58, p_edge - 0.1, x_nand + 0.74, TM_A_Y)

    # Tap q5 from its Metal2 column, and bring tm up from the bottom edge
    vertical(cell, x_q, -TM_H, 0.0, METAL2, 0.3)
    horizontal(cell, x_nand + 1.12, x_q, TM_PAD_Y)
    via1(cell, x_q, TM_PAD_Y)
    vertical(cell, x_tm, -TM_H, TM_PAD_Y, METAL2)
    via1(cell, x_tm, TM_PAD_Y)

    # Build the taper, about 3 a stage
    tm_column(cell, x_a, 0.42, 0.84, 1, TM_A_Y)
    tm_column(cell, x_b, 1.2, 2.4, 2)
    tm_column(cell, x_out, 3.0, 6.0, 4)
    for x_from, x_to in ((x_a, x_b), (x_b, x_out)):
        horizontal(cell, x_from + 0.58, x_to + 0.2, TM_PAD_Y)

    # Join both output strips, then take test_out on wide Metal2 to the bottom edge
    box(cell, METAL1, strip(x_out, 1) - 0.08, -3.3, strip(x_out, 3) + 0.08, -3.1)
    box(cell, METAL2, out_left, -TM_H, out_right, -3.5)
    for k in (1, 3):
        for y in (-3.8, -4.3, -4.8):
            via1(cell, strip(x_out, k), y)

    # Record the label points
    TM_PINS.update({
        "tm": (x_tm, -TM_H + 0.2, METAL2_TEXT),
        "test_out": ((out_left + out_right) / 2, -TM_H + 0.2, METAL2_TEXT),
    })
    return cell, width, TM_H, x_q


# --- top ---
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
    place(top, driver, x_driver, 0.0)

    # Labels
    label(top, "gclk", METAL3_TEXT, front_w + 0.2, Y_CHAIN)
    label(top, "vss", METAL3_TEXT, x_end - 0.4, RAIL_W / 2)
    label(top, "vdd", METAL3_TEXT, x_end - 0.4, ROW_H - RAIL_W / 2)
    for name, (x, y, layer) in FRONT_PINS.items():
        label(top, name, layer, x, y)
    for name, (x, y, layer) in TM_PINS.items():
        label(top, name, layer, x_driver + x, y)
    return top


top = tdc_cell()
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"tdc: wrote {GDS}")

picture.save(GDS, PNG, 900, 260, "tdc")
