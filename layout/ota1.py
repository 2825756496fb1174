# ============================================================================
# ota1.py  -  stage-1 MDAC amplifier layout
# ============================================================================

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (  # noqa: E402
    layout, ACTIV, POLY, CONT, METAL1, PSD, VIA1, METAL2, VIA2, METAL3,
    NWELL, VIA3, METAL4, VIA4, TOPMETAL1, PINS, box, via1, region)

OUTPUT = "build/gds/ota1.gds"
PORTS  = "inp inn outp outn cmc vbc ib vdd vss".split()

# ============================================================================
# devices
# ============================================================================

# name, drain, gate, source, kind, w, l, ng as in spice/ota1.sp. The bulk is
# vss for every nMOS and vdd for every pMOS.
DEVICES = """
xmb    ib    ib    vdd   pmos  8u    1u    4
xmt    tail  ib    vdd   pmos  8u    1u    4
xm1    ap    inp   tail  pmos  24u   0.6u  8
xm2    an    inn   tail  pmos  24u   0.6u  8
xm3p   ap    vn3   vss   nmos  18u   12u   12
xm3n   an    vn3   vss   nmos  18u   12u   12
xm9p   bp    vn9   ap    nmos  12u   0.5u  4
xm9n   bn    vn9   an    nmos  12u   0.5u  4
xm4p   bp    vp4   vdd   pmos  15.6u 8u    6
xm4n   bn    vp4   vdd   pmos  15.6u 8u    6
xmcp   bp    vpc   vdd   pmos  2u    2u    1
xmcn   bn    vpc   vdd   pmos  2u    2u    1
xm5p   outp  bp    vss   nmos  3.2u  1u    2
xm5n   outn  bn    vss   nmos  3.2u  1u    2
xm8p   outp  ib    vdd   pmos  32u   1u    16
xm8n   outn  ib    vdd   pmos  32u   1u    16
xmc    vpc   cmc   vss   nmos  3u    2u    1
xmd    vpc   vpc   vdd   pmos  6u    2u    1
xml3   vn3   ib    vdd   pmos  2u    1u    1
xm9r   vn3   vn9   l3s   nmos  3u    0.5u  1
xm3r   l3s   vn3   vss   nmos  3u    12u   1
xm4d   vp4   vp4   vdd   pmos  5.2u  8u    1
xm9x   vp4   vn9   l4s   nmos  3u    0.5u  1
xm3x   l4s   vn3   vss   nmos  3u    12u   1
xml9   vn9   ib    vdd   pmos  2u    1u    1
xm9d   vn9   vn9   vss   nmos  0.5u  5u    1
xmtr   tr    ib    vdd   pmos  4u    1u    2
xmkra  ar    inp   tr    pmos  1u    0.5u  1
xmkrb  ar    inn   tr    pmos  1u    0.5u  1
xm3rr  ar    vn3   vss   nmos  18u   12u   12
xm9rr  br    vn9   ar    nmos  12u   0.5u  4
xm4rr  br    vp4   vdd   pmos  15.6u 8u    6
xmcr   br    vpcr  vdd   pmos  2u    2u    1
xm5r   vbc   br    vss   nmos  3.6u  1u    1
xm8r   vbc   ib    vdd   pmos  4u    1u    2
xmr    vpcr  vbc   vss   nmos  3u    2u    1
xmdr   vpcr  vpcr  vdd   pmos  6u    2u    1
"""
devices = {fields[0]: fields[1:] for fields in map(str.split, DEVICES.splitlines()) if fields}

# Segmented devices are drawn as equal parts, each with its share of the
# width and fingers. The input pair interleaves four segments a device. The
# sinks and their replica take one segment in each of four rows, because a
# 12 um gate makes one 12-finger device about 150 um long.
SEGMENTS = {"xm1": 4, "xm2": 4, "xm3p": 4, "xm3n": 4, "xm3rr": 4}

# dummies: kind, w, l, ng, each with the finger of the device beside it
DUMMIES = {
    "dn12": ("nmos", "1.5u", "12u",  1),
    "dn1":  ("nmos", "1.6u", "1u",   1),
    "dp8":  ("pmos", "2.6u", "8u",   1),
    "dp1":  ("pmos", "2u",   "1u",   1),
    "dp06": ("pmos", "3u",   "0.6u", 1),
}

