# ============================================================================
# kit.py  -  layers and drawing helpers shared by the layout scripts
# ============================================================================
# Each script runs in its own KLayout process and draws one block into the
# layout made here.

import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
layout.dbu = 0.001

ACTIV     = layout.layer(1, 0)
POLY      = layout.layer(5, 0)
CONT      = layout.layer(6, 0)
METAL1    = layout.layer(8, 0)
PSD       = layout.layer(14, 0)
VIA1      = layout.layer(19, 0)
METAL2    = layout.layer(10, 0)
VIA2      = layout.layer(29, 0)
METAL3    = layout.layer(30, 0)
NWELL     = layout.layer(31, 0)
VIA3      = layout.layer(49, 0)
METAL4    = layout.layer(50, 0)
VIA4      = layout.layer(66, 0)
METAL5    = layout.layer(67, 0)
TOPMETAL1 = layout.layer(126, 0)

# pin shapes of each metal (its datatype 2)
PINS = {METAL2: layout.layer(10, 2), METAL3: layout.layer(30, 2),
        METAL4: layout.layer(50, 2), METAL5: layout.layer(67, 2),
        TOPMETAL1: layout.layer(126, 2)}


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layer).insert(pya.DBox(x1, y1, x2, y2))


def via1(cell, x, y):
    box(cell, METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    box(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(cell, METAL2, x - 0.1, y - 0.145, x + 0.1, y + 0.145)


def region(cell, layer):
    return pya.Region(cell.begin_shapes_rec(layer)).merged()


cells = {}


def transistor(kind, w, l, ng):
    """Wrapped kit device: outline, and pins as (x, y, channel) in its own um."""
    key = (kind, w, l, ng)
    if key in cells:
        return cells[key]
    device = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": ng})
    cell = layout.create_cell(f"{kind}_{w}_{l}_{ng}".replace(".", "p"))
    cell.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans()))

    dbu = layout.dbu
    activ = region(device, ACTIV).bbox().to_dtype(dbu)
    height = activ.height()
    strips = sorted(shape.bbox().to_dtype(dbu).center().x for shape in region(device, METAL1).each())
    gates = sorted(shape.bbox().to_dtype(dbu) for shape in region(device, POLY).each())

    # gate: poly bar over the fingers, contact at its left end
    box(cell, POLY, -0.67, height + 0.15, gates[-1].right, height + 0.49)
    box(cell, CONT, -0.57, height + 0.24, -0.41, height + 0.40)
    box(cell, METAL1, -0.66, height + 0.15, -0.32, height + 0.49)
    box(cell, VIA1, -0.585, height + 0.225, -0.395, height + 0.415)
    box(cell, METAL2, -0.59, height + 0.175, -0.39, height + 0.465)

    # source fingers tied at the bottom, drain fingers at the top
    sources, drains = strips[0::2], strips[1::2]
    for x in sources:
        via1(cell, x, 0.145)
    for x in drains:
        via1(cell, x, height - 0.145)
    box(cell, METAL2, sources[0] - 0.145, 0.0, sources[-1] + 0.145, 0.29)
    box(cell, METAL2, drains[0] - 0.145, height - 0.29, drains[-1] + 0.145, height)

    pins = {"g": (-0.49, height + 0.32, "above"),
            "d": (drains[-1], height - 0.145, "above"),
            "s": (sources[0], 0.145, "below")}
    cells[key] = (cell, -0.67, activ.right, height + 0.49, pins)
    return cells[key]
