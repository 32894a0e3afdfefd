#!/usr/bin/env python3
import argparse
import os
import re
import sys
import traceback

import klayout.db as db

# the platform's option names, which KLayout 0.30 ignores, and the names it reads
RENAMED = [
    ("routing-suffix", "routing-suffix-string"),
    ("routing-datatype", "routing-datatype-string"),
    ("via-geometry-suffix", "via_geometry-suffix-string"),
    ("via-geometry-datatype", "via_geometry-datatype-string"),
    ("pins-suffix", "pins-suffix-string"),
    ("pins-datatype", "pins-datatype-string"),
]

# special routing is drawn like ordinary routing
ADDED = [
    ("special-routing-suffix-string", "routing-suffix"),
    ("special-routing-datatype-string", "routing-datatype"),
]

# option name in the file and attribute of LEFDEFReaderConfiguration
ATTRIBUTES = {
    "routing-suffix-string": "routing_suffix_str",
    "routing-datatype-string": "routing_datatype_str",
    "special-routing-suffix-string": "special_routing_suffix_str",
    "special-routing-datatype-string": "special_routing_datatype_str",
    "via_geometry-suffix-string": "via_geometry_suffix_str",
    "via_geometry-datatype-string": "via_geometry_datatype_str",
    "pins-suffix-string": "pins_suffix_str",
    "pins-datatype-string": "pins_datatype_str",
}

PRODUCED = {
    "produce-routing": "produce_routing",
    "produce-special-routing": "produce_special_routing",
    "produce-via-geometry": "produce_via_geometry",
    "produce-pins": "produce_pins",
}

# the kit's GDS layers, drawing on datatype 20, cuts on 44, pins on 16
METALS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71, "met5": 72}
CUTS = {"mcon": 67, "via": 68, "via2": 69, "via3": 70, "via4": 71}


class Unusable(Exception):
    pass


class Mismatch(Exception):
    pass


def option_pattern(name):
    return re.compile(r"<%s>([^<]*)</%s>|<%s\s*/>" % ((re.escape(name),) * 3))


def line_of(text, position):
    return text.count("\n", 0, position) + 1


def lefdef_section(text, path):
    start = text.find("<lefdef>")
    end = text.find("</lefdef>")
    if start < 0 or end < start or text.find("<lefdef>", start + 1) >= 0:
        raise Unusable("%s: no single <lefdef> section" % path)
    return start, end


def only_option(text, name, path, start, end):
    found = [m for m in option_pattern(name).finditer(text) if start < m.start() < end]
    if not found:
        raise Unusable("%s: %s missing from the lefdef options" % (path, name))
    if len(found) > 1:
        raise Unusable("%s:%d: %s given %d times" % (path, line_of(text, found[1].start()), name, len(found)))
    return found[0]


def relative_lefs(lefs, reference):
    for lef in lefs:
        if not os.path.isfile(lef):
            raise Unusable("%s: missing LEF" % lef)
    return [os.path.relpath(os.path.realpath(lef), os.path.realpath(reference)) for lef in lefs]


def written_text(platform, lef_paths):
    try:
        with open(platform) as source:
            text = source.read()
    except OSError as error:
        raise Unusable("%s: %s" % (platform, error.strerror))

    # every option renamed or added must be found once, and none of the new names
    start, end = lefdef_section(text, platform)
    for new in [new for _, new in RENAMED] + [new for new, _ in ADDED]:
        for match in option_pattern(new).finditer(text):
            raise Unusable("%s:%d: %s is already given; the platform's file has changed" %
                           (platform, line_of(text, match.start()), new))
    values = {}
    edits = []
    for old, new in RENAMED:
        match = only_option(text, old, platform, start, end)
        values[old] = match.group(1) or ""
        edits.append((match.start(), match.end(), "<%s>%s</%s>" % (new, values[old], new)))

    # special routing after the routing datatype
    anchor = only_option(text, "routing-datatype", platform, start, end)
    indent = text[text.rfind("\n", 0, anchor.start()) + 1:anchor.start()]
    added = "".join("\n%s<%s>%s</%s>" % (indent, new, values[old], new) for new, old in ADDED)
    edits.append((anchor.end(), anchor.end(), added))

    # lef-files as ORFS writes them, one element per LEF relative to the DEF's folder
    lef_files = [m for m in re.finditer(r"<lef-files>[^<]*</lef-files>|<lef-files\s*/>", text)]
    if len(lef_files) != 1:
        raise Unusable("%s: %d <lef-files> elements, expected 1" % (platform, len(lef_files)))
    edits.append((lef_files[0].start(), lef_files[0].end(),
                  "".join("<lef-files>%s</lef-files>" % path for path in lef_paths)))

    for begin, finish, replacement in sorted(edits, reverse=True):
        text = text[:begin] + replacement + text[finish:]
    return text, values