# name, top plate, bottom plate, side
CAPACITORS = [
    ("xckp", "outp", "ap", "9.3u"),
    ("xcmr", "vbc",  "br", "8.1u"),
    ("xckn", "outn", "an", "9.3u"),
]

# ============================================================================
# floor plan
# ============================================================================

# Rows from the bottom. A mirrored row lists its left half from the outer
# edge inwards, and the right half is its mirror image about x = 0, every
# device swapped for its partner and flipped. The centre sits on the axis,
# and a turned row flips it too.
# The input pair reads A B B A A B B A, so both devices share one centroid.
# The sink rows alternate plain and turned, so that ap and an each pass the
# replica's gate riser in two rows and its drain riser in the other two.

SINKS  = {"supply": "vss", "left": ["dn12", "xm3p"], "centre": ["xm3rr"]}
TURNED = dict(SINKS, turned=True)

ROWS = [
    {"supply": "vss", "centre": ["xmc", "xmr", "xm5r", "xm9x", "xm3x", "xm3r", "xm9r", "xm9d"]},
    SINKS, TURNED, SINKS, TURNED,
    {"supply": "vss", "left": ["dn1", "xm5p", "xm9p"], "centre": ["xm9rr"]},
    {"supply": "vdd", "left": ["dp8", "xm4p", "xmcp"], "centre": ["xmcr", "xm4d"]},
    {"supply": "vdd", "centre": ["xm4rr"]},
    {"supply": "vdd", "left": ["dp1", "xm8p", "xml3", "xmtr"], "centre": ["xmb", "xmt"]},
    {"supply": "vdd", "left": ["xmd", "xmkra", "dp06", "xm1", "xm2", "xm2", "xm1"]},
]

PARTNER = {
    "xm3p": "xm3n", "xm9p": "xm9n", "xm4p": "xm4n", "xmcp": "xmcn", "xm5p": "xm5n",
    "xm8p": "xm8n", "xml3": "xml9", "xmtr": "xm8r", "xmd": "xmdr", "xmkra": "xmkrb",
}

# spacing in um
SPACE      = 0.8      # footprint to footprint
WELL_EDGE  = 0.4      # n-well beyond a footprint or tie
TRACK      = 0.6      # Metal3 track pitch
ROW_CLEAR  = 0.8      # row outline to the nearest track
TIE_CLEAR  = {"vss": 0.6, "vdd": 0.9}     # tie strip to the row above it
TIE_HEIGHT = {"vss": 0.78, "vdd": 1.0}
EDGE       = 1.5      # outermost footprint to the supply straps
STRAP      = 0.6      # Metal2 supply strap width
UNIT_GAP   = 2.4      # capacitor to capacitor
CAP_CLEAR  = 2.6      # last track to the capacitor plates

# ============================================================================
# wiring
# ============================================================================

# Channel k lies under row k. Gates and drains of row k - 1 rise into it and
# the sources of row k drop into it. Sources on the supply of row k land on
# the tie strip at the top of the channel. Each channel lists its Metal3
# tracks from the bottom up, and a net's track spans its pins and its trunk.
# In the sink channels vn3 lies between ar and the track of ap and an. In
# the top channel ap and an each lie beside their own gate track and a track
# that leaves their span clear, so neither couples to the other side's gate,
# and ar lies between the gate tracks, as far from ap as from an.

TRACKS = [
    ["l4s l3s"],
    ["cmc", "vpc", "vpcr", "vbc", "br", "vp4 l3s", "l4s", "vn3", "vn9"],
    ["ar", "vn3", "ap an"],
    ["ar", "vn3", "ap an"],
    ["ar", "vn3", "ap an"],
    ["ar", "vn3", "ap an"],
    ["outp outn", "bp bn", "vn9", "br"],
    ["vp4", "vpc", "vpcr", "bp bn", "br"],
    ["vp4", "br"],
    ["outp outn", "ib", "vn3 vn9", "vbc", "tail", "tr"],
    ["vpc vpcr", "ap", "inp", "ar", "inn", "an"],
]

PAIRS = [("ap", "an"), ("bp", "bn"), ("outp", "outn"), ("inp", "inn")]

# Metal4 trunks, x in um. The pairs take mirrored trunks and ar takes the
# axis. ap, outp, an, outn, br and vbc run on up to the capacitor plates.
TRUNKS = {
    "ap":    -7.2, "outp": -10.2, "bp":   -12.0,
    "an":     7.2, "outn":  10.2, "bn":    12.0,
    "vn3":  -13.2, "vn9":   13.2, "vpc":  -15.6, "vpcr":  19.8,
    "vp4":  -25.8, "l4s":  -22.8, "l3s":   30.6,
    "br":    -1.2, "vbc":    1.8, "ar":     0.0,
}

