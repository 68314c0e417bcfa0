#!/usr/bin/env python3
"""LU.b latch-up tie distance and wide-line spacing checks for SG13G2 GDS."""

import argparse
import math
import os
import sys

import klayout.db as db

# SG13G2 GDS layer and datatype numbers (layout rules, chapter 2)
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "nSD:block": (7, 21),
    "pSD": (14, 0),
    "IND": (27, 0),
    "NWell": (31, 0),
    "PWell": (46, 0),
    "PWell:block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# Without these nothing here can be measured
REQUIRED = ["Activ", "Metal1"]

TIE_LIMIT = 20.0

# Rule, metal, line width above which it applies, parallel run above which
# it applies, least space, and whether IND areas are left out (all in um)
SPACING_RULES = [
    ("M1.e", "Metal1", 0.30, 1.0, 0.22, False),
    ("M1.f", "Metal1", 10.0, 10.0, 0.60, False),
]
for level in range(2, 6):
    SPACING_RULES.append((f"M{level}.e", f"Metal{level}", 0.39, 1.0, 0.24, False))
    SPACING_RULES.append((f"M{level}.f", f"Metal{level}", 10.0, 10.0, 0.60, False))
SPACING_RULES.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0, True))

# The tie cover is grown with an inscribed polygon of this many sides, so a
# distance is over-read by at most r * (1 - cos(pi / n)), 6 nm at 20 um.
# Over-reading errs toward a failure.
CIRCLE_SIDES = 128


class CheckError(Exception):
    pass


def to_dbu(value, dbu):
    return int(round(value / dbu))


def load(path, top_name):
    if not os.path.isfile(path):
        raise CheckError(f"no such file: {path}")
    layout = db.Layout()
    try:
        layout.read(path)
    except Exception as error:
        raise CheckError(f"cannot read {path}: {error}")

    if top_name:
        top = layout.cell(top_name)
        if top is None:
            raise CheckError(f"no cell {top_name} in {path}")
    else:
        tops = list(layout.each_top_cell())
        if len(tops) != 1:
            names = ", ".join(layout.cell(index).name for index in tops) or "none"
            raise CheckError(f"{path} needs --top, its top cells are: {names}")
        top = layout.cell(tops[0])
    return layout, top


def flat_region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    region = db.Region(top.begin_shapes_rec(index))
    region.merge()
    return region


def circle(radius):
    points = []
    for i in range(CIRCLE_SIDES):
        angle = 2 * math.pi * i / CIRCLE_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


def convex_hull(points):
    points = sorted(set(points))

    def chain(sequence):
        kept = []
        for point in sequence:
            while len(kept) >= 2 and ((kept[-1][0] - kept[-2][0]) * (point[1] - kept[-2][1])
                                      - (kept[-1][1] - kept[-2][1]) * (point[0] - kept[-2][0])) <= 0:
                kept.pop()
            kept.append(point)
        return kept

    lower = chain(points)
    upper = chain(reversed(points))
    return lower[:-1] + upper[:-1]


def uncovered(targets, pieces, radius):
    # Each piece is convex, so its sum with the circle is the hull of the
    # summed vertices. KLayout's own minkowski_sum took seconds a piece.
    if radius <= 0:
        return targets - pieces
    rim = list(circle(radius).each_point_hull())
    cover = db.Region()
    for piece in pieces.each():
        sums = [(corner.x + offset.x, corner.y + offset.y)
                for corner in piece.each_point_hull() for offset in rim]
        cover.insert(db.Polygon([db.Point(x, y) for x, y in convex_hull(sums)]))
    return targets - cover.merged()


def place(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f})"


# LU.b

