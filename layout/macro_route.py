# Grid router for the macro's DC nets on TopMetal1 and TopMetal2, as Tcl for layout/laclna.tcl
# usage: python3 layout/macro_route.py PLACED.gds TOP NETS.txt OUTPUT.tcl
# NETS.txt: "tile W H", then per net "net NAME" and its pieces, "term GROUP m6|m7 X1 Y1 X2 Y2" in um
import heapq
import sys

import klayout.db as db

PITCH = 2.0
WIDTH = 4.0
SPACE = {"m6": 1.64, "m7": 2.0}
LAYERS = {"m6": (126, 0), "m7": (134, 0)}
VIA_COST = 6
WRONG_WAY = 2


def um(value):
    return int(round(value * 1000))


def read_nets(path):
    tile, nets, order = None, {}, []
    with open(path) as file:
        for line in file:
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            if fields[0] == "tile":
                tile = (float(fields[1]), float(fields[2]))
            elif fields[0] == "net":
                order.append(fields[1])
                nets[fields[1]] = []
            elif fields[0] == "term":
                group, layer = fields[1], fields[2]
                box = db.Box(*(um(float(value)) for value in fields[3:7]))
                nets[order[-1]].append((group, layer, box))
            else:
                sys.exit(f"macro_route: cannot read '{line.strip()}' in {path}")
    if tile is None:
        sys.exit(f"macro_route: {path} gives no tile")
    return tile, nets, order


