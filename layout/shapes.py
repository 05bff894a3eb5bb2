# ----------------------------------------------------------------------------
# shapes.py    drawing helpers on IHP SG13G2 layers
# ----------------------------------------------------------------------------

import os
import sys

KIT = os.environ.get("KLAYOUT_PATH") or os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")
os.environ["KLAYOUT_PATH"] = KIT
sys.path += [os.path.join(KIT, "python"),
             os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]

import klayout.db as db
import sg13g2_pycell_lib  # registers the SG13_dev library

# ============================================================================
# Layers and rules
# ============================================================================

LAYERS = {
    "Activ":     (1, 0),
    "GatPoly":   (5, 0),
    "Cont":      (6, 0),
    "pSD":       (14, 0),
    "NWell":     (31, 0),
    "Metal1":    (8, 0),
    "Via1":      (19, 0),
    "Metal2":    (10, 0),
    "Via2":      (29, 0),
    "Metal3":    (30, 0),
    "Via3":      (49, 0),
    "Metal4":    (50, 0),
    "Via4":      (66, 0),
    "Metal5":    (67, 0),
    "TopVia1":   (125, 0),
    "TopMetal1": (126, 0),
}

METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
CUTS   = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]

CUT_SIZE    = {"Via1": 0.19, "Via2": 0.19, "Via3": 0.19, "Via4": 0.19, "TopVia1": 0.42}
ISLAND_SIZE = {"Metal1": 0.30, "Metal2": 0.40, "Metal3": 0.40, "Metal4": 0.40,
               "Metal5": 0.62, "TopMetal1": 1.64}

STUB_WIDTH   = 0.29     # Metal2 drop, via enclosure 0.05 on every side
TRACK_WIDTH  = 0.30
TRACK_PITCH  = 0.60
RING_WIDTH   = 0.50
RING_MARGIN  = 0.60     # ring inner edge to active, poly and implant
GATE_OFFSET  = 0.51     # gate contact beyond the last drain or source strip


def snap(value):
    return round(value * 200) / 200


