import klayout.db as db

# kit names of the layers the core draws, for messages only
LAYER_NAMES = {
    (64, 20): "nwell", (64, 44): "pwell", (65, 20): "diff", (65, 44): "tap",
    (66, 20): "poly", (66, 44): "licon1", (67, 20): "li1", (67, 44): "mcon",
    (68, 20): "met1", (93, 44): "nsdm", (94, 20): "psdm", (95, 20): "npc",
    (81, 4): "areaid.sc", (236, 0): "prBoundary", (235, 4): "boundary (235/4)",
    (64, 5): "nwell.label", (64, 16): "nwell.pin", (64, 59): "pwell.label",
    (122, 16): "pwell.pin", (67, 5): "li1.label", (67, 16): "li1.pin",
    (68, 5): "met1.label", (68, 16): "met1.pin",
}

# text layer to the pin layer whose shapes carry its port
TEXT_PINS = {(64, 5): (64, 16), (64, 59): (122, 16), (67, 5): (67, 16), (68, 5): (68, 16)}


def name(key):
    return "%s %d/%d" % (LAYER_NAMES.get(key, "unnamed"), key[0], key[1])


class Layout:
    def __init__(self, cell_name, source):
        self.cell = cell_name
        self.source = source
        self.regions = {}
        self.counts = {}
        self.texts = []

    def add_polygon(self, key, polygon):
        self.regions.setdefault(key, db.Region()).insert(polygon)
        self.counts[key] = self.counts.get(key, 0) + 1

    def add_text(self, key, text, x, y):
        self.texts.append((key, text, x, y))

    def merged(self, key):
        region = self.regions.get(key, db.Region()).dup()
        region.merge()
        return region


def read_gds(path):
    layout = db.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError("%s: %d top cells, expected one" % (path, len(tops)))
    top = tops[0]
    if top.child_cells() != 0:
        raise ValueError("%s: cell %s is not flat" % (path, top.name))
    result = Layout(top.name, path)
    result.dbu = layout.dbu
    scale = layout.dbu / 0.001
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        key = (info.layer, info.datatype)
        for shape in top.shapes(index).each():
            if shape.is_text():
                position = shape.text_trans.disp
                result.add_text(key, shape.text_string, round(position.x * scale), round(position.y * scale))
            elif shape.is_box() or shape.is_polygon() or shape.is_simple_polygon() or shape.is_path():
                polygon = shape.polygon
                if scale != 1:
                    polygon = polygon.transformed(db.ICplxTrans(scale))
                result.add_polygon(key, polygon)
            else:
                raise ValueError("%s: unexpected shape %s on %s" % (path, shape, name(key)))
    return result


def read_dump(path):
    result = None
    with open(path) as dump:
        for number, line in enumerate(dump, 1):
            words = line.split()
            if not words:
                continue
            if words[0] == "cell" and len(words) == 2 and result is None:
                result = Layout(words[1], path)
                continue
            if result is None or len(words) < 4:
                raise ValueError("%s:%d: unparsed line: %s" % (path, number, line.rstrip()))
            key = (int(words[2]), int(words[3]))
            values = words[4:]
            if words[0] == "box" and len(values) == 4:
                x0, y0, x1, y1 = map(int, values)
                result.add_polygon(key, db.Polygon(db.Box(x0, y0, x1, y1)))
            elif words[0] == "polygon" and len(values) >= 6 and len(values) % 2 == 0:
                numbers = list(map(int, values))
                points = [db.Point(numbers[i], numbers[i + 1]) for i in range(0, len(numbers), 2)]
                result.add_polygon(key, db.Polygon(points))
            elif words[0] == "label" and len(values) == 3:
                result.add_text(key, values[2], int(values[0]), int(values[1]))
            else:
                raise ValueError("%s:%d: unparsed line: %s" % (path, number, line.rstrip()))
    if result is None:
        raise ValueError("%s: no cell line" % path)
    return result


def compare_layers(ours, theirs, pairs, report):
    """xor every layer of ours against its partner in theirs; returns failures"""
    failures = []
    used = set()
    for key in sorted(set(ours.regions)):
        other = pairs.get(key, key)
        used.add(other)
        mine = ours.merged(key)
        partner = theirs.merged(other)
        label = name(key) if other == key else "%s against %s" % (name(key), name(other))
        if other not in theirs.regions:
            failures.append("%s: absent from %s" % (label, theirs.source))
            report.append("%-40s absent" % label)
            continue
        difference = mine ^ partner
        if difference.is_empty():
            report.append("%-40s xor empty" % label)
        else:
            box = difference.bbox()
            failures.append("%s: xor of %d nm2, first %s" % (label, difference.area(), box))
            report.append("%-40s xor %d nm2" % (label, difference.area()))
    for key in sorted(set(theirs.regions) - used):
        failures.append("%s: present only in %s" % (name(key), theirs.source))
        report.append("%-40s only in %s" % (name(key), theirs.source))
    return failures
