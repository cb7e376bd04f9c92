# weydet detector pair, drawn in common centroid
import os

import pya

KIT_CELLS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
OUTPUT = "build/layout/detpair.gds"

LAYERS = {
    "Activ": 1, "GatPoly": 5, "Cont": 6, "Metal1": 8, "Metal2": 10, "pSD": 14, "Via1": 19,
    "Via2": 29, "Metal3": 30, "MIM": 36, "Via3": 49, "Metal4": 50, "Via4": 66, "Metal5": 67,
    "TopVia1": 125, "TopMetal1": 126, "TopVia2": 133, "TopMetal2": 134,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("detpair")


def layer(name, purpose=0):
    return layout.layer(LAYERS[name], purpose)


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(name, x, y, size):
    box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, lower, upper):
    """Vias from Metal<lower> to Metal<upper> at one spot, each metal padded."""
    for index in range(lower, upper):
        square(VIAS[index - 1], x, y, 0.19)
    for index in range(lower, upper + 1):
        square(METALS[index - 1], x, y, 0.39)


def label(name, metal, x, y):
    box_layer = layout.layer(LAYERS[metal], 2)
    top.shapes(box_layer).insert(pya.DBox(x - 0.05, y - 0.05, x + 0.05, y + 0.05))
    top.shapes(box_layer).insert(pya.DText(name, x, y))


def place(cell, x, y, rotation=0):
    return top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rotation, False, x, y)))


def pins(instance, name="Metal1"):
    index = layout.layer(LAYERS[name], 2)
    found = [shape.dbox.transformed(instance.dcplx_trans) for shape in instance.cell.shapes(index).each()]
    return sorted(found, key=lambda item: (item.center().x, item.center().y))


# kit cells and PCells
kit = pya.Layout()
kit.read(KIT_CELLS)
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))
sink_unit = layout.create_cell("nmos", "SG13_dev", {"w": "1.54u", "l": "2u", "ng": 1})
bias_unit = layout.create_cell("nmos", "SG13_dev", {"w": "2u", "l": "2u", "ng": 1})
unit_cap = layout.create_cell("cmim", "SG13_dev", {"w": "9.08u", "l": "9.08u"})
base_resistor = layout.create_cell("rppd", "SG13_dev", {"w": "0.5u", "l": "19u", "b": 0})
bias_resistor = layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": "57u", "b": 0})
bias_cap = layout.create_cell("cmim", "SG13_dev", {"w": "30u", "l": "30u"})

# side trunks and heights in the sink row
OUTRF_X, OUTTN_X, VDD_X, VSS_X = -36.0, 36.0, -40.0, 40.0
GATE_Y = 2.73
BUS_Y = {"A": 3.5, "M": 4.5, "B": 5.5}
VSS_BUS = (-1.6, -1.0)

# sink row: A emitter sink RF, B emitter sink tone, M base-bias mirror, D dummy
ROW = "DABBAMABBAD"
PITCH = 3.4
active = []
for index, kind in enumerate(ROW):
    x0 = (index - (len(ROW) - 1) / 2) * PITCH - 1.34
    unit = bias_unit if kind == "M" else sink_unit
    place(unit, x0, 0.0)
    poly_top = unit.dbbox_per_layer(layer("GatPoly")).top
    box("Metal1", x0 + 0.07, VSS_BUS[0], x0 + 0.23, 0.0)
    if kind == "D":
        # Dummy gates reach VSS below the row, so the VBN line above stays clear.
        box("Metal1", x0 + 2.45, VSS_BUS[0], x0 + 2.61, 0.0)
        box("GatPoly", x0 + 0.34, -0.75, x0 + 2.34, -0.18)
        square("Cont", x0 + 1.34, -0.52, 0.16)
        box("Metal1", x0 + 1.19, VSS_BUS[0], x0 + 1.49, -0.37)
        continue
    active.append((x0, kind))
    box("GatPoly", x0 + 0.34, poly_top - 0.01, x0 + 2.34, GATE_Y + 0.23)
    for offset in (0.94, 1.74):
        square("Cont", x0 + offset, GATE_Y, 0.16)
    drain = x0 + 2.53
    box("Metal1", drain - 0.145, 0.355, drain + 0.145, 0.645)
    square("Via1", drain, 0.5, 0.19)
    bus = BUS_Y[kind]
    box("Metal2", drain - 0.1, 0.355, drain + 0.1, bus + 0.145)
    square("Via2", drain, bus, 0.19)

