#!/usr/bin/env python3
import argparse
import os
import re
import subprocess
import sys
import traceback

import klayout.db as db

# the kit's routing and cut layers, bottom up, with their GDS layers
LAYERS = [
    ("li1", 67, 20), ("mcon", 67, 44), ("met1", 68, 20), ("via", 68, 44), ("met2", 69, 20),
    ("via2", 69, 44), ("met3", 70, 20), ("via3", 70, 44), ("met4", 71, 20), ("via4", 71, 44),
    ("met5", 72, 20),
]
KINDS = ("ordinary", "special")
NET_PROPERTY = 1
VIA_PREFIX = "VIA_"


class Unusable(Exception):
    pass


def database_counts(arguments):
    command = ["openroad", "-python", "-exit", os.path.join(os.path.dirname(os.path.abspath(__file__)), "count_db.py")]
    if arguments.odb:
        command += ["--odb", arguments.odb]
    else:
        command += ["--def", arguments.def_file] + [word for lef in arguments.lef for word in ("--lef", lef)]
    try:
        run = subprocess.run(command, capture_output=True, text=True, timeout=arguments.timeout)
    except FileNotFoundError:
        raise Unusable("openroad: not found")
    except subprocess.TimeoutExpired:
        raise Unusable("openroad: no answer after %d s" % arguments.timeout)
    if run.returncode != 0:
        output = (run.stdout + run.stderr).splitlines()
        errors = [line for line in output if "ERROR" in line or line.startswith("count_db.py:")]
        raise Unusable("the database count failed (openroad exit %d):\n%s" % (run.returncode, "\n".join(errors or output)))

    counts = {"nets": {}, "vias": {}, "viadefs": {}, "wires": {}, "layers": {}, "block": None}
    for number, line in enumerate(run.stdout.splitlines(), 1):
        if not line.startswith("count: "):
            continue
        words = line.split()[1:]
        try:
            if words[0] == "net" and len(words) == 3:
                # KLayout drops the DEF escapes that OpenDB keeps in net names
                name = re.sub(r"\\(.)", r"\1", words[2])
                if name in counts["nets"]:
                    raise Unusable("nets %s and %s have one name in the GDS" % (counts["nets"][name][1], words[2]))
                counts["nets"][name] = (words[1], words[2])
            elif words[0] == "via" and len(words) == 5:
                key = (words[2], int(words[3]), int(words[4]))
                counts["vias"].setdefault(key, []).append(words[1])
            elif words[0] == "viadef" and len(words) == 4:
                counts["viadefs"].setdefault(words[1], {})[words[2]] = int(words[3])
            elif words[0] == "wires" and len(words) == 4:
                counts["wires"][(words[1], words[2])] = int(words[3])
            elif words[0] == "layer" and len(words) == 3:
                counts["layers"][words[1]] = words[2]
            elif words[0] == "block" and len(words) == 2:
                counts["block"] = words[1]
            else:
                raise ValueError
        except ValueError:
            raise Unusable("database count, line %d: unparsed: %s" % (number, line))
    if counts["block"] is None:
        raise Unusable("the database count ended early:\n%s%s" % (run.stdout, run.stderr))

    # the kit's layers must be the database's routing and cut layers
    expected = {name: ("CUT" if datatype == 44 else "ROUTING") for name, _, datatype in LAYERS}
    found = {name: kind for name, kind in counts["layers"].items() if kind in ("ROUTING", "CUT")}
    if found != expected:
        raise Unusable("the database's routing and cut layers %s are not the kit's %s" %
                       (sorted(found), sorted(expected)))
    return counts


def database_table(counts):
    table = {}
    for (layer, kind), count in counts["wires"].items():
        table.setdefault((layer, kind), [0, 0])[0] += count
    for (name, _, _), kinds in counts["vias"].items():
        for kind in kinds:
            for layer, count in counts["viadefs"][name].items():
                table.setdefault((layer, kind), [0, 0])[1] += count
    return table


