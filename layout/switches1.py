# ============================================================================
# switches1.py  -  stage-1 switches and DAC decode layout
# ============================================================================

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from kit import (  # noqa: E402
    layout, ACTIV, CONT, METAL1, PSD, METAL2, VIA2, METAL3, NWELL, VIA3,
    METAL4, PINS, box, via1, transistor, cells)

OUTPUT = "build/gds/switches1.gds"
PORTS  = ("vinp vinn bsp bsn bfp bfn tp tn outp outn refp refn vcm vcmi "
          "hq hqb lq lqb p1 p1b p1e p1eb p2 p2b vdd vss").split()

# ============================================================================
# devices
# ============================================================================

# name, drain, gate, source, kind, w, l, ng as in spice/switches1.sp. The bulk
# is the well or substrate that the floor plan gives each device.
DEVICES = """
xminsp  vinp       p1         bsp      nmos  8u    0.13u  2
xmipsp  vinp       p1b        bsp      pmos  16u   0.13u  4
xminfp  vinp       p1         bfp      nmos  8u    0.13u  2
xmipfp  vinp       p1b        bfp      pmos  16u   0.13u  4
xminsn  vinn       p1         bsn      nmos  8u    0.13u  2
xmipsn  vinn       p1b        bsn      pmos  16u   0.13u  4
xminfn  vinn       p1         bfn      nmos  8u    0.13u  2
xmipfn  vinn       p1b        bfn      pmos  16u   0.13u  4
xmwipn  wip        p1         vinp     nmos  0.5u  1u     1
xmwipp  wip        p1b        vinp     pmos  0.5u  1u     1
xmwipv  wip        p1         vdd      pmos  1u    0.13u  1
xmwinn  win        p1         vinn     nmos  0.5u  1u     1
xmwinp  win        p1b        vinn     pmos  0.5u  1u     1
xmwinv  win        p1         vdd      pmos  1u    0.13u  1

xmcmp   tp         p1e        vcmi     nmos  3u    0.13u  1
xmcmn   tn         p1e        vcmi     nmos  3u    0.13u  1
xmshn   outp       p1e        outn     nmos  16u   0.13u  4
xmshp   outp       p1eb       outn     pmos  32u   0.13u  8

xmfnp   bfp        p2         outp     nmos  12u   0.13u  3
xmfpp   bfp        p2b        outp     pmos  24u   0.13u  6
xmfnn   bfn        p2         outn     nmos  12u   0.13u  3
xmfpn   bfn        p2b        outn     pmos  24u   0.13u  6
xmwfpn  wfp        p2         outp     nmos  0.5u  1u     1
xmwfpp  wfp        p2b        outp     pmos  0.5u  1u     1
xmwfpv  wfp        p2         vdd      pmos  1u    0.13u  1
xmwfnn  wfn        p2         outn     nmos  0.5u  1u     1
xmwfnp  wfn        p2b        outn     pmos  0.5u  1u     1
xmwfnv  wfn        p2         vdd      pmos  1u    0.13u  1

xmrpnp  bsp        up         refp     nmos  2u    0.13u  1
xmrppp  bsp        up_b       refp     pmos  12u   0.13u  2
xmrpnn  bsn        down       refp     nmos  2u    0.13u  1
xmrppn  bsn        down_b     refp     pmos  12u   0.13u  2
xmrnnp  bsp        down       refn     nmos  8u    0.13u  2
xmrnpp  bsp        down_b     refn     pmos  2u    0.13u  1
xmrnnn  bsn        up         refn     nmos  8u    0.13u  2
xmrnpn  bsn        up_b       refn     pmos  2u    0.13u  1
xmvnp   bsp        mid        vcm      nmos  8u    0.13u  2
xmvpp   bsp        mid_b      vcm      pmos  16u   0.13u  4
xmvnn   bsn        mid        vcm      nmos  8u    0.13u  2
xmvpn   bsn        mid_b      vcm      pmos  16u   0.13u  4
xmwvcn  wvc        mid        vcm      nmos  0.5u  1u     1
xmwvcp  wvc        mid_b      vcm      pmos  0.5u  1u     1
xmwvcv  wvc        mid        vdd      pmos  1u    0.13u  1

xmihn   hq_inv     hq         vss      nmos  0.5u  0.13u  1
xmihp   hq_inv     hq         vdd      pmos  1u    0.13u  1
xmihbn  hqb_inv    hqb        vss      nmos  0.5u  0.13u  1
xmihbp  hqb_inv    hqb        vdd      pmos  1u    0.13u  1
xmiln   lq_inv     lq         vss      nmos  0.5u  0.13u  1
xmilp   lq_inv     lq         vdd      pmos  1u    0.13u  1
xmilbn  lqb_inv    lqb        vss      nmos  0.5u  0.13u  1
xmilbp  lqb_inv    lqb        vdd      pmos  1u    0.13u  1

xmun1   up_nand    p2         up_s1    nmos  1.5u  0.13u  1
xmun2   up_s1      hq         up_s2    nmos  1.5u  0.13u  1
xmun3   up_s2      hqb_inv    up_s3    nmos  1.5u  0.13u  1
xmun4   up_s3      lq         vss      nmos  1.5u  0.13u  1
xmun5   up_s3      lqb_inv    vss      nmos  1.5u  0.13u  1
xmup1   up_nand    p2         vdd      pmos  1u    0.13u  1
xmup2   up_nand    hq         vdd      pmos  1u    0.13u  1
xmup3   up_nand    hqb_inv    vdd      pmos  1u    0.13u  1
xmup4   up_s4      lq         vdd      pmos  2u    0.13u  1
xmup5   up_nand    lqb_inv    up_s4    pmos  2u    0.13u  1

xmdn1   down_nand  p2         down_s1  nmos  1.5u  0.13u  1
xmdn2   down_s1    lq_inv     down_s2  nmos  1.5u  0.13u  1
xmdn3   down_s2    lqb        down_s3  nmos  1.5u  0.13u  1
xmdn4   down_s3    hq_inv     vss      nmos  1.5u  0.13u  1
xmdn5   down_s3    hqb        vss      nmos  1.5u  0.13u  1
xmdp1   down_nand  p2         vdd      pmos  1u    0.13u  1
xmdp2   down_nand  lq_inv     vdd      pmos  1u    0.13u  1
xmdp3   down_nand  lqb        vdd      pmos  1u    0.13u  1
xmdp4   down_s4    hq_inv     vdd      pmos  2u    0.13u  1
xmdp5   down_nand  hqb        down_s4  pmos  2u    0.13u  1

xmmn1   mid_nand   p2         mid_s1   nmos  1.5u  0.13u  1
xmmn2   mid_s1     hq_inv     mid_s2   nmos  1.5u  0.13u  1
xmmn3   mid_s2     hqb        mid_s3   nmos  1.5u  0.13u  1
xmmn4   mid_s3     lq         mid_s4   nmos  1.5u  0.13u  1
xmmn5   mid_s4     lqb_inv    vss      nmos  1.5u  0.13u  1
xmmp1   mid_nand   p2         vdd      pmos  1u    0.13u  1
xmmp2   mid_nand   hq_inv     vdd      pmos  1u    0.13u  1
xmmp3   mid_nand   hqb        vdd      pmos  1u    0.13u  1
xmmp4   mid_nand   lq         vdd      pmos  1u    0.13u  1
xmmp5   mid_nand   lqb_inv    vdd      pmos  1u    0.13u  1

xmukn1  up_block   mid_b      up_kx    nmos  1u    0.13u  1
xmukn2  up_kx      down_b     vss      nmos  1u    0.13u  1
xmukp1  up_block   mid_b      vdd      pmos  1u    0.13u  1
xmukp2  up_block   down_b     vdd      pmos  1u    0.13u  1
xmmkn1  mid_block  up_b       mid_kx   nmos  1u    0.13u  1
xmmkn2  mid_kx     down_b     vss      nmos  1u    0.13u  1
xmmkp1  mid_block  up_b       vdd      pmos  1u    0.13u  1
xmmkp2  mid_block  down_b     vdd      pmos  1u    0.13u  1
xmdkn1  down_block up_b       down_kx  nmos  1u    0.13u  1
xmdkn2  down_kx    mid_b      vss      nmos  1u    0.13u  1
xmdkp1  down_block up_b       vdd      pmos  1u    0.13u  1
xmdkp2  down_block mid_b      vdd      pmos  1u    0.13u  1

xmubn1  up         up_nand    vss      nmos  1u    0.13u  1
xmubn2  up         up_block   vss      nmos  1u    0.13u  1
xmubp1  up_px      up_block   vdd      pmos  4u    0.13u  1
xmubp2  up         up_nand    up_px    pmos  4u    0.13u  1
xmuan   up_b       up         vss      nmos  2u    0.13u  1
xmuap   up_b       up         vdd      pmos  4u    0.13u  1
xmmbn1  mid        mid_nand   vss      nmos  1u    0.13u  1
xmmbn2  mid        mid_block  vss      nmos  1u    0.13u  1
xmmbp1  mid_px     mid_block  vdd      pmos  4u    0.13u  1
xmmbp2  mid        mid_nand   mid_px   pmos  4u    0.13u  1
xmman   mid_b      mid        vss      nmos  2u    0.13u  1
xmmap   mid_b      mid        vdd      pmos  4u    0.13u  1
xmdbn1  down       down_nand  vss      nmos  1u    0.13u  1
xmdbn2  down       down_block vss      nmos  1u    0.13u  1
xmdbp1  down_px    down_block vdd      pmos  4u    0.13u  1
xmdbp2  down       down_nand  down_px  pmos  4u    0.13u  1
xmdan   down_b     down       vss      nmos  2u    0.13u  1
xmdap   down_b     down       vdd      pmos  4u    0.13u  1
"""
devices = {fields[0]: fields[1:] for fields in map(str.split, DEVICES.splitlines()) if fields}