box("Metal1", active[0][0] + 0.34, GATE_Y - 0.15, active[-1][0] + 2.34, GATE_Y + 0.15)
row_left = -(len(ROW) - 1) / 2 * PITCH - 1.34
box("Activ", row_left, -1.55, -row_left, -1.05)
box("pSD", row_left - 0.03, -1.58, -row_left + 0.03, -1.02)
steps = int((-2 * row_left - 0.4) / 0.4)
for step in range(steps + 1):
    square("Cont", row_left + 0.2 + step * 0.4, -1.3, 0.16)
box("Metal1", row_left, VSS_BUS[0], VSS_X + 0.3, VSS_BUS[1])

last_a = max(x for x, kind in active if kind == "A")
first_b = min(x for x, kind in active if kind == "B")

# sink row buses, VB between the outputs and as long on either side
VB_X = 28.78
box("Metal3", OUTRF_X - 0.3, BUS_Y["A"] - 0.2, last_a + 2.73, BUS_Y["A"] + 0.2)
box("Metal3", first_b + 2.33, BUS_Y["B"] - 0.2, OUTTN_X + 0.3, BUS_Y["B"] + 0.2)
box("Metal3", -VB_X - 0.3, BUS_Y["M"] - 0.2, VB_X + 0.3, BUS_Y["M"] + 0.2)

# detector transistors
HBT_Y = 12.0
QRF_X, QTN_X = -3.7, 3.7
for x in (QRF_X, QTN_X):
    place(npn, x, HBT_Y)
    for dx in (-0.3, 0.3):
        for dy in (-0.3, 0.3):
            square("Via2", x + dx, HBT_Y + dy, 0.19)
    square("Metal3", x, HBT_Y, 1.2)
    box("Metal1", x - 0.3, HBT_Y + 1.01, x + 0.3, HBT_Y + 4.6)
    square("Via1", x, HBT_Y + 4.3, 0.19)
box("Metal3", OUTRF_X - 0.3, HBT_Y - 0.3, QRF_X, HBT_Y + 0.3)
box("Metal3", QTN_X, HBT_Y - 0.3, OUTTN_X + 0.3, HBT_Y + 0.3)
box("Metal2", VDD_X - 0.3, HBT_Y + 4.0, QTN_X + 0.3, HBT_Y + 4.6)

# base resistors, VB at the top
RESISTOR_Y = HBT_Y - 1.14 + 0.28
rbrf = place(base_resistor, -10.0, RESISTOR_Y)
rbtn = place(base_resistor, 9.5, RESISTOR_Y)
box("Metal1", -9.98, HBT_Y - 1.26, QRF_X, HBT_Y - 1.02)
box("Metal1", QTN_X, HBT_Y - 1.26, 9.98, HBT_Y - 1.02)
tops = [pins(rbrf)[-1], pins(rbtn)[-1]]
vb_top = tops[0].center().y
for pin in tops:
    stack(pin.center().x, vb_top, 1, 3)
box("Metal3", tops[0].center().x - 0.2, vb_top - 0.2, tops[1].center().x + 0.2, vb_top + 0.2)
box("Metal4", -0.3, BUS_Y["M"] - 0.2, 0.3, vb_top + 0.3)
stack(0.0, BUS_Y["M"], 3, 4)
stack(0.0, vb_top, 3, 4)

# hold capacitors: A on OUTRF, B on OUTTN, D dummy, a cross-coupled quad
QUAD = ["DABBAD", "DBAABD"]
CAP_PITCH = 11.0
CAP_SIDE = 9.08
ROW_Y = [52.3, 32.0]
plate = unit_cap.dbbox_per_layer(layer("TopMetal1"))
upper_bus = ROW_Y[0] + plate.bottom - 2.7
lower_bus = ROW_Y[0] + plate.bottom - 8.7
bus_for = {"A": upper_bus, "B": lower_bus}
stubs = {"A": [], "B": []}
for row, pattern in enumerate(QUAD):
    y0 = ROW_Y[row]
    for column, kind in enumerate(pattern):
        x0 = (column - (len(pattern) - 1) / 2) * CAP_PITCH - CAP_SIDE / 2
        place(unit_cap, x0, y0)
        if column < len(pattern) - 1:
            box("Metal5", x0 + 9.5, y0 + 3.5, x0 + 10.6, y0 + 5.5)
            if row == 1:
                box("Metal5", x0 + 9.5, y0 + 9.0, x0 + 10.6, ROW_Y[0] + 0.5)
        if kind == "D":
            # Dummy top plates reach their own bottom plates through TopVia1 beside the MIM.
            outward = -1 if column == 0 else 1
            edge = x0 if column == 0 else x0 + CAP_SIDE
            box("TopMetal1", edge - outward * 1.0, y0 + 3.45, edge + outward * 2.8, y0 + 5.63)
            box("Metal5", edge, y0 + 3.8, edge + outward * 2.5, y0 + 5.3)
            square("TopVia1", edge + outward * 2.09, y0 + 4.54, 0.42)
            continue
        bus = bus_for[kind]
        if row == 0:
            x = x0 + 2.5
            box("TopMetal1", x - 1.0, bus - 0.95, x + 1.0, y0 + plate.bottom + 1.0)
        else:
            x = x0 + 6.5
            box("TopMetal1", x - 1.0, y0 + plate.top - 1.0, x + 1.0, bus + 0.95)
        square("TopVia2", x, bus, 0.9)
        stubs[kind].append(x)

