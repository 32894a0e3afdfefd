# deliberate test bug: narrows one li1 gap of the built xor2_1 to 0.16 um, under li.3 (0.17 um),
# so that the sign-off's drc of xor2_1 must fail on the damaged copy
import sys

import klayout.db as db

path = sys.argv[1] if len(sys.argv) > 1 else "build/gds/xor2_1.gds"
layout = db.Layout()
layout.read(path)
top = layout.top_cell()
li1 = layout.find_layer(67, 20)
if li1 is None:
    sys.exit(f"{path}: no li1 (67/20)")

# the gaps of exactly li.3 between facing vertical edges, lowest and leftmost first
region = db.Region(top.begin_shapes_rec(li1))
region.merge()
def facing(pair):
    first, second = pair.first, pair.second
    low = max(min(first.p1.y, first.p2.y), min(second.p1.y, second.p2.y))
    high = min(max(first.p1.y, first.p2.y), max(second.p1.y, second.p2.y))
    return high - low


# edges that face each other along at least an li1 width, so that the widened shape stays wide
pairs = [
    pair for pair in region.space_check(171, False, db.Metrics.Projection)
    if pair.first.dx() == 0 and pair.second.dx() == 0 and pair.distance() == 170 and facing(pair) >= 170
]
if not pairs:
    sys.exit(f"{path}: no li1 gap of 0.17 um between vertical edges that face along 0.17 um")
pairs.sort(key=lambda pair: (pair.bbox().bottom, pair.bbox().left))
gap = pairs[0]

# widen the left shape by 10 nm along the shared span of the two edges
left_edge, right_edge = sorted([gap.first, gap.second], key=lambda edge: edge.p1.x)
bottom = max(min(left_edge.p1.y, left_edge.p2.y), min(right_edge.p1.y, right_edge.p2.y))
top_y = min(max(left_edge.p1.y, left_edge.p2.y), max(right_edge.p1.y, right_edge.p2.y))
x = left_edge.p1.x
top.shapes(li1).insert(db.Box(x, bottom, x + 10, top_y))
layout.write(path)
print(f"{path}: li1 gap at x {x / 1000:.3f} um, y {bottom / 1000:.3f} to {top_y / 1000:.3f} um narrowed to 0.16 um")