def gds_table(path, counts, top_name):
    if not os.path.isfile(path):
        raise Unusable("%s: missing GDS" % path)
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise Unusable("%s: KLayout can't read it: %s" % (path, error))
    top = layout.cell(top_name)
    if top is None:
        raise Unusable("%s: no cell %s" % (path, top_name))
    indexes = {}
    for name, number, datatype in LAYERS:
        index = layout.find_layer(number, datatype)
        if index is not None:
            indexes[name] = index

    table = {}
    unassigned = []

    # top-level shapes: wires and patches, each with the name of its net
    for layer, index in indexes.items():
        for shape in top.shapes(index).each():
            if shape.is_text():
                continue
            net = shape.property(NET_PROPERTY)
            if net is None:
                unassigned.append("%s: a shape without a net name at %s" % (layer, shape.bbox()))
                continue
            kind = counts["nets"].get(net, (None,))[0]
            if kind is None:
                unassigned.append("%s: a shape of net %s, which the database lacks, at %s" % (layer, net, shape.bbox()))
                continue
            table.setdefault((layer, kind), [0, 0])[0] += 1

    # vias: each instance of a via cell, kind from the database's via at that place
    for instance in top.each_inst():
        cell = instance.cell
        if not cell.name.startswith(VIA_PREFIX):
            continue
        name = cell.name[len(VIA_PREFIX):]
        shapes = {layer: cell.shapes(index).size() for layer, index in indexes.items()}
        if cell.child_cells() > 0:
            raise Unusable("%s: via cell %s holds cells" % (path, cell.name))
        for transformation in instance.cell_inst.each_trans():
            place = (name, transformation.disp.x, transformation.disp.y)
            kinds = set(counts["vias"].get(place, []))
            if len(kinds) != 1:
                unassigned.append("via %s at (%d, %d): %s in the database" %
                                  (name, place[1], place[2], "none" if not kinds else "both kinds"))
                continue
            kind = kinds.pop()
            for layer, count in shapes.items():
                if count:
                    table.setdefault((layer, kind), [0, 0])[1] += count
    return table, unassigned


def main():
    parser = argparse.ArgumentParser(prog="count.py")
    parser.add_argument("--gds", required=True)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("--odb")
    source.add_argument("--def", dest="def_file")
    parser.add_argument("--lef", action="append", default=[])
    parser.add_argument("--timeout", type=int, default=600)
    arguments = parser.parse_args()

    try:
        for path in [arguments.odb or arguments.def_file] + arguments.lef:
            if not os.path.isfile(path):
                raise Unusable("%s: missing input" % path)
        if arguments.def_file and not arguments.lef:
            raise Unusable("a DEF needs --lef")
        counts = database_counts(arguments)
        database = database_table(counts)
        gds, unassigned = gds_table(arguments.gds, counts, counts["block"])
    except Unusable as error:
        print("count.py: %s" % error, file=sys.stderr)
        return 2

    print("%-6s %-9s %12s %12s %12s %12s" % ("layer", "kind", "db wires", "gds wires", "db vias", "gds vias"))
    differences = []
    for layer, _, _ in LAYERS:
        for kind in KINDS:
            ours = database.get((layer, kind), [0, 0])
            theirs = gds.get((layer, kind), [0, 0])
            print("%-6s %-9s %12d %12d %12d %12d" % (layer, kind, ours[0], theirs[0], ours[1], theirs[1]))
            for part, index in (("wire", 0), ("via", 1)):
                if ours[index] != theirs[index]:
                    differences.append("%s %s: %d %s shapes in the database, %d in the GDS" %
                                       (layer, kind, ours[index], part, theirs[index]))
    for line in unassigned + differences:
        print("count.py: %s" % line, file=sys.stderr)
    return 1 if unassigned or differences else 0


if __name__ == "__main__":
    # a crash is an unusable run, never a judgement
    try:
        status = main()
    except Exception:
        traceback.print_exc()
        status = 2
    sys.exit(status)
