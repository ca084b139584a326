import os

import pya

ROWS = 16
COLUMNS = 16
WIDTH = 6.5    # cell and read column pitch
HEIGHT = 3.7   # cell height, VSS edge at y = 0, VDDA edge at y = HEIGHT

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Metal1.label": (8, 25), "Metal2.label": (10, 25), "Metal3.label": (30, 25),
}

layout = pya.Layout()
layout.technology_name = "sg13g2"
layer = {name: layout.layer(*number) for name, number in LAYERS.items()}
variants = {}


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.DBox(x1, y1, x2, y2))


def label(cell, name, text, x, y):
    cell.shapes(layer[name + ".label"]).insert(pya.DText(text, x, y))


def pcell(kind, w, l):
    key = (kind, w, l)
    if key not in variants:
        cell = layout.create_cell(kind, "SG13_dev", {"w": f"{w}u", "l": f"{l}u", "ng": "1"})
        if cell is None:
            raise RuntimeError(f"SG13_dev has no {kind}: set KLAYOUT_PATH to the kit's klayout folder")
        contacts = pya.Region(cell.begin_shapes_rec(layer["Cont"])).merged()
        centers = sorted({round(contact.bbox().center().x * layout.dbu, 3) for contact in contacts.each()})
        variants[key] = (cell, centers)
    return variants[key]


def device(cell, kind, w, l, x, y, upright=False):
    """Place a device with its first contact column centred on x and its Activ from y up. An upright
    device conducts along y instead, with its first contact centred on y and its Activ from x to the right.
    Returns the centres of its contact columns."""
    variant, centers = pcell(kind, w, l)
    if upright:
        transform = pya.DCplxTrans(1, 90, False, x + max(w, 0.3), y - centers[0])
        ends = [y - centers[0] + center for center in centers]
    else:
        transform = pya.DCplxTrans(1, 0, False, x - centers[0], y)
        ends = [x - centers[0] + center for center in centers]
    cell.insert(pya.DCellInstArray(variant.cell_index(), transform))
    return ends


