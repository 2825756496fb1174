# ============================================================================
# cmfb1.py  -  stage-1 switched-capacitor CMFB layout
# ============================================================================

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (  # noqa: E402
    layout, ACTIV, CONT, METAL1, PSD, METAL2, VIA2, METAL3, NWELL, VIA3,
    METAL4, VIA4, METAL5, TOPMETAL1, PINS, box, via1, transistor, cells)

OUTPUT = "build/gds/cmfb1.gds"
PORTS  = "outp outn cmc vcm vbc p1 p1b p2 p2b vdd vss".split()

# ============================================================================
# devices
# ============================================================================

# name, drain, gate, source, kind, w, l, ng as in spice/cmfb1.sp
DEVICES = """
xn1p  bp  p2   vcm   nmos  0.5u  0.13u  1
xp1p  bp  p2b  vcm   pmos  1u    0.13u  1
xn1n  bn  p2   vcm   nmos  0.5u  0.13u  1
xp1n  bn  p2b  vcm   pmos  1u    0.13u  1
xn2p  sp  p2   vbc   nmos  0.5u  0.13u  1
xp2p  sp  p2b  vbc   pmos  1u    0.13u  1
xn2n  sn  p2   vbc   nmos  0.5u  0.13u  1
xp2n  sn  p2b  vbc   pmos  1u    0.13u  1
xn3p  bp  p1   outp  nmos  0.5u  0.13u  1
xp3p  bp  p1b  outp  pmos  1u    0.13u  1
xn3n  bn  p1   outn  nmos  0.5u  0.13u  1
xp3n  bn  p1b  outn  pmos  1u    0.13u  1
xn4p  sp  p1   cmc   nmos  0.5u  0.13u  1
xn4n  sn  p1   cmc   nmos  0.5u  0.13u  1
"""
devices = {fields[0]: fields[1:] for fields in map(str.split, DEVICES.splitlines()) if fields}

# ============================================================================
# floor plan
# ============================================================================

# Each row lists its p half from the outer edge inwards, after the net of
# its ties (vss on the substrate, vdd in the n-well). The n half is its
# mirror image about the axis at x = 0, every device swapped for its partner
# and flipped. The switched capacitors (xcsp, xcsn) sit above the switches
# and the sensing capacitors (xccp, xccn) above them, each pair mirrored in
# the same way.

ROWS = [
    ("vss", ["ptap", "xn3p", "xn1p", "xn2p", "xn4p"]),
    ("vdd", ["ntap", "xp3p", "xp1p", "xp2p"]),
]

# spacing in um
SPACE     = 0.8       # footprint to footprint
WELL_EDGE = 0.4       # n-well beyond a footprint
TRACK     = 0.6       # Metal3 track pitch
ROW_CLEAR = 0.8       # row outline to the nearest track
UNIT      = 5.12      # MIM side of every capacitor
CAP_GAP   = 1.6       # Metal5 plate to plate
CAP_CLEAR = 1.0       # last track to the first plate


def partner(name):
    return name[:-1] + "n" if name.startswith("x") else name


# ============================================================================
# wiring
# ============================================================================

# Gates and drains rise on Metal2 to the channel above their row, sources
# and ties drop to the channel below. Each channel lists its Metal3 tracks
# from the bottom up, and a net's track spans its pins and its trunk. Every
# net outside the pairs spans the axis evenly.

TRACKS = {
    (0, "below"): ["vss", "vcm", "vbc", "outp cmc outn"],
    (0, "above"): ["bp sp sn bn", "p2", "p1"],
    (1, "below"): ["vdd", "vcm", "outp vbc outn"],
    (1, "above"): ["bp bn", "sp sn", "p2b", "p1b"],
}
PAIRS = "outp outn bp bn sp sn".split()

# Metal4 trunks, x in um. Each one also reaches up to its capacitor plate.
TRUNKS = {
    "outp": -7.8, "bp": -4.8, "sp": -2.4, "vcm": -0.6,
    "cmc":   0.0,
    "outn":  7.8, "bn":  4.8, "sn":  2.4, "vbc":  0.6,
}

# ============================================================================
# top cell and ties
# ============================================================================

