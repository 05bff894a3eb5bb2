# ----------------------------------------------------------------------------
# int1_network.py    layout of the integrator 1 capacitors and switches
# ----------------------------------------------------------------------------

from shapes import Canvas, Channel, guarded_group

PORTS = ["vdd", "vss", "botp", "botn", "sump", "sumn", "outp", "outn", "vrefp", "vrefn",
         "vcmi", "phi1e", "phi2e", "selp", "selpb", "seln", "selnb", "rst", "rstb"]

# Quiet nets separate the plates that the OTA output and the inputs drive
# from the top plates, and p and n stay mirrored about sump and sumn.
TRACKS = ["vss", "outp", "outn", "vdd", "botp", "botn", "vrefp", "vrefn", "vcmi",
          "topp", "sump", "sumn", "topn", None, "rst", "rstb", "phi1e", "phi2e",
          "selp", "selpb", "seln", "selnb"]

# kind, w, l, ng, drain, gate, source
NMOS = [
    ("nmos", 4,  0.5,  2, "topp", "phi1e", "vcmi"),          # Xtop1p
    ("nmos", 4,  0.5,  2, "topp", "phi2e", "sump"),          # Xtop2p
    ("nmos", 8,  0.5,  4, "sump", "rst",   "vcmi"),          # Xrstsp
    ("nmos", 1.5, 0.13, 1, "botp", "seln",  "vrefn"),        # Xdacpn
    ("nmos", 40, 4,    8, "outp", "rst",   "outn"),          # Xrstop
    ("nmos", 1.5, 0.13, 1, "botn", "selp",  "vrefn"),        # Xdacnn
    ("nmos", 8,  0.5,  4, "sumn", "rst",   "vcmi"),          # Xrstsn
    ("nmos", 4,  0.5,  2, "topn", "phi2e", "sumn"),          # Xtop2n
    ("nmos", 4,  0.5,  2, "topn", "phi1e", "vcmi"),          # Xtop1n
]

PMOS = [
    ("pmos", 6,  0.13, 2, "botp", "selpb", "vrefp"),         # Xdacpp
    ("pmos", 20, 0.13, 4, "outp", "rstb",  "outn"),          # Xrstpp
    ("pmos", 6,  0.13, 2, "botn", "selnb", "vrefp"),         # Xdacnp
]

# ============================================================================
# Capacitor array
# ============================================================================

SIDE    = 12.9          # unit of 250 fF
PITCH_X = 15.1          # Metal5 plates 1 um apart
PITCH_Y = 22.2          # 8.1 um routing channel between rows
COLUMNS = 10
ROWS    = 7

TOP_NETS    = ["sump", "topp", "topn", "sumn"]     # TopMetal1 plates, Metal3 tracks
BOTTOM_NETS = ["outp", "botp", "botn", "outn"]     # Metal5 plates, Metal4 tracks
PLATES = {"Cs1p": ("topp", "botp"), "Cs1n": ("topn", "botn"),
          "Ci1p": ("sump", "outp"), "Ci1n": ("sumn", "outn")}

SPINE_PITCH = 0.9
SPINE_WIDTH = 0.5
BUS_WIDTH   = 0.5


def unit_of(column, row):
    """Common-centroid assignment of the 8 x 5 core, None for a dummy.

    Cs1p and Cs1n sit crosswise in the two rows beside the centre row. The
    Ci1 units are mirrored about both axes, so every group has its centroid
    at the middle of the array.
    """
    if column in (0, COLUMNS - 1) or row in (0, ROWS - 1):
        return None
    c, r = column - 1, row - 1
    if (c, r) in [(2, 1), (4, 1), (3, 3), (5, 3)]:
        return "Cs1p"
    if (c, r) in [(3, 1), (5, 1), (2, 3), (4, 3)]:
        return "Cs1n"
    return "Ci1p" if (min(c, 7 - c) + r) % 2 == 0 else "Ci1n"


def band_order(nets, row):
    """Track order in a band, reversed on every other row.

    The outermost top track and the innermost bottom track face each other
    across the channel, so the order alternates to share that coupling
    evenly between the p and n sides.
    """
    return nets if row % 2 else nets[::-1]


def top_track(row, net):
    """Metal3 track above a row, for the top plates of that row."""
    return row * PITCH_Y + SIDE + 0.6 + 0.8 + band_order(TOP_NETS, row).index(net) * 0.9


def bottom_track(row, net):
    """Metal4 track below a row, for the bottom plates of that row."""
    return row * PITCH_Y - 3.8 + band_order(BOTTOM_NETS, row - 1).index(net) * 0.9


