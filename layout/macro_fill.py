# Fill for the laclna tile from the kit's own filler, with keep-outs
# usage: python3 layout/macro_fill.py LAYOUT.gds KEEPOUTS.txt
import os
import pathlib
import subprocess
import sys
import tempfile

import klayout.db as db

FILLED = [1, 5, 8, 10, 30, 50, 67, 126, 134]
UNFILLED_EVERYWHERE = [67]
MEASURED = {"Activ": [(1, 0), (1, 22)], "GatPoly": [(5, 0), (5, 22)], "Metal1": [(8, 0), (8, 22)],
            "Metal2": [(10, 0), (10, 22)], "Metal3": [(30, 0), (30, 22)], "Metal4": [(50, 0), (50, 22)],
            "Metal5": [(67, 0), (67, 22)], "TopMetal1": [(126, 0), (126, 22)], "TopMetal2": [(134, 0), (134, 22)]}


def um(value):
    return int(round(float(value) * 1000))


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 layout/macro_fill.py LAYOUT.gds KEEPOUTS.txt")
    path, keepouts = sys.argv[1:]
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()

    tile, boxes = None, []
    with open(keepouts) as file:
        for line in file:
            fields = line.split()
            if fields and fields[0] == "tile":
                tile = db.Box(0, 0, um(fields[1]), um(fields[2]))
            elif fields and fields[0] == "keep":
                boxes.append(db.Box(*(um(value) for value in fields[1:5])))
    if tile is None:
        sys.exit(f"macro_fill: {keepouts} gives no tile")
    if top.bbox() != tile:
        sys.exit(f"macro_fill: {path} spans {top.dbbox()}, the keep-outs a tile of {tile.to_dtype(layout.dbu)}")

    # earlier fill and markers go first, so the script can run again
    for number in FILLED:
        for datatype in (22, 23):
            index = layout.find_layer(number, datatype)
            if index is not None:
                layout.clear_layer(index)
    for cell in [cell for cell in layout.each_cell() if cell.name.endswith("_FILL_CELL")]:
        layout.delete_cell(cell.cell_index())

    # The kit's filler (libs.tech/klayout/tech/scripts/filler.py) takes its
    # keep-outs from the nofill layers (x/23) and fills inside an EdgeSeal,
    # which a macro has none of, so both are drawn for the run only. Magic
    # reads x/23 as obstruction types that replace the metal under them.
    # Metal5 is not filled: the MIM bottom plates hold it near its 60% ceiling.
    keep = db.Region()
    for box in boxes:
        keep.insert(box)
    keep = (keep & db.Region(tile)).merged()
    for number in FILLED:
        marker = db.Region(tile) if number in UNFILLED_EVERYWHERE else keep
        top.shapes(layout.layer(number, 23)).insert(marker)
    # prBoundary gives the density rules the tile's area
    top.shapes(layout.layer(189, 0)).clear()
    top.shapes(layout.layer(189, 0)).insert(tile)
    ring = db.Region(tile.enlarged(um(2.0), um(2.0))) - db.Region(tile.enlarged(-um(1.0), -um(1.0)))
    seal = layout.layer(39, 0)
    top.shapes(seal).insert(ring)

    with tempfile.TemporaryDirectory() as folder:
        unfilled = pathlib.Path(folder) / "unfilled.gds"
        filled = pathlib.Path(folder) / "filled.gds"
        layout.write(str(unfilled))
        root = os.environ.get("PDK_ROOT", "/opt/pdk")
        script = pathlib.Path(root) / "ihp-sg13g2/libs.tech/klayout/tech/scripts/filler.py"
        run = subprocess.run(["klayout", "-zz", "-r", str(script), "-rd", f"output_file={filled}", str(unfilled)],
                             capture_output=True, text=True, env={**os.environ, "PDK_ROOT": root, "PDK": "ihp-sg13g2"})
        if run.returncode != 0 or not filled.exists():
            sys.exit(f"macro_fill: the kit's filler failed:\n{run.stdout}\n{run.stderr}")
        result = db.Layout()
        result.read(str(filled))
    top = result.top_cell()
    top.shapes(result.layer(39, 0)).clear()
    for number in FILLED:
        top.shapes(result.layer(number, 23)).clear()
    result.write(path)

    area = tile.area()
    figures = []
    for name, layers in MEASURED.items():
        region = db.Region()
        for layer in layers:
            index = result.find_layer(*layer)
            if index is not None:
                region += db.Region(top.begin_shapes_rec(index))
        figures.append(f"{name} {100.0 * region.merged().area() / area:.1f}%")
    print(f"{path}: filled, " + ", ".join(figures))


main()