# ============================================================================
# top cell, and a kit transistor with its gate contact and pin vias
# ============================================================================

top = layout.create_cell("ota1")


cells = {}


def transistor(kind, w, l, ng, dummy=False):
    """Wrapped kit device: outline, and pins as (x, y, channel) in its own um."""
    key = (kind, w, l, ng, dummy)
    if key in cells:
        return cells[key]
    device = layout.create_cell(kind, "SG13_dev", {"w": w, "l": l, "ng": ng})
    name = f"{kind}_{w}_{l}_{ng}".replace(".", "p")
    cell = layout.create_cell(name + "_dummy" if dummy else name)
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

    if dummy:
        # every strip and the gate on one Metal2 bar along the bottom
        for x in strips:
            via1(cell, x, 0.145)
        box(cell, METAL2, -0.59, 0.0, strips[-1] + 0.145, 0.29)
        box(cell, METAL2, -0.59, 0.0, -0.39, height + 0.465)
        pins = {"s": (strips[0], 0.145, "below")}
    else:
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


def item(name, supply):
    """Cell, footprint, height, pins and their nets of one row entry."""
    if name in DUMMIES:
        return transistor(*DUMMIES[name], dummy=True) + ({"s": supply},)
    drain, gate, source, kind, w, l, ng = devices[name]
    if name in SEGMENTS:
        count = SEGMENTS[name]
        w = f"{float(w[:-1]) / count:g}u"
        ng = int(ng) // count
    return transistor(kind, w, l, int(ng)) + ({"d": drain, "g": gate, "s": source},)


# ============================================================================
# rows: place along x, collect pins
# ============================================================================

def lay_out(names, supply, cursor):
    entries = []
    for name in names:
        _, left, right, _, _, _ = item(name, supply)
        entries.append((name, cursor - left))
        cursor += right - left + SPACE
    return entries, cursor


rows = []
for row in ROWS:
    supply = row["supply"]
    left, end = lay_out(row.get("left", []), supply, 0.0)
    centre, centre_end = lay_out(row.get("centre", []), supply, end)
    axis = (end + centre_end) / 2 - SPACE / 2 if centre else end - SPACE / 2
    placements = [(name, origin, False) for name, origin in left]
    if row.get("turned"):
        placements += [(name, 2 * axis - origin, True) for name, origin in centre]
    else:
        placements += [(name, origin, False) for name, origin in centre]
    placements += [(PARTNER.get(name, name), 2 * axis - origin, True) for name, origin in left]
    rows.append([(name, origin - axis, flip) for name, origin, flip in placements])

# every device drawn once, or once for each of its segments
# The checks raise RuntimeError because KLayout takes SystemExit silently
# and returns 0, which would leave the old GDS in place.
drawn = [name for placements in rows for name, _, _ in placements if name not in DUMMIES]
for name in devices:
    if drawn.count(name) != SEGMENTS.get(name, 1):
        raise RuntimeError(f"ota1: {name} is placed {drawn.count(name)} times")

row_pins, row_height, row_extent = [], [], []
for row, placements in zip(ROWS, rows):
    pins_here, height, extent = [], 0.0, [0.0, 0.0]
    for name, origin, flip in placements:
        cell, left, right, cell_height, pins, nets = item(name, row["supply"])
        height = max(height, cell_height)
        extent = [min(extent[0], origin - right if flip else origin + left),
                  max(extent[1], origin - left if flip else origin + right)]
        for pin, (x, y, channel) in pins.items():
            pins_here.append((nets[pin], origin - x if flip else origin + x, y, channel))
    row_pins.append(pins_here)
    row_height.append(height)
    row_extent.append(extent)

half_width = round(max(max(-low, high) for low, high in row_extent) + EDGE, 2)

# ============================================================================
# channels: Metal2 risers, Metal3 tracks, tie strips
# ============================================================================

# pins of each channel as (net, x, y in the row, row)
channel_pins = [[] for _ in TRACKS]
for index, pins_here in enumerate(row_pins):
    for net, x, y, channel in pins_here:
        channel_pins[index + 1 if channel == "above" else index].append((net, x, y, index))