# ============================================================================
# floor plan
# ============================================================================

# Each row lists its left half from the outer edge inwards. A mirrored row
# repeats that half on the right with every device swapped for its partner
# and flipped, so each p-side switch faces its n-side twin across the axis.
# "|net" opens an n-well on that net (its partner's net on the right),
# "ntap" ties the open well and "ptap" ties the substrate to vss.
# The output short (xmshn, xmshp) sits alone on the axis of its row, so a
# new size only moves its neighbours outwards.

ROWS = [
    {"left":   ["ptap", "xminsp", "xminfp", "xmvnp", "xmrnnp", "xmrpnp", "xmcmp", "ptap"],
     "centre": ["xmshn"]},
    {"left":   ["ptap", "xmfnp", "xmwipn", "xmwfpn", "ptap"],
     "centre": ["xmwvcn"]},
    {"left":   ["|wip", "ntap", "xmipsp", "xmipfp", "|wvc", "xmvpp"],
     "centre": ["|wvc", "ntap"]},
    {"left":   ["|wfp", "ntap", "xmfpp", "|vdd", "ntap", "xmwfpp", "xmwfpv", "xmwipp", "xmwipv",
                "xmrnpp", "xmrppp"],
     "centre": ["|vdd", "xmshp", "ntap", "xmwvcp", "xmwvcv"]},
    {"left":   ["|vdd", "ntap", "xmihp", "xmihbp", "xmilp", "xmilbp", "xmup1", "xmup2",
                "xmup3", "xmup4", "xmup5", "xmdp1", "xmdp2", "xmdp3", "xmdp4", "xmdp5",
                "ntap", "xmmp1", "xmmp2", "xmmp3", "xmmp4", "xmmp5"]},
    {"left":   ["|vdd", "ntap", "xmukp1", "xmukp2", "xmmkp1", "xmmkp2", "xmdkp1", "xmdkp2",
                "xmubp1", "xmubp2", "xmuap", "ntap", "xmmbp1", "xmmbp2", "xmmap",
                "xmdbp1", "xmdbp2", "xmdap"]},
    {"left":   ["ptap", "xmihn", "xmihbn", "xmiln", "xmilbn", "xmun1", "xmun2", "xmun3",
                "xmun4", "xmun5", "ptap", "xmdn1", "xmdn2", "xmdn3", "xmdn4", "xmdn5",
                "xmmn1", "xmmn2", "xmmn3", "xmmn4", "xmmn5", "ptap"]},
    {"left":   ["ptap", "xmukn1", "xmukn2", "xmmkn1", "xmmkn2", "xmdkn1", "xmdkn2",
                "xmubn1", "xmubn2", "xmuan", "ptap", "xmmbn1", "xmmbn2", "xmman",
                "xmdbn1", "xmdbn2", "xmdan", "ptap"]},
]

