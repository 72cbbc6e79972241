"""Analog macro layout"""
import os
import sys

import klayout.db as db

import picture

RING_GDS = "build/layout/ro_pair.gds"
CORE_GDS = "build/layout/tdc.gds"
GDS = "build/layout/codmon_ana.gds"
LEF = "build/layout/codmon_ana.lef"
PNG = "doc/codmon_ana.png"

METAL1, VIA1, METAL2, VIA2, METAL3 = (8, 0), (19, 0), (10, 0), (29, 0), (30, 0)
# Text layer of each metal, as both blocks label their ports
TEXTS = {(8, 25): METAL1, (10, 25): METAL2, (30, 25): METAL3}
ROUTING = {"Metal1": METAL1, "Metal2": METAL2, "Metal3": METAL3, "Metal4": (50, 0), "Metal5": (67, 0),
           "TopMetal1": (126, 0), "TopMetal2": (134, 0)}
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21}

# Ring pair outline and its right-edge vdd_ring strap on Metal3
RING_W, RING_H = 50.0, 51.6
VDD_RING_STRAP = 49.2

# Columns between the two blocks: the two tap risers on Metal2, the vss strap on Metal3
X_TAP_N = RING_W + 0.5
X_TAP_P = RING_W + 1.3
X_VSS = RING_W + 1.9
VSS_W = 0.8
X_CORE = RING_W + 3.2
WIRE = 0.3
RAIL_PIN = 10.0

# Macro ports from the counter core's bottom pins
CORE_PINS = {"sel": "sel_o", "gate": "cnt_gate", "rst": "cnt_rst", "tm": "tm", "test_out": "test_out"}
CORE_PINS.update({f"q{i}": f"q{i}" for i in range(12)})
OUTPUTS = {"test_out"} | {f"q{i}" for i in range(12)}
SUPPLIES = {"vdd": "POWER", "vdd_ring": "POWER", "vss": "GROUND"}
ORDER = ["en_n", "en_p", *CORE_PINS.values(), "vdd_ring", "vdd", "vss"]

layout = db.Layout()
options = db.LoadLayoutOptions()
options.cell_conflict_resolution = db.LoadLayoutOptions.RenameCell
layout.read(RING_GDS, options)
layout.read(CORE_GDS, options)
ring, core = layout.cell("ro_pair"), layout.cell("tdc")
top = layout.create_cell("codmon_ana")
pins = {}


def um(value):
    return int(round(value * 1000))


def grid(value):
    return round(value / 0.005) * 0.005