# In a mirrored row, a net outside the pairs with pins on both sides of the
# axis spans it evenly, so both halves load it alike.
paired = set(sum(PAIRS, ()))
mirrored = ["left" in row for row in ROWS]
spans, even = {}, set()
for channel, pins_here in enumerate(channel_pins):
    strip = ROWS[channel]["supply"] if channel < len(ROWS) else None
    for net, x, _, index in pins_here:
        if net != strip:
            spans.setdefault((channel, net), [TRUNKS[net]] if net in TRUNKS else []).append(x)
            if mirrored[index] and net not in paired and x < 0:
                even.add((channel, net))
for key, xs in spans.items():
    if key in even and max(xs) > 0:
        xs += [-x for x in xs]
    low = min(xs) - 0.2
    spans[key] = [low, max(max(xs) + 0.2, low + 0.6)]

# a pair spans mirrored lengths in every channel that holds both
for positive, negative in PAIRS:
    for channel in range(len(TRACKS)):
        if (channel, positive) in spans and (channel, negative) in spans:
            low_p, high_p = spans[(channel, positive)]
            low_n, high_n = spans[(channel, negative)]
            low, high = min(low_p, -high_n), max(high_p, -low_n)
            spans[(channel, positive)] = [low, high]
            spans[(channel, negative)] = [-high, -low]

# rows, tracks and strips stacked from the bottom
cursor, row_base, track_y, strip_y = 0.0, [], {}, {}
for channel, tracks in enumerate(TRACKS):
    cursor += ROW_CLEAR if channel else 0.0
    for track, nets in enumerate(tracks):
        for net in nets.split():
            track_y[(channel, net)] = cursor + track * TRACK
    cursor += (len(tracks) - 1) * TRACK
    if channel == len(ROWS):
        break
    supply = ROWS[channel]["supply"]
    cursor += ROW_CLEAR
    strip_y[channel] = (supply, cursor, cursor + TIE_HEIGHT[supply])
    cursor += TIE_HEIGHT[supply] + TIE_CLEAR[supply]
    row_base.append(cursor)
    cursor += row_height[channel]
tracks_top = cursor

# Risers of one net that meet their track within 0.5 um of each other share
# one via, and Metal2 fills the gap between them.
landed = {}
for channel, pins_here in enumerate(channel_pins):
    for net, x, y, index in pins_here:
        pin_y = row_base[index] + y
        if channel in strip_y and net == strip_y[channel][0]:
            _, low, high = strip_y[channel]
            target = (low + high) / 2
            via1(top, x, target)
        elif (channel, net) in track_y:
            target = track_y[(channel, net)]
            near = [other for other in landed.get((channel, net), []) if abs(other - x) < 0.5]
            if near:
                box(top, METAL2, min(x, near[0]) - 0.1, target - 0.15, max(x, near[0]) + 0.1, target + 0.15)
            else:
                box(top, VIA2, x - 0.095, target - 0.095, x + 0.095, target + 0.095)
                landed.setdefault((channel, net), []).append(x)
        else:
            raise RuntimeError(f"ota1: no track for {net} in channel {channel}")
        low, high = sorted((pin_y, target))
        box(top, METAL2, x - 0.1, low - 0.15, x + 0.1, high + 0.15)