def main():
    if len(sys.argv) != 5:
        sys.exit("usage: python3 layout/macro_route.py PLACED.gds TOP NETS.txt OUTPUT.tcl")
    gds, top_name, nets_path, output = sys.argv[1:]
    layout = db.Layout()
    layout.read(gds)
    top = layout.cell(top_name)
    if top is None:
        sys.exit(f"macro_route: {gds} has no cell {top_name}")

    def region(layer):
        index = layout.find_layer(*layer)
        return db.Region(top.begin_shapes_rec(index)).merged() if index is not None else db.Region()

    shapes = {name: region(layer) for name, layer in LAYERS.items()}
    mim = region((36, 0))
    (width, height), nets, order = read_nets(nets_path)

    columns = int((width - 2 * PITCH) // PITCH) + 1
    rows = int((height - 2 * PITCH) // PITCH) + 1
    half = um(WIDTH / 2)

    def centre(i, j):
        return um(PITCH + i * PITCH), um(PITCH + j * PITCH)

    def footprint(i, j):
        x, y = centre(i, j)
        return db.Box(x - half, y - half, x + half, y + half)

    points = db.Region()
    for i in range(columns):
        for j in range(rows):
            x, y = centre(i, j)
            points.insert(db.Box(x - 1, y - 1, x + 1, y + 1))

    def nodes_in(area):
        found = set()
        for polygon in points.interacting(area).each():
            box = polygon.bbox()
            x, y = box.center().x, box.center().y
            found.add((round((x / 1000 - PITCH) / PITCH), round((y / 1000 - PITCH) / PITCH)))
        return found

    lines = [f"# written by layout/macro_route.py from {gds} and {nets_path}"]
    drawn = {name: db.Region() for name in LAYERS}
    layer_names = list(LAYERS)

    # Each net grows as a tree from its first group to the nearest group not
    # yet reached. Every shape that is no piece of the net is an obstacle,
    # and so are the wires of the nets routed before it.
    for net in order:
        pieces = nets[net]
        own = {name: db.Region() for name in LAYERS}
        for group, layer, box in pieces:
            own[layer].insert(box)
        valid, target, bridges = {}, {}, {}
        for index, name in enumerate(layer_names):
            everything = shapes[name] + drawn[name]
            mine = everything.interacting(own[name]) + own[name]
            mine.merge()
            others = everything.not_interacting(own[name])
            space = um(SPACE[name]) - 5
            blocked = others.sized(space + half) + (mine.sized(space + half) - mine.sized(half))
            if name == "m6":
                # TopMetal1 keeps 0.6 um from MIM, and reaches a top plate only from above
                blocked += mim.sized(um(0.65) + half) - mine.sized(-half - 1)
            blocked += db.Region(db.Box(0, 0, um(width), um(height))) - db.Region(
                db.Box(um(2.0) + half, um(2.0) + half, um(width - 2.0) - half, um(height - 2.0) - half))
            free = nodes_in(db.Region(db.Box(0, 0, um(width), um(height)))) - nodes_in(blocked)
            # Grid points a little off a piece of the net touch it through a
            # short bridge, since pieces do not sit on the grid
            near = nodes_in(mine.sized(space + half) - mine.sized(half)) - nodes_in(others.sized(space + half))
            for group, layer, box in pieces:
                if layer != name:
                    continue
                touched = mine.interacting(db.Region(box))
                for node in nodes_in(touched.sized(half - 1)) & free:
                    target.setdefault((index, node), set()).add(group)
                for node in nodes_in(db.Region(box).sized(space + half)) & near:
                    foot = footprint(*node)
                    # the joint is as wide as the overlap, so it must be a wire's width
                    if min(foot.right, box.right) - max(foot.left, box.left) >= um(2.0):
                        bridge = db.Box(max(foot.left, box.left), min(foot.top, box.top), min(foot.right, box.right), max(foot.bottom, box.bottom))
                    elif min(foot.top, box.top) - max(foot.bottom, box.bottom) >= um(2.0):
                        bridge = db.Box(min(foot.right, box.right), max(foot.bottom, box.bottom), max(foot.left, box.left), min(foot.top, box.top))
                    else:
                        continue
                    if name == "m6" and not (db.Region(bridge).sized(um(0.65)) & mim).is_empty():
                        continue
                    if (db.Region(bridge).sized(space) & others).is_empty():
                        bridges[(index, node)] = bridge
                        target.setdefault((index, node), set()).add(group)
            valid[index] = free | {node for (level, node) in bridges if level == index}

        groups = sorted({group for group, _, _ in pieces}, key=lambda group: [g for g, _, _ in pieces].index(group))
        reached = {groups[0]}
        tree = {key for key, found in target.items() if groups[0] in found}
        if not tree:
            sys.exit(f"macro_route: {net}: no grid point touches group {groups[0]}")
        paths = []
        while len(reached) < len(groups):
            start = list(tree)
            best = {key: 0 for key in start}
            previous = {}
            queue = [(0, key) for key in start]
            heapq.heapify(queue)
            goal = None
            while queue:
                cost, key = heapq.heappop(queue)
                if cost > best.get(key, 1 << 60):
                    continue
                if key in target and target[key] - reached:
                    goal = key
                    break
                level, (i, j) = key
                steps = []
                for di, dj in ((1, 0), (-1, 0), (0, 1), (0, -1)):
                    along = (di != 0) == (level == 0)
                    steps.append(((level, (i + di, j + dj)), 1 if along else WRONG_WAY))
                steps.append(((1 - level, (i, j)), VIA_COST))
                for following, step in steps:
                    if following[1] not in valid[following[0]]:
                        continue
                    if following[0] != level and (i, j) not in valid[following[0]]:
                        continue
                    total = cost + step
                    if total < best.get(following, 1 << 60):
                        best[following] = total
                        previous[following] = key
                        heapq.heappush(queue, (total, following))
            if goal is None:
                missing = [group for group in groups if group not in reached]
                sys.exit(f"macro_route: {net}: no path to {', '.join(missing)}")
            path = [goal]
            while path[-1] in previous:
                path.append(previous[path[-1]])
            paths.append(path[::-1])
            newly = target[goal] - reached
            reached |= newly
            tree |= set(path)
            for index, name in enumerate(layer_names):
                wire = db.Region()
                for level, node in path:
                    if level == index:
                        wire.insert(footprint(*node))
                if wire.is_empty():
                    continue
                wire.merge()
                space = um(SPACE[name]) - 5
                valid[index] -= nodes_in(wire.sized(space + half) - wire.sized(half))
            tree |= {key for key, found in target.items() if found & newly}
        length = 0
        lines.append(f"# {net}")
        for path in paths:
            for key in path:
                if key in bridges and bridges[key].area() > 0:
                    box = bridges[key]
                    drawn[layer_names[key[0]]].insert(box)
                    lines.append("rect {} {:.3f} {:.3f} {:.3f} {:.3f}".format(
                        layer_names[key[0]], *(value / 1000 for value in (box.left, box.bottom, box.right, box.top))))
            for a, b in zip(path, path[1:]):
                if a[0] != b[0]:
                    box = footprint(*a[1])
                    for name in layer_names:
                        drawn[name].insert(box)
                    lines.append("via6 {:.3f} {:.3f} {:.3f} {:.3f}".format(*(value / 1000 for value in (box.left, box.bottom, box.right, box.top))))
                else:
                    one, other = footprint(*a[1]), footprint(*b[1])
                    box = one + other
                    drawn[layer_names[a[0]]].insert(box)
                    length += PITCH
                    lines.append("rect {} {:.3f} {:.3f} {:.3f} {:.3f}".format(
                        layer_names[a[0]], *(value / 1000 for value in (box.left, box.bottom, box.right, box.top))))
            if len(path) == 1:
                box = footprint(*path[0][1])
                drawn[layer_names[path[0][0]]].insert(box)
                lines.append("rect {} {:.3f} {:.3f} {:.3f} {:.3f}".format(
                    layer_names[path[0][0]], *(value / 1000 for value in (box.left, box.bottom, box.right, box.top))))
        for name in layer_names:
            drawn[name].merge()
        print(f"{net}: {len(groups)} groups joined, {length:.0f} um of wire", flush=True)

    with open(output, "w") as file:
        file.write("\n".join(lines) + "\n")


main()
