#!/usr/bin/env python3
# LU.b and wide-line spacing of an SG13G2 layout, measured with KLayout's Python module

import math
import os
import sys

# Layer numbers of the kit's KLayout layer properties, the same as in the layer
# definitions of its KLayout DRC deck
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
IND = (27, 0)
METAL = {
    1: (8, 0),
    2: (10, 0),
    3: (30, 0),
    4: (50, 0),
    5: (67, 0),
    "TM2": (134, 0),
}

# Default rule values of the kit's KLayout DRC deck: name, layer, space, width, run.
# The space must be at least the rule where a line is wider than the width and runs
# parallel to its neighbour for more than the run.
WIDE_LINE_RULES = [
    ("m1_e", 1, 0.22, 0.3, 1.0),
    ("m1_f", 1, 0.6, 10.0, 10.0),
    ("m2_e", 2, 0.24, 0.39, 1.0),
    ("m2_f", 2, 0.6, 10.0, 10.0),
    ("m3_e", 3, 0.24, 0.39, 1.0),
    ("m3_f", 3, 0.6, 10.0, 10.0),
    ("m4_e", 4, 0.24, 0.39, 1.0),
    ("m4_f", 4, 0.6, 10.0, 10.0),
    ("m5_e", 5, 0.24, 0.39, 1.0),
    ("m5_f", 5, 0.6, 10.0, 10.0),
    ("tm2_br", "TM2", 5.0, 5.0, 50.0),
]
LATCHUP_LIMIT_UM = 20.0

# Spaces up to this many times the rule are reported, so that a clean layout still
# shows how close it comes.
SEARCH_FACTOR = 4.0

# The tie is grown by an inscribed 256-gon and the distance bisected to one database
# unit. The figure is an upper bound of the true distance, within 0.01 % plus two units.
CIRCLE_POINTS = 256


class InputError(Exception):
    pass


def load(path, top_name):
    if not os.path.isfile(path):
        raise InputError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise InputError(f"{path}: unreadable ({error})")
    top = layout.cell(top_name)
    if top is None:
        raise InputError(f"{path}: no cell {top_name}")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    result = db.Region(top.begin_shapes_rec(index))
    result.merge()
    return result


def microns(layout, value):
    return value * layout.dbu


def units(layout, value):
    return int(round(value / layout.dbu))


def location(layout, box):
    center = box.center()
    return f"({microns(layout, center.x):.3f}, {microns(layout, center.y):.3f})"


# LU.b

# Derivations of the kit's KLayout DRC deck (its general derivations and table 7.2,
# Latch-up). N+ is every Activ that is neither pSD nor nSD.block, since SG13G2
# dopes Activ n-type by default. A tie is Activ under pSD. Both count only in PWell,
# which is everything in the cell's extent outside NWell and PWell.block, less a 1 nm
# seam at the edge of DigiSub. The deck flags whole N+ polygons that no grown tie
# touches. We measure every part of each one instead.
def latchup_regions(layout, top):
    extent = db.Region(top.bbox())
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    digisub = region(layout, top, DIGISUB)
    seam = digisub - digisub.sized(-1)
    pwell = extent - region(layout, top, PWELL_BLOCK) - region(layout, top, NWELL) - seam
    nplus = (activ - psd - region(layout, top, NSD_BLOCK)) & pwell
    ties = (activ & psd) & pwell
    return nplus, ties


def disk(radius):
    points = []
    for k in range(CIRCLE_POINTS):
        angle = 2.0 * math.pi * k / CIRCLE_POINTS
        # truncate toward the center so that the polygon stays inside the circle
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


# KLayout's minkowski_sum takes minutes on guard rings, so we grow each tie ourselves
# from the tie, a band along each edge and a disk on each vertex. Every piece lies
# within the radius of the tie, because the band's offset is truncated toward the
# edge. Each tie is merged on its own first to keep the final merge shallow.
def grown(ties, radius):
    circle = disk(radius)
    result = db.Region()
    for polygon in ties.each():
        pieces = db.Region(polygon)
        for edge in polygon.each_edge():
            length = math.hypot(edge.dx(), edge.dy())
            x = int(-edge.dy() * radius / length)
            y = int(edge.dx() * radius / length)
            start, end = edge.p1, edge.p2
            pieces.insert(db.Polygon([
                db.Point(start.x + x, start.y + y), db.Point(end.x + x, end.y + y),
                db.Point(end.x - x, end.y - y), db.Point(start.x - x, start.y - y)]))
            pieces.insert(circle.moved(start.x, start.y))
        result.insert(pieces.merged())
    return result


def uncovered(nplus, ties, radius):
    if radius <= 0:
        return nplus - ties
    return nplus - grown(ties, radius)


