# ----------------------------------------------------------------------------
# ota.py    layout of the two-stage Miller OTA
# ----------------------------------------------------------------------------

from shapes import (Canvas, Channel, guarded_group, ring, RING_MARGIN, RING_WIDTH)

PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "ibias", "vocm",
         "phi1", "phi1b", "phi2", "phi2b", "pd"]

# ============================================================================
# Devices of circuit/ota.spice
# ============================================================================

# MOS nets are drain, gate, source; cmim nets top, bottom; resistor nets in
# either order. Groups set the placement: the core mirrors p about the pair,
# and the CMFB switches form their own block at the right end.
DEVICES = [
    # name        kind     w      l      ng  nets                          group
    ("Xpdp1",     "pmos",  0.5,   0.13,  1,  ("pdmid",  "pd",     "vdd"),    "bias_p"),
    ("Xpdp2",     "pmos",  0.5,   0.13,  1,  ("pdb",    "pd",     "pdmid"),  "bias_p"),
    ("Xoffbias",  "pmos",  1,     0.13,  1,  ("ibias",  "pdb",    "vdd"),    "bias_p"),
    ("Xoffcmfb",  "pmos",  1,     0.13,  1,  ("cmfb",   "pdb",    "vdd"),    "bias_p"),
    ("Xref",      "pmos",  4,     0.5,   2,  ("ibias",  "ibias",  "vdd"),    "bias_p"),
    ("Xtail",     "pmos",  32,    0.5,   8,  ("tail",   "ibias",  "tails"),  "bias_p"),
    ("Xten",      "pmos",  40,    0.13,  8,  ("tails",  "pd",     "vdd"),    "bias_p"),
    ("Xpdn1",     "nmos",  0.5,   0.13,  1,  ("pdb",    "pd",     "pdlow"),  "bias_n"),
    ("Xpdn2",     "nmos",  0.5,   0.13,  1,  ("pdlow",  "pd",     "vss"),    "bias_n"),
    ("Xoffload",  "nmos",  1,     0.13,  1,  ("loadg",  "pd",     "vss"),    "bias_n"),

    ("Xin1",      "pmos",  240,   1,     24, ("firstn", "inp",    "tail"),   "pair"),
    ("Xin2",      "pmos",  240,   1,     24, ("firstp", "inn",    "tail"),   "pair"),

    ("Xsrc1",     "pmos",  52,    0.5,   13, ("outp",   "cmfb",   "vdd"),    "source_p"),
    ("Xdrv1",     "nmos",  78,    1.5,   13, ("outp",   "firstn", "vss"),    "stage_p"),
    ("Xld1",      "nmos",  24,    1.5,   4,  ("firstn", "loadg",  "vss"),    "stage_p"),
    ("Xld2",      "nmos",  24,    1.5,   4,  ("firstp", "loadg",  "vss"),    "stage_n"),
    ("Xdrv2",     "nmos",  78,    1.5,   13, ("outn",   "firstp", "vss"),    "stage_n"),
    ("Xsrc2",     "pmos",  52,    0.5,   13, ("outn",   "cmfb",   "vdd"),    "source_n"),

    ("Xrcm1",     "rhigh", 0.5,   100,   1,  ("loadg",  "firstn"),           "resistor_p"),
    ("Xrz1",      "rppd",  2,     6,     1,  ("outp",   "zp"),               "resistor_p"),
    ("Xrcm2",     "rhigh", 0.5,   100,   1,  ("loadg",  "firstp"),           "resistor_n"),
    ("Xrz2",      "rppd",  2,     6,     1,  ("outn",   "zn"),               "resistor_n"),

    ("Xccm1",     "cmim",  5,     5,     1,  ("firstn", "loadg"),            "cap_p"),
    ("Xcc1",      "cmim",  36.5,  36.5,  1,  ("firstn", "zp"),               "cap_p"),
    ("Xcmp",      "cmim",  11.5,  11.5,  1,  ("outp",   "cmfb"),             "cap_p"),
    ("Xcsp",      "cmim",  11.5,  11.5,  1,  ("refap",  "refbp"),            "cap_p"),
    ("Xccm2",     "cmim",  5,     5,     1,  ("firstp", "loadg"),            "cap_n"),
    ("Xcc2",      "cmim",  36.5,  36.5,  1,  ("firstp", "zn"),               "cap_n"),
    ("Xcmn",      "cmim",  11.5,  11.5,  1,  ("outn",   "cmfb"),             "cap_n"),
    ("Xcsn",      "cmim",  11.5,  11.5,  1,  ("refan",  "refbn"),            "cap_n"),

    ("Xs1pn",     "nmos",  1,     1,     1,  ("refap",  "phi1",   "vocm"),   "switch_n"),
    ("Xs2pn",     "nmos",  1,     1,     1,  ("refbp",  "phi1",   "ibias"),  "switch_n"),
    ("Xs3pn",     "nmos",  1,     1,     1,  ("refap",  "phi2",   "outp"),   "switch_n"),
    ("Xs4pn",     "nmos",  1,     1,     1,  ("refbp",  "phi2",   "cmfb"),   "switch_n"),
    ("Xs4nn",     "nmos",  1,     1,     1,  ("refbn",  "phi2",   "cmfb"),   "switch_n"),
    ("Xs3nn",     "nmos",  1,     1,     1,  ("refan",  "phi2",   "outn"),   "switch_n"),
    ("Xs2nn",     "nmos",  1,     1,     1,  ("refbn",  "phi1",   "ibias"),  "switch_n"),
    ("Xs1nn",     "nmos",  1,     1,     1,  ("refan",  "phi1",   "vocm"),   "switch_n"),
    ("Xs1pp",     "pmos",  1,     0.13,  1,  ("refap",  "phi1b",  "vocm"),   "switch_p"),
    ("Xs2pp",     "pmos",  1,     0.13,  1,  ("refbp",  "phi1b",  "ibias"),  "switch_p"),
    ("Xs3pp",     "pmos",  1,     0.13,  1,  ("refap",  "phi2b",  "outp"),   "switch_p"),
    ("Xs4pp",     "pmos",  1,     0.13,  1,  ("refbp",  "phi2b",  "cmfb"),   "switch_p"),
    ("Xs4np",     "pmos",  1,     0.13,  1,  ("refbn",  "phi2b",  "cmfb"),   "switch_p"),
    ("Xs3np",     "pmos",  1,     0.13,  1,  ("refan",  "phi2b",  "outn"),   "switch_p"),
    ("Xs2np",     "pmos",  1,     0.13,  1,  ("refbn",  "phi1b",  "ibias"),  "switch_p"),
    ("Xs1np",     "pmos",  1,     0.13,  1,  ("refan",  "phi1b",  "vocm"),   "switch_p"),
]