PARTNER = {
    "xminsp": "xminsn", "xminfp": "xminfn", "xmvnp": "xmvnn", "xmrnnp": "xmrnnn",
    "xmrpnp": "xmrpnn", "xmcmp": "xmcmn", "xmfnp": "xmfnn", "xmwipn": "xmwinn",
    "xmwfpn": "xmwfnn", "xmipsp": "xmipsn", "xmipfp": "xmipfn", "xmvpp": "xmvpn",
    "xmfpp": "xmfpn", "xmwfpp": "xmwfnp", "xmwfpv": "xmwfnv", "xmwipp": "xmwinp",
    "xmwipv": "xmwinv", "xmrnpp": "xmrnpn", "xmrppp": "xmrppn",
    "wip": "win", "wfp": "wfn", "wvc": "wvc", "vdd": "vdd",
    "ptap": "ptap", "ntap": "ntap",
}
MIRRORED = 4          # the first four rows are mirrored

# spacing in um
SPACE      = 0.8      # footprint to footprint
WELL_SPACE = 2.8      # between footprints in wells on different nets
WELL_EDGE  = 0.4      # n-well beyond a footprint
TRACK      = 0.6      # Metal3 track pitch
TRUNK      = 0.6      # Metal4 trunk pitch
ROW_CLEAR  = 0.8      # row outline to the nearest track

