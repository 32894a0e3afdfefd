# the diffusion pieces (diff 65/20 less poly 66/20) of a cell's GDS in nm, each with the number
# of licon 66/44 cuts over it; the drain lengths of the antenna test in lef_test.cpp are read here
import sys

import klayout.db as db

if len(sys.argv) != 2:
    sys.exit("usage: diffusion_pieces.py CELL.gds")
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
if top is None:
    sys.exit(f"{sys.argv[1]}: no single top cell")
if abs(layout.dbu - 0.001) > 1e-12:
    sys.exit(f"{sys.argv[1]}: the database unit is {layout.dbu * 1000} nm, not 1 nm")


def region(layer, datatype):
    index = layout.find_layer(layer, datatype)
    if index is None:
        sys.exit(f"{sys.argv[1]}: no shape on {layer}/{datatype}")
    return db.Region(top.begin_shapes_rec(index)).merged()


diff = region(65, 20)
poly = region(66, 20)
licon = region(66, 44)
print("x0 x1 y0 y1 length height licons")
for piece in sorted((diff - poly).each(), key=lambda piece: (piece.bbox().bottom, piece.bbox().left)):
    box = piece.bbox()
    cuts = sum(1 for cut in licon.each() if not (db.Region(cut) & db.Region(piece)).is_empty())
    print(box.left, box.right, box.bottom, box.top, box.width(), box.height(), cuts)
