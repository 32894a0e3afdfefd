import argparse
import os
import re
import subprocess
import sys

KIT_PREFIX = "sky130_fd_sc_hs__"
KIT_ALLOWED = re.compile(r"^sky130_fd_sc_hs__(tapvpwrvgnd_1|fill_[0-9]+)$")
LISTING = os.path.join(os.path.dirname(os.path.abspath(__file__)), "masters.tcl")


def fail(message):
    print(f"check_masters: {message}", file=sys.stderr)
    return 2


def main():
    parser = argparse.ArgumentParser(description="list the masters of a routed database and judge them")
    parser.add_argument("--odb", required=True)
    parser.add_argument("--cells", nargs="+", required=True, help="the library's cells, each of which must be placed")
    parser.add_argument("--openroad", default="openroad")
    args = parser.parse_args()

    if not os.path.isfile(args.odb):
        return fail(f"{args.odb}: the database does not exist")

    environment = dict(os.environ, MASTERS_ODB=args.odb)
    try:
        run = subprocess.run([args.openroad, "-no_init", "-no_splash", "-threads", "1", "-exit", LISTING],
                             env=environment, capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as error:
        return fail(f"{args.openroad}: {error}")

    counts = {}
    total = None
    errors = [line for line in run.stdout.splitlines() if line.startswith("[ERROR")]
    for line in run.stdout.splitlines():
        if not line.startswith("masters: "):
            continue
        fields = line.split()
        if fields[1] == "master" and len(fields) == 5 and fields[4].isdigit():
            counts[fields[2]] = (fields[3], int(fields[4]))
        elif fields[1] == "end" and len(fields) == 3 and fields[2].isdigit():
            total = int(fields[2])
        elif fields[1] == "error:":
            return fail(f"{args.odb}: {errors[0] if errors else ' '.join(fields[2:])}")
        else:
            return fail(f"{args.odb}: unparsed line from the listing: {line}")
    if run.returncode != 0 or total is None:
        return fail(f"{args.odb}: openroad exited with status {run.returncode} before the listing ended")
    if sum(count for _, count in counts.values()) != total:
        return fail(f"{args.odb}: the listing counts {sum(c for _, c in counts.values())} instances of {total}")

    faults = []
    print(f"{'master':<36} {'library':<28} {'instances':>9}")
    for master in sorted(counts):
        library, count = counts[master]
        print(f"{master:<36} {library:<28} {count:>9}")
        if master in args.cells:
            continue
        if master.startswith(KIT_PREFIX):
            if not KIT_ALLOWED.match(master):
                faults.append(f"{master} is a kit cell other than tap and fill ({count} instances)")
        else:
            faults.append(f"{master} is neither a library cell nor the kit's tap or fill ({count} instances)")
    for cell in args.cells:
        if cell not in counts:
            faults.append(f"{cell} is not placed")
    print(f"{'total':<65} {total:>9}")

    for fault in faults:
        print(f"check_masters: {args.odb}: {fault}", file=sys.stderr)
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