box("TopMetal2", OUTRF_X - 1.0, upper_bus - 1.0, max(stubs["A"]) + 1.0, upper_bus + 1.0)
box("TopMetal2", min(stubs["B"]) - 1.0, lower_bus - 1.0, OUTTN_X + 1.0, lower_bus + 1.0)
for x, y in ((OUTRF_X, upper_bus), (OUTTN_X, lower_bus)):
    square("TopVia2", x, y, 0.9)
    square("TopMetal1", x, y, 2.0)
    square("TopVia1", x, y, 0.42)
    square("Metal5", x, y, 1.2)
    stack(x, y, 4, 5)
    stack(x, HBT_Y, 3, 4)
box("Metal4", OUTRF_X - 0.3, BUS_Y["A"] - 0.2, OUTRF_X + 0.3, upper_bus + 0.3)
box("Metal4", OUTTN_X - 0.3, BUS_Y["B"] - 0.2, OUTTN_X + 0.3, lower_bus + 0.3)
stack(OUTRF_X, BUS_Y["A"], 3, 4)
stack(OUTTN_X, BUS_Y["B"], 3, 4)

# bottom plates to VSS
vss_strap = ROW_Y[1] + 4.55
quad_right = (len(QUAD[1]) - 1) / 2 * CAP_PITCH + CAP_SIDE / 2
box("Metal5", quad_right, vss_strap - 0.75, VSS_X + 0.6, vss_strap + 0.75)
stack(VSS_X, vss_strap, 2, 5)
box("Metal2", VSS_X - 0.3, VSS_BUS[0], VSS_X + 0.3, vss_strap + 0.3)
stack(VSS_X, -1.3, 1, 2)

# base bias resistor and its capacitor
BIAS_Y = -5.5
rb = place(bias_resistor, 28.5, BIAS_Y, 1)
vdd_end, vb_end = pins(rb)[0], pins(rb)[-1]
stack(vb_end.center().x, vb_end.center().y, 1, 4)
box("Metal1", VDD_X - 0.3, vdd_end.center().y - 0.2, vdd_end.center().x, vdd_end.center().y + 0.2)
stack(VDD_X, vdd_end.center().y, 1, 2)

place(bias_cap, -15.0, -41.0)
strap_y = -13.0
box("TopMetal1", 10.0, strap_y - 1.0, VB_X + 1.0, strap_y + 1.0)
square("TopVia1", VB_X, strap_y, 0.42)
square("Metal5", VB_X, strap_y, 1.2)
stack(VB_X, strap_y, 4, 5)
box("Metal4", VB_X - 0.3, strap_y - 0.3, VB_X + 0.3, BUS_Y["M"] + 0.2)
stack(VB_X, BUS_Y["M"], 3, 4)
box("Metal5", VDD_X - 0.6, strap_y - 1.0, -15.0, strap_y + 1.0)
stack(VDD_X, strap_y, 2, 5)
box("Metal2", VDD_X - 0.3, strap_y - 0.3, VDD_X + 0.3, HBT_Y + 4.6)

# ports
label("BRF", "Metal1", -7.0, HBT_Y - 1.14)
label("BTN", "Metal1", 7.0, HBT_Y - 1.14)
label("VBN", "Metal1", 0.0, GATE_Y)
label("OUTRF", "Metal3", -30.0, BUS_Y["A"])
label("OUTTN", "Metal3", 30.0, BUS_Y["B"])
label("VDD", "Metal2", VDD_X, 0.0)
label("VSS", "Metal1", 35.0, -1.3)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