top = layout.create_cell("cmfb1")


def tap(kind):
    """Plain substrate (p) or well (n) tie: 2 x 2 contacts under Metal1."""
    if kind in cells:
        return cells[kind]
    size = 0.78 if kind == "ptap" else 1.0
    cell = layout.create_cell(kind)
    box(cell, ACTIV, 0, 0, size, size)
    if kind == "ptap":
        box(cell, PSD, -0.03, -0.03, size + 0.03, size + 0.03)
    for x in (size / 2 - 0.25, size / 2 + 0.09):
        for y in (size / 2 - 0.25, size / 2 + 0.09):
            box(cell, CONT, x, y, x + 0.16, y + 0.16)
    box(cell, METAL1, size / 2 - 0.32, size / 2 - 0.32, size / 2 + 0.32, size / 2 + 0.32)
    via1(cell, size / 2, size / 2)
    cells[kind] = (cell, 0.0, size, size, {"t": (size / 2, size / 2, "below")})
    return cells[kind]


def item(name, well):
    """Cell, footprint, height, pins and their nets of one row entry."""
    if name in ("ptap", "ntap"):
        return tap(name) + ({"t": well},)
    drain, gate, source, kind, w, l, ng = devices[name]
    return transistor(kind, w, l, ng) + ({"d": drain, "g": gate, "s": source},)


# ============================================================================
# rows: place along x, collect pins
# ============================================================================

rows = []
for well, half in ROWS:
    cursor, entries = 0.0, []
    for name in half:
        _, left, right, _, _, _ = item(name, well)
        entries.append((name, cursor - left))
        cursor += right - left + SPACE
    axis = cursor - SPACE / 2
    placements = [(name, origin - axis, False) for name, origin in entries]
    placements += [(partner(name), axis - origin, True) for name, origin in entries]
    rows.append((well, axis, placements))

row_pins = []
for well, _, placements in rows:
    pins_here, height = [], 0.0
    for name, origin, flip in placements:
        cell, left, right, cell_height, pins, nets = item(name, well)
        height = max(height, cell_height)
        for pin, (x, y, channel) in pins.items():
            pins_here.append((nets[pin], origin - x if flip else origin + x, y, channel))
    row_pins.append((pins_here, height))

# ============================================================================
# channels: Metal2 risers, Metal3 tracks
# ============================================================================

spans = {}
for index, (pins_here, _) in enumerate(row_pins):
    for net, x, _, channel in pins_here:
        spans.setdefault((index, channel, net), [TRUNKS[net]] if net in TRUNKS else []).append(x)
for (index, channel, net), xs in spans.items():
    low, high = min(xs) - 0.2, max(xs) + 0.2
    if net not in PAIRS:
        low, high = -max(-low, high), max(-low, high)
    spans[(index, channel, net)] = (low, high)

# rows and tracks stacked from the bottom
cursor, row_base, track_y = 0.0, [], {}
for index, (_, height) in enumerate(row_pins):
    for track, nets in enumerate(TRACKS[(index, "below")]):
        for net in nets.split():
            track_y[(index, "below", net)] = cursor + track * TRACK
    cursor += len(TRACKS[(index, "below")]) * TRACK + ROW_CLEAR
    row_base.append(cursor)
    cursor += height + ROW_CLEAR
    for track, nets in enumerate(TRACKS[(index, "above")]):
        for net in nets.split():
            track_y[(index, "above", net)] = cursor + track * TRACK
    cursor += len(TRACKS[(index, "above")]) * TRACK + SPACE

for index, (pins_here, _) in enumerate(row_pins):
    for net, x, y, channel in pins_here:
        if (index, channel, net) not in track_y:
            raise RuntimeError(f"cmfb1: no track for {net} {channel} row {index}")
        track = track_y[(index, channel, net)]
        pin_y = row_base[index] + y
        low, high = (pin_y, track + 0.15) if channel == "above" else (track - 0.15, pin_y)
        box(top, METAL2, x - 0.1, low, x + 0.1, high)
        box(top, VIA2, x - 0.095, track - 0.095, x + 0.095, track + 0.095)