def latchup_distance(layout, nplus, ties):
    """Largest distance from N+ to a tie in database units, None without N+, inf
    without ties, with a box around the farthest part."""
    if nplus.is_empty():
        return None, None
    if ties.is_empty():
        return math.inf, nplus.bbox()
    low = 0
    rest = uncovered(nplus, ties, low)
    if rest.is_empty():
        return 0, None
    # bracket by doubling from 1 um, then bisect
    span = nplus.bbox() + ties.bbox()
    reach = int(math.ceil(math.hypot(span.width(), span.height()) / math.cos(math.pi / CIRCLE_POINTS))) + 2
    high = min(units(layout, 1.0), reach)
    while True:
        remaining = uncovered(nplus, ties, high)
        if remaining.is_empty():
            break
        if high >= reach:
            raise RuntimeError("LU.b: ties grown across the whole cell leave N+ uncovered")
        low, rest = high, remaining
        high = min(2 * high, reach)

    while high - low > 1:
        middle = (low + high) // 2
        remaining = uncovered(nplus, ties, middle)
        if remaining.is_empty():
            high = middle
        else:
            low = middle
            rest = remaining
    return high, rest.bbox()


# Wide-line spacing

# Width and run as the deck's tables 5.16 Metal1, 5.17 Metaln and 5.25 TopMetal2
# define them (M1.e, M1.f, Mn.e, Mn.f, TM2.bR). The wide part of a layer is what survives shrinking by half the width and
# growing back, so a line of exactly the width is not wide. The run is the projection
# of one edge onto the other and must reach the run plus 1 nm. TopMetal2 under IND is
# left out of the wide part, as in TM2.bR. The deck measures with the Euclidean metric.
# We use the projection metric, which gives the same space between parallel edges and
# measures only where the two edges overlap.
def wide_line_pairs(layout, top, layer_key, width_um, run_um, search_um):
    metal = region(layout, top, METAL[layer_key])
    lines = metal - region(layout, top, IND) if layer_key == "TM2" else metal
    half = units(layout, width_um / 2.0)
    wide = lines.sized(-half, -half, 2).sized(half, half, 2)
    if wide.is_empty():
        return []

    # Shielding stays off. With it on, KLayout lets an edge that lies in both inputs
    # shield itself, which hides the space between two wide lines. A line behind a
    # nearer neighbour is then measured too, and it is always the farther one.
    pairs = metal.separation_check(
        wide, units(layout, search_um), False, db.Region.Projection,
        None, units(layout, run_um) + 1, None, False)

    # two wide lines give each pair twice, once from either side
    unique = {}
    for pair in pairs.each():
        key = frozenset((str(pair.first), str(pair.second)))
        unique.setdefault(key, pair)
    return list(unique.values())


def report(name, value):
    print(f"{name} = {value}")


def number(value, digits=3):
    return f"{value:.{digits}f}".rstrip("0").rstrip(".")


def main(arguments):
    if len(arguments) != 2:
        print("usage: layout_rules.py GDS TOPCELL", file=sys.stderr)
        return 2
    path, top_name = arguments
    try:
        layout, top = load(path, top_name)
    except InputError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 2

    violations = []

    nplus, ties = latchup_regions(layout, top)
    distance, farthest = latchup_distance(layout, nplus, ties)
    report("lu_b_nplus_areas", nplus.count())
    report("lu_b_ties", ties.count())
    if distance is None:
        report("lu_b_distance_um", "none")
    elif math.isinf(distance):
        report("lu_b_distance_um", "inf")
        violations.append("LU.b: N+ area outside NWell and no substrate tie")
    else:
        report("lu_b_distance_um", number(microns(layout, distance)))
        if microns(layout, distance) > LATCHUP_LIMIT_UM:
            violations.append(
                f"LU.b: N+ near {location(layout, farthest)} lies "
                f"{number(microns(layout, distance))} um from its nearest substrate tie")
    report("lu_b_limit_um", number(LATCHUP_LIMIT_UM))

    for name, layer_key, space_um, width_um, run_um in WIDE_LINE_RULES:
        pairs = wide_line_pairs(layout, top, layer_key, width_um, run_um, SEARCH_FACTOR * space_um)
        rule = units(layout, space_um)
        closest = min(pairs, key=lambda pair: pair.distance(), default=None)
        report(f"{name}_pairs", len(pairs))
        if closest is None:
            report(f"{name}_space_um", "none")
        else:
            report(f"{name}_space_um", number(microns(layout, closest.distance())))
        report(f"{name}_rule_um", number(space_um, 2))
        for pair in pairs:
            if pair.distance() < rule:
                violations.append(
                    f"{name}: space {number(microns(layout, pair.distance()))} um near "
                    f"{location(layout, pair.bbox())}, rule {number(space_um, 2)} um")

    report("violations", len(violations))
    for line in violations:
        print(line, file=sys.stderr)
    return 1 if violations else 0


if __name__ == "__main__":
    try:
        import klayout.db as db
    except ImportError as error:
        print(f"layout_rules: no KLayout Python module ({error})", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1:]))