def draw_array(canvas, x0, y0, spine_x):
    """Units with MIM origin at (x0, y0); returns the tracks each net reaches."""
    reach = {net: [] for net in TOP_NETS + BOTTOM_NETS}
    ends = {}

    # units and their equal plate stubs
    for column in range(COLUMNS):
        for row in range(ROWS):
            ux, uy = x0 + column * PITCH_X, y0 + row * PITCH_Y
            canvas.pcell("cmim", ux, uy, w=f"{SIDE}u", l=f"{SIDE}u")
            kind = unit_of(column, row)
            if kind is None:
                continue
            top, bottom = PLATES[kind]

            # Every top stub crosses all four top tracks and lands on its own,
            # so each unit sees the same stub whatever its net.
            xt = ux + 3.0
            stub_end = y0 + top_track(row, band_order(TOP_NETS, row)[-1]) + 0.82
            canvas.box("TopMetal1", xt - 0.82, uy + SIDE - 0.5, xt + 0.82, stub_end)
            yt = y0 + top_track(row, top)
            canvas.via(xt, yt, "Metal3", "TopMetal1", bottom_pad=0.30)
            reach[top].append(yt)
            ends[(top, yt)] = max(ends.get((top, yt), xt), xt)

            xb = ux + 9.9
            stub_end = y0 + bottom_track(row, band_order(BOTTOM_NETS, row - 1)[0]) - 0.31
            canvas.box("Metal5", xb - 0.5, uy - 0.3, xb + 0.5, stub_end)
            yb = y0 + bottom_track(row, bottom)
            canvas.via(xb, yb, "Metal4", "Metal5", bottom_pad=0.30, top_pad=0.62)
            reach[bottom].append(yb)
            ends[(bottom, yb)] = max(ends.get((bottom, yb), xb), xb)

    # tracks from each spine to the last unit on them
    for (net, y), x_end in ends.items():
        layer = "Metal3" if net in TOP_NETS else "Metal4"
        canvas.box(layer, spine_x[net] - 0.25, y - BUS_WIDTH / 2, x_end + 0.3, y + BUS_WIDTH / 2)
        canvas.via(spine_x[net], y, "Metal2", layer, bottom_pad=SPINE_WIDTH, top_pad=0.30)

    draw_dummy_ring(canvas, x0, y0, spine_x["vss"])
    return {net: sorted(set(ys)) for net, ys in reach.items()}


def draw_dummy_ring(canvas, x0, y0, vss_x):
    """Outer units with both plates joined to vss through one wide ring."""
    left, right = x0, x0 + (COLUMNS - 1) * PITCH_X
    bottom, top = y0, y0 + (ROWS - 1) * PITCH_Y

    for layer, grow in (("Metal5", 0.6), ("TopMetal1", -0.15)):
        canvas.box(layer, left - grow, bottom - grow, right + SIDE + grow, bottom + SIDE + grow)
        canvas.box(layer, left - grow, top - grow, right + SIDE + grow, top + SIDE + grow)
        canvas.box(layer, left - grow, bottom - grow, left + SIDE + grow, top + SIDE + grow)
        canvas.box(layer, right - grow, bottom - grow, right + SIDE + grow, top + SIDE + grow)

    # TopVia1 between the rings, clear of every MIM
    centre = SIDE / 2
    for column in (0, COLUMNS - 1):
        for row in range(ROWS - 1):
            y = y0 + row * PITCH_Y + SIDE + (PITCH_Y - SIDE) / 2
            for dx in (-0.42, 0.42):
                for dy in (-0.42, 0.42):
                    canvas.square("TopVia1", x0 + column * PITCH_X + centre + dx, y + dy, 0.42)
    for row in (0, ROWS - 1):
        for column in range(COLUMNS - 1):
            x = x0 + column * PITCH_X + SIDE + (PITCH_X - SIDE) / 2
            for dy in (-0.42, 0.42):
                canvas.square("TopVia1", x, y0 + row * PITCH_Y + centre + dy, 0.42)

    # tab from the bottom-left corner unit to the vss spine
    y = y0 + centre
    canvas.box("Metal5", vss_x - 0.31, y - 0.5, left, y + 0.5)
    canvas.via(vss_x, y, "Metal2", "Metal5", bottom_pad=SPINE_WIDTH, top_pad=0.62)


# ============================================================================
# Cell
# ============================================================================

def draw(layout):
    canvas = Canvas(layout, "int1_network")

    # switches in their rings
    pins, box1 = guarded_group(canvas, 0, 0, NMOS, "p", "vss")
    more, box2 = guarded_group(canvas, box1[2] + 1.5, 0, PMOS, "n", "vdd")
    pins += more

    channel = Channel(canvas, max(box1[3], box2[3]) + 0.8, TRACKS)
    for net, x, y in pins:
        channel.drop(net, x, y)

    # spines left of everything, vss between top and bottom plates
    nets = TOP_NETS + ["vss"] + BOTTOM_NETS
    spine_x = {net: -1.5 - k * SPINE_PITCH for k, net in enumerate(nets)}

    x0 = 0.6
    y0 = channel.top + 3.0
    reach = draw_array(canvas, x0, y0, spine_x)
    reach["vss"] = [y0 + SIDE / 2]

    for net in nets:
        x = spine_x[net]
        ys = reach[net] + [channel.y[net]]
        canvas.box("Metal2", x - SPINE_WIDTH / 2, min(ys) - 0.25, x + SPINE_WIDTH / 2, max(ys) + 0.25)
        canvas.square("Via2", x, channel.y[net], 0.19)
        channel.reach(net, x)

    channel.draw()
    channel.ports(PORTS)
    return canvas.cell
