import sys

import klayout.db as db

# relabel.py IN OUT TEXT LAYER X Y: the label TEXT moved onto LAYER (L/D) at X Y in database units


def main():
    source, target, text, layer, x, y = sys.argv[1:]
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()
    found = 0
    for index in layout.layer_indexes():
        for shape in list(top.shapes(index).each()):
            if shape.is_text() and shape.text_string == text:
                top.shapes(index).erase(shape)
                found += 1
    if found != 1:
        print(f"relabel.py: {source}: {found} labels {text}, expected 1", file=sys.stderr)
        sys.exit(2)
    number, datatype = (int(word) for word in layer.split("/"))
    label = db.Text(text, db.Trans(int(x), int(y)))
    top.shapes(layout.layer(number, datatype)).insert(label)
    layout.write(target)


if __name__ == "__main__":
    main()
