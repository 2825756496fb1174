# ============================================================================
# caps1.py  -  stage-1 capacitor array layout
# ============================================================================

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import layout, METAL3, METAL5, TOPMETAL1, PINS  # noqa: E402

OUTPUT = "build/gds/caps1.gds"

# ============================================================================
# floor plan in um
# ============================================================================

UNIT       = 7.02     # MIM side of one cap_cmim unit
PITCH      = 9.02     # unit to unit within a row pair
BUS_EDGE   = 1.4      # MIM edge to the top-plate bus
BUS_WIDTH  = 2.0
BUS_SPACE  = 3.0
BOTTOM_BUS = 1.2      # Metal3 bottom-plate bus width
SIDE       = 1.6      # unit edge to the centre of its outer Metal3 bus
INNER      = 5.4      # unit edge to the centre of its inner Metal3 bus

# Row 1 holds the p side and row 2 the n side, mirrored about the gap between
# them, so each side is a common-centroid S F F S row. Every other unit is a
# dummy with both plates on vss.
PLAN = [
    "DDDDDD",
    "DSFFSD",
    "DSFFSD",
    "DDDDDD",
]
SIDES = {1: ("bsp", "bfp", "tp"), 2: ("bsn", "bfn", "tn")}

GAP = 2 * BUS_EDGE + 2 * BUS_WIDTH + BUS_SPACE
ROW_Y = [0.0, PITCH, PITCH + UNIT + GAP, 2 * PITCH + UNIT + GAP]
COLUMN_X = [column * PITCH for column in range(len(PLAN[0]))]
LEFT = -0.6           # outer edge of the Metal5 bottom plates

top = layout.create_cell("caps1")


# ============================================================================
# helpers
# ============================================================================

def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(x1, y1, x2, y2))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def pin(layer, name, x1, y1, x2, y2):
    top.shapes(PINS[layer]).insert(pya.DBox(x1, y1, x2, y2))
    top.shapes(PINS[layer]).insert(pya.DText(name, (x1 + x2) / 2, (y1 + y2) / 2))


# ============================================================================
# kit cells
# ============================================================================

unit = layout.create_cell("cmim", "SG13_dev", {"w": "7.02u", "l": "7.02u"})
plate_via = layout.create_cell("via_stack", "SG13_dev",
                               {"b_layer": "Metal3", "t_layer": "Metal5",
                                "vn_columns": 4, "vn_rows": 2})
dummy_via = layout.create_cell("via_stack", "SG13_dev",
                               {"b_layer": "Metal5", "t_layer": "TopMetal1",
                                "vn_columns": 1, "vn_rows": 1})

plate = unit.dbbox()                                   # Metal5 bottom plate
top_plate = pya.DBox(0.36, 0.36, UNIT - 0.36, UNIT - 0.36)

# ============================================================================
# units
# ============================================================================

for y in ROW_Y:
    for x in COLUMN_X:
        place(unit, x, y)

# ============================================================================
# bottom plates on Metal3 buses under each side
# ============================================================================

right = COLUMN_X[4] + UNIT
for row, (sample, feedback, _) in SIDES.items():
    if row == 1:
        levels = {sample: ROW_Y[row] + SIDE, feedback: ROW_Y[row] + INNER}
    else:
        levels = {sample: ROW_Y[row] + UNIT - SIDE, feedback: ROW_Y[row] + UNIT - INNER}
    for net, y in levels.items():
        box(METAL3, LEFT, y - BOTTOM_BUS / 2, right, y + BOTTOM_BUS / 2)
        pin(METAL3, net, LEFT, y - BOTTOM_BUS / 2, LEFT + 1.0, y + BOTTOM_BUS / 2)

    for column, kind in enumerate(PLAN[row]):
        if kind in "SF":
            net = sample if kind == "S" else feedback
            place(plate_via, COLUMN_X[column] + UNIT / 2, levels[net])

# ============================================================================
# top plates on TopMetal1 buses in the middle gap
# ============================================================================

tp_low = ROW_Y[1] + UNIT + BUS_EDGE
tn_low = tp_low + BUS_WIDTH + BUS_SPACE
for row, low in ((1, tp_low), (2, tn_low)):
    net = SIDES[row][2]
    box(TOPMETAL1, LEFT, low, right, low + BUS_WIDTH)
    pin(TOPMETAL1, net, LEFT, low, LEFT + 2.0, low + BUS_WIDTH)
    for column, kind in enumerate(PLAN[row]):
        if kind in "SF":
            x = COLUMN_X[column] + UNIT / 2
            if row == 1:
                box(TOPMETAL1, x - 2.0, ROW_Y[row] + top_plate.top - 0.5, x + 2.0, low)
            else:
                box(TOPMETAL1, x - 2.0, low + BUS_WIDTH, x + 2.0, ROW_Y[row] + top_plate.bottom + 0.5)

# ============================================================================
# dummy ring on vss
# ============================================================================

# Neighbouring dummies share a Metal5 bridge and a TopMetal1 bridge joined by
# a TopVia1 in the space between them, which shorts both plates to vss. The
# two halves of the ring meet through Metal5 on the right, clear of the
# top-plate buses, which leave on the left.

def bridge(first, second, top_metal=True):
    (row_a, column_a), (row_b, column_b) = first, second
    xa, ya = COLUMN_X[column_a], ROW_Y[row_a]
    xb, yb = COLUMN_X[column_b], ROW_Y[row_b]
    if ya == yb:
        middle = pya.DPoint((xa + UNIT + xb) / 2, ya + UNIT / 2)
        box(METAL5, xa + plate.right - 0.1, ya + 2.0, xb + plate.left + 0.1, ya + UNIT - 2.0)
        if top_metal:
            box(TOPMETAL1, xa + top_plate.right - 0.5, middle.y - 1.0,
                xb + top_plate.left + 0.5, middle.y + 1.0)
    else:
        middle = pya.DPoint(xa + UNIT / 2, (ya + UNIT + yb) / 2)
        box(METAL5, xa + 2.0, ya + plate.top - 0.1, xa + UNIT - 2.0, yb + plate.bottom + 0.1)
        if top_metal:
            box(TOPMETAL1, middle.x - 1.0, ya + top_plate.top - 0.5,
                middle.x + 1.0, yb + top_plate.bottom + 0.5)
    if top_metal:
        place(dummy_via, middle.x, middle.y)


last = len(PLAN[0]) - 1
for row in (0, 3):
    for column in range(last):
        bridge((row, column), (row, column + 1))
for column in (0, last):
    bridge((0, column), (1, column))
    bridge((2, column), (3, column))
bridge((1, last), (2, last), top_metal=False)

pin(METAL5, "vss", LEFT, ROW_Y[0] + 2.0, LEFT + 1.0, ROW_Y[0] + 3.0)

# ============================================================================
# output
# ============================================================================

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
print(f"caps1: {top.dbbox().width():.2f} x {top.dbbox().height():.2f} um written to {OUTPUT}")
