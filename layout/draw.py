# ============================================================================
# draw.py                 drawing primitives shared by the layout scripts
# ============================================================================
import os
import sys

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
os.environ.setdefault("KLAYOUT_PATH", KIT)
sys.path[:0] = [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]

import klayout.db as db
import sg13g2_pycell_lib  # noqa: F401, registers SG13_dev

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# ----------------------------------------------------------------------------
# Layers and cuts
# ----------------------------------------------------------------------------
LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "psd": (14, 0), "nwell": (31, 0),
    "m1": (8, 0), "v1": (19, 0), "m2": (10, 0), "v2": (29, 0), "m3": (30, 0),
    "v3": (49, 0), "m4": (50, 0), "v4": (66, 0), "m5": (67, 0), "tv1": (125, 0),
    "tm1": (126, 0), "tv2": (133, 0), "tm2": (134, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
# cut layer, size, space, enclosure by both metals
CUTS = {
    "m1": ("v1", 0.19, 0.29, 0.05),
    "m2": ("v2", 0.19, 0.29, 0.05),
    "m3": ("v3", 0.19, 0.29, 0.05),
    "m4": ("v4", 0.19, 0.29, 0.05),
    "m5": ("tv1", 0.42, 0.42, 0.42),
    "tm1": ("tv2", 0.9, 1.06, 0.5),
}
MIN_WIDTH = {"m1": 0.16, "m2": 0.2, "m3": 0.2, "m4": 0.2, "m5": 0.2, "tm1": 1.64, "tm2": 2.0}

layout = top = index = None


def begin(name):
    """Start a new layout with one top cell; every primitive below draws into it."""
    global layout, top, index
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    index = {key: layout.layer(*ld) for key, ld in LAYERS.items()}
    return layout, top


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(layer, size, space, x1, y1, x2, y2):
    pitch = size + space
    nx = max(1, int((x2 - x1 - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y2 - y1 - size) / pitch + 1e-6) + 1)
    x0 = (x1 + x2 - (nx - 1) * pitch - size) / 2
    y0 = (y1 + y2 - (ny - 1) * pitch - size) / 2
    for i in range(nx):
        for j in range(ny):
            x, y = snap(x0 + i * pitch), snap(y0 + j * pitch)
            box(layer, x, y, x + size, y + size)


def snap(v):
    return round(v * 200) / 200


def stack(x1, y1, x2, y2, low, high):
    """Metal on every level from low to high over the box, with cuts between."""
    levels = METALS[METALS.index(low):METALS.index(high) + 1]
    for metal in levels:
        grow = max(0.0, (MIN_WIDTH[metal] - min(x2 - x1, y2 - y1)) / 2)
        box(metal, x1 - grow, y1 - grow, x2 + grow, y2 + grow)
    for metal in levels[:-1]:
        cut, size, space, enclosure = CUTS[metal]
        upper = levels[levels.index(metal) + 1]
        grow = max(0.0, (MIN_WIDTH[upper] - min(x2 - x1, y2 - y1)) / 2)
        cuts(cut, size, space, x1 - grow + enclosure, y1 - grow + enclosure,
             x2 + grow - enclosure, y2 + grow - enclosure)


def label(net, layer, x, y, port=False):
    number = LAYERS[layer][0]
    text = db.DText(net, db.DTrans(db.DVector(x, y)))
    top.shapes(layout.layer(number, 2 if port else 25)).insert(text)
    if port:
        top.shapes(layout.layer(number, 2)).insert(db.DBox(x - 0.1, y - 0.1, x + 0.1, y + 0.1))


def hwire(layer, x1, x2, y, width):
    box(layer, x1, y - width / 2, x2, y + width / 2)


def vwire(layer, x, y1, y2, width):
    box(layer, x - width / 2, y1, x + width / 2, y2)


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------
def um(value):
    return "%gu" % value


class Device:
    """A placed PCell with its shapes in core coordinates."""

    def __init__(self, kind, params, x, y, rotation=0):
        cell = layout.create_cell(kind, "SG13_dev", {k: (um(v) if isinstance(v, float) else v)
                                                       for k, v in params.items()})
        trans = db.DCplxTrans(1, rotation, False, x, y)
        top.insert(db.DCellInstArray(cell.cell_index(), trans))
        self.shapes = {}
        for name in ("activ", "poly", "m1", "m5", "tm1"):
            region = db.Region(cell.begin_shapes_rec(index[name])).merged()
            boxes = sorted({(p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)
                            for p in region.each()})
            self.shapes[name] = [db.DBox(*[v * layout.dbu for v in b]).transformed(trans)
                                 for b in boxes]

    def strips(self):
        return sorted(self.shapes["m1"], key=lambda b: (b.left, b.bottom))

    def gates(self):
        active = self.active()
        return sorted([g for g in self.shapes["poly"] if g.top > active.top], key=lambda b: b.left)

    def active(self):
        return max(self.shapes["activ"], key=lambda b: b.area())


def mos_width(l, ng):
    return ng * (l + 0.38) + 0.30


def mos(kind, w, l, ng, x, y):
    return Device(kind, {"w": float(w), "l": float(l), "ng": str(ng)}, x, y)


def gate_bar(dev, side="top", extend=0.0, extend_right=None):
    """Poly bar joining every finger, contacts on it and a Metal1 bar; returns the Metal1 bar."""
    if extend_right is None:
        extend_right = extend
    active, gates = dev.active(), dev.gates()
    left, right = gates[0].center().x - 0.22, gates[-1].center().x + 0.22
    if side == "top":
        y0, sign = active.top, 1
    else:
        y0, sign = active.bottom, -1
    box("poly", left, y0 + sign * 0.10, right, y0 + sign * 0.55)
    for g in gates:
        cx = g.center().x
        box("cont", cx - 0.08, y0 + sign * 0.30, cx + 0.08, y0 + sign * 0.46)
    bar = db.DBox(left + 0.02 - extend, min(y0 + sign * 0.25, y0 + sign * 0.51),
                  right - 0.02 + extend_right, max(y0 + sign * 0.25, y0 + sign * 0.51))
    box("m1", bar.left, bar.bottom, bar.right, bar.top)
    return bar


def strip_via(strip, y1, y2):
    """Metal1 patch and Via1 column on a source or drain strip between y1 and y2."""
    cx = strip.center().x
    box("m1", cx - 0.13, y1, cx + 0.13, y2)
    cuts("v1", 0.19, 0.29, cx - 0.095, y1 + 0.05, cx + 0.095, y2 - 0.05)


def ptap(x1, y1, x2, y2):
    Device("ptap1", {"w": float(x2 - x1), "l": float(y2 - y1)}, x1, y1)


def ntap(x1, y1, x2, y2):
    Device("ntap1", {"w": float(x2 - x1), "l": float(y2 - y1)}, x1, y1)


def mim(side, x, y):
    """cap_cmim with its lower left MIM corner at x, y."""
    return Device("cmim", {"w": float(side), "l": float(side)}, x, y)


def rhigh(w, l, x, y, rotation=0, bends=0):
    params = {"w": float(w), "l": float(l)}
    if bends:
        params["b"] = str(bends)
    return Device("rhigh", params, x, y, rotation)


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------
def write(gds):
    os.makedirs(os.path.dirname(gds), exist_ok=True)
    layout.write(gds)
    print("wrote", gds)


def picture(gds, png, width, height, script):
    """PNG of a GDS with the drawn layers only, no implants or markers."""
    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(KIT + "/tech/sg13g2.lyp")
    shown = {LAYERS[name] for name in ("activ", "poly", "m1", "m2", "m3", "m4", "m5", "tm1", "tm2",
                                       "nwell")}
    shown.add((36, 0))
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = (props.source_layer, props.source_datatype) in shown
        view.set_layer_properties(it, props)
        it.next()
    view.max_hier()
    view.zoom_fit()
    os.makedirs(os.path.dirname(png), exist_ok=True)
    view.save_image(png, width, height)
    print("wrote", png, "from", os.path.relpath(script, ROOT))
