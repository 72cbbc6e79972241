"""Ring pair layout"""
import os
import sys

import klayout.db as db

import picture

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path.append(os.path.join(KIT, "python"))
sys.path.append(os.path.join(KIT, "python", "pycell4klayout-api", "source", "python"))
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

GDS = "build/layout/ro_pair.gds"
PNG = "doc/ro_pair.png"

ACTIV, GATPOLY, CONT, METAL1, VIA1, METAL2, VIA2, METAL3 = (1, 0), (5, 0), (6, 0), (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
NWELL, METAL1_TEXT = (31, 0), (8, 25)

# Array: twelve vertical strips, dummy D0, then N and P interleaved, dummy D11
PITCH = 2.2
X0 = 16.0
Y_STRIP = 5.3
HEIGHT = 51.6
WIDTH = 50.0
N_SLOTS = [1, 3, 5, 7, 9]
P_SLOTS = [2, 4, 6, 8, 10]
# Stage order along each row, folded so that every stage-to-stage wire spans one or two slots
ORDER = [1, 5, 2, 4, 3]

# Row geometry, measured from the row's outer edge toward the array
RAIL = (0.0, 0.8)
SOURCE_RAIL = (1.1, 1.5)
DEVICE = 1.9
PAD_LOW, PAD_HIGH = 4.3, 4.9
TRACK = {1: 3.1, 2: 3.7, 3: 4.3, 4: 4.9}
FAR = 5.6
FAR_RAIL = (9.3, 10.1)

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("ro_pair")
layers = {}


def um(value):
    return int(round(value * 1000))


def shape(layer, x1, y1, x2, y2):
    if layer not in layers:
        layers[layer] = layout.layer(*layer)
    top.shapes(layers[layer]).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def pcell(name, **params):
    return layout.create_cell(name, "SG13_dev", params)


class Row:
    """One side of the array: N row below (v = y) or P row above (v = HEIGHT - y)."""

    def __init__(self, polarity):
        self.polarity = polarity
        self.y0, self.sign = (0.0, 1.0) if polarity == "n" else (HEIGHT, -1.0)

    def y(self, v):
        return self.y0 + self.sign * v

    def box(self, layer, x1, v1, x2, v2):
        shape(layer, x1, self.y(v1), x2, self.y(v2))

    def square(self, layer, x, v, size):
        self.box(layer, x - size / 2, v - size / 2, x + size / 2, v + size / 2)

    def via1(self, x, v):
        self.square(METAL1, x, v, 0.31)
        self.square(VIA1, x, v, 0.19)
        self.square(METAL2, x, v, 0.31)

    def via2(self, x, v):
        # Metal2 pad wide enough for the minimum area where it carries nothing else
        self.square(METAL2, x, v, 0.45)
        self.square(VIA2, x, v, 0.19)
        self.square(METAL3, x, v, 0.31)

    def wire2(self, x1, x2, v):
        self.box(METAL2, x1 - 0.155, v - 0.155, x2 + 0.155, v + 0.155)

    def place(self, cell, x, v, rotated=False, width=0.0):
        # Upright devices keep their gates across the row; rotated ones (the stage pairs) run them along it.
        if not rotated:
            trans = db.Trans(0, False, um(x), um(self.y(v))) if self.sign > 0 else db.Trans(0, True, um(x), um(self.y(v)))
        elif self.sign > 0:
            trans = db.Trans(1, False, um(x + width), um(v))
        else:
            trans = db.Trans(3, False, um(x), um(self.y(v)))
        top.insert(db.CellInstArray(cell.cell_index(), trans))

    def model(self, near):
        same = (self.polarity == "n") == near
        return ("nmos", "sg13_lv_nmos") if same else ("pmos", "sg13_lv_pmos")

    def device(self, near, width, fingers, x, v):
        name, model = self.model(near)
        self.place(pcell(name, model=model, w=f"{width}u", l="0.13u", ng=str(fingers)), x, v)

    def poly_pad(self, x, v):
        self.box(GATPOLY, x - 0.16, v - 0.15, x + 0.23, v + 0.15)
        self.square(CONT, x, v, 0.16)
        self.square(METAL1, x, v, 0.31)


def column(row, x, near, far, pad, near_roles, far_roles):
    """An inverter-like column: near device by the rail, far device beyond, gates joined, pad on the left."""
    near_width, far_width, far_fingers = near[0], far[0], far[1]
    row.device(True, near_width, 1, x, DEVICE)
    row.device(False, far_width, far_fingers, x, FAR)
    near_top = DEVICE + near_width
    far_top = FAR + far_width / far_fingers
    strip = [x + 0.07 + 0.51 * k for k in range(far_fingers + 1)]

    # Join the gates and bring them out to a contact
    bar = FAR - 0.4 if far_fingers > 1 else FAR - 0.18
    row.box(GATPOLY, x + 0.34, near_top + 0.1, x + 0.47, bar + 0.25 if far_fingers > 1 else FAR - 0.1)
    if far_fingers > 1:
        row.box(GATPOLY, x + 0.34, bar, x + 0.47 + 0.51 * (far_fingers - 1), bar + 0.25)
    row.box(GATPOLY, x - 0.57, pad - 0.15, x + 0.47, pad + 0.15)
    row.poly_pad(x - 0.41, pad)

    # Sources to the rails
    if near_roles[0] == "rail":
        row.box(METAL1, strip[0], RAIL[1] - 0.2, strip[0] + 0.16, DEVICE)
    for k, role in enumerate(far_roles):
        if role == "rail":
            row.box(METAL1, strip[k], far_top, strip[k] + 0.16, FAR_RAIL[0] + 0.05)

    # Drains to the output
    if near_roles[1] == "out":
        row.box(METAL1, x + 0.51, near_top - 0.05, x + 0.81, FAR - 0.3)
    outs = [k for k, role in enumerate(far_roles) if role == "out"]
    for k in outs:
        row.box(METAL1, strip[k], FAR - 0.6, strip[k] + 0.16, FAR)
    if outs:
        row.box(METAL1, x + 0.51, FAR - 0.6, max(x + 0.81, strip[outs[-1]] + 0.16), FAR - 0.3)
    return {"pad": (x - 0.41, pad), "out": x + 0.66, "strip": strip, "near_top": near_top, "far_top": far_top}


def enable_gate(row, x, fingers, width):
    """Footer (N) or header (P): fingers on vss or vdd, the rest on the ring's source rail."""
    row.device(True, width, fingers, x, DEVICE)
    top_edge = DEVICE + width / fingers
    for k in range(fingers + 1):
        sx = x + 0.07 + 0.51 * k
        if k % 2 == 0:
            row.box(METAL1, sx, RAIL[1] - 0.2, sx + 0.16, DEVICE)
        else:
            row.box(METAL1, sx - 0.07, SOURCE_RAIL[0], sx + 0.23, DEVICE + 0.05)
            row.via1(sx + 0.08, sum(SOURCE_RAIL) / 2)
    row.box(GATPOLY, x - 0.57, top_edge + 0.15, x + 0.47 + 0.51 * (fingers - 1), top_edge + 0.45)
    row.poly_pad(x - 0.41, top_edge + 0.3)
    return (x - 0.41, top_edge + 0.3)


def stage_pair(row, xs, width, dummy=False):
    """The two repeated instances of a ratioed stage, gates along the row, drains toward the strip."""
    gap = 0.5
    xa, xb = xs - gap / 2 - width, xs + gap / 2
    name, model = row.model(True)
    for xd in (xa, xb):
        row.place(pcell(name, model=model, w=f"{width}u", l="0.13u", ng="1"), xd, DEVICE, rotated=True, width=width)
    gate = DEVICE + 0.405
    row.box(GATPOLY, xa - 0.18, DEVICE + 0.34, xb + width + 0.18, DEVICE + 0.47)
    row.box(GATPOLY, xa - 0.57, gate - 0.15, xa - 0.18, gate + 0.15)
    row.square(CONT, xa - 0.41, gate, 0.16)
    row.box(METAL1, xa - 0.565, gate - 0.155, xa - 0.255, gate + 0.155)
    row.box(METAL1, xa, DEVICE + 0.58, xb + width, DEVICE + 0.74)
    riser = xa - 0.41
    if dummy:
        # Shorted: gate, sources and drains on the row's own rail
        row.box(METAL1, xa - 0.565, RAIL[1] - 0.2, xa - 0.255, gate + 0.155)
        row.box(METAL1, xa - 0.565, DEVICE + 0.07, xb + width, DEVICE + 0.23)
        row.box(METAL1, xb + width - 0.2, DEVICE + 0.07, xb + width, DEVICE + 0.74)
        return None
    for xd in (xa, xb):
        row.box(METAL1, xd + width / 2 - 0.15, SOURCE_RAIL[0], xd + width / 2 + 0.15, DEVICE + 0.2)
        row.via1(xd + width / 2, sum(SOURCE_RAIL) / 2)
    return {"gate": riser, "drain": xs}


def strip_x(i):
    return X0 + PITCH * i


def ring(polarity):
    row = Row(polarity)
    slots = N_SLOTS if polarity == "n" else P_SLOTS
    width = 0.4 if polarity == "n" else 1.0
    head = Y_STRIP + 0.57 if polarity == "n" else HEIGHT - (Y_STRIP + 39.43)

    # Stage pairs under their strips, dummies one slot pitch beyond each end
    pairs = {}
    for position, stage in enumerate(ORDER):
        xs = strip_x(slots[position])
        pairs[stage] = stage_pair(row, xs, width)
        row.box(METAL1, xs - 0.15, DEVICE + 0.58, xs + 0.15, head + 0.05)
    stage_pair(row, strip_x(slots[0] - 2), width, dummy=True)
    stage_pair(row, strip_x(slots[-1] + 2), width, dummy=True)

    def riser_up(x, v):
        row.box(METAL1, x - 0.155, DEVICE + 0.25, x + 0.155, v + 0.155)
        row.via1(x, v)

    def link(stage_from, stage_to, track):
        x1 = pairs[stage_from]["drain"]
        x2 = pairs[stage_to]["gate"]
        row.via1(x1, TRACK[track])
        riser_up(x2, TRACK[track])
        row.wire2(x1, x2, TRACK[track])

    link(1, 2, 1)
    link(2, 3, 2)
    link(3, 4, 1)
    link(4, 5, 3)

    # Row ends: enable, NAND and reshaper on the left, tap buffer on the right
    n = polarity == "n"
    if n:
        footer = enable_gate(row, 3.1, 4, 4.0)
        xc, xb, xa = 6.4, 7.9, 10.1
        col_c = column(row, xc, (2.0,), (0.5, 1), PAD_LOW, ("rail", "none"), ("rail", "none"))
        col_b = column(row, xb, (2.0,), (4.0, 2), PAD_LOW, ("none", "out"), ("rail", "out", "rail"))
        col_a = column(row, xa, (2.0,), (12.0, 4), PAD_HIGH, ("rail", "out"), ("rail", "out", "rail", "out", "rail"))
        # Series pull-down node between the two NAND transistors
        row.box(METAL1, xc + 0.58, 2.7, xb + 0.23, 3.0)
        # a0 from the parallel pull-ups
        row.box(METAL1, xc + 0.58, FAR - 0.6, xc + 0.74, FAR)
        row.box(METAL1, xc + 0.58, FAR - 0.6, xb + 0.81, FAR - 0.3)
        # en to the footer and the NAND
        fx, fv = footer
        row.box(METAL1, fx - 0.155, fv - 0.155, fx + 0.155, PAD_LOW + 0.155)
        row.box(METAL1, 0.0, PAD_LOW - 0.155, col_c["pad"][0], PAD_LOW + 0.155)
        last_far = xa + 2.34
    else:
        xe, xh, xc, xb, xa = 3.1, 4.8, 8.1, 10.1, 12.3
        col_e = column(row, xe, (1.0,), (0.5, 1), PAD_LOW, ("rail", "out"), ("rail", "out"))
        header = enable_gate(row, xh, 4, 8.0)
        col_c = column(row, xc, (0.5,), (4.0, 2), PAD_LOW, ("rail", "none"), ("rail", "none", "rail"))
        col_b = column(row, xb, (2.0,), (4.0, 2), PAD_LOW, ("rail", "out"), ("none", "out", "none"))
        col_a = column(row, xa, (2.0,), (6.0, 2), PAD_HIGH, ("rail", "out"), ("rail", "out", "rail"))
        # enb to the header
        hx, hv = header
        row.box(METAL1, xe + 0.81, hv - 0.155, hx, hv + 0.155)
        # en to the inverter and, over the header, to the NAND
        row.box(METAL1, 0.0, PAD_LOW - 0.155, col_e["pad"][0], PAD_LOW + 0.155)
        ex = col_e["pad"][0]
        cx = col_c["pad"][0]
        row.via1(ex, PAD_LOW)
        row.box(METAL2, ex - 0.155, PAD_LOW - 0.155, ex + 0.155, PAD_HIGH + 0.155)
        row.wire2(ex, cx, PAD_HIGH)
        row.box(METAL2, cx - 0.155, PAD_LOW - 0.155, cx + 0.155, PAD_HIGH + 0.155)
        row.via1(cx, PAD_LOW)
        # a0 from the second pull-up, then the series node of the two pull-downs on Metal2
        row.box(METAL1, xc + 0.51, col_c["near_top"] - 0.05, xc + 0.81, 5.0)
        row.box(METAL1, xc + 0.51, 4.7, xb + 0.81, 5.0)
        nx_v = col_b["far_top"] + 0.4
        for sx in (col_b["strip"][0], col_b["strip"][2], col_c["strip"][1]):
            row.box(METAL1, sx, col_b["far_top"] - 0.05, sx + 0.16, nx_v)
            row.via1(sx + 0.08, nx_v)
        row.wire2(col_b["strip"][0] + 0.08, col_b["strip"][2] + 0.08, nx_v)
        row.wire2(col_c["strip"][1] + 0.08, col_b["strip"][0] + 0.08, nx_v)
        last_far = xa + 1.32

    # b from the reshaper inverter to the NAND
    row.via1(col_a["out"], PAD_LOW)
    row.via1(col_b["pad"][0], PAD_LOW)
    row.wire2(col_b["pad"][0], col_a["out"], PAD_LOW)
    # a0 out to stage 1, a5 back from stage 5
    row.box(METAL1, col_b["out"] - 0.155, TRACK[2] - 0.155, col_b["out"] + 0.155, col_b["near_top"])
    row.via1(col_b["out"], TRACK[2])
    riser_up(pairs[1]["gate"], TRACK[2])
    row.wire2(col_b["out"], pairs[1]["gate"], TRACK[2])
    row.via1(col_a["pad"][0], PAD_HIGH)
    row.via1(pairs[5]["drain"], TRACK[4])
    row.wire2(col_a["pad"][0], pairs[5]["drain"], TRACK[4])

    # Tap buffer from a3
    xt1, xt2 = (42.0, 43.6) if n else (44.6, 46.2)
    tap_near, tap_far = ((0.3,), (1.0, 1)) if n else ((0.5,), (1.0, 1))
    tap1 = column(row, xt1, tap_near, tap_far, TRACK[1], ("rail", "out"), ("rail", "out"))
    tap2 = column(row, xt2, (1.0,) if n else (2.0,), (2.0, 1) if n else (1.0, 1), PAD_LOW, ("rail", "out"), ("rail", "out"))
    row.via1(tap1["pad"][0], TRACK[1])
    row.wire2(pairs[3]["drain"], tap1["pad"][0], TRACK[1])
    row.box(METAL1, xt1 + 0.81, PAD_LOW - 0.155, tap2["pad"][0], PAD_LOW + 0.155)
    out_v = 4.55
    row.box(METAL1, xt2 + 0.81, out_v - 0.15, WIDTH, out_v + 0.15)

    # Source rail of the ring, from the footer or header to the last stage
    rail_end = strip_x(slots[-1]) + 0.155 + width + 0.25
    start = (3.1 if n else 4.8) + 0.4
    row.box(METAL2, start, SOURCE_RAIL[0], rail_end, SOURCE_RAIL[1])

    # Outer rail on Metal1, strapped on Metal2 and Metal3
    for layer in (METAL1, METAL2, METAL3):
        row.box(layer, 0.0, RAIL[0], WIDTH, RAIL[1])
    x = 0.4
    while x < WIDTH - 0.3:
        row.square(VIA1, x, 0.4, 0.19)
        row.square(VIA2, x, 0.4, 0.19)
        x += 0.8

    # Far rails of the row-end blocks, with wells and ties
    for x1, x2, strap in ((0.0, last_far + 0.4, 0.4 if not n else 1.6), (xt1 - 0.6, WIDTH, 48.4 if not n else 49.6)):
        row.box(METAL1, x1, FAR_RAIL[0], x2, FAR_RAIL[1])
        row.via1(strap, sum(FAR_RAIL) / 2)
        row.via2(strap, sum(FAR_RAIL) / 2)
    if n:
        # One long well tie a block: ntap1 draws nBuLay, and short ones side by side break NBL.a and NBL.b
        for x1, length in ((7.3, 4), (42.15, 2)):
            row.place(pcell("ntap1", w=f"{length}u", l="0.78u"), x1, FAR_RAIL[0] + 0.01)
    else:
        for xt in (3.0, 6.4, 8.6, 10.8, 12.6, 44.8, 46.6):
            row.place(pcell("ptap1", w="0.78u", l="0.78u"), xt - 0.39, FAR_RAIL[0] + 0.01)
    if n:
        row.box(NWELL, 5.8, FAR - 0.35, last_far + 0.4, FAR_RAIL[1] + 0.3)
        row.box(NWELL, xt1 - 0.6, FAR - 0.35, xt2 + 1.3, FAR_RAIL[1] + 0.3)

    # Outer ties: substrate ties along the N rail, well ties along the P rail
    if n:
        for xt in [2.2, 6.0, 9.9, 12.4] + [strip_x(i) for i in range(0, 12, 2)] + [strip_x(11) + 1.3, 45.2, 47.2]:
            row.place(pcell("ptap1", w="0.78u", l="0.78u"), xt - 0.39, 0.01)
    else:
        row.box(NWELL, -0.3, -0.3, WIDTH + 0.3, 4.4)
        for xt in [2.4, 6.6, 11.0] + [strip_x(i) for i in range(1, 12, 2)] + [46.2]:
            row.place(pcell("ntap1", w="1u", l="0.78u"), xt - 0.5, 0.01)

    # Strips whose far head lands on this row's rail
    for i in (P_SLOTS + [0, 11]) if n else N_SLOTS:
        xs = strip_x(i)
        far_head = Y_STRIP + 0.57 if n else HEIGHT - (Y_STRIP + 1 + 38 + 0.13)
        row.box(METAL1, xs - 0.15, RAIL[1] - 0.2, xs + 0.15, far_head + 0.05)

    return row


# Load strips: rppd 0.5 um wide, straight, all 38 um on one span
for i in range(12):
    strip = pcell("rppd", w="0.5u", l="38u", b="0")
    top.insert(db.CellInstArray(strip.cell_index(), db.Trans(um(strip_x(i) - 0.25), um(Y_STRIP + 1.0))))

ring("n")
p_row = ring("p")

# Dummy strips: far heads to vss on Metal3 down to the vss rail
for i in (0, 11):
    xs = strip_x(i)
    head = Y_STRIP + 39.28
    p_row.via1(xs, HEIGHT - head)
    p_row.via2(xs, HEIGHT - head)
    shape(METAL3, xs - 0.3, 0.0, xs + 0.3, head + 0.155)

# Edge straps on Metal3: vss up to the P blocks' rails, vdd down to the N blocks'
for x1 in (0.0, 48.0):
    shape(METAL3, x1, 0.0, x1 + 0.8, HEIGHT - FAR_RAIL[0])
for x1 in (1.2, 49.2):
    shape(METAL3, x1, FAR_RAIL[0], x1 + 0.8, HEIGHT)

# Port labels on Metal1
labels = {
    "vss": (WIDTH / 2, 0.4),
    "vdd_ring": (WIDTH / 2, HEIGHT - 0.4),
    "en_n": (0.3, PAD_LOW),
    "en_p": (0.3, HEIGHT - PAD_LOW),
    "out_n": (WIDTH - 0.3, 4.55),
    "out_p": (WIDTH - 0.3, HEIGHT - 4.55),
}
text_layer = layout.layer(*METAL1_TEXT)
for name, (x, y) in labels.items():
    top.shapes(text_layer).insert(db.Text(name, db.Trans(um(x), um(y))))

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"ro_pair: wrote {GDS}")

picture.save(GDS, PNG, 520, 540, "ro_pair")
