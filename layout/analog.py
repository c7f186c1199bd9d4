# ============================================================================
# analog.py               floorplan of the analog top without the coil
# ============================================================================
import os

import klayout.db as db

import draw
from draw import ROOT, box, cuts, label

CORE_GDS   = os.path.join(ROOT, "build", "layout", "core.gds")
BUFFER_GDS = os.path.join(ROOT, "build", "layout", "buffer_core.gds")
GDS        = os.path.join(ROOT, "build", "layout", "analog.gds")
PNG        = os.path.join(ROOT, "doc", "analog_layout.png")

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------
# The buffers sit on the core's top edge, mirrored about the tank's axis, the
# TANKP one on the left. Their gate, fb and cross pins face each other across
# a gap at the axis, where the straps below cross them over.
GAP      = 5.0      # between the two buffers
LIFT     = 1.0      # from the core's top edge to the buffers
TANK_RUN = (13.4, 23.4)

layout, top = draw.begin("analog")


def read(path, name):
    source = db.Layout()
    source.read(path)
    cell = layout.create_cell(name)
    cell.copy_tree(source.cell(name))
    return cell, source


core, _ = read(CORE_GDS, "core")
buffer, buffer_layout = read(BUFFER_GDS, "buffer_core")
core_box = core.dbbox()
buffer_box = buffer.dbbox()
core_top = core_box.top
y0 = core_top + LIFT - buffer_box.bottom
half = GAP / 2

top.insert(db.DCellInstArray(core.cell_index(), db.DTrans(0, 0)))
left = db.DTrans(db.DVector(-half - buffer_box.right, y0))
right = db.DTrans(db.DTrans.M90, db.DVector(half + buffer_box.right, y0))
top.insert(db.DCellInstArray(buffer.cell_index(), left))
top.insert(db.DCellInstArray(buffer.cell_index(), right))


def pins(source, cell):
    """Port labels of a cell: name to (layer name, box)."""
    found = {}
    for name, (number, _) in draw.LAYERS.items():
        index = source.find_layer(number, 2)
        if index is None:
            continue
        for shape in source.cell(cell).each_shape(index):
            if shape.is_text():
                found[shape.text.string] = (name, shape.text.trans.disp.to_dtype(source.dbu))
    return found


ports = pins(buffer_layout, "buffer_core")
for needed in ("tank", "gate", "fb", "cross"):
    if needed not in ports:
        raise SystemExit(f"error: the buffer has no {needed} pin")

# ----------------------------------------------------------------------------
# Tank to each buffer's coupling MIM
# ----------------------------------------------------------------------------
# The tank run rises from the core's top edge to the buffer's TopMetal2
# strip, and the coil pins stand beside the buffers.
tank_y = y0 + ports["tank"][1].y
for sign in (-1, 1):
    x1, x2 = sorted((sign * TANK_RUN[0], sign * TANK_RUN[1]))
    outer = sign * (half + buffer_box.right + 6.0)
    box("tm2", min(x1, outer), core_top - 4.0, max(x2, outer), tank_y + 1.0)
    label("tankp" if sign < 0 else "tankn", "tm2", outer - sign * 2.0, tank_y, port=True)

# ----------------------------------------------------------------------------
# Straps across the axis
# ----------------------------------------------------------------------------
# gate to its own fb on each side, and each cross to the other side's gate:
# the left cross runs on Metal4 to a Metal3 drop right of the axis, and the
# right cross likewise to a drop left of it, one track higher.
gate_y = y0 + ports["gate"][1].y
fb_y = y0 + ports["fb"][1].y
cross_y = y0 + ports["cross"][1].y
edge = half
for sign in (-1, 1):
    x = sign * (edge - 0.4)
    box("m2", x - 0.2, min(fb_y, gate_y) - 0.2, x + 0.2, max(fb_y, gate_y) + 0.2)
    box("m2", sign * edge, fb_y - 0.2, x, fb_y + 0.2)
    box("m3", sign * edge, gate_y - 0.15, x, gate_y + 0.15)
    box("m3", x - 0.2, gate_y - 0.2, x + 0.2, gate_y + 0.2)
    cuts("v2", 0.19, 0.29, x - 0.15, gate_y - 0.15, x + 0.15, gate_y + 0.15)

for sign, rise in ((-1, 0.0), (1, 0.7)):
    drop = -sign * 1.0
    y = cross_y + rise
    box("m4", sign * edge, cross_y - 0.15, sign * (edge - 0.6), cross_y + 0.15)
    box("m4", sign * (edge - 0.9), cross_y - 0.15, sign * (edge - 0.6), y + 0.15)
    box("m4", min(sign * (edge - 0.9), drop), y - 0.15, max(sign * (edge - 0.9), drop), y + 0.15)
    box("m4", drop - 0.2, y - 0.2, drop + 0.2, y + 0.2)
    box("m3", drop - 0.2, gate_y - 0.15, drop + 0.2, y + 0.2)
    cuts("v3", 0.19, 0.29, drop - 0.15, y - 0.15, drop + 0.15, y + 0.15)
    box("m3", min(drop, -sign * edge), gate_y - 0.15, max(drop, -sign * edge), gate_y + 0.15)

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
draw.write(GDS)
draw.picture(GDS, PNG, 520, 800, __file__)
