import argparse
import os
import sys
from collections import Counter

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import layout


def main():
    parser = argparse.ArgumentParser(description="compare a GDS read by KLayout with the core's dump of the cell")
    parser.add_argument("gds")
    parser.add_argument("dump")
    args = parser.parse_args()

    written = layout.read_gds(args.gds)
    expected = layout.read_dump(args.dump)
    failures = []

    if abs(written.dbu - 0.001) > 1e-12:
        failures.append("database unit %g um, expected 0.001" % written.dbu)
    if written.cell != expected.cell:
        failures.append("top cell %s, expected %s" % (written.cell, expected.cell))

    report = []
    failures += layout.compare_layers(expected, written, {}, report)
    for key in sorted(set(expected.counts) | set(written.counts)):
        if expected.counts.get(key, 0) != written.counts.get(key, 0):
            failures.append("%s: %d shapes written, %d in the cell" % (
                layout.name(key), written.counts.get(key, 0), expected.counts.get(key, 0)))

    missing = Counter(expected.texts) - Counter(written.texts)
    extra = Counter(written.texts) - Counter(expected.texts)
    for text in sorted(missing):
        failures.append("label %s at (%d, %d) on %s missing from the GDS" % (text[1], text[2], text[3], layout.name(text[0])))
    for text in sorted(extra):
        failures.append("label %s at (%d, %d) on %s not in the cell" % (text[1], text[2], text[3], layout.name(text[0])))

    print("%s: cell %s, layers compared:" % (args.gds, written.cell))
    for line in report:
        print("  " + line)
    print("  %d labels compared" % len(expected.texts))
    for failure in failures:
        print("FAIL " + failure)
    print("gds read-back %s" % ("failed" if failures else "passed"))
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, ValueError, OSError) as error:
        print("FAIL %s" % error)
        print("gds read-back failed")
        sys.exit(1)