def check_tie_distance(layers, world, dbu):
    # PWell is where neither NWell nor PWell:block is drawn, plus PWell drawing.
    # nSD is where neither pSD nor nSD:block is drawn, plus nSD drawing.
    pwell = (world - (layers["NWell"] + layers["PWell:block"])) + layers["PWell"]
    nsd = (world - (layers["pSD"] + layers["nSD:block"])) + layers["nSD"]
    nplus = (layers["Activ"] & nsd & pwell).merged()
    ties = (layers["Activ"] & layers["pSD"] & pwell).merged().overlapping(layers["Cont"])

    if nplus.is_empty():
        return "LU.b: no N+Activ in PWell, nothing to tie", []

    limit = to_dbu(TIE_LIMIT, dbu)
    if ties.is_empty():
        places = [place(polygon.bbox(), dbu) for polygon in nplus.each()]
        return f"LU.b: no contacted substrate tie for the N+Activ in PWell, limit {TIE_LIMIT:.3f} um", places

    # Convex pieces of the ties, so that only the pieces near an N+ area are
    # grown; a tie ring is one polygon, and growing it whole is slow.
    pieces = ties.decompose_convex_to_region()
    pieces.merged_semantics = False
    far = db.Region()
    largest = 0
    for area in nplus.each():
        target = db.Region(area)
        nearby = pieces.interacting(target.sized(limit))
        rest = uncovered(target, nearby, limit)
        far += rest

        # Bisect for this area's largest distance, to one database unit
        if rest.is_empty():
            low, high, residue = 0, limit, target
        else:
            span = area.bbox() + ties.bbox()
            diagonal = int(math.hypot(span.width(), span.height()))
            low, high, residue = limit, diagonal + diagonal // 1000 + 2, rest
        while high - low > 1:
            middle = (low + high) // 2
            nearby = pieces.interacting(residue.sized(middle))
            remaining = uncovered(residue, nearby, middle)
            if remaining.is_empty():
                high = middle
            else:
                low, residue = middle, remaining
        largest = max(largest, high)
    high = largest
    places = [place(polygon.bbox(), dbu) for polygon in far.merged().each()]

    line = f"LU.b: largest distance to a substrate tie {high * dbu:.3f} um, limit {TIE_LIMIT:.3f} um"
    return line, places


# Wide-line spacing

def edge_key(edge):
    ends = sorted([(edge.p1.x, edge.p1.y), (edge.p2.x, edge.p2.y)])
    return tuple(ends)


def check_spacing(rule, layers, dbu):
    name, layer_name, width, run, space, skip_ind = rule
    region = layers[layer_name]
    if region.is_empty():
        return f"{name}: no {layer_name} shapes, nothing to check", []

    half_width = width / (2 * dbu)
    if abs(half_width - round(half_width)) > 1e-6:
        raise CheckError(f"database unit {dbu} um cannot resolve the {name} width {width} um")
    half_width = int(round(half_width))

    # An opening by half the width limit keeps the parts strictly wider than the limit
    wide = region.sized(-half_width).sized(half_width)
    wide_edges = wide.edges() & region.edges()

    # Look out to twice the rule so the least gap is seen on clean layouts too
    window = 2 * to_dbu(space, dbu)
    least_run = to_dbu(run, dbu) + 1
    pairs = region.edges().separation_check(
        wide_edges, window, False, db.Metrics.Projection, None, least_run, None)
    if skip_ind:
        pairs = pairs.not_inside(layers["IND"])

    found = {}
    for pair in pairs.each():
        key = tuple(sorted([edge_key(pair.first), edge_key(pair.second)]))
        found.setdefault(key, pair)

    limit = to_dbu(space, dbu)
    gaps = sorted((pair.distance(), place(pair.bbox(), dbu)) for pair in found.values())
    violations = [(gap, where) for gap, where in gaps if gap < limit]
    if gaps:
        least = f"least gap beside wide {layer_name} {gaps[0][0] * dbu:.3f} um"
    else:
        least = f"least gap beside wide {layer_name} above {window * dbu:.3f} um"
    line = f"{name}: {len(violations)} violations, {least}, limit {space:.3f} um"
    places = [f"{where} gap {gap * dbu:.3f} um" for gap, where in violations]
    return line, places


def run_checks(path, top_name):
    layout, top = load(path, top_name)
    dbu = layout.dbu

    layers = {name: flat_region(layout, top, layer) for name, layer in LAYERS.items()}
    for name in REQUIRED:
        if layers[name].is_empty():
            number, datatype = LAYERS[name]
            raise CheckError(f"no {name} shapes ({number}/{datatype}) in {top.name}")

    world = db.Region(top.bbox().enlarged(to_dbu(1.0, dbu), to_dbu(1.0, dbu)))

    results = [("LU.b", *check_tie_distance(layers, world, dbu))]
    for rule in SPACING_RULES:
        results.append((rule[0], *check_spacing(rule, layers, dbu)))
    return results


def main():
    parser = argparse.ArgumentParser(description="LU.b and wide-line spacing checks")
    parser.add_argument("gds")
    parser.add_argument("--top", help="top cell, needed when the file has several")
    args = parser.parse_args()

    try:
        results = run_checks(args.gds, args.top)
    except CheckError as error:
        print(f"error: {error}")
        print("rules: FAIL")
        return 2
    except Exception as error:
        print(f"error: check crashed: {error!r}")
        print("rules: FAIL")
        return 3

    for _, line, _ in results:
        print(line)
    failed = False
    for name, _, places in results:
        for where in places:
            print(f"{name} violation at {where}")
            failed = True
    print("rules: FAIL" if failed else "rules: PASS")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
