import argparse
import os
import re
import shutil
import subprocess
import sys
from collections import Counter

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import layout

# Magic never writes 236/0, it keeps the outline as FIXED_BBOX and writes that on 235/4
PAIRS = {(236, 0): (235, 4)}

# every line Magic prints after the start marker must match one of these
QUIET = [
    r"Cell \S+ read from .*",
    r'"\S+" has a zero timestamp; it should be written out',
    r"to establish a correct timestamp\.",
    # 8.3.629 prints this once per hint rectangle, for its own files too
    r"Mask-hint property number of values is not divisible by four\.  Truncated\.",
    r"Generating output for cell \S+",
    r"Extracting \S+ into \S+\.ext:",
    r"exttospice finished\.",
    r"Warning: Calma reading is not undoable!  I hope that's OK\.",
    r"Library written using GDS-II Release \S+",
    r"Library name: \S+",
    r'Reading "\S+"\.',
]


def run_magic(magic, rcfile, folder, commands):
    script = ["puts whorl-start"] + commands + ["puts whorl-done", "quit -noprompt"]
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", rcfile], cwd=folder,
                            input="\n".join(script) + "\n", stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, "magic.log"), "w") as log:
        log.write(result.stdout)
    lines = result.stdout.splitlines()
    if "whorl-start" not in lines or "whorl-done" not in lines:
        raise RuntimeError("magic in %s stopped early (exit %d), see magic.log" % (folder, result.returncode))
    body = lines[lines.index("whorl-start") + 1:lines.index("whorl-done")]
    unexpected = [line for line in body
                  if line.strip() and not any(re.fullmatch(pattern, line.strip()) for pattern in QUIET)]
    if unexpected:
        return ["magic in %s printed:\n  %s" % (folder, "\n  ".join(unexpected))]
    return []


def read_spice(path, cell):
    ports = None
    devices = []
    with open(path) as spice:
        for line in spice:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0] == ".subckt":
                if words[1] != cell:
                    raise RuntimeError("%s: subcircuit %s, expected %s" % (path, words[1], cell))
                ports = words[2:]
            elif words[0].startswith("X") or words[0].startswith("M"):
                devices.append(" ".join(words[1:]))
            elif words[0] != ".ends":
                raise RuntimeError("%s: unparsed line: %s" % (path, line.rstrip()))
    if ports is None:
        raise RuntimeError("%s: no .subckt line" % path)
    return ports, sorted(devices)


def extract_commands(spice):
    return ["extract all", "ext2spice lvs", "ext2spice -o %s" % spice]


def compare_texts(core, magic, failures):
    """match labels, a label on a pin shape anywhere inside that shape; returns the pinned labels"""
    pinned = set()
    pins = {}
    for key in layout.TEXT_PINS.values():
        pins[key] = core.merged(key)
    remaining = Counter(magic.texts)
    for key, text, x, y in sorted(core.texts):
        pin_key = layout.TEXT_PINS.get(key)
        pin = None
        if pin_key is not None:
            probe = db.Region(db.Box(x, y, x + 1, y + 1))
            touching = pins[pin_key].interacting(probe) if not pins[pin_key].is_empty() else db.Region()
            pin = touching if not touching.is_empty() else None
        if pin is not None:
            pinned.add(text)
        match = None
        for candidate in remaining:
            if remaining[candidate] == 0 or candidate[0] != key or candidate[1] != text:
                continue
            if pin is None and (candidate[2], candidate[3]) == (x, y):
                match = candidate
            elif pin is not None and pin.interacting(db.Region(db.Box(candidate[2], candidate[3],
                                                                       candidate[2] + 1, candidate[3] + 1))).count():
                match = candidate
            if match:
                break
        if match is None:
            failures.append("label %s on %s at (%d, %d) has no partner in Magic's GDS" % (text, layout.name(key), x, y))
        else:
            remaining[match] -= 1
    for (key, text, x, y), count in remaining.items():
        if count:
            failures.append("label %s on %s at (%d, %d) only in Magic's GDS" % (text, layout.name(key), x, y))
    return pinned