class Canvas:
    """One cell of a layout, drawn in micrometres."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def dbu(self, value):
        return round(snap(value) / self.layout.dbu)

    def box(self, layer, x1, y1, x2, y2):
        """Rectangle on a named layer or a (layer, datatype) pair."""
        pair = LAYERS[layer] if isinstance(layer, str) else layer
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.layout.layer(*pair)).insert(db.Box(
            self.dbu(x1), self.dbu(y1), self.dbu(x2), self.dbu(y2)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def pcell(self, name, x, y, **params):
        variant = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        self.cell.insert(db.CellInstArray(variant.cell_index(), db.Trans(self.dbu(x), self.dbu(y))))
        return variant

    def place(self, name, x, y, rotation=0, **params):
        """Kit PCell turned by a multiple of 90 degrees; returns the instance."""
        variant = self.layout.create_cell(name, "SG13_dev", {k: str(v) for k, v in params.items()})
        trans = db.Trans(rotation // 90, False, self.dbu(x), self.dbu(y))
        return self.cell.insert(db.CellInstArray(variant.cell_index(), trans))

    def shapes_of(self, instance, layer):
        """Boxes of a layer inside a placed instance, in micrometres."""
        pair = LAYERS[layer] if isinstance(layer, str) else layer
        index = self.layout.layer(*pair)
        trans = instance.dcplx_trans
        variant = self.layout.cell(instance.cell_index)
        return [shape.dbox.transformed(trans) for shape in variant.shapes(index).each()
                if shape.is_box()]

    def via(self, x, y, bottom, top, bottom_pad=None, top_pad=None):
        """Stacked vias from metal bottom to metal top, islands in between."""
        low, high = METALS.index(bottom), METALS.index(top)
        for level in range(low, high + 1):
            metal = METALS[level]
            size = ISLAND_SIZE[metal]
            if level == low and bottom_pad:
                size = bottom_pad
            if level == high and top_pad:
                size = top_pad
            self.square(metal, x, y, size)
            if level < high:
                self.square(CUTS[level], x, y, CUT_SIZE[CUTS[level]])

    def label(self, net, layer, x, y, size=0.3):
        """Pin box and text of a port on a metal."""
        number, _ = LAYERS[layer]
        self.square((number, 2), x, y, size)
        text = db.Text(net, db.Trans(self.dbu(x), self.dbu(y)))
        self.cell.shapes(self.layout.layer(number, 25)).insert(text)


# ============================================================================
# Transistors
# ============================================================================

class Mos:
    """A kit transistor with its pins brought to Metal2 above the active area.

    Drain and source strips alternate from the left (source first), and the
    gate fingers are joined by a poly bar above the active area, contacted
    beyond the last strip.
    """

    def __init__(self, canvas, kind, x, y, w, l, ng, drain, gate, source):
        # The PCell draws no contacts on a finger that breaks this rule.
        finger = w / ng
        if finger < 0.3 or abs(finger * 100 - round(finger * 100)) > 1e-9:
            raise ValueError(f"{kind} w={w}u ng={ng}: fingers must be 0.3 um or more, on 10 nm")
        variant = canvas.pcell(kind, x, y, w=f"{w}u", l=f"{l}u", ng=ng)

        metal1 = canvas.layout.layer(*LAYERS["Metal1"])
        poly = canvas.layout.layer(*LAYERS["GatPoly"])
        dbu = canvas.layout.dbu
        strips = sorted({shape.box.center().x * dbu for shape in variant.shapes(metal1).each()})
        fingers = sorted({(shape.box.left * dbu, shape.box.right * dbu)
                          for shape in variant.shapes(poly).each()})

        top = y + finger
        self.pins = []

        # drain and source strips
        for k, strip in enumerate(strips):
            xs = x + strip
            canvas.box("Metal1", xs - 0.145, top - 0.05, xs + 0.145, top + 0.345)
            canvas.square("Via1", xs, top + 0.2, 0.19)
            self.pins.append((source if k % 2 == 0 else drain, xs, top + 0.2))

        # gate bar and its contact
        xg = x + strips[-1] + GATE_OFFSET
        yg = top + 0.33
        canvas.box("GatPoly", x + fingers[0][0], top + 0.18, xg + 0.15, top + 0.48)
        canvas.square("Cont", xg, yg, 0.16)
        canvas.square("Metal1", xg, yg, 0.30)
        canvas.square("Via1", xg, yg, 0.19)
        self.pins.append((gate, xg, yg))

        self.right = xg + 0.15
        self.gate_top = top + 0.48


def mos_row(canvas, x, y, devices, gap=0.5):
    """Places transistors side by side from x; returns them and the next x."""
    placed = []
    for kind, w, l, ng, drain, gate, source in devices:
        device = Mos(canvas, kind, x, y, w, l, ng, drain, gate, source)
        placed.append(device)
        x = device.right + gap
    return placed, x


# ============================================================================
# Guard rings
# ============================================================================

def ring(canvas, x1, y1, x2, y2, tap):
    """Tap ring with its outer edge on the box; tap is 'p' or 'n'."""
    w = RING_WIDTH
    sides = [(x1, y2 - w, x2, y2), (x1, y1, x2, y1 + w),
             (x1, y1, x1 + w, y2), (x2 - w, y1, x2, y2)]
    for side in sides:
        canvas.box("Activ", *side)
        canvas.box("Metal1", *side)
    if tap == "p":
        canvas.box("pSD", x1 - 0.03, y1 - 0.03, x2 + 0.03, y1 + w + 0.03)
        canvas.box("pSD", x1 - 0.03, y2 - w - 0.03, x2 + 0.03, y2 + 0.03)
        canvas.box("pSD", x1 - 0.03, y1 - 0.03, x1 + w + 0.03, y2 + 0.03)
        canvas.box("pSD", x2 - w - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    else:
        canvas.box("NWell", x1 - 0.24, y1 - 0.24, x2 + 0.24, y2 + 0.24)

    # contacts, corners taken by the horizontal sides
    pitch = 0.40
    middle = w / 2
    count = int((x2 - x1 - 0.34) / pitch) + 1
    start = (x1 + x2) / 2 - (count - 1) * pitch / 2
    for k in range(count):
        canvas.square("Cont", start + k * pitch, y2 - middle, 0.16)
        canvas.square("Cont", start + k * pitch, y1 + middle, 0.16)
    count = int((y2 - y1 - 2 * w - 0.34) / pitch) + 1
    start = (y1 + y2) / 2 - (count - 1) * pitch / 2
    for k in range(count):
        canvas.square("Cont", x1 + middle, start + k * pitch, 0.16)
        canvas.square("Cont", x2 - middle, start + k * pitch, 0.16)


def guarded_group(canvas, x, y, devices, tap, net):
    """A row of transistors inside a tap ring; returns pins and the ring box."""
    inner = RING_MARGIN + RING_WIDTH
    placed, _ = mos_row(canvas, x + inner, y, devices)
    top = max(device.gate_top for device in placed)
    box = (x, y - inner, placed[-1].right + inner, top + inner)
    ring(canvas, *box, tap)
    if tap == "n":
        canvas.box("NWell", box[0] + RING_WIDTH, box[1] + RING_WIDTH,
                   box[2] - RING_WIDTH, box[3] - RING_WIDTH)
    pins = [pin for device in placed for pin in device.pins]
    xv = box[0] + RING_WIDTH / 2
    yv = box[3] - RING_WIDTH / 2
    canvas.square("Via1", xv, yv, 0.19)
    pins.append((net, xv, yv))
    return pins, box


# ============================================================================
# Routing channel
# ============================================================================

class Channel:
    """Horizontal Metal3 tracks, one a net, reached by Metal2 drops from below."""

    def __init__(self, canvas, y0, nets, widths=None):
        self.canvas = canvas
        self.width = {net: (widths or {}).get(net, TRACK_WIDTH) for net in nets if net}
        self.y = {}
        y, below = y0, TRACK_WIDTH
        for k, net in enumerate(nets):
            width = self.width.get(net, TRACK_WIDTH)
            if k:
                y += max(TRACK_PITCH, (below + width) / 2 + TRACK_PITCH - TRACK_WIDTH)
            if net:
                self.y[net] = y
            below = width
        self.span = {net: [] for net in self.y}
        self.top = y + below / 2

    def drop(self, net, x, y):
        """Metal2 from a Via1 at (x, y) up to the track of net."""
        yt = self.y[net]
        self.canvas.box("Metal2", x - STUB_WIDTH / 2, y - 0.145, x + STUB_WIDTH / 2, yt + 0.145)
        self.canvas.square("Via2", x, yt, 0.19)
        self.span[net].append(x)

    def reach(self, net, x):
        self.span[net].append(x)

    def draw(self):
        for net, xs in self.span.items():
            if xs:
                yt = self.y[net]
                half = self.width[net] / 2
                right = max(max(xs) + 0.2, min(xs) + 0.4)    # Metal3 minimum area
                self.canvas.box("Metal3", min(xs) - 0.2, yt - half, right, yt + half)

    def ports(self, nets):
        """Labels each port on its track, at the left end."""
        for net in nets:
            self.canvas.label(net, "Metal3", min(self.span[net]), self.y[net])
