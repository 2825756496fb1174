# ============================================================================
# rules.py  -  latch-up reach and wide-metal spacing of a GDS
# ============================================================================

import math
import sys

import klayout.db as db

# ============================================================================
# SG13G2 layers (GDS layer, datatype)
# ============================================================================

ACTIV     = (1, 0)
PSD       = (14, 0)
NWELL     = (31, 0)
METAL1    = (8, 0)
METAL2    = (10, 0)
METAL3    = (30, 0)
METAL4    = (50, 0)
METAL5    = (67, 0)
TOPMETAL2 = (134, 0)

# ============================================================================
# limits in um
# ============================================================================

# LU.b: N+ Activ outside NWell to the nearest pSD substrate tie
LATCHUP_REACH = 20.0

# wide-line spacing: layer, line wider than, parallel run above, minimum space
WIDE_SPACING = [
    ("Metal1",    METAL1,    0.30,  1.0, 0.22),
    ("Metal1",    METAL1,    10.0, 10.0, 0.60),
    ("Metal2",    METAL2,    0.39,  1.0, 0.24),
    ("Metal2",    METAL2,    10.0, 10.0, 0.60),
    ("Metal3",    METAL3,    0.39,  1.0, 0.24),
    ("Metal3",    METAL3,    10.0, 10.0, 0.60),
    ("Metal4",    METAL4,    0.39,  1.0, 0.24),
    ("Metal4",    METAL4,    10.0, 10.0, 0.60),
    ("Metal5",    METAL5,    0.39,  1.0, 0.24),
    ("Metal5",    METAL5,    10.0, 10.0, 0.60),
    ("TopMetal2", TOPMETAL2,  5.0, 50.0, 5.00),
]

CHECKED_LAYERS = [ACTIV, PSD, NWELL] + [layer for _, layer, _, _, _ in WIDE_SPACING]

# The tie reach is a polygon inscribed in the 20 um circle, so a point can be
# flagged at most 1.5 nm inside the limit and is never passed beyond it.
CIRCLE_POINTS = 256


class RuleCheckError(Exception):
    pass


# ============================================================================
# input
# ============================================================================

def read_layout(path):
    layout = db.Layout()
    try:
        layout.read(str(path))
    except (RuntimeError, OSError) as error:
        raise RuleCheckError(f"{path}: cannot read GDS ({error})") from error
    tops = [cell for cell in layout.top_cells() if not cell.bbox().empty()]
    if not tops:
        raise RuleCheckError(f"{path}: no drawn top cell")
    return layout, tops


def shapes(layout, cell, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def microns(layout, value):
    return int(round(value / layout.dbu))


# ============================================================================
# LU.b
# ============================================================================

def latchup_violations(layout, cell):
    activ = shapes(layout, cell, ACTIV)
    psd = shapes(layout, cell, PSD)
    nwell = shapes(layout, cell, NWELL)

    nplus = (activ - psd - nwell).merged()
    ties = ((activ & psd) - nwell).merged()

    radius = LATCHUP_REACH / layout.dbu
    circle = db.Polygon([
        db.Point(round(radius * math.cos(2 * math.pi * k / CIRCLE_POINTS)),
                 round(radius * math.sin(2 * math.pi * k / CIRCLE_POINTS)))
        for k in range(CIRCLE_POINTS)
    ])
    reach = ties.minkowski_sum(circle).merged() if not ties.is_empty() else db.Region()

    beyond = (nplus - reach).merged()
    found = []
    for area in nplus.interacting(beyond).each():
        outside = (db.Region(area) & beyond).bbox()
        found.append(f"N+ area {area.bbox().to_dtype(layout.dbu)} has "
                     f"{outside.to_dtype(layout.dbu)} beyond {LATCHUP_REACH} um of a tie")
    return found


# ============================================================================
# wide-line spacing
# ============================================================================

def facing_run(part, other):
    """Length of part that lies beside other, measured along part."""
    length = part.length()
    if length == 0:
        return 0.0
    ux = (part.p2.x - part.p1.x) / length
    uy = (part.p2.y - part.p1.y) / length
    ends = [(point.x - part.p1.x) * ux + (point.y - part.p1.y) * uy
            for point in (other.p1, other.p2)]
    return max(0.0, min(length, max(ends)) - max(0.0, min(ends)))


def wide_space_violations(layout, cell):
    found = []
    for name, layer, width, run, space in WIDE_SPACING:
        metal = shapes(layout, cell, layer)
        if metal.is_empty():
            continue

        half = microns(layout, width / 2)
        wide = (metal.sized(-half).sized(half) & metal).merged()
        if wide.is_empty():
            continue
        wide_edges = wide.edges() & metal.edges()

        pairs = metal.space_check(microns(layout, space), False, db.Metrics.Projection,
                                  None, None, None)
        limit = microns(layout, run)
        for pair in pairs.each():
            longest = 0.0
            for edge, other in ((pair.first, pair.second), (pair.second, pair.first)):
                for part in (db.Edges([edge]) & wide_edges).each():
                    longest = max(longest, facing_run(part, other))
            if longest > limit:
                centre = pair.bbox().center().to_dtype(layout.dbu)
                found.append(f"{name} space {pair.distance() * layout.dbu:.3f} um beside a "
                             f"line wider than {width} um over {longest * layout.dbu:.3f} um "
                             f"at {centre}")
    return found


# ============================================================================
# whole file
# ============================================================================

def check_file(path):
    layout, tops = read_layout(path)
    results = {}
    for cell in tops:
        # a layout drawn on other layer numbers would otherwise pass
        if all(shapes(layout, cell, layer).is_empty() for layer in CHECKED_LAYERS):
            raise RuleCheckError(f"{path}: {cell.name} has nothing on the layers checked")
        results[cell.name] = {
            "lub_violations": latchup_violations(layout, cell),
            "wide_space_violations": wide_space_violations(layout, cell),
        }
    return results


def main(paths):
    if not paths:
        print("rules: no GDS given", file=sys.stderr)
        return 2
    status = 0
    for path in paths:
        try:
            results = check_file(path)
        except RuleCheckError as error:
            print(f"rules: {error}", file=sys.stderr)
            status = 1
            continue
        for cell, figures in results.items():
            for figure, found in figures.items():
                for line in found:
                    print(f"{cell}: {line}", file=sys.stderr)
                print(f"{cell} {figure} = {len(found)}")
                if found:
                    status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