def main():
    parser = argparse.ArgumentParser(description="read a .mag in Magic, write GDS and compare it with the core's GDS")
    parser.add_argument("--magic", required=True)
    parser.add_argument("--device", action="append", default=[], metavar="MODEL=COUNT",
                        help="expected number of devices of a model in the extracted netlist")
    parser.add_argument("gds")
    parser.add_argument("mag")
    parser.add_argument("run")
    args = parser.parse_args()

    if not (os.path.isfile(args.magic) and os.access(args.magic, os.X_OK)):
        raise RuntimeError("magic not found at %r" % args.magic)
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    rcfile = os.path.join(pdk_root, "sky130A", "libs.tech", "magic", "sky130A.magicrc")
    if not os.path.isfile(rcfile):
        raise RuntimeError("no Magic startup file at %s" % rcfile)

    core = layout.read_gds(args.gds)
    cell = core.cell
    if os.path.basename(args.mag) != cell + ".mag":
        raise RuntimeError("%s does not hold cell %s" % (args.mag, cell))

    # Magic reads the .mag, writes GDS and extracts
    mag_folder = os.path.join(args.run, "mag")
    gds_folder = os.path.join(args.run, "gds")
    for folder in (mag_folder, gds_folder):
        shutil.rmtree(folder, ignore_errors=True)
        os.makedirs(folder)
    shutil.copyfile(args.mag, os.path.join(mag_folder, cell + ".mag"))
    failures = run_magic(args.magic, rcfile, mag_folder,
                         ["load %s" % cell, "gds write magic.gds"] + extract_commands("magic.spice"))

    # Magic reads the core's GDS and extracts, for the netlist comparison
    failures += run_magic(args.magic, rcfile, gds_folder,
                          ["gds read %s" % os.path.abspath(args.gds), "load %s" % cell] + extract_commands("gds.spice"))

    outputs = [os.path.join(mag_folder, "magic.gds"), os.path.join(mag_folder, "magic.spice"),
               os.path.join(gds_folder, "gds.spice")]
    missing = [path for path in outputs if not os.path.isfile(path)]
    if missing:
        raise RuntimeError("\n".join(failures + ["magic wrote no %s" % path for path in missing]))

    magic = layout.read_gds(os.path.join(mag_folder, "magic.gds"))
    magic.source = "Magic's GDS"
    if magic.cell != cell:
        failures.append("Magic wrote cell %s, expected %s" % (magic.cell, cell))
    report = []
    failures += layout.compare_layers(core, magic, PAIRS, report)
    pinned = compare_texts(core, magic, failures)

    mag_ports, mag_devices = read_spice(os.path.join(mag_folder, "magic.spice"), cell)
    gds_ports, gds_devices = read_spice(os.path.join(gds_folder, "gds.spice"), cell)
    if sorted(mag_ports) != sorted(gds_ports):
        failures.append("ports from the .mag %s, from the GDS %s" % (" ".join(mag_ports), " ".join(gds_ports)))
    for text in sorted(pinned):
        if text not in mag_ports:
            failures.append("pin %s is no port of the .mag" % text)
    if mag_devices != gds_devices:
        for line in sorted(set(mag_devices) ^ set(gds_devices)):
            failures.append("device only in the %s: %s" % ("mag" if line in mag_devices else "GDS", line))
    for expectation in args.device:
        model, _, count = expectation.partition("=")
        found = sum(1 for line in mag_devices if model in line.split())
        if found != int(count):
            failures.append("%d devices %s extracted from the .mag, expected %s" % (found, model, count))

    print("%s against %s, cell %s, layers compared:" % (args.mag, args.gds, cell))
    for line in report:
        print("  " + line)
    print("  %d labels compared, ports %s" % (len(core.texts), " ".join(mag_ports)))
    for line in mag_devices:
        print("  device " + line)
    for failure in failures:
        print("FAIL " + failure)
    print("mag read-back %s" % ("failed" if failures else "passed"))
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print("FAIL %s" % error)
        print("mag read-back failed")
        sys.exit(1)
