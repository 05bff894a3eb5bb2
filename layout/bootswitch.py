# ----------------------------------------------------------------------------
# bootswitch.py    layout of the bootstrapped sampling switch
# ----------------------------------------------------------------------------

from shapes import Canvas, Channel, guarded_group

PORTS = ["vdd", "vss", "in", "out", "phi", "phib", "pd"]

# The boosted node is on the lowest tracks, clear of the others, because
# every femtofarad on it costs about 4 mV of switch overdrive.
TRACKS = ["gate", "boosttop", None, "boostbot", "pgate", "supply", "in", "out",
          "vss", "vdd", "gatelow", "head", "phi", "phib", "hold", "pd"]

# kind, w, l, ng, drain, gate, source
PMOS_SUPPLY = [
    ("pmos", 4, 0.13, 2, "vdd",   "pd",  "head"),             # Xhead1
    ("pmos", 4, 0.13, 2, "head",  "pd",  "supply"),           # Xhead2
    ("pmos", 1, 0.13, 1, "supply", "phi", "pgate"),           # Xpgoff
]

NMOS = [
    ("nmos", 8,   2,    4, "vss",      "supply", "vss"),      # Xsupplycap
    ("nmos", 0.5, 0.13, 1, "gatelow",  "pd",   "vss"),        # Xgpd
    ("nmos", 0.5, 0.13, 1, "boostbot", "phib", "gatelow"),    # Xgoff
    ("nmos", 2,   0.13, 1, "boostbot", "pgate", "gatelow"),   # Xghold
    ("nmos", 2,   0.13, 1, "supply",   "pd",   "vss"),        # Xtoppd
    ("nmos", 0.5, 0.13, 1, "boostbot", "pd",   "vss"),        # Xbotpd
    ("nmos", 4,   0.13, 2, "boostbot", "phib", "vss"),        # Xbotoff
    ("nmos", 24,  0.13, 12, "boostbot", "hold", "vss"),       # Xbothold
    ("nmos", 1,   0.13, 1, "boostbot", "phi",  "pgate"),      # Xpgon1
    ("nmos", 1,   0.13, 1, "pgate",    "gate", "boostbot"),   # Xpgon2
    ("nmos", 2,   0.13, 1, "boostbot", "gate", "in"),         # Xtoin
    ("nmos", 8,   0.13, 4, "in",       "gate", "out"),        # Xmain
    ("nmos", 2,   0.13, 1, "gate",     "vdd",  "gatelow"),    # Xcasc
    ("nmos", 0.5, 0.13, 1, "boosttop", "vdd",  "supply"),     # Xtopcasc
]

# The well of these two sits on the boosted plate, the highest node.
PMOS_BOOSTED = [
    ("pmos", 2, 0.13, 1, "supply",   "gate",  "boosttop"),    # Xcharge
    ("pmos", 2, 0.13, 1, "boosttop", "pgate", "gate"),        # Xtogate
]

CAP_SIDE = 12.9

# Xdelay, rhigh from phib to the gate of Xbothold
DELAY_W = 0.5
DELAY_L = 5


def draw(layout):
    canvas = Canvas(layout, "bootswitch")

    # transistors in their rings
    pins, box1 = guarded_group(canvas, 0, 0, PMOS_SUPPLY, "n", "vdd")
    more, box2 = guarded_group(canvas, box1[2] + 1.5, 0, NMOS, "p", "vss")
    pins += more
    more, box3 = guarded_group(canvas, box2[2] + 1.5, 0, PMOS_BOOSTED, "n", "boosttop")
    pins += more

    # channel above the rings
    top = max(box1[3], box2[3], box3[3])
    channel = Channel(canvas, top + 0.8, TRACKS)
    for net, x, y in pins:
        channel.drop(net, x, y)

    # boost capacitor right of the wells, plates brought out on tabs
    xc = box3[2] + 5.0
    ymid = (channel.y["boostbot"] + channel.y["boosttop"]) / 2
    yc = ymid - CAP_SIDE / 2
    canvas.pcell("cmim", xc, yc, w=f"{CAP_SIDE}u", l=f"{CAP_SIDE}u")

    ybot = channel.y["boostbot"]
    canvas.box("Metal5", xc - 2.2, ybot - 0.31, xc - 0.3, ybot + 0.31)
    canvas.via(xc - 1.8, ybot, "Metal3", "Metal5", bottom_pad=0.30)
    channel.reach("boostbot", xc - 1.8)

    ytop = channel.y["boosttop"]
    canvas.box("TopMetal1", xc - 4.6, ytop - 0.82, xc + 1.0, ytop + 0.82)
    canvas.via(xc - 4.0, ytop, "Metal3", "TopMetal1", bottom_pad=0.30)
    channel.reach("boosttop", xc - 4.0)

    # delay resistor above the channel, laid along x by R270
    instance = canvas.place("rhigh", 1.0, channel.top + 2.0, rotation=270,
                            w=f"{DELAY_W:g}u", l=f"{DELAY_L:g}u")
    ends = sorted(canvas.shapes_of(instance, (8, 2)), key=lambda box: box.center().x)
    for net, pin in zip(("phib", "hold"), (ends[0], ends[-1])):
        xp, yp = pin.center().x, pin.center().y
        canvas.via(xp, yp, "Metal1", "Metal4")
        canvas.box("Metal4", xp - 0.15, channel.y[net] - 0.15, xp + 0.15, yp)
        canvas.via(xp, channel.y[net], "Metal3", "Metal4", bottom_pad=0.30)
        channel.reach(net, xp)

    channel.draw()
    channel.ports(PORTS)
    return canvas.cell
