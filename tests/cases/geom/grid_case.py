# a copy of a built cell's GDS with one grid edit, for the grid cases of the GDS reader
import argparse
import sys

import klayout.db as db

parser = argparse.ArgumentParser()
parser.add_argument("source")
parser.add_argument("target")
parser.add_argument("--unit", type=float, help="database unit of the copy in nm, coordinates kept")
parser.add_argument("--widen", type=float, help="the lowest, leftmost li1 box widened to the right by NM")
parser.add_argument("--shift", type=float, help="every shape and label of the top cell moved right by NM")
options = parser.parse_args()

layout = db.Layout()
layout.read(options.source)
top = layout.top_cell()
if top is None:
    sys.exit(f"{options.source}: no single top cell")


def database_units(nm):
    units = nm / (layout.dbu * 1000)
    if abs(units - round(units)) > 1e-9:
        sys.exit(f"{nm} nm is no whole number of database units of {layout.dbu * 1000} nm")
    return round(units)


# database unit, with every coordinate scaled to keep its length
if options.unit:
    factor = layout.dbu * 1000 / options.unit
    if abs(factor - round(factor)) > 1e-9:
        sys.exit(f"the unit {options.unit} nm does not divide {layout.dbu * 1000} nm")
    layout.transform(db.ICplxTrans(round(factor)))
    layout.dbu = options.unit / 1000

# one li1 box wider
if options.widen:
    li1 = layout.find_layer(67, 20)
    if li1 is None:
        sys.exit(f"{options.source}: no li1 (67/20)")
    boxes = [shape for shape in top.shapes(li1).each() if shape.is_box() or
             (shape.is_polygon() and shape.polygon.is_box())]
    if not boxes:
        sys.exit(f"{options.source}: no li1 box")
    shape = min(boxes, key=lambda item: (item.bbox().bottom, item.bbox().left))
    box = shape.bbox()
    top.shapes(li1).erase(shape)
    top.shapes(li1).insert(db.Box(box.left, box.bottom, box.right + database_units(options.widen), box.top))
    print(f"li1 box {box.to_dtype(layout.dbu)} widened by {options.widen} nm")

# whole cell moved
if options.shift:
    move = db.Trans(database_units(options.shift), 0)
    for layer in layout.layer_indexes():
        top.shapes(layer).transform(move)
    print(f"{top.name} moved right by {options.shift} nm")

layout.write(options.target)
