import argparse
import sys

import odb

# run by count.py as openroad -python -exit count_db.py; every line it reads starts with "count: "

START_OPCODES = ("PATH", "JUNCTION", "SHORT", "VWIRE")


def say(*words):
    print("count:", *words)


def load(arguments):
    database = odb.dbDatabase.create()
    if arguments.odb:
        if odb.read_db(database, arguments.odb) is None:
            raise RuntimeError("%s: OpenDB can't read it" % arguments.odb)
    else:
        for lef in arguments.lef:
            if odb.read_lef(database, lef) is None:
                raise RuntimeError("%s: OpenDB can't read it" % lef)
        if odb.read_def(database.getTech(), arguments.def_file) is None:
            raise RuntimeError("%s: OpenDB can't read it" % arguments.def_file)
    chip = database.getChip()
    if chip is None or chip.getBlock() is None:
        raise RuntimeError("%s: no block" % (arguments.odb or arguments.def_file))
    return chip.getBlock()


def via_boxes(via, used):
    if via.getName() in used:
        return
    used.add(via.getName())
    counts = {}
    for box in via.getBoxes():
        layer = box.getTechLayer().getName()
        counts[layer] = counts.get(layer, 0) + 1
    for layer, count in sorted(counts.items()):
        say("viadef", via.getName(), layer, count)


def ordinary(net, wires, used):
    opcodes = {getattr(odb.dbWireDecoder, name): name for name in
               START_OPCODES + ("POINT", "POINT_EXT", "VIA", "TECH_VIA", "RECT", "ITERM", "BTERM", "RULE",
                                "END_DECODE")}
    decoder = odb.dbWireDecoder()
    decoder.begin(net.getWire())
    layer = None
    point = None
    while True:
        opcode = opcodes.get(decoder.next())
        if opcode is None:
            raise RuntimeError("net %s: unknown wire opcode" % net.getName())
        if opcode == "END_DECODE":
            return
        if opcode in START_OPCODES:
            layer = decoder.getLayer().getName()
            point = None
        elif opcode in ("POINT", "POINT_EXT"):
            # each pair of points in a row on one layer is one segment
            here = tuple(decoder.getPoint() if opcode == "POINT" else decoder.getPoint_ext()[:2])
            if point is not None:
                key = (layer, "ordinary")
                wires[key] = wires.get(key, 0) + 1
            point = here
        elif opcode in ("VIA", "TECH_VIA"):
            via = decoder.getVia() if opcode == "VIA" else decoder.getTechVia()
            if point is None:
                raise RuntimeError("net %s: via %s without a point" % (net.getName(), via.getName()))
            via_boxes(via, used)
            say("via", "ordinary", via.getName(), point[0], point[1])
            # the path goes on from the via on its other layer
            bottom, top = via.getBottomLayer().getName(), via.getTopLayer().getName()
            layer = top if layer == bottom else bottom
        elif opcode == "RECT":
            key = (layer, "ordinary")
            wires[key] = wires.get(key, 0) + 1


def special(net, wires, used):
    for swire in net.getSWires():
        for box in swire.getWires():
            if box.isVia():
                via = box.getTechVia() or box.getBlockVia()
                via_boxes(via, used)
                x, y = box.getViaXY()
                say("via", "special", via.getName(), x, y)
            else:
                key = (box.getTechLayer().getName(), "special")
                wires[key] = wires.get(key, 0) + 1


def main():
    parser = argparse.ArgumentParser(prog="count_db.py")
    parser.add_argument("--odb")
    parser.add_argument("--def", dest="def_file")
    parser.add_argument("--lef", action="append", default=[])
    arguments = parser.parse_args()
    try:
        block = load(arguments)
        wires = {}
        used = set()
        for net in block.getNets():
            has_wire = net.getWire() is not None
            has_swires = len(net.getSWires()) > 0
            if has_wire and has_swires:
                raise RuntimeError("net %s has ordinary and special wiring, which the GDS can't tell apart"
                                   % net.getName())
            if has_wire:
                say("net", "ordinary", net.getName())
                ordinary(net, wires, used)
            elif has_swires:
                say("net", "special", net.getName())
                special(net, wires, used)
        for (layer, kind), count in sorted(wires.items()):
            say("wires", layer, kind, count)
        for layer in block.getTech().getLayers():
            say("layer", layer.getName(), layer.getType())
        say("block", block.getName())
    except RuntimeError as error:
        print("count_db.py: %s" % error, file=sys.stderr)
        sys.exit(2)


main()