def shape(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(db.Box(um(min(x1, x2)), um(min(y1, y2)), um(max(x1, x2)), um(max(y1, y2))))


def square(layer, x, y, size):
    shape(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def via1(x, y):
    square(METAL1, x, y, 0.31)
    square(VIA1, x, y, 0.19)
    square(METAL2, x, y, 0.31)


def via2(x, y):
    square(METAL2, x, y, 0.45)
    square(VIA2, x, y, 0.19)
    square(METAL3, x, y, 0.31)


def labels(cell):
    """Port texts in a block's top cell: {name: (metal, x, y)} in um."""
    found = {}
    for text_layer, metal in TEXTS.items():
        index = layout.find_layer(*text_layer)
        if index is None:
            continue
        for text in cell.shapes(index).each():
            if text.is_text():
                found[text.text_string] = (metal, text.text.x * layout.dbu, text.text.y * layout.dbu)
    return found


def reach(cell, port, side):
    """The metal under a port's text where it meets its outer end: (low, high) across the side, and the end."""
    metal, x, y = port
    wires = db.Region(cell.begin_shapes_rec(layout.layer(*metal))).merged()
    piece = wires.interacting(db.Region(db.Box(um(x) - 1, um(y) - 1, um(x) + 1, um(y) + 1)))
    box = piece.bbox()
    edge = {"left": db.Box(box.left, box.bottom, box.left + 1, box.top),
            "right": db.Box(box.right - 1, box.bottom, box.right, box.top),
            "bottom": db.Box(box.left, box.bottom, box.right, box.bottom + 1)}[side]
    end = (piece & db.Region(edge)).bbox()
    if side == "bottom":
        return end.left * layout.dbu, end.right * layout.dbu, end.bottom * layout.dbu
    return end.bottom * layout.dbu, end.top * layout.dbu, (end.left if side == "left" else end.right) * layout.dbu


def pin(name, layer, x1, y1, x2, y2, draw=True):
    """A macro pin: its metal, unless a block has drawn it, its text in the top cell and its LEF port."""
    if draw:
        shape(layer, x1, y1, x2, y2)
    text_layer = next(text for text, metal in TEXTS.items() if metal == layer)
    top.shapes(layout.layer(*text_layer)).insert(db.Text(name, db.Trans(um((x1 + x2) / 2), um((y1 + y2) / 2))))
    pins.setdefault(name, []).append((layer, db.Box(um(x1), um(y1), um(x2), um(y2))))


ring_ports, core_ports = labels(ring), labels(core)
missing = [name for name in ("ring_n", "ring_p", "vdd_ring", "vdd", "vss", *CORE_PINS) if name not in core_ports]
if missing:
    sys.exit(f"codmon_ana: {CORE_GDS} has no label {', '.join(missing)}")
ring_n = reach(core, core_ports["ring_n"], "left")
ring_p = reach(core, core_ports["ring_p"], "left")
vdd_ring = reach(core, core_ports["vdd_ring"], "left")
out_n, out_p = ring_ports["out_n"][2], ring_ports["out_p"][2]

# Place the counter core where both tap wires rise or fall by the same height
middle_n, middle_p = sum(ring_n[:2]) / 2, sum(ring_p[:2]) / 2
y_core = grid((out_n + out_p - middle_n - middle_p) / 2)
top.insert(db.CellInstArray(ring.cell_index(), db.Trans(0, 0)))
top.insert(db.CellInstArray(core.cell_index(), db.Trans(um(X_CORE), um(y_core))))

# Tap wires: Metal1 out of the ring pair, Metal2 riser, Metal3 into the core's stub
for y_out, (low, high, _), x in ((out_n, ring_n, X_TAP_N), (out_p, ring_p, X_TAP_P)):
    y_in = y_core + (low + high) / 2
    shape(METAL1, RING_W - 0.3, y_out - WIRE / 2, x + 0.155, y_out + WIRE / 2)
    via1(x, y_out)
    shape(METAL2, x - WIRE / 2, y_out, x + WIRE / 2, y_in)
    via2(x, y_in)
    shape(METAL3, x - 0.155, y_core + low, X_CORE, y_core + high)
    print(f"codmon_ana: tap from y {y_out:g} to y {y_in:g}, {X_CORE - RING_W + abs(y_in - y_out):.3f} um edge to edge")

# vdd_ring from the ring pair's edge strap to the core's input
low, high, _ = vdd_ring
shape(METAL3, VDD_RING_STRAP, y_core + low, X_CORE, y_core + high)

# vss: the ring pair's bottom rail on to a strap that climbs to the core's vss rail
low, high, _ = reach(core, core_ports["vss"], "right")
shape(METAL3, X_VSS, 0.0, X_VSS + VSS_W, y_core + high)
shape(METAL3, X_VSS, y_core + low, X_CORE, y_core + high)
shape(METAL3, RING_W - 0.8, 0.0, X_VSS + VSS_W, 0.8)

# Supply pins: the ring pair's rails, and the right ends of the core's rails
pin("vss", METAL3, 0.0, 0.0, X_VSS + VSS_W, 0.8, draw=False)
pin("vdd_ring", METAL3, 0.0, RING_H - 0.8, RING_W, RING_H, draw=False)
for name in ("vdd", "vss"):
    low, high, end = reach(core, core_ports[name], "right")
    pin(name, METAL3, X_CORE + end - RAIL_PIN, y_core + low, X_CORE + end, y_core + high, draw=False)

# Enables: a via up to Metal2 at the ring pair's left edge
for name in ("en_n", "en_p"):
    _, x, y = ring_ports[name]
    via1(x + 0.1, y)
    pin(name, METAL2, 0.0, y - 0.155, x + 0.255, y + 0.155)

# Counter core's bottom pins down to the macro's edge on Metal2
for name, port in CORE_PINS.items():
    x1, x2, end = reach(core, core_ports[name], "bottom")
    pin(port, METAL2, X_CORE + x1, 0.0, X_CORE + x2, y_core + end)

os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"codmon_ana: wrote {GDS}")

# Abstract: size from the metal, pins as drawn, obstructions around them
metal = db.Region()
for layer in ROUTING.values():
    index = layout.find_layer(*layer)
    if index is not None:
        metal += db.Region(top.begin_shapes_rec(index))
outline = metal.bbox()
assert outline.left >= 0 and outline.bottom >= 0, f"metal outside the origin at {outline}"
width, height = outline.right * layout.dbu, outline.top * layout.dbu


def rects(region):
    pieces = region.merged().decompose_trapezoids_to_region(db.Polygon.TD_htrapezoids)
    return [piece.bbox() for piece in pieces.each()]


def rect(box):
    x1, y1, x2, y2 = (value * layout.dbu for value in (box.left, box.bottom, box.right, box.top))
    return f"RECT {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f} ;"


lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", "MACRO codmon_ana",
         "  CLASS BLOCK ;", "  FOREIGN codmon_ana 0 0 ;", "  ORIGIN 0 0 ;", f"  SIZE {width:.3f} BY {height:.3f} ;"]
for name, shapes in sorted(pins.items(), key=lambda item: ORDER.index(item[0])):
    direction = "INOUT" if name in SUPPLIES else "OUTPUT" if name in OUTPUTS else "INPUT"
    lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {SUPPLIES.get(name, 'SIGNAL')} ;"]
    for layer, box in shapes:
        layer_name = next(key for key, value in ROUTING.items() if value == layer)
        lines += ["    PORT", f"      LAYER {layer_name} ;", f"        {rect(box)}", "    END"]
    lines.append(f"  END {name}")

# Every routing layer over the ring pair, and each drawn metal over the whole macro
lines.append("  OBS")
for name, layer in ROUTING.items():
    index = layout.find_layer(*layer)
    cover = db.Region(db.Box(0, 0, um(RING_W), um(RING_H)))
    if index is not None and not db.Region(top.begin_shapes_rec(index)).is_empty():
        cover += db.Region(outline)
    for pin_layer, box in (item for shapes in pins.values() for item in shapes):
        if pin_layer == layer:
            cover -= db.Region(box.enlarged(um(SPACE[name]), um(SPACE[name])))
    lines.append(f"    LAYER {name} ;")
    lines += [f"      {rect(box)}" for box in rects(cover)]
lines += ["  END", "END codmon_ana", "", "END LIBRARY", ""]
with open(LEF, "w") as out:
    out.write("\n".join(lines))
print(f"codmon_ana: wrote {LEF}, {width:g} by {height:g} um, {len(pins)} pins")

picture.save(GDS, PNG, 1200, int(1200 * height / width) + 40, "codmon_ana")