# ============================================================================
# wiring
# ============================================================================

# Gates and drains rise on Metal2 to the channel above their row, sources
# and ties drop to the channel below. Each channel lists its Metal3 tracks
# from the bottom up. A net's track spans its pins and its trunk, and nets
# that share a track must leave 0.5 um between them. In a mirrored row every
# net outside the pairs spans the axis evenly, so both sides load it alike.

PAIRS = "vinp vinn bsp bsn bfp bfn tp tn outp outn wip win wfp wfn up down up_b down_b".split()

TRACKS = {
    (0, "below"): ["refp", "refn", "vss", "bsp vcmi bsn", "bfp vcm bfn", "outn"],
    (0, "above"): ["p1", "vinp outp vinn", "mid", "bsp p1e bsn", "down", "up", "tp tn"],
    (1, "below"): ["vss", "vinp vcm vinn", "outp outn"],
    (1, "above"): ["wfp wfn", "bfp p1 bfn", "p2", "wip mid win", "wvc"],
    (2, "below"): ["wip wvc win", "bfp vcm bfn", "bsp bsn"],
    (2, "above"): ["p1b", "vinp mid_b vinn", "bsp bsn"],
    (3, "below"): ["wfp vinp vcm vinn wfn", "outp outn", "refp", "refn", "vdd"],
    (3, "above"): ["p2b", "bfp bsp p1eb bsn bfn", "p1b", "wfp p1 wfn", "p2", "outp",
                   "down_b", "up_b", "wvc", "wip mid win", "mid_b"],
    (4, "below"): ["up_s4 down_s4", "vdd"],
    (4, "above"): ["up_s4 down_nand mid_nand", "hq down_s4", "hq_inv", "lqb", "lq_inv", "hqb",
                   "lq", "hqb_inv", "lqb_inv", "p2", "up_nand"],
    (5, "below"): ["up_px mid_px", "vdd", "down_px"],
    (5, "above"): ["up_px down", "up_block up mid down_px", "mid_block mid_px", "mid_b",
                   "down_b", "up_b down_nand", "down_block", "up_nand mid_nand"],
    (6, "below"): ["up_s3 down_s2 down_s3", "up_s2 down_s1 mid_s1", "up_s1 mid_s2", "vss",
                   "mid_s3", "mid_s4"],
    (6, "above"): ["up_s3 down_nand down_s3 mid_s3", "up_s2 down_s2 mid_nand mid_s1 mid_s4",
                   "up_s1 down_s1 mid_s2", "hq", "hq_inv", "lqb", "hqb", "lq_inv", "lq",
                   "hqb_inv", "lqb_inv", "p2", "up_nand"],
    (7, "below"): ["up_kx down_kx", "mid_kx", "vss"],
    (7, "above"): ["up_kx up_b mid_nand", "up_block mid", "mid_kx down_block", "mid_block",
                   "mid_b", "down_b", "down_kx up down_nand", "up_nand down"],
}

