import argparse
import os
import sys
from pathlib import Path

import klayout.db as db


def fail(message):
    print(f"cut.py: {message}", file=sys.stderr)
    sys.exit(2)


def main():
    parser = argparse.ArgumentParser(prog="cut.py", description="one kit cell from the platform GDS, flattened")
    parser.add_argument("--gds", required=True, help="the platform GDS")
    parser.add_argument("--cell", required=True, help="the kit cell")
    parser.add_argument("--out", required=True, help="the GDS to write, holding that cell alone")
    arguments = parser.parse_args()

    source = Path(arguments.gds)
    if not source.is_file():
        fail(f"{source}: missing GDS")
    if not arguments.cell:
        fail("--cell is empty")
    platform = db.Layout()
    try:
        platform.read(str(source))
    except RuntimeError as error:
        fail(f"{source}: KLayout can't read it: {error}")
    cell = platform.cell(arguments.cell)
    if cell is None:
        fail(f"{source}: no cell {arguments.cell}")

    # a copy of the cell and its subcells, flattened into one cell of the same name
    layout = db.Layout()
    layout.dbu = platform.dbu
    top = layout.create_cell(arguments.cell)
    top.copy_tree(cell)
    top.flatten(True)
    if top.bbox().empty():
        fail(f"{source}: cell {arguments.cell} is empty")

    # written under another name first, so that a failed write leaves nothing behind
    out = Path(arguments.out)
    part = out.with_name(out.name + ".part")
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        options.gds2_write_timestamps = False
        layout.write(str(part), options)
        os.replace(part, out)
    except (OSError, RuntimeError) as error:
        part.unlink(missing_ok=True)
        fail(f"{out}: can't write it: {error}")
    shapes = sum(top.shapes(layer).size() for layer in layout.layer_indexes())
    print(f"cut.py: wrote {out} ({arguments.cell}, {shapes} shapes)")


if __name__ == "__main__":
    main()
