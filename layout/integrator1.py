#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# integrator1.py    draws the integrator 1 cells to GDS
# ----------------------------------------------------------------------------

import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import klayout.db as db
import klayout.lay as lay

import shapes
import bootswitch
import int1_network
import ota

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

LEAVES = {
    "bootswitch":   bootswitch.draw,
    "int1_network": int1_network.draw,
    "ota":          ota.draw,
}

# ============================================================================
# Assembly
# ============================================================================

# instances from the bottom up, left edges on one line
STACK     = ["Xbootp", "Xbootn", "Xota", "Xnet"]
STACK_GAP = 3.0

# Vertical Metal2 buses left of the leaves, the first nearest. Each summing
# node has a supply on either side, away from the plates and outputs.
BUSES = ["vss", "sump", "vdd", "sumn", "vcmi", "x1p", "x1n", "botp", "botn",
         "phi1", "phi1b", "pd", "ibias", "vocm", "phi2", "phi2b", "vrefp", "vrefn",
         "phi1e", "phi2e", "selp", "selpb", "seln", "selnb", "rst", "rstb", "vinp", "vinn"]
BUS_WIDTH = {"vdd": 1.2, "vss": 1.2}
BUS_SPACE = 0.6
BUS_START = -2.0


def subcircuits(path):
    """Ports and instances (name, nets, cell) of each .subckt in a SPICE file."""
    lines = []
    for raw in open(path):
        line = raw.split("$")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = (words[2:], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current and words[0][0] in "xX":
            found[current][1].append((words[0], words[1:-1], words[-1]))
    return found


def take_labels(layout, cell):
    """Port positions of a leaf, its labels then removed from the copy.

    Flattened for LVS, the two bootswitch copies would each bring labels
    named in and out onto different nets, so the parent keeps only its own.
    """
    ports = {}
    for metal in shapes.METALS:
        number, _ = shapes.LAYERS[metal]
        texts = layout.layer(number, 25)
        for shape in cell.shapes(texts).each():
            x, y = shape.text_dpos.x, shape.text_dpos.y
            widths = [wire.dbox.height() for wire in cell.shapes(layout.layer(number, 0)).each()
                      if wire.is_box() and wire.dbox.contains(db.DPoint(x, y))]
            ports[shape.text_string] = (metal, x, y, min(widths))
        cell.shapes(texts).clear()
        cell.shapes(layout.layer(number, 2)).clear()
    return ports


def draw_integrator1(layout):
    netlist = subcircuits(os.path.join(ROOT, "circuit", "integrator1.spice"))
    ports, instances = netlist["integrator1"]
    instances = {name: (nets, cell) for name, nets, cell in instances}

    leaves = {}
    for cell in sorted({cell for _, cell in instances.values()}):
        order = subcircuits(os.path.join(ROOT, "circuit", f"{cell}.spice"))[cell][0]
        leaf = LEAVES[cell](layout)
        leaves[cell] = (leaf, order, take_labels(layout, leaf))

    canvas = shapes.Canvas(layout, "integrator1")
    bus_x, x = {}, BUS_START
    for net in BUSES:
        width = BUS_WIDTH.get(net, 0.4)
        bus_x[net] = x - width / 2
        x -= width + BUS_SPACE
    taps = {net: [] for net in BUSES}

    # leaves stacked, each port track carried left to its bus
    y = 0.0
    for name in STACK:
        nets, cell = instances[name]
        leaf, order, labels = leaves[cell]
        box = leaf.dbbox()
        dx, dy = -box.left, y - box.bottom
        canvas.cell.insert(db.CellInstArray(leaf.cell_index(), db.Trans(canvas.dbu(dx), canvas.dbu(dy))))
        for port, net in zip(order, nets):
            metal, xp, yp, width = labels[port]
            assert metal == "Metal3", f"{cell}.{port} is not on Metal3"
            xb, yb = bus_x[net], yp + dy
            reach = BUS_WIDTH.get(net, 0.4) / 2
            canvas.box("Metal3", xb - reach, yb - width / 2, xp + dx, yb + width / 2)
            canvas.square("Via2", xb, yb, 0.19)
            taps[net].append(yb)
        y += box.height() + STACK_GAP

    # buses, each port of integrator1 labelled at its bus foot
    for net, ys in taps.items():
        assert ys, f"bus {net} has no tap"
        xb, half = bus_x[net], BUS_WIDTH.get(net, 0.4) / 2
        canvas.box("Metal2", xb - half, min(ys) - 0.25, xb + half, max(ys) + 0.25)
        if net in ports:
            canvas.label(net, "Metal2", xb, min(ys))
    assert set(ports) <= set(BUSES)
    return canvas.cell


# ============================================================================
# Output
# ============================================================================

CELLS = dict(LEAVES, integrator1=draw_integrator1)
PICTURE_WIDTH = {"integrator1": 600}


def snapshot(gds, png, width=900):
    """Writes a picture of the GDS with the kit's layer colours."""
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(os.path.join(shapes.KIT, "tech", "sg13g2.lyp"))
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox().enlarged(2.0, 2.0)
    height = round(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(png, width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    parser.add_argument("--gds", default=os.path.join(ROOT, "build", "gds"))
    parser.add_argument("--png", default=os.path.join(ROOT, "doc"))
    args = parser.parse_args()

    os.makedirs(args.gds, exist_ok=True)
    for name in args.cells:
        layout = db.Layout()
        layout.technology_name = "sg13g2"
        layout.dbu = 0.001
        CELLS[name](layout)

        gds = os.path.join(args.gds, f"{name}.gds")
        layout.write(gds)
        snapshot(gds, os.path.join(args.png, f"layout_{name}.png"), PICTURE_WIDTH.get(name, 900))
        print(f"{name}: {gds}")


if __name__ == "__main__":
    main()