# Metal4 trunks join the tracks of a net in different channels. Slots run
# outwards from the axis at TRUNK pitch and "." leaves one empty. The pairs
# take mirrored slots with an empty slot on each side to even out coupling.
TRUNKS_LEFT = """
    down . p2 mid_b p1 . up_b . down_s2 up_nand down_kx hq_inv hqb . bsp . wip . outp .
    vinp . hqb_inv . bfp . hq . wfp . lq lq_inv lqb mid_block mid_kx p1b refn refp
    up_block up_kx up_px up_s1 up_s2 up_s3 up_s4
"""
TRUNKS_RIGHT = """
    up . vcm vss vdd . down_b . mid wvc down_nand down_block down_s1 . bsn . win . outn .
    vinn . mid_nand . bfn . down_px . wfn . down_s3 down_s4 lqb_inv mid_px mid_s1 mid_s2
    mid_s3 mid_s4
"""
trunks = {}
for side, slots in ((-1, TRUNKS_LEFT), (1, TRUNKS_RIGHT)):
    for slot, net in enumerate(slots.split(), 1):
        if net != ".":
            trunks[net] = side * slot * TRUNK

# ============================================================================
# top cell and ties
# ============================================================================

top = layout.create_cell("switches1")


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


# ============================================================================
# rows: place along x, collect pins
# ============================================================================

def item(name, well):
    """Cell, footprint, height, pins and their nets of one row entry."""
    if name in ("ptap", "ntap"):
        cell, left, right, height, pins = tap(name)
        return cell, left, right, height, pins, {"t": "vss" if name == "ptap" else well}
    drain, gate, source, kind, w, l, ng = devices[name]
    cell, left, right, height, pins = transistor(kind, w, l, ng)
    return cell, left, right, height, pins, {"d": drain, "g": gate, "s": source}


def lay_out(tokens, cursor):
    """Entries as (name, well, origin) from cursor rightwards, wells as [net, x1, x2]."""
    entries, wells = [], []
    for token in tokens:
        if token.startswith("|"):
            if wells and token[1:] != wells[-1][0]:
                cursor += WELL_SPACE - SPACE
            wells.append([token[1:], cursor, cursor])
            continue
        well = wells[-1][0] if wells else None
        _, left, right, _, _, _ = item(token, well)
        entries.append((token, well, cursor - left))
        cursor += right - left + SPACE
        if wells:
            wells[-1][2] = cursor - SPACE
    return entries, wells, cursor