# Summing-node inputs sit between quiet nets and the first-stage nets either
# side of loadg. The cmfb track runs the whole row, so zp and zn, which are
# mirrored, stand between it and the outputs, whose spans differ. An empty
# track splits the p and n halves of the CMFB plates.
TRACKS = ["vss", "inp", "tail", "inn", "vdd", "firstn", "loadg", "firstp", "tails",
          "outp", "zp", "cmfb", "zn", "outn", "ibias", "pd", "pdb", "pdmid", "pdlow",
          "vocm", "refap", "refbp", None, "refbn", "refan", "phi1", "phi1b", "phi2", "phi2b"]

# The supplies carry the whole OTA current, up to 0.7 mA in OTA1.
SUPPLY_TRACKS = {"vdd": 1.0, "vss": 1.0}

GROUP_GAP  = 1.5
AXIS_GAP   = 2.5        # between the MIM edges either side of the axis
CAP_GAP    = 2.5        # between MIM edges, Metal5 plates 1.3 um apart
TOP_TAB    = 1.3        # top-plate tab from the MIM edge nearer the axis
BOTTOM_TAB = 4.0        # bottom-plate tab from the same edge
RES_INNER  = 3.5        # rhigh body end from the axis
RES_GAP    = 3.0        # between resistor bodies


def group(name):
    return [row for row in DEVICES if row[6] == name]


def mos_rows(name):
    """Rows of a MOS group in the form that guarded_group takes."""
    return [(kind, w, l, ng, *nets) for _, kind, w, l, ng, nets, _ in group(name)]


# ============================================================================
# Input pair
# ============================================================================

PAIR_BAR    = 0.40      # gate bar from the active edge, clear of the other fingers
PAIR_NP_GAP = 0.84      # n ring outer edge to p ring inner edge (NWell 0.24, then 0.6)


def pair_pattern(count):
    """Drain strips in ABBA order, so both halves share one centroid."""
    return ["a" if k % 4 in (0, 3) else "b" for k in range(count)]


