# Clear spots for via stacks on each labelled net of a cell, as Tcl for layout/laclna.tcl
# usage: python3 layout/macro_access.py CELL.gds OUTPUT.tcl
import sys

import klayout.db as db

METALS = [(8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0)]
VIAS = [(19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (133, 0)]
NAMES = ["m1", "m2", "m3", "m4", "m5", "m6", "m7"]
MIM = (36, 0)

# Room each new pad keeps from the cell's own shapes, per metal. Metal5 sits
# beside MIM bottom plates, wider than 10 um, which need 0.6 um.
CLEARANCE = [0.3, 0.3, 0.3, 0.3, 0.65, 1.7, 2.1]
SIDES = [8.0, 6.0, 4.0, 3.0, 2.2]
SPOTS = 6

# least via area that Magic fills with at least one cut, by the metal it starts on
VIA_MIN = [0.3, 0.3, 0.3, 0.3, 0.62, 1.9, 2.0]


def um(value):
    return int(round(value * 1000))


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 layout/macro_access.py CELL.gds OUTPUT.tcl")
    path, output = sys.argv[1:]
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        sys.exit(f"macro_access: cannot read {path}: {error}")
    tops = layout.top_cells()
    if len(tops) != 1:
        sys.exit(f"macro_access: {path} has {len(tops)} top cells")
    top = tops[0]

    def region(layer):
        index = layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(top.begin_shapes_rec(index)).merged()

    metals = [region(layer) for layer in METALS]
    vias = [region(layer) for layer in VIAS]
    mim = region(MIM)

    # labels on a metal's pin (x/2), text (x/25) or drawing purpose
    labels = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        numbers = [number for number, _ in METALS]
        if info.layer not in numbers or info.datatype not in (0, 2, 25):
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                labels.setdefault(shape.text.string, (numbers.index(info.layer), db.Point(point.x, point.y)))

    def trace(level, point):
        net = [db.Region() for _ in METALS]
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        net[level] = metals[level].interacting(probe)
        while True:
            before = sum(piece.count() for piece in net)
            for i, cuts in enumerate(vias):
                joined = cuts.interacting(net[i]) + cuts.interacting(net[i + 1])
                net[i] += metals[i].interacting(joined)
                net[i + 1] += metals[i + 1].interacting(joined)
                net[i].merge()
                net[i + 1].merge()
            if sum(piece.count() for piece in net) == before:
                return net

    def via_box(level, net_shape, centre, side):
        """The largest rectangle of the net's metal under the pad, if a via fits in it."""
        half = um(side / 2)
        square = db.Box(centre.x - half, centre.y - half, centre.x + half, centre.y + half)
        best = None
        for slab in (net_shape & db.Region(square)).decompose_trapezoids_to_region().each():
            box = slab.bbox()
            if slab.is_box() and min(box.width(), box.height()) >= um(VIA_MIN[level]) and (best is None or box.area() > best.area()):
                best = box
        return best

    def candidates(piece):
        """A few centres spread over a piece of free room."""
        box = piece.bbox()
        points = []
        for i in range(5):
            for j in range(5):
                point = db.Point(box.left + box.width() * i // 4, box.bottom + box.height() * j // 4)
                if piece.inside(point):
                    points.append(point)
        return points or [next(piece.each_point_hull())]

    def free(level, side, net, own=True):
        """Centres where a pad of this side is clear on every metal above, and on its own if asked."""
        half = um(side / 2)
        room = db.Region(top.bbox().enlarged(um(50), um(50)))
        if own:
            room -= (metals[level] - net[level]).sized(um(CLEARANCE[level]) + half)
        for above in range(level + 1, len(METALS)):
            room -= metals[above].sized(um(CLEARANCE[above]) + half)
            room -= vias[above - 1].sized(um(0.3) + half)
        if level <= 4:
            room -= mim.sized(um(1.0) + half)
        return room

    # A spot is a square on one of the net's metals with nothing of the cell
    # above it up to TopMetal2, within each layer's spacing, so a stack
    # dropped there shorts to nothing. The best via areas come first.
    def spots(net):
        """(level, side, centre, via box, strap), highest metal first."""
        found = []
        for level in range(len(METALS) - 1, -1, -1):
            if net[level].is_empty():
                continue
            for side in SIDES:
                room = free(level, side, net, False) & net[level].sized(-um(VIA_MIN[level] / 2))
                taken = []
                options = []
                for piece in room.each_merged():
                    for centre in candidates(piece):
                        box = via_box(level, net[level], centre, side)
                        if box is not None:
                            options.append((box.area(), centre, box))
                for _, centre, box in sorted(options, key=lambda option: -option[0]):
                    if any(abs(centre.x - x) < um(side) * 2 and abs(centre.y - y) < um(side) * 2 for x, y in taken):
                        continue
                    taken.append((centre.x, centre.y))
                    found.append((level, side, centre, box, None))
                    if len(taken) >= SPOTS:
                        break
                if taken:
                    break
        return found

    def jogs(net, level):
        """A pad beside the net's metal on that metal, joined to it by a short strap."""
        side = SIDES[-1]
        half, width = um(side / 2), um(0.6)
        room = free(level, side, net)
        blocked = (metals[level] - net[level]).sized(um(CLEARANCE[level]) + width // 2)

        def joint(piece, along, edge, sign, reach, vertical):
            # strap from just inside the edge out to the pad's centre
            inner = edge - sign * um(0.3)
            point = db.Point(along, inner) if vertical else db.Point(inner, along)
            if not piece.inside(point):
                return None
            centre = db.Point(along, edge + sign * reach) if vertical else db.Point(edge + sign * reach, along)
            low, high = sorted((inner, edge + sign * reach))
            strap = db.Box(along - width // 2, low, along + width // 2, high) if vertical else \
                db.Box(low, along - width // 2, high, along + width // 2)
            if db.Region(db.Box(centre, centre).enlarged(1, 1)).inside(room).is_empty():
                return None
            if not (db.Region(strap) & blocked).is_empty():
                return None
            pad = db.Box(centre.x - half, centre.y - half, centre.x + half, centre.y + half).enlarged(-um(0.05), -um(0.05))
            return (level, side, centre, pad, strap)

        for piece in net[level].each_merged():
            box = piece.bbox()
            for length in (3, 4, 6, 8, 10, 12, 15):
                for vertical, low, high, edges in ((False, box.bottom, box.top, (box.left, box.right)),
                                                   (True, box.left, box.right, (box.bottom, box.top))):
                    for along in range(low + width // 2, high - width // 2 + 1, um(0.5)):
                        for sign, edge in zip((-1, 1), edges):
                            found = joint(piece, along, edge, sign, um(length), vertical)
                            if found:
                                return [found]
        return []

    bbox = top.dbbox()
    lines = [f"# written by layout/macro_access.py from {path}",
             f"dict set access {top.name} bbox {{{bbox.left:.3f} {bbox.bottom:.3f} {bbox.right:.3f} {bbox.top:.3f}}}"]
    for name, (level, point) in sorted(labels.items()):
        net = trace(level, point)
        found = spots(net) or jogs(net, level)
        if not found:
            print(f"{top.name} {name}: no clear spot for a via stack on its net", flush=True)
        items = " ".join(f"{{{NAMES[spot_level]} {side:.2f} {centre.x * layout.dbu:.3f} {centre.y * layout.dbu:.3f} "
                         f"{{{box.left * layout.dbu:.3f} {box.bottom * layout.dbu:.3f} {box.right * layout.dbu:.3f} {box.top * layout.dbu:.3f}}} "
                         f"{{{'' if strap is None else ' '.join(f'{value * layout.dbu:.3f}' for value in (strap.left, strap.bottom, strap.right, strap.top))}}}}}"
                         for spot_level, side, centre, box, strap in found)
        extent = db.Region()
        for piece in net:
            extent += piece
        box = extent.bbox().to_dtype(layout.dbu)
        lines.append(f"dict set access {top.name} pins {name} {{layer {NAMES[level]} "
                     f"label {{{point.x * layout.dbu:.3f} {point.y * layout.dbu:.3f}}} "
                     f"extent {{{box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}}} spots {{{items}}}}}")
        if found:
            print(f"{top.name} {name}: {len(found)} spots, best {NAMES[found[0][0]]} {found[0][1]:.1f} um at "
                  f"{found[0][2].x * layout.dbu:.2f} {found[0][2].y * layout.dbu:.2f}", flush=True)
    with open(output, "w") as file:
        file.write("\n".join(lines) + "\n")


main()