for key, (x1, x2) in spans.items():
    y = track_y[key]
    box(top, METAL3, x1, y - 0.15, x2, y + 0.15)
    if key[2] in TRUNKS:
        x = TRUNKS[key[2]]
        box(top, VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

# ============================================================================
# capacitors
# ============================================================================

unit = layout.create_cell("cmim", "SG13_dev", {"w": f"{UNIT}u", "l": f"{UNIT}u"})
to_top = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal4", "t_layer": "TopMetal1",
                                                      "vn_columns": 1, "vn_rows": 1})


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def via4(x, y):
    box(top, VIA4, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


switched_y = cursor + CAP_CLEAR + 0.6          # MIM bottom edges
sensing_y = switched_y + UNIT + 1.2 + CAP_GAP
inner = CAP_GAP / 2 + 0.6                      # axis to the inner MIM edge
landing_y = switched_y - 1.3                   # top-plate via stacks of xcsp, xcsn
ends = {"cmc": sensing_y + UNIT / 2}           # top of each trunk

for side, nets in ((-1, ("outp", "bp", "sp")), (1, ("outn", "bn", "sn"))):
    output, bottom, upper = nets
    edge = side * (inner + UNIT + 0.6)         # outer edge of the Metal5 plates
    for y in (switched_y, sensing_y):
        place(unit, -inner - UNIT if side < 0 else inner, y)

    # switched bottom plate from below, in its Metal5 margin
    via4(TRUNKS[bottom], switched_y - 0.3)
    ends[bottom] = switched_y - 0.3

    # switched top plate through a TopMetal1 strap
    x = TRUNKS[upper]
    place(to_top, x, landing_y)
    box(top, TOPMETAL1, x - 0.82, landing_y - 0.82, x + 0.82, switched_y + 1.0)
    ends[upper] = landing_y

    # sensing bottom plate through a Metal5 tab on its outer edge
    x, y = TRUNKS[output], sensing_y - 0.1
    box(top, METAL5, min(x - 0.3, edge - 0.1), y - 0.4, max(x + 0.3, edge + 0.1), y + 0.4)
    via4(x, y)
    ends[output] = y

# sensing top plates joined across the axis, down to the cmc trunk
bridge = inner + 1.0
box(top, TOPMETAL1, -bridge, sensing_y + UNIT / 2 - 1.0, bridge, sensing_y + UNIT / 2 + 1.0)
place(to_top, TRUNKS["cmc"], sensing_y + UNIT / 2)

for net, x in TRUNKS.items():
    ys = [track_y[key] for key in spans if key[2] == net] + ([ends[net]] if net in ends else [])
    box(top, METAL4, x - 0.15, min(ys) - 0.2, x + 0.15, max(ys) + 0.2)

# ============================================================================
# cells, wells and ports
# ============================================================================

for (well, half_width, placements), base, (_, height) in zip(rows, row_base, row_pins):
    for name, origin, flip in placements:
        transform = pya.DTrans(pya.DTrans.M90 if flip else pya.DTrans.R0, origin, base)
        top.insert(pya.DCellInstArray(item(name, well)[0].cell_index(), transform))
    if well != "vss":
        box(top, NWELL, -half_width - WELL_EDGE, base - 0.5, half_width + WELL_EDGE, base + height + 0.2)

# ports on their trunk, or else at the left end of their lowest track
for net in PORTS:
    key = min((key for key in spans if key[2] == net), key=track_y.get)
    y = track_y[key]
    if net in TRUNKS:
        layer, pin = METAL4, pya.DBox(TRUNKS[net] - 0.15, y - 0.15, TRUNKS[net] + 0.15, y + 0.15)
    else:
        layer, pin = METAL3, pya.DBox(spans[key][0], y - 0.15, spans[key][0] + 0.6, y + 0.15)
    top.shapes(PINS[layer]).insert(pin)
    top.shapes(PINS[layer]).insert(pya.DText(net, pin.center().x, pin.center().y))

# ============================================================================
# output
# ============================================================================

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
size = top.dbbox()
print(f"cmfb1: {size.width():.2f} x {size.height():.2f} um written to {OUTPUT}")