def draw_pair(canvas, x, y):
    """Interdigitated PMOS pair with a dummy finger at each end.

    Strips alternate tail and drain, every drain strip shared by two fingers
    of one device. Gates of the a device join above the active area and those
    of the b device below. The dummies have gate, drain and source on tail.
    Returns the pins and the outer ring box.
    """
    (_, _, w, l, ng, nets_a, _), (_, _, w_b, l_b, ng_b, nets_b, _) = group("pair")
    assert (w, l, ng) == (w_b, l_b, ng_b), "the pair halves must match"
    drain_a, gate_a, tail = nets_a
    drain_b, gate_b, _ = nets_b
    finger = w / ng
    fingers = 2 * ng + 2

    outer = RING_WIDTH + PAIR_NP_GAP + RING_WIDTH + RING_MARGIN
    xa = x + outer
    instance = canvas.place("pmos", xa, y, w=f"{finger * fingers:g}u", l=f"{l:g}u", ng=fingers)
    strips = sorted({round(box.center().x, 3) for box in canvas.shapes_of(instance, "Metal1")})
    polys = sorted({(round(box.left, 3), round(box.right, 3))
                    for box in canvas.shapes_of(instance, "GatPoly")})
    assert len(strips) == fingers + 1 and len(polys) == fingers

    top = y + finger
    pins = []

    # strip roles, dummies at both ends
    roles = [tail] * (fingers + 1)
    owner = [None] * fingers
    for k, side in enumerate(pair_pattern(ng)):
        strip = 2 * k + 2
        roles[strip] = drain_a if side == "a" else drain_b
        owner[strip - 1] = owner[strip] = side

    for k, xs in enumerate(strips):
        canvas.box("Metal1", xs - 0.145, y, xs + 0.145, top)
        count = int((finger - 0.6) / 1.0) + 1
        for m in range(count):
            canvas.square("Via1", xs, y + 0.5 + m * 1.0, 0.19)
        pins.append((roles[k], xs, y + 0.5))

    # gate bars, strapped in Metal1
    for side, sign in (("a", 1), ("b", -1)):
        own = [polys[f] for f in range(fingers) if owner[f] == side]
        edge = top if sign > 0 else y
        near, far = edge + sign * PAIR_BAR, edge + sign * (PAIR_BAR + 0.4)
        canvas.box("GatPoly", own[0][0], near, own[-1][1], far)
        for left, right in own:
            canvas.box("GatPoly", left, edge, right, near)
            canvas.square("Cont", (left + right) / 2, (near + far) / 2, 0.16)
        middle = (near + far) / 2
        centres = [(left + right) / 2 for left, right in own]
        canvas.box("Metal1", centres[0] - 0.3, middle - 0.15, centres[-1] + 0.3, middle + 0.15)

        # gate drop at the finger nearest the middle, between two strips
        pick = min(centres, key=lambda c: abs(c - (strips[0] + strips[-1]) / 2 + sign * 3.0))
        canvas.square("Via1", pick, middle, 0.19)
        pins.append((gate_a if side == "a" else gate_b, pick, middle))

    # dummy gates tied to the outer tail strips
    for f, strip in ((0, 0), (fingers - 1, fingers)):
        left, right = polys[f]
        centre = (left + right) / 2
        middle = top + PAIR_BAR + 0.2
        canvas.box("GatPoly", left, top, right, top + PAIR_BAR + 0.4)
        canvas.square("Cont", centre, middle, 0.16)
        xs = strips[strip]
        canvas.box("Metal1", xs - 0.145, top - 0.3, xs + 0.145, middle + 0.15)
        canvas.box("Metal1", min(xs, centre) - 0.145, middle - 0.15,
                   max(xs, centre) + 0.15, middle + 0.15)

    # n ring on the tail well, p ring to vss outside it
    right = strips[-1] + 0.15
    inner = RING_MARGIN + RING_WIDTH
    nbox = (xa - inner, y - PAIR_BAR - 0.4 - inner, right + inner, top + PAIR_BAR + 0.4 + inner)
    ring(canvas, *nbox, "n")
    grow = PAIR_NP_GAP + RING_WIDTH
    pbox = (nbox[0] - grow, nbox[1] - grow, nbox[2] + grow, nbox[3] + grow)
    ring(canvas, *pbox, "p")

    for box, net in ((nbox, tail), (pbox, "vss")):
        xv, yv = box[0] + RING_WIDTH / 2, box[3] - RING_WIDTH / 2
        canvas.square("Via1", xv, yv, 0.19)
        pins.append((net, xv, yv))
    return pins, pbox


# ============================================================================
# Resistors and capacitors above the channel
# ============================================================================