def via1(cell, x, y):
    box(cell, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, "Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)


def via2(cell, x, y):
    box(cell, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# BIT CELL

def bitcell():
    cell = layout.create_cell("smidgeram_bitcell")
    draw = lambda *args: box(cell, *args)

    # latch pull-ups, drains at the left, P1 below P2
    for y in (1.97, 2.95):
        cell.insert(pya.DCellInstArray(pcell("pmos", 0.15, 5.0)[0].cell_index(), pya.DCplxTrans(1, 0, False, 0.2, y)))

    # NMOS columns conduct along y with their first contact on the VSS edge, which the mirrored row shares
    device(cell, "nmos", 0.3, 0.13, 0.9, 0.0, upright=True)               # XN1
    for x in (1.74, 3.11):                                                # XN3, XN5 and XN4, XN6
        middle = device(cell, "nmos", 0.8, 0.3, x, 0.0, upright=True)[1]
        device(cell, "nmos", 0.8, 0.14, x, middle, upright=True)
    device(cell, "nmos", 0.3, 0.13, 4.45, 0.0, upright=True)              # XN2
    middle = device(cell, "nmos", 0.8, 0.13, 5.27, 0.0, upright=True)[1]  # XN7
    device(cell, "nmos", 0.8, 0.13, 5.27, middle, upright=True)           # XN8

    # gate wiring in poly
    draw("GatPoly", 0.63, 0.19, 0.83, 1.95)      # XN1 gate up to P1 gate (QB)
    draw("GatPoly", 2.54, 0.19, 3.11, 0.49)      # WL across both write stacks
    draw("GatPoly", 2.54, 0.87, 3.11, 1.01)      # HS across both write stacks
    draw("GatPoly", 3.98, 0.79, 4.345, 1.09)     # HS tab
    draw("GatPoly", 4.75, 0.19, 5.27, 0.32)      # XN2 gate to XN7 gate (Q)
    draw("GatPoly", 4.86, 0.105, 5.16, 0.405)
    draw("GatPoly", 6.14, 0.615, 6.505, 0.915)   # RWL tab
    draw("GatPoly", 0.57, 2.30, 0.87, 2.66)      # P1 gate, up
    draw("GatPoly", 3.23, 1.675, 3.53, 1.90)     # P1 gate, down
    draw("GatPoly", 1.35, 2.655, 1.65, 2.90)     # P2 gate, down at the left
    draw("GatPoly", 4.86, 2.655, 5.16, 2.90)     # P2 gate, down at the right
    for x, y in ((2.825, 0.34), (4.195, 0.94), (5.01, 0.255), (6.355, 0.765),
                 (0.72, 2.51), (3.38, 1.825), (1.50, 2.805), (5.01, 2.805)):
        draw("Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)

    # Q
    draw("Metal1", 0.27, 1.12, 0.43, 2.25)
    draw("Metal1", 0.27, 1.12, 2.54, 1.28)
    draw("Metal1", 0.97, 0.43, 1.13, 1.28)
    draw("Metal1", 1.42, 1.12, 1.58, 2.935)
    draw("Metal1", 4.93, 0.125, 5.09, 2.935)

    # QB
    draw("Metal1", 0.27, 2.43, 0.43, 3.23)
    draw("Metal1", 0.27, 2.43, 0.85, 2.59)
    draw("Metal1", 3.30, 1.12, 3.46, 1.955)
    draw("Metal1", 3.30, 1.12, 3.91, 1.56)
    draw("Metal1", 3.30, 1.40, 4.68, 1.56)
    draw("Metal1", 4.52, 0.43, 4.68, 1.56)

    # VDDA rail, n-well and its ties
    draw("Metal1", 5.71, 1.99, 5.87, HEIGHT)
    draw("Metal1", 0.0, HEIGHT - 0.1, WIDTH, HEIGHT + 0.1)
    draw("Activ", 0.3, HEIGHT - 0.195, WIDTH - 0.3, HEIGHT + 0.195)
    for x in (1.58, 4.58):
        draw("Cont", x - 0.08, HEIGHT - 0.08, x + 0.08, HEIGHT + 0.08)
    draw("NWell", -0.15, 1.66, WIDTH, 2 * HEIGHT - 1.66)  # both rows of a mirrored pair
    draw("pSD", 0.02, 2.495, 6.12, 2.725)        # joins the pull-ups' implants (pSD.b)

    # VSS: substrate tie, contacts shared with the row below, M3 rail
    draw("Activ", 0.11, -0.15, 0.56, 0.15)
    draw("pSD", 0.05, -0.23, 0.60, 0.23)
    draw("Cont", 0.255, -0.08, 0.415, 0.08)
    draw("Metal1", 0.18, -0.08, 1.2, 0.08)
    via1(cell, 1.05, 0.0)
    draw("Metal2", 0.905, -0.25, 1.195, 0.25)
    via2(cell, 1.05, 0.0)
    draw("Metal1", 4.51, -0.25, 4.72, 0.25)
    draw("Via1", 4.52, -0.095, 4.71, 0.095)
    draw("Metal2", 4.515, -0.36, 4.715, 0.36)
    draw("Via2", 4.52, -0.095, 4.71, 0.095)
    draw("Metal3", 0.0, -0.1, WIDTH, 0.1)

    # column lines on Metal2
    for x in (2.14, 3.51, 5.42):                 # BL, BLB, RBL
        via1(cell, x, 0.0)
        draw("Metal2", x - 0.1, -0.145, x + 0.1, HEIGHT)
    via1(cell, 5.89, 1.02)                        # RGND
    draw("Metal2", 5.79, -0.145, 5.99, HEIGHT)
    draw("Metal1", 4.09, 0.75, 4.30, 1.18)       # HS
    draw("Via1", 4.10, 0.845, 4.29, 1.035)
    draw("Metal2", 4.095, -0.145, 4.295, HEIGHT)

    # row lines on Metal3
    draw("Metal1", 2.72, 0.16, 2.93, 0.62)       # WL
    draw("Via1", 2.73, 0.315, 2.92, 0.505)
    draw("Metal2", 2.68, 0.16, 2.97, 0.66)
    draw("Via2", 2.73, 0.315, 2.92, 0.505)
    draw("Metal3", 0.0, 0.31, WIDTH, 0.51)
    draw("Metal1", 6.25, 0.56, 6.46, 1.04)       # RWL
    draw("Via1", 6.26, 0.725, 6.45, 0.915)
    draw("Metal2", 6.21, 0.57, 6.50, 1.07)
    draw("Via2", 6.26, 0.725, 6.45, 0.915)
    draw("Metal3", 0.0, 0.72, WIDTH, 0.92)

    for name, text, x, y in (("Metal2", "BL", 2.14, 2.0), ("Metal2", "BLB", 3.51, 2.0), ("Metal2", "HS", 4.195, 2.0),
                             ("Metal2", "RBL", 5.42, 2.0), ("Metal2", "RGND", 5.89, 2.0), ("Metal3", "WL", 1.0, 0.41),
                             ("Metal3", "RWL", 1.0, 0.82), ("Metal3", "VSS", 1.0, 0.0), ("Metal1", "VDDA", 1.0, HEIGHT)):
        label(cell, name, text, x, y)
    return cell


# READ COLUMN
# Drawn below the array with its top edge at y = 0. Only RBL reaches it from above.

def read_column():
    cell = layout.create_cell("smidgeram_read_column")
    draw = lambda *args: box(cell, *args)

    # pull-down stack XN1, XN2 with the VSS end at the left
    device(cell, "nmos", 0.15, 0.13, 3.3, -1.2)
    device(cell, "nmos", 0.15, 0.13, 3.87, -1.2)
    draw("GatPoly", 3.52, -0.795, 4.22, -0.495)  # both gates, RBL
    draw("Cont", 3.79, -0.725, 3.95, -0.565)
    draw("Metal1", 3.74, -0.725, 5.525, -0.565)
    via1(cell, 5.42, -0.645)
    draw("Metal1", 3.70, -1.21, 4.04, -0.91)
    draw("GatPoly", 4.04, -1.64, 4.22, -1.27)    # on to XP4's gate

    # precharge XP1 sharing RBL with the keeper switch XP2, skewed inverter XP4, keeper source XP3
    device(cell, "pmos", 0.3, 0.13, 4.91, -2.12)
    device(cell, "pmos", 0.15, 0.13, 5.42, -2.12)
    device(cell, "pmos", 0.8, 0.13, 3.85, -2.62)
    device(cell, "pmos", 0.15, 5.0, 0.55, -3.4)
    via1(cell, 5.42, -1.97)
    draw("Metal1", 5.18, -2.115, 5.66, -1.825)
    draw("Metal2", 5.32, -2.115, 5.52, 0.5)      # RBL from the array

    # RD
    draw("Metal1", 4.28, -2.62, 4.52, -0.92)
    draw("Metal1", 4.28, -1.61, 5.835, -1.45)
    draw("GatPoly", 5.64, -1.75, 5.77, -1.38)
    draw("GatPoly", 5.555, -1.68, 5.855, -1.38)
    draw("Cont", 5.625, -1.61, 5.785, -1.45)
    draw("Via1", 4.305, -2.395, 4.495, -2.205)
    draw("Metal2", 4.30, -4.35, 4.50, -2.15)

    # PCH_N
    draw("GatPoly", 5.10, -2.60, 5.43, -2.30)
    draw("Cont", 5.20, -2.53, 5.36, -2.37)
    draw("Metal1", 5.175, -2.795, 5.385, -2.32)
    draw("Via1", 5.185, -2.745, 5.375, -2.555)
    draw("Metal2", 5.135, -2.90, 5.425, -2.40)
    draw("Via2", 5.185, -2.745, 5.375, -2.555)
    draw("Metal3", 0.0, -2.75, WIDTH, -2.55)

    # KM
    draw("Metal1", 5.91, -3.38, 6.07, -1.82)

    # VSS rail and tie, also the keeper source's gate
    draw("Metal1", 0.0, -0.25, WIDTH, -0.05)
    draw("Activ", 1.0, -0.30, 1.45, 0.0)
    draw("pSD", 0.9, -0.36, 1.55, 0.04)
    draw("Cont", 1.145, -0.23, 1.305, -0.07)
    draw("Metal1", 3.22, -2.91, 3.38, -0.05)
    draw("GatPoly", 3.15, -3.0, 3.45, -2.63)
    draw("Cont", 3.22, -2.86, 3.38, -2.70)

    # VDDA rail, n-well and its ties
    for x in (0.55, 3.85, 4.91):
        draw("Metal1", x - 0.08, -3.96, x + 0.08, -2.0)
    draw("Metal1", 0.0, -3.96, WIDTH, -3.75)
    draw("Activ", 0.3, -4.05, WIDTH - 0.3, -3.66)
    for x in (1.58, 4.58):
        draw("Cont", x - 0.08, -3.935, x + 0.08, -3.775)
    draw("NWell", -0.15, -4.35, WIDTH, -1.51)
    return cell


# ARRAY

def array(bit, column):
    top = layout.create_cell("smidgeram_array")
    draw = lambda *args: box(top, *args)
    pairs = pya.DVector(0, 2 * HEIGHT)
    pitch = pya.DVector(WIDTH, 0)
    top.insert(pya.DCellInstArray(bit.cell_index(), pya.DTrans(0, 0), pitch, pairs, COLUMNS, ROWS // 2))
    top.insert(pya.DCellInstArray(bit.cell_index(), pya.DTrans(pya.DTrans.M0, 0, 2 * HEIGHT),
                                  pitch, pairs, COLUMNS, ROWS // 2))
    gap = 0.6
    top.insert(pya.DCellInstArray(column.cell_index(), pya.DTrans(0, -gap), pitch, pya.DVector(), COLUMNS, 1))

    # supply straps at the left edge
    bottom, height = -gap - 4.35, ROWS * HEIGHT
    draw("Metal2", -1.8, bottom, -1.4, height + 0.3)
    draw("Metal2", -1.0, bottom, -0.6, height + 0.3)
    for y in [row * HEIGHT for row in range(0, ROWS + 1, 2)]:
        draw("Metal3", -1.8, y - 0.1, 0.0, y + 0.1)
        box(top, "Via2", -1.695, y - 0.095, -1.505, y + 0.095)
    for y in [row * HEIGHT for row in range(1, ROWS, 2)] + [-gap - 3.855]:
        draw("Metal1", -1.0, y - 0.105, 0.0, y + 0.105)
        draw("Via1", -0.895, y - 0.095, -0.705, y + 0.095)
    draw("Metal1", -1.8, -gap - 0.255, 0.0, -gap - 0.045)
    draw("Via1", -1.695, -gap - 0.245, -1.505, -gap - 0.055)

    # ports
    for column in range(COLUMNS):
        x = column * WIDTH
        for name, offset in (("BL", 2.14), ("BLB", 3.51), ("HS", 4.195), ("RGND", 5.89)):
            label(top, "Metal2", f"{name}{column}", x + offset, height - 1.0)
        label(top, "Metal2", f"RBL{column}", x + 5.42, -0.3)
        label(top, "Metal2", f"RD{column}", x + 4.40, bottom + 0.15)
    for row in range(ROWS):
        edge, sign = (row * HEIGHT, 1) if row % 2 == 0 else ((row + 1) * HEIGHT, -1)
        label(top, "Metal3", f"WL{row}", 0.5, edge + sign * 0.41)
        label(top, "Metal3", f"RWL{row}", 0.5, edge + sign * 0.82)
    label(top, "Metal3", "PCH_N", 0.5, -gap - 2.65)
    label(top, "Metal2", "VDDA", -0.8, height)
    label(top, "Metal2", "VSS", -1.6, height)
    return top


def main(path):
    cell = bitcell()
    column = read_column()
    top = array(cell, column)
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(path, options)


main(globals().get("output", "build/layout/smidgeram_array.gds"))
