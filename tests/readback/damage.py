import argparse
import os
import subprocess
import sys


def main():
    parser = argparse.ArgumentParser(description="write a damaged copy of a layout file for the read-back tests")
    parser.add_argument("kind", choices=["drop-property", "drop-line", "insert-before", "replace-line", "truncate",
                                           "garble-first-line"])
    parser.add_argument("source")
    parser.add_argument("target")
    parser.add_argument("--match", default="", help="property to drop, or the prefix of the one line to drop, replace or insert before")
    parser.add_argument("--text", default="", help="lines to insert, with \\n between them")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="-- and a check to run on the damaged copy")
    args = parser.parse_args()

    with open(args.source, "rb") as source:
        data = source.read()

    if args.kind == "truncate":
        data = data[:len(data) // 2]
    elif args.kind == "garble-first-line":
        data = b"magik" + data[5:]
    else:
        lines = data.decode().splitlines(keepends=True)
        if args.kind == "drop-property":
            kept = [line for line in lines if not line.startswith("string %s " % args.match)]
        else:
            first = next((i for i, line in enumerate(lines) if args.match and line.startswith(args.match)), None)
            if first is None:
                kept = lines
            else:
                text = [args.text.replace("\\n", "\n") + "\n"] if args.kind != "drop-line" else []
                rest = lines[first:] if args.kind == "insert-before" else lines[first + 1:]
                kept = lines[:first] + text + rest
        if kept == lines or not args.match:
            print("damage: nothing in %s matches %r" % (args.source, args.match))
            return 1
        data = "".join(kept).encode()

    os.makedirs(os.path.dirname(os.path.abspath(args.target)), exist_ok=True)
    with open(args.target, "wb") as target:
        target.write(data)

    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        return 0
    sys.stdout.flush()
    return subprocess.run(command).returncode


if __name__ == "__main__":
    sys.exit(main())