for key, (x1, x2) in spans.items():
    if key not in track_y:
        raise RuntimeError(f"ota1: no track for {key[1]} in channel {key[0]}")
    for other, (low, high) in spans.items():
        shared = other != key and track_y.get(other) == track_y[key]
        if shared and low < x2 + 0.3 and x1 < high + 0.3:
            raise RuntimeError(f"ota1: {key[1]} and {other[1]} meet on one track in channel {key[0]}")
    y = track_y[key]
    box(top, METAL3, x1, y - 0.15, x2, y + 0.15)
    if key[1] in TRUNKS:
        x = TRUNKS[key[1]]
        box(top, VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

# ============================================================================
# tie strips and supply straps
# ============================================================================

# A strip under every row keeps each N+ area within a few um of a substrate
# tie (LU.b) and each pMOS within reach of a well tie (LU.a). Contacts run
# the whole length because a tie may not extend 6 um beyond its last one.

for supply, low, high in strip_y.values():
    x1, x2 = -half_width, half_width
    box(top, ACTIV, x1, low, x2, high)
    if supply == "vss":
        box(top, PSD, x1 - 0.03, low - 0.03, x2 + 0.03, high + 0.03)
    middle = (low + high) / 2
    count = int((x2 - x1 - 0.56) / 0.5)
    start = round((x1 + x2) / 2 - count * 0.25 - 0.08, 2)
    for step in range(count + 1):
        x = start + step * 0.5
        box(top, CONT, x, middle - 0.08, x + 0.16, middle + 0.08)
    box(top, METAL1, x1 - STRAP, low + 0.05, x2 + STRAP, high - 0.05)

# Metal2 straps at both edges join the strips of each supply
strap_x = half_width + STRAP / 2
for supply in ("vss", "vdd"):
    levels = [(low + high) / 2 for name, low, high in strip_y.values() if name == supply]
    for x in (-strap_x, strap_x):
        box(top, METAL2, x - STRAP / 2, min(levels) - 0.3, x + STRAP / 2, max(levels) + 0.3)
        for y in levels:
            box(top, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

# ============================================================================
# capacitors
# ============================================================================

via_top = layout.create_cell("via_stack", "SG13_dev", {"b_layer": "Metal4", "t_layer": "TopMetal1",
                                                       "vn_columns": 1, "vn_rows": 1})


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


mim_y = tracks_top + CAP_CLEAR                 # MIM bottom edges
ends = {}
units = {}
sides = [float(size[:-1]) for _, _, _, size in CAPACITORS]
cursor = -(sum(sides) + UNIT_GAP * (len(sides) - 1)) / 2
for (name, plus, minus, size), side in zip(CAPACITORS, sides):
    if size not in units:
        units[size] = layout.create_cell("cmim", "SG13_dev", {"w": size, "l": size})
    place(units[size], cursor, mim_y)

    # bottom plate from below, in its Metal5 margin
    x = TRUNKS[minus]
    box(top, VIA4, x - 0.095, mim_y - 0.395, x + 0.095, mim_y - 0.205)
    ends[minus] = mim_y - 0.3

    # top plate through a TopMetal1 strap from a landing below the plate
    x = TRUNKS[plus]
    landing = mim_y - 1.4
    place(via_top, x, landing)
    box(top, TOPMETAL1, x - 0.82, landing - 0.82, x + 0.82, mim_y + 1.0)
    ends[plus] = landing
    cursor += side + UNIT_GAP

for net, x in TRUNKS.items():
    ys = [y for (channel, name), y in track_y.items() if name == net and (channel, name) in spans]
    ys += [ends[net]] if net in ends else []
    box(top, METAL4, x - 0.15, min(ys) - 0.2, x + 0.15, max(ys) + 0.2)

# ============================================================================
# cells, wells and ports
# ============================================================================

for row, placements, base in zip(ROWS, rows, row_base):
    for name, origin, flip in placements:
        transform = pya.DTrans(pya.DTrans.M90 if flip else pya.DTrans.R0, origin, base)
        top.insert(pya.DCellInstArray(item(name, row["supply"])[0].cell_index(), transform))

# one n-well over every pMOS row and its tie strips
wells = [channel for channel, row in enumerate(ROWS) if row["supply"] == "vdd"]
well_low = strip_y[wells[0]][1] - WELL_EDGE
well_high = row_base[wells[-1]] + row_height[wells[-1]] + WELL_EDGE
box(top, NWELL, -half_width - WELL_EDGE, well_low, half_width + WELL_EDGE, well_high)

# supplies on their left strap, the rest on a trunk or their lowest track
for net in PORTS:
    if net in ("vss", "vdd"):
        y = next((low + high) / 2 for name, low, high in strip_y.values() if name == net)
        layer, pin = METAL2, pya.DBox(-strap_x - STRAP / 2, y - 0.3, -strap_x + STRAP / 2, y + 0.3)
    elif net in TRUNKS:
        y = min(y for (channel, name), y in track_y.items() if name == net)
        layer, pin = METAL4, pya.DBox(TRUNKS[net] - 0.15, y - 0.15, TRUNKS[net] + 0.15, y + 0.15)
    else:
        key = min((key for key in spans if key[1] == net), key=track_y.get)
        y = track_y[key]
        layer, pin = METAL3, pya.DBox(spans[key][0], y - 0.15, spans[key][0] + 0.6, y + 0.15)
    top.shapes(PINS[layer]).insert(pin)
    top.shapes(PINS[layer]).insert(pya.DText(net, pin.center().x, pin.center().y))

# ============================================================================
# output
# ============================================================================

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
size = top.dbbox()
print(f"ota1: {size.width():.2f} x {size.height():.2f} um written to {OUTPUT}")
