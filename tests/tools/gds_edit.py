import sys

import klayout.db as db

# gds_edit.py IN OUT ACTION ARGUMENT...: one planted change in a streamed block, for the count tests


def fail(message):
    print("gds_edit.py: %s" % message, file=sys.stderr)
    sys.exit(2)


def layer_index(layout, spec):
    number, datatype = (int(word) for word in spec.split("/"))
    index = layout.find_layer(number, datatype)
    if index is None:
        fail("no layer %s" % spec)
    return index


def net_shape(layout, top, spec, net):
    for shape in top.shapes(layer_index(layout, spec)).each():
        if shape.property(1) == net and not shape.is_text():
            return shape
    fail("no shape of net %s on %s" % (net, spec))


def via_instance(top, cell, x, y):
    for instance in top.each_inst():
        if instance.cell.name == cell and instance.trans.disp == db.Vector(int(x), int(y)):
            return instance
    fail("no instance of %s at (%s, %s)" % (cell, x, y))


def main():
    source, target, action, *words = sys.argv[1:]
    layout = db.Layout()
    layout.read(source)
    top = layout.top_cell()

    # layer as L/D, place as X Y in database units
    if action == "drop-wire":
        shape = net_shape(layout, top, words[0], words[1])
        top.shapes(layer_index(layout, words[0])).erase(shape)
    elif action == "add-wire":
        shape = net_shape(layout, top, words[0], words[1])
        top.shapes(layer_index(layout, words[0])).insert(shape)
    elif action == "drop-name":
        net_shape(layout, top, words[0], words[1]).prop_id = 0
    elif action == "drop-cut":
        cell = layout.cell(words[0])
        if cell is None:
            fail("no cell %s" % words[0])
        shapes = cell.shapes(layer_index(layout, words[1]))
        if shapes.is_empty():
            fail("no shape of %s on %s" % (words[0], words[1]))
        shapes.erase(next(iter(shapes.each())))
    elif action == "drop-via":
        via_instance(top, *words).delete()
    elif action == "move-via":
        instance = via_instance(top, *words[:3])
        instance.transform(db.Trans(db.Vector(int(words[3]), int(words[4]))))
    elif action == "rename-top":
        top.name = words[0]
    else:
        fail("unknown action %s" % action)
    layout.write(target)


main()