def intended_options(values):
    intended = {}
    for old, new in RENAMED:
        intended[new] = values[old]
    for new, old in ADDED:
        intended[new] = values[old]
    return intended


def platform_values(platform):
    try:
        with open(platform) as source:
            text = source.read()
    except OSError as error:
        raise Unusable("%s: %s" % (platform, error.strerror))
    start, end = lefdef_section(text, platform)
    return {old: only_option(text, old, platform, start, end).group(1) or "" for old, _ in RENAMED}


def read_back(path, intended, lef_paths):
    try:
        with open(path) as written:
            text = written.read()
    except OSError as error:
        raise Unusable("%s: %s" % (path, error.strerror))
    technology = db.Technology()
    try:
        technology.load(path)
    except RuntimeError as error:
        raise Unusable("%s: KLayout can't read it: %s" % (path, error))
    options = technology.load_layout_options
    config = options.lefdef_config

    differences = []
    for old, new in RENAMED:
        for match in option_pattern(old).finditer(text):
            differences.append("%s:%d: %s is still given; KLayout ignores it" % (path, line_of(text, match.start()), old))
    for name, value in intended.items():
        got = getattr(config, ATTRIBUTES[name])
        if got != value:
            differences.append("%s: %s reads back as '%s', intended '%s'" % (path, name, got, value))
    for name, attribute in PRODUCED.items():
        if not getattr(config, attribute):
            differences.append("%s: %s reads back as false, intended true" % (path, name))
    if list(config.lef_files) != lef_paths:
        differences.append("%s: lef-files reads back as %s, intended %s" % (path, list(config.lef_files), lef_paths))
    if config.map_file:
        differences.append("%s: map-file reads back as '%s', intended none" % (path, config.map_file))

    # where each purpose lands through the layer map
    layer_map = config.layer_map
    purposes = [(metal, "routing", config.routing_suffix_str, "%d/20" % number) for metal, number in METALS.items()]
    purposes += [(metal, "special routing", config.special_routing_suffix_str, "%d/20" % number)
                 for metal, number in METALS.items()]
    purposes += [(metal, "via", config.via_geometry_suffix_str, "%d/20" % number) for metal, number in METALS.items()]
    purposes += [(cut, "via", config.via_geometry_suffix_str, "%d/44" % number) for cut, number in CUTS.items()]
    purposes += [(metal, "pin", config.pins_suffix_str, "%d/16" % number) for metal, number in METALS.items()]
    for layer, purpose, suffix, target in purposes:
        name = layer + suffix
        logical = layer_map.logical(db.LayerInfo(name))
        landed = "nothing" if logical < 0 else "%d/%d" % (layer_map.mapping(logical).layer,
                                                         layer_map.mapping(logical).datatype)
        if landed != target:
            differences.append("%s: %s %s (%s) lands on %s, intended %s" % (path, layer, purpose, name, landed, target))
    if differences:
        raise Mismatch("\n".join("tech.py: " + line for line in differences))


def main():
    parser = argparse.ArgumentParser(prog="tech.py")
    parser.add_argument("action", choices=["write", "check"])
    parser.add_argument("--platform-lyt", required=True)
    parser.add_argument("--lef", action="append", required=True)
    parser.add_argument("--reference-dir", required=True)
    parser.add_argument("--out", required=True)
    arguments = parser.parse_args()

    try:
        if not os.path.isdir(arguments.reference_dir):
            raise Unusable("%s: missing folder" % arguments.reference_dir)
        lef_paths = relative_lefs(arguments.lef, arguments.reference_dir)
        if arguments.action == "write":
            text, values = written_text(arguments.platform_lyt, lef_paths)
            try:
                with open(arguments.out, "w") as out:
                    out.write(text)
            except OSError as error:
                raise Unusable("%s: %s" % (arguments.out, error.strerror))
        else:
            values = platform_values(arguments.platform_lyt)
        read_back(arguments.out, intended_options(values), lef_paths)
    except Unusable as error:
        print("tech.py: %s" % error, file=sys.stderr)
        if arguments.action == "write" and os.path.exists(arguments.out):
            os.remove(arguments.out)
        return 2
    except Mismatch as error:
        print(error, file=sys.stderr)
        if arguments.action == "write":
            os.remove(arguments.out)
        return 1
    print("tech.py: %s reads back as intended" % arguments.out)
    return 0


if __name__ == "__main__":
    # a crash is an unusable run, never a judgement
    try:
        status = main()
    except Exception:
        traceback.print_exc()
        status = 2
    sys.exit(status)