# Every row is centred on one axis at x = 0, mirrored or not.
rows = []
for index, row in enumerate(ROWS):
    entries, wells, end = lay_out(row["left"], 0.0)
    placements = [(name, well, origin, False) for name, well, origin in entries]
    if index < MIRRORED:
        centre, centre_wells, centre_end = lay_out(row.get("centre", []), end)
        axis = (end + centre_end) / 2 - SPACE / 2 if centre else end - SPACE / 2
        placements += [(name, well, origin, False) for name, well, origin in centre]
        placements += [(PARTNER[name], PARTNER.get(well, well), 2 * axis - origin, True)
                       for name, well, origin in entries]
        wells += [[PARTNER[net], 2 * axis - x2, 2 * axis - x1] for net, x1, x2 in wells]
        wells += centre_wells
    else:
        axis = (end - SPACE) / 2
    placements = [(name, well, origin - axis, flip) for name, well, origin, flip in placements]
    wells = [[net, x1 - axis, x2 - axis] for net, x1, x2 in wells]
    rows.append((placements, wells))

row_pins = []
for placements, _ in rows:
    pins_here, height = [], 0.0
    for name, well, origin, flip in placements:
        cell, left, right, cell_height, pins, nets = item(name, well)
        height = max(height, cell_height)
        for pin, (x, y, channel) in pins.items():
            pins_here.append((nets[pin], origin - x if flip else origin + x, y, channel))
    row_pins.append((pins_here, height))

# ============================================================================
# channels: Metal2 risers, Metal3 tracks, Metal4 trunks
# ============================================================================

spans = {}
for index, (pins_here, _) in enumerate(row_pins):
    for net, x, _, channel in pins_here:
        spans.setdefault((index, channel, net), [trunks[net]] if net in trunks else []).append(x)
for (index, channel, net), xs in spans.items():
    low = min(xs) - 0.2
    high = max(max(xs) + 0.2, low + 0.6)
    if index < MIRRORED and net not in PAIRS:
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
            raise RuntimeError(f"switches1: no track for {net} {channel} row {index}")
        track = track_y[(index, channel, net)]
        pin_y = row_base[index] + y
        low, high = (pin_y, track + 0.15) if channel == "above" else (track - 0.15, pin_y)
        box(top, METAL2, x - 0.1, low, x + 0.1, high)
        box(top, VIA2, x - 0.095, track - 0.095, x + 0.095, track + 0.095)

for key, (x1, x2) in spans.items():
    y = track_y[key]
    box(top, METAL3, x1, y - 0.15, x2, y + 0.15)
    if key[2] in trunks:
        x = trunks[key[2]]
        box(top, VIA3, x - 0.095, y - 0.095, x + 0.095, y + 0.095)

for net, x in trunks.items():
    ys = [track_y[key] for key in spans if key[2] == net]
    box(top, METAL4, x - 0.15, min(ys) - 0.2, x + 0.15, max(ys) + 0.2)

# ============================================================================
# cells, wells and ports
# ============================================================================

for (placements, wells), base, (_, height) in zip(rows, row_base, row_pins):
    for name, well, origin, flip in placements:
        cell = item(name, well)[0]
        transform = pya.DTrans(pya.DTrans.M90 if flip else pya.DTrans.R0, origin, base)
        top.insert(pya.DCellInstArray(cell.cell_index(), transform))
    for _, x1, x2 in wells:
        box(top, NWELL, x1 - WELL_EDGE, base - 0.5, x2 + WELL_EDGE, base + height + 0.2)

# ports on their trunk, or else at the left end of their lowest track
for net in PORTS:
    key = min((key for key in spans if key[2] == net), key=track_y.get)
    y = track_y[key]
    if net in trunks:
        layer, pin = METAL4, pya.DBox(trunks[net] - 0.15, y - 0.15, trunks[net] + 0.15, y + 0.15)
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
print(f"switches1: {size.width():.2f} x {size.height():.2f} um, {len(trunks)} trunks, written to {OUTPUT}")
