#!/usr/bin/env python3
import argparse
import os
import re
import sys
import traceback

import klayout.db as db


class Unusable(Exception):
    pass


def design_name(path):
    with open(path) as source:
        for number, line in enumerate(source, 1):
            match = re.match(r"\s*DESIGN\s+(\S+)\s*;", line)
            if match:
                return match.group(1)
            if re.match(r"\s*(COMPONENTS|NETS|SPECIALNETS)\b", line):
                break
    raise Unusable("%s: no DESIGN statement" % path)


def check_lef_files(tech, def_file):
    # KLayout only warns about a LEF it can't find, and then streams empty cells
    technology = db.Technology()
    try:
        technology.load(tech)
    except RuntimeError as error:
        raise Unusable("%s: KLayout can't read it: %s" % (tech, error))
    options = technology.load_layout_options
    lef_files = list(options.lefdef_config.lef_files)
    if not lef_files:
        raise Unusable("%s: no lef-files" % tech)
    folder = os.path.dirname(os.path.abspath(def_file))
    for lef in lef_files:
        if not os.path.isfile(os.path.join(folder, lef)):
            raise Unusable("%s: lef-files entry %s is not found from the DEF's folder %s" % (tech, lef, folder))


def main():
    parser = argparse.ArgumentParser(prog="stream.py")
    parser.add_argument("--tech", required=True, help="tech file written by tech.py")
    parser.add_argument("--def", dest="def_file", required=True)
    parser.add_argument("--gds", action="append", required=True, help="GDS of every cell the DEF places")
    parser.add_argument("--out", required=True)
    parser.add_argument("--flow-home", default=os.environ.get("FLOW_HOME", ""))
    arguments = parser.parse_args()

    try:
        script = os.path.join(arguments.flow_home, "util", "def2stream.py")
        for path in [arguments.tech, arguments.def_file, script] + arguments.gds:
            if not os.path.isfile(path):
                raise Unusable("%s: missing input" % path)
        for path in arguments.gds:
            if re.search(r"\s", path):
                raise Unusable("%s: ORFS's merge step splits its GDS list at blanks" % path)
        design = design_name(arguments.def_file)
        check_lef_files(arguments.tech, arguments.def_file)

        # ORFS's own merge step, run in this Python's KLayout, leaving no cache in the flow's folder
        sys.dont_write_bytecode = True
        sys.path.insert(0, os.path.dirname(script))
        import def2stream

        try:
            errors = def2stream.merge_gds(db, arguments.tech, "", arguments.def_file, design,
                                          " ".join(arguments.gds), "", arguments.out)
        except (RuntimeError, AttributeError) as error:
            raise Unusable("%s: KLayout can't stream it: %s" % (arguments.def_file, error))
        if errors:
            raise Unusable("%s: %d errors in the merge (listed above)" % (arguments.def_file, errors))
    except Unusable as error:
        print("stream.py: %s" % error, file=sys.stderr)
        if os.path.exists(arguments.out):
            os.remove(arguments.out)
        return 2
    print("stream.py: wrote %s" % arguments.out)
    return 0


if __name__ == "__main__":
    # a crash is an unusable run, never a judgement
    try:
        status = main()
    except Exception:
        traceback.print_exc()
        status = 2
    sys.exit(status)