def drop_from_above(canvas, channel, net, x, y, layer):
    """Vertical wire on layer from y down to the track of net."""
    width = {"Metal4": 0.3, "Metal5": 1.0, "TopMetal1": 1.64}[layer]
    yt = channel.y[net]
    canvas.box(layer, x - width / 2, yt - 0.15, x + width / 2, y)
    canvas.via(x, yt, "Metal3", layer, bottom_pad=0.30)
    channel.reach(net, x)


def draw_resistors(canvas, channel, axis, y):
    """Resistors along one line, p side mirrored about the axis."""
    top = y
    for side, sign in (("resistor_p", -1), ("resistor_n", 1)):
        edge = axis + sign * RES_INNER
        for _, kind, w, l, _, nets, _ in group(side):
            # R270 lays the PCell along x with its body from 0 to l
            start = edge if sign > 0 else edge - l
            instance = canvas.place(kind, start, y, rotation=270, w=f"{w:g}u", l=f"{l:g}u")
            pins = sorted(canvas.shapes_of(instance, (8, 2)), key=lambda box: box.center().x)
            inner, outer = (pins[0], pins[-1]) if sign > 0 else (pins[-1], pins[0])
            for net, pin in zip(nets, (inner, outer)):
                xp, yp = pin.center().x, pin.center().y
                canvas.via(xp, yp, "Metal1", "Metal4")
                drop_from_above(canvas, channel, net, xp, yp, "Metal4")
            top = max(top, instance.dbbox().top)
            edge = edge + sign * (l + RES_GAP)
    return top


def draw_caps(canvas, channel, axis, y):
    """MIM capacitors in one row, p side mirrored about the axis."""
    for side, sign in (("cap_p", -1), ("cap_n", 1)):
        edge = axis + sign * AXIS_GAP / 2
        for _, _, w, l, _, (top_net, bottom_net), _ in group(side):
            x0 = edge if sign > 0 else edge - w
            canvas.pcell("cmim", x0, y, w=f"{w:g}u", l=f"{l:g}u")
            drop_from_above(canvas, channel, top_net, edge + sign * TOP_TAB, y + 1.0, "TopMetal1")
            drop_from_above(canvas, channel, bottom_net, edge + sign * BOTTOM_TAB, y - 0.3, "Metal5")
            edge = edge + sign * (w + CAP_GAP)


# ============================================================================
# Cell
# ============================================================================

def draw_switches(canvas, x):
    """CMFB switch block, NMOS and PMOS each in their own ring."""
    pins, box_n = guarded_group(canvas, x, 0, mos_rows("switch_n"), "p", "vss")
    more, box_p = guarded_group(canvas, box_n[2] + GROUP_GAP, 0, mos_rows("switch_p"), "n", "vdd")
    return pins + more, [box_n, box_p]


def draw(layout):
    canvas = Canvas(layout, "ota")
    pins, boxes = [], []

    def add(found, box):
        pins.extend(found)
        boxes.append(box)
        return box[2] + GROUP_GAP

    # mirrored core, then bias and power-down, then the CMFB switches
    x = add(*guarded_group(canvas, 0, 0, mos_rows("source_p"), "n", "vdd"))
    x = add(*guarded_group(canvas, x, 0, mos_rows("stage_p"), "p", "vss"))
    found, box = draw_pair(canvas, x, 0)
    axis = (box[0] + box[2]) / 2
    x = add(found, box)
    x = add(*guarded_group(canvas, x, 0, mos_rows("stage_n"), "p", "vss"))
    x = add(*guarded_group(canvas, x, 0, mos_rows("source_n"), "n", "vdd"))
    x = add(*guarded_group(canvas, x, 0, mos_rows("bias_p"), "n", "vdd"))
    x = add(*guarded_group(canvas, x, 0, mos_rows("bias_n"), "p", "vss"))
    found, more = draw_switches(canvas, x)
    pins += found
    boxes += more

    # channel above the rings
    nets = {pin[0] for pin in pins}
    assert nets <= set(TRACKS) - {None}, f"no track for {nets - set(TRACKS)}"
    channel = Channel(canvas, max(box[3] for box in boxes) + 0.8, TRACKS, SUPPLY_TRACKS)
    for net, xp, yp in pins:
        channel.drop(net, xp, yp)

    # resistors, then capacitors
    top = draw_resistors(canvas, channel, axis, channel.top + 2.0)
    draw_caps(canvas, channel, axis, top + 2.5)

    channel.draw()
    channel.ports(PORTS)
    return canvas.cell
