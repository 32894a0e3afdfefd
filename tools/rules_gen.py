import argparse
import os
import re
import sys
from fractions import Fraction

COMMAND = "$PYTHON_EXE tools/rules_gen.py -o rules/sky130_hs.rules"

MAGIC = "$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tech"
KLAYOUT = "$PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
TLEF = "$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs.tlef"
MERGED_LEF = "$FLOW_HOME/platforms/sky130hs/lef/sky130_fd_sc_hs_merged.lef"
GDS = "$FLOW_HOME/platforms/sky130hs/gds/sky130_fd_sc_hs.gds"
TRACKS = "$FLOW_HOME/platforms/sky130hs/make_tracks.tcl"

KIT_PREFIX = "sky130_fd_sc_hs__"
RAIL_CELLS = ["xor2_1", "xnor2_1", "nand2_1", "inv_1", "maj3_1", "dfxtp_1"]
NPC_BAND_CELLS = ["xor2_1", "xnor2_1"]
NPC_INSIDE_CELLS = ["xor2_1", "xnor2_1", "nand2_1"]
PSTRIP_CELLS = ["xor2_1", "xnor2_1", "nand2_1", "inv_1"]

GRID = 5

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li1": (67, 20),
    "met1": (68, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "boundary": (236, 0),
}


class RulesError(Exception):
    pass


def resolve(name):
    variable, rest = name.split("/", 1)
    value = os.environ.get(variable[1:])
    if not value:
        raise RulesError(f"{variable[1:]} is not set, so {name} cannot be read")
    path = os.path.join(value, rest)
    if not os.path.isfile(path):
        raise RulesError(f"cannot read {name} ({path}): no such file")
    return path


def read_text(name):
    with open(resolve(name), encoding="utf-8", errors="replace") as handle:
        return handle.read()


def microns_to_nm(text, what, area=False):
    value = Fraction(text) * (1000000 if area else 1000)
    if value.denominator != 1:
        raise RulesError(f"{what}: {text} um is not a whole number of nm")
    return int(value)


# magic's tech file

class MagicRule:
    def __init__(self, kind, layers, value, tag, line):
        self.kind = kind
        self.layers = layers
        self.value = value
        self.tag = tag
        self.line = line


VALUE_POSITION = {"width": 2, "area": 2, "spacing": 3, "surround": 3, "overhang": 3, "edge4way": 3}


def layer_set(token):
    names = set()
    for name in re.sub(r"[~()]", "", token).split(","):
        names.add(name)
        names.add(name.split("/")[0])
    return names


class MagicTech:
    def __init__(self, text):
        self.rules = []
        self.cif = {}
        lines = text.split("\n")
        self._read_drc(lines)
        self._read_cifoutput(lines)
        if not self.rules:
            raise RulesError(f"{MAGIC}: no drc section with rules")
        if not self.cif:
            raise RulesError(f"{MAGIC}: no cifoutput style gdsii")

    def _read_drc(self, lines):
        inside = False
        statement = ""
        start = 0
        for number, raw in enumerate(lines, 1):
            line = raw.strip()
            if not inside:
                if line == "drc":
                    inside = True
                continue
            if line == "end" and not statement:
                return
            if not statement:
                start = number
            if line.endswith("\\"):
                statement += line[:-1] + " "
                continue
            statement += line
            self._add_rule(statement, start)
            statement = ""
        if inside:
            raise RulesError(f"{MAGIC}: drc section has no end")

    def _add_rule(self, statement, line):
        if not statement or statement.startswith("#") or '"' not in statement:
            return
        head, message = statement.split('"', 1)
        tags = re.findall(r"\(([^()]*)\)", message)
        if not tags:
            return
        tokens = head.split()
        kind = tokens[0]
        position = VALUE_POSITION.get(kind)
        if position is None or len(tokens) <= position or not re.fullmatch(r"-?\d+", tokens[position]):
            return
        layers = [layer_set(token) for token in tokens[1:position]]
        self.rules.append(MagicRule(kind, layers, int(tokens[position]), tags[-1].replace(" ", ""), line))

    def _read_cifoutput(self, lines):
        section = False
        style = None
        block = None
        for raw in lines:
            line = raw.split("#", 1)[0].strip()
            if not line:
                continue
            tokens = line.split()
            if not section:
                section = tokens == ["cifoutput"]
                continue
            if tokens[0] == "style":
                if style == "gdsii":
                    return
                style = tokens[1]
                continue
            if tokens == ["end"]:
                return
            if style != "gdsii":
                continue
            if tokens[0] in ("layer", "templayer"):
                block = (tokens[1], tokens[2] if len(tokens) > 2 else "")
                self.cif.setdefault(block, [])
                continue
            if block is not None:
                self.cif[block].append(tokens)

    def find(self, tag, kind, layers):
        found = []
        for rule in self.rules:
            if rule.tag != tag or rule.kind != kind:
                continue
            if all(index < len(rule.layers) and wanted <= rule.layers[index]
                   for index, wanted in enumerate(layers) if wanted):
                found.append(rule)
        return found

    def operation(self, layer, types, name):
        operations = self.cif.get((layer, types))
        if operations is None:
            raise RulesError(f"{MAGIC}: cifoutput style gdsii has no layer {layer} {types}")
        matches = [tokens[1:] for tokens in operations if tokens[0] == name]
        if not matches:
            raise RulesError(f"{MAGIC}: cifoutput layer {layer} {types} has no {name}")
        return [int(value) for value in matches[0] if re.fullmatch(r"-?\d+", value)]


# klayout's deck

class KlayoutDeck:
    def __init__(self, text):
        self.rules = {}
        section = None
        pattern = re.compile(r'^(.*)\.output\(\s*["\']([^"\']+)["\']\s*,\s*["\']([^"\']*)["\']\s*\)')
        for number, raw in enumerate(text.split("\n"), 1):
            line = raw.strip()
            if line.startswith("if FEOL"):
                section = "FEOL"
            elif line.startswith("if BEOL"):
                section = "BEOL"
            if line.startswith("#"):
                continue
            match = pattern.match(line)
            if match:
                self.rules.setdefault(match.group(2), []).append((match.group(1), match.group(3), section, number))
        if not self.rules:
            raise RulesError(f"{KLAYOUT}: no rule outputs found")

    def value(self, tag, area=False):
        entries = self.rules.get(tag)
        if not entries:
            raise RulesError(f"{KLAYOUT}: no rule {tag}")
        values = set()
        sections = set()
        for code, message, section, number in entries:
            match = re.search(r":\s*([0-9]*\.?[0-9]+)\s*um(²|2|\^2)?\s*$", message)
            if match:
                if bool(match.group(2)) != area:
                    raise RulesError(f"{KLAYOUT}:{number}: {tag} is {'not ' if area else ''}an area")
                values.add(microns_to_nm(match.group(1), f"{KLAYOUT}:{number} {tag}", area))
            elif re.search(r"\.not\(\s*\w+\s*\)$", code):
                values.add(0)
            else:
                raise RulesError(f"{KLAYOUT}:{number}: no value in {tag} '{message}'")
            sections.add(section)
        if len(values) != 1:
            raise RulesError(f"{KLAYOUT}: {tag} has several values {sorted(values)}")
        return values.pop(), sections


# rule specifications

def magic_rule(tag, kind, *layers):
    return ("drc", tag, kind, layers)


def magic_cif(layer, types, operation, index):
    return ("cif", layer, types, operation, index)


N_STD = {"scnfet"}
P_STD = {"scpfet"}

RULES = [
    ("gate_length", "poly.1a", [magic_rule("poly.1a", "width", {"allpoly"})], ["poly.1a"], None),
    ("nfet_width_min", "difftap.2", [magic_rule("diff/tap.2", "edge4way", None, {"allfetsspecial"})], [],
     "nfets take the standard-cell minimum of diff/tap.2 (scnfet)"),
    ("pfet_width_min", "difftap.2", [magic_rule("diff/tap.2", "edge4way", None, {"allfetsstd"})], [],
     "pfets take the general minimum of diff/tap.2 (allfetsstd, which holds pfet) and stay above the 360 that "
     "it allows for scpfet"),
    ("diff_width", "difftap.1", [magic_rule("diff/tap.1", "width", N_STD | P_STD)], ["difftap.1_a"], None),
    ("diff_space", "difftap.3", [magic_rule("diff/tap.3", "spacing", {"alldifflv"}, {"alldifflv"})],
     ["difftap.3"], None),
    ("poly_width", "poly.1a", [magic_rule("poly.1a", "width", {"allpoly"})], ["poly.1a"], None),
    ("poly_space", "poly.2", [magic_rule("poly.2", "spacing", {"allpoly"}, {"allpoly"})], ["poly.2"], None),
    ("poly_diff_space", "poly.4", [magic_rule("poly.4", "spacing", {"allpolynonfet"}, {"*ndiff", "*pdiff"})],
     [], None),
    ("diff_gate_overhang", "poly.7", [magic_rule("poly.7", "overhang", None, N_STD),
                                      magic_rule("poly.7", "overhang", None, P_STD)], [], None),
    ("poly_gate_overhang", "poly.8", [magic_rule("poly.8", "overhang", None, {"allfetsspecial"})], [], None),
    ("licon_size", "licon.1", [magic_rule("licon.1", "width", {"pc/li"}),
                               magic_rule("licon.1", "width", {"ndc/li"}),
                               magic_rule("licon.1", "width", {"pdc/li"})], ["licon.3"], None),
    ("licon_space", "licon.2", [magic_rule("licon.2", "spacing", {"allndiffcont"}, {"allndiffcont"}),
                                magic_rule("licon.2", "spacing", {"pc"}, {"pc"})], ["licon.2"], None),
    ("licon_diff_enclosure", "licon.5a", [magic_rule("licon.5a", "surround", {"ndc"}, N_STD),
                                          magic_rule("licon.5a", "surround", {"pdc"}, P_STD)], [], None),
    ("licon_diff_enclosure_dir", "licon.5c", [magic_rule("licon.5c", "surround", {"ndc"}, N_STD),
                                              magic_rule("licon.5c", "surround", {"pdc"}, P_STD)], [], None),
    ("licon_poly_enclosure", "licon.8", [magic_rule("licon.8", "surround", {"pc"}, {"*poly"})], [], None),
    ("licon_poly_enclosure_dir", "licon.8a", [magic_rule("licon.8a", "surround", {"pc"}, {"*poly"})], [], None),
    ("licon_gate_space", "licon.11", [magic_rule("licon.11", "spacing", {"ndc", "pdc"}, N_STD | P_STD)], [],
     "licon.11 in its standard-cell variant (scnfet, scpfet), not the 55 of other gates"),
    ("licon_npc_space", "licon.4", [magic_cif("diffcutarea", "pdc,ndc,psc,nsc,mvpdc,mvndc,mvpsc,mvnsc", "grow", 0)],
     ["licon.4"], None),
    ("polycon_diff_space", "licon.14", [magic_rule("licon.14", "spacing", {"pc"}, {"alldiff"})], [], None),
    ("polycon_pdiff_space", "licon.9+psdm.5a", [magic_rule("licon.9+psdm.5a", "spacing", {"pc"}, {"allpdifflv"})],
     [], None),
    ("npc_licon_enclosure", "licon.15", [magic_cif("NPC", "pc", "grow", 0)], [],
     "magic grows npc by this amount around each poly contact cut"),
    ("npc_width", "npc.1", [magic_cif("NPC", "pc", "bridge", 1)], ["npc.1"], None),
    ("npc_space", "npc.2", [magic_cif("NPC", "pc", "bridge", 0)], ["npc.2"], None),
    ("nwell_width", "nwell.1", [magic_rule("nwell.1", "width", {"allnwell"})], ["nwell.1"], None),
    ("nwell_space", "nwell.2a", [magic_rule("nwell.2a", "spacing", {"allnwell"}, {"allnwell"})], ["nwell.2a"],
     None),
    ("nwell_pdiff_enclosure", "difftap.8", [magic_rule("diff/tap.8", "surround", P_STD, {"allnwell"})], [], None),
    ("nwell_ndiff_space", "difftap.9", [magic_rule("diff/tap.9", "spacing", {"*ndiff"}, {"allnwell"})], [], None),
    ("nsdm_diff_enclosure", "nsd.5a", [magic_rule("nsd.5a", "edge4way", {"*pdiff"}),
                                       magic_cif("baseNSDM", "ndiffres,mvndiffres", "bloat-or", 0)], [], None),
    ("psdm_diff_enclosure", "psd.5a", [magic_rule("psd.5a", "edge4way", {"*ndiff"}),
                                       magic_cif("basePSDM", "pdiffres,mvpdiffres", "bloat-or", 0)], [], None),
    ("nsdm_width", "nsdm.2", [magic_cif("extendNSDM", "baseNSDM", "bridge", 1)], ["nsdm.2"], None),
    ("nsdm_space", "nsdm.1", [magic_cif("extendNSDM", "baseNSDM", "bridge", 0)], ["nsdm.1"], None),
    ("psdm_width", "psdm.2", [magic_cif("extendPSDM", "basePSDM", "bridge", 1)], ["psdm.2"], None),
    ("psdm_space", "psdm.1", [magic_cif("extendPSDM", "basePSDM", "bridge", 0)], ["psdm.1"], None),
    ("li_width", "li.1", [magic_rule("li.1", "width", {"*li"})], ["li.1"], None),
    ("li_space", "li.3", [magic_rule("li.3", "spacing", {"*locali"}, {"*locali"})], ["li.3"], None),
    ("li_licon_enclosure_dir", "li.5", [magic_rule("li.5", "surround", {"pc/li"}),
                                        magic_rule("li.5", "surround", {"ndc/li"})], ["li.5"], None),
    ("li_min_area", "li.6", [magic_rule("li.6", "area", {"allli"})], ["li.6"], None),
    ("mcon_size", "ct.1", [magic_rule("mcon.1", "width", {"mcon/m1"}), magic_cif("MCON", "mcon", "squares-grid", 1)],
     ["ct.1_a", "ct.1_b"], None),
    ("mcon_space", "ct.2", [magic_rule("mcon.2", "spacing", {"mcon/m1"}), magic_cif("MCON", "mcon", "squares-grid", 2)],
     ["ct.2"], None),
    ("li_mcon_enclosure", "ct.4", [magic_cif("MCON", "mcon", "squares-grid", 0)], ["ct.4"],
     "magic has no ct.4 rule and places its mcon cuts with border 0 inside the contact, which is li, while the "
     "KLayout deck asks only that li covers mcon"),
    ("met1_width", "m1.1", [magic_rule("met1.1", "width", {"*m1"})], ["m1.1"], None),
    ("met1_space", "m1.2", [magic_rule("met1.2", "spacing", {"allm1"}, {"allm1"})], ["m1.2"], None),
    ("met1_mcon_enclosure", "m1.4", [magic_rule("met1.4", "surround", {"mcon/m1"}, {"*met1"})], ["791_m1.4"], None),
    ("met1_mcon_enclosure_dir", "m1.5", [magic_rule("met1.5", "surround", {"mcon/m1"}, {"*met1"})], ["m1.5"], None),
    ("met1_min_area", "m1.6", [magic_rule("met1.6", "area", {"allm1"})], ["m1.6"], None),
]

# key, kit rule, minuend, subtrahend
DIFFERENCES = [
    ("polycon_psdm_space", "licon.9", "polycon_pdiff_space", "psdm_diff_enclosure"),
]


def is_area(key):
    return key.endswith("_area")


class Line:
    def __init__(self, key, value, kit_rule, sources, comment=None):
        self.key = key
        self.value = value
        self.kit_rule = kit_rule
        self.sources = sources
        self.comment = comment


def read_magic_value(magic, spec, key):
    if spec[0] == "drc":
        _, tag, kind, layers = spec
        found = magic.find(tag, kind, layers)
        if not found:
            raise RulesError(f"{key}: no {kind} rule ({tag}) in {MAGIC} for the layers wanted")
        values = {rule.value for rule in found}
        if len(values) != 1:
            lines = ", ".join(f"line {rule.line}: {rule.value}" for rule in found)
            raise RulesError(f"{key}: {MAGIC} gives ({tag}) several values ({lines})")
        return values.pop(), tag
    _, layer, types, operation, index = spec
    numbers = magic.operation(layer, types, operation)
    if index >= len(numbers):
        raise RulesError(f"{key}: {MAGIC} cifoutput {layer} {operation} has no value {index}")
    return numbers[index], f"cifoutput.{layer}.{operation}"


def read_rules(magic, klayout):
    lines = []
    back_end = set()
    values = {}
    for key, kit_rule, magic_specs, klayout_tags, note in RULES:
        area = is_area(key)
        readings = []
        for spec in magic_specs:
            value, where = read_magic_value(magic, spec, key)
            readings.append((value, MAGIC, where))
        for tag in klayout_tags:
            value, sections = klayout.value(tag, area)
            readings.append((value, KLAYOUT, tag))
            if "BEOL" in sections:
                back_end.add(key)
        distinct = {value for value, _, _ in readings}
        if len(distinct) != 1:
            listing = ", ".join(f"{value} from {source}:{where}" for value, source, where in readings)
            raise RulesError(f"{key} ({kit_rule}): the kit's decks disagree: {listing}")
        value = distinct.pop()
        if not area and value % GRID:
            raise RulesError(f"{key} ({kit_rule}): {value} nm is off the 5 nm grid")
        sources = []
        for source in (MAGIC, KLAYOUT):
            tags = sorted({where for _, name, where in readings if name == source})
            if tags:
                sources.append(f"{source}:{','.join(tags)}")
        values[key] = value
        lines.append(Line(key, value, kit_rule, sources, note))

    for key, kit_rule, minuend, subtrahend in DIFFERENCES:
        values[key] = values[minuend] - values[subtrahend]
        position = [line.key for line in lines].index(minuend) + 1
        lines.insert(position, Line(key, values[key], kit_rule, [f"difference:{minuend},{subtrahend}"]))
    return lines, back_end, values


# platform

def read_tlef(text):
    site = re.search(r"SITE\s+unit\b(.*?)END\s+unit", text, re.S)
    if not site:
        raise RulesError(f"{TLEF}: no SITE unit")
    size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", site.group(1))
    if not size:
        raise RulesError(f"{TLEF}: SITE unit has no SIZE")
    pitches = {}
    for layer in ("li1", "met1"):
        block = re.search(rf"LAYER\s+{layer}\b(.*?)END\s+{layer}\b", text, re.S)
        pitch = block and re.search(r"^\s*PITCH\s+([0-9.]+)\s*;", block.group(1), re.M)
        if not pitch:
            raise RulesError(f"{TLEF}: no PITCH for {layer}")
        pitches[layer] = microns_to_nm(pitch.group(1), f"{TLEF} {layer} PITCH")
    return (microns_to_nm(size.group(1), f"{TLEF} SITE unit"),
            microns_to_nm(size.group(2), f"{TLEF} SITE unit"), pitches)


def read_tracks(text):
    match = re.search(r"^\s*make_tracks\s+li1\s+(.*)$", text, re.M)
    if not match:
        raise RulesError(f"{TRACKS}: no make_tracks line for li1")
    options = dict(re.findall(r"-(\w+)\s+([0-9.]+)", match.group(1)))
    wanted = ("x_offset", "x_pitch", "y_offset", "y_pitch")
    if any(name not in options for name in wanted):
        raise RulesError(f"{TRACKS}: the li1 line lacks one of {', '.join(wanted)}")
    return {name: microns_to_nm(options[name], f"{TRACKS} li1 {name}") for name in wanted}


def read_macros(text, names):
    macros = {}
    for name in names:
        cell = KIT_PREFIX + name
        block = re.search(rf"^MACRO\s+{cell}\s*$(.*?)^END\s+{cell}\s*$", text, re.S | re.M)
        if not block:
            raise RulesError(f"{MERGED_LEF}: no MACRO {cell}")
        body = block.group(1)
        size = re.search(r"SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)", body)
        if not size:
            raise RulesError(f"{MERGED_LEF}: {cell} has no SIZE")
        macro = {"width": microns_to_nm(size.group(1), cell), "height": microns_to_nm(size.group(2), cell)}
        for pin in ("VGND", "VPWR"):
            pin_block = re.search(rf"PIN\s+{pin}\b(.*?)END\s+{pin}\b", body, re.S)
            rects = pin_block and lef_rects(pin_block.group(1), "met1", cell)
            if not rects:
                raise RulesError(f"{MERGED_LEF}: {cell} has no met1 port on {pin}")
            macro[pin] = rects
        obs = re.search(r"^\s*OBS\b(.*?)^\s*END\s*$", body, re.S | re.M)
        if not obs:
            raise RulesError(f"{MERGED_LEF}: {cell} has no OBS")
        macro["li1"] = lef_rects(obs.group(1), "li1", cell)
        macro["mcon"] = lef_rects(obs.group(1), "mcon", cell)
        macros[name] = macro
    return macros


def lef_rects(text, layer, cell):
    rects = []
    current = None
    for line in text.split("\n"):
        tokens = line.replace(";", " ").split()
        if not tokens:
            continue
        if tokens[0] == "LAYER":
            current = tokens[1]
        elif tokens[0] == "RECT" and current == layer:
            rects.append(tuple(microns_to_nm(value, f"{MERGED_LEF} {cell}") for value in tokens[1:5]))
    return rects


def one_value(found, what):
    values = set(found.values())
    if len(values) != 1:
        listing = ", ".join(f"{name} {value}" for name, value in sorted(found.items()))
        raise RulesError(f"{what} differs between kit cells: {listing}")
    return values.pop()


def read_rails(macros, cell_height):
    met1 = {}
    li = {}
    mcon = {}
    for name, macro in macros.items():
        width = macro["width"]
        if macro["height"] != cell_height:
            raise RulesError(f"{MERGED_LEF}: {KIT_PREFIX}{name} is {macro['height']} high, not {cell_height}")
        spans = []
        for pin in ("VGND", "VPWR"):
            full = [rect for rect in macro[pin] if rect[0] == 0 and rect[2] == width]
            if len(full) != 1:
                raise RulesError(f"{MERGED_LEF}: {KIT_PREFIX}{name} has no single full-width met1 rect on {pin}")
            spans.append((full[0][1], full[0][3]))
        met1[name] = tuple(spans)

        rails = []
        for centre in (0, cell_height):
            full = [rect for rect in macro["li1"]
                    if rect[0] == 0 and rect[2] == width and rect[1] + rect[3] == 2 * centre]
            if len(full) != 1:
                raise RulesError(f"{MERGED_LEF}: {KIT_PREFIX}{name} has no li1 rail centred on y {centre}")
            rails.append(full[0])
        li[name] = rails[0][3] - rails[0][1]
        if rails[1][3] - rails[1][1] != li[name]:
            raise RulesError(f"{MERGED_LEF}: {KIT_PREFIX}{name} has li1 rails of two widths")

        centres = sorted({(rect[0] + rect[2]) // 2 for rect in macro["mcon"]
                          if rect[1] == rails[0][1] and rect[3] == rails[0][3]})
        if len(centres) < 2:
            raise RulesError(f"{MERGED_LEF}: {KIT_PREFIX}{name} has fewer than two mcons on the VGND rail")
        steps = {second - first for first, second in zip(centres, centres[1:])}
        if len(steps) != 1:
            raise RulesError(f"{MERGED_LEF}: {KIT_PREFIX}{name} has unevenly spaced rail mcons")
        mcon[name] = (centres[0], steps.pop())
    return (one_value(met1, "met1 rails"), one_value(li, "li1 rail width"), one_value(mcon, "rail mcon positions"))


class KitGds:
    def __init__(self, path):
        import klayout.db as db
        self.db = db
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise RulesError(f"{GDS}: {error}")
        self.dbu_nm = Fraction(self.layout.dbu).limit_denominator(1000000) * 1000
        if self.dbu_nm != 1:
            raise RulesError(f"{GDS}: database unit is {self.dbu_nm} nm, not 1 nm")

    def region(self, name, layer):
        cell = self.layout.cell(KIT_PREFIX + name)
        if cell is None:
            raise RulesError(f"{GDS}: no cell {KIT_PREFIX}{name}")
        index = self.layout.find_layer(*LAYERS[layer])
        if index is None:
            return self.db.Region()
        return self.db.Region(cell.begin_shapes_rec(index))

    def span(self, name, layer, axis):
        region = self.region(name, layer)
        if region.is_empty():
            raise RulesError(f"{GDS}: {KIT_PREFIX}{name} has no {layer}")
        box = region.bbox()
        return (box.left, box.right) if axis == "x" else (box.bottom, box.top)

    def poly_contacts(self, name):
        diffusion = self.region(name, "diff") + self.region(name, "tap")
        contacts = self.region(name, "licon").interacting(self.region(name, "poly")).not_interacting(diffusion)
        if contacts.is_empty():
            raise RulesError(f"{GDS}: {KIT_PREFIX}{name} has no poly contact")
        return [box.bbox() for box in contacts.each()]


def read_template(values):
    site_width, cell_height, pitches = read_tlef(read_text(TLEF))
    tracks = read_tracks(read_text(TRACKS))
    macros = read_macros(read_text(MERGED_LEF), RAIL_CELLS)
    gds = KitGds(resolve(GDS))

    (vgnd, vpwr), rail_li_width, (mcon_x0, mcon_pitch) = read_rails(macros, cell_height)
    if tracks["x_pitch"] != pitches["li1"] or tracks["y_pitch"] != pitches["met1"]:
        raise RulesError(f"{TRACKS} li1 pitches {tracks['x_pitch']}, {tracks['y_pitch']} differ from {TLEF} "
                         f"li1 and met1 PITCH {pitches['li1']}, {pitches['met1']}")

    # rails and wells in the kit's cells
    widths = {name: macro["width"] for name, macro in macros.items()}
    for name in RAIL_CELLS:
        box = gds.region(name, "boundary").bbox()
        if (box.left, box.bottom, box.right, box.top) != (0, 0, widths[name], cell_height):
            raise RulesError(f"{GDS}: prBoundary of {KIT_PREFIX}{name} is {box}, not its LEF size")
        rails = [polygon.bbox() for polygon in gds.region(name, "met1").each()]
        spans = sorted((rail.bottom, rail.top) for rail in rails if rail.left == 0 and rail.right == widths[name])
        if spans != [vgnd, vpwr]:
            raise RulesError(f"{GDS}: met1 rails of {KIT_PREFIX}{name} are {spans}, not the LEF's {[vgnd, vpwr]}")

    nwell = {}
    overhang = {}
    nsdm = {}
    psdm = {}
    for name in RAIL_CELLS:
        left, right = gds.span(name, "nwell", "x")
        if left != -(right - widths[name]):
            raise RulesError(f"{GDS}: nwell of {KIT_PREFIX}{name} overhangs its sides unequally")
        overhang[name] = -left
        nwell[name] = gds.span(name, "nwell", "y")
        nsdm[name] = gds.span(name, "nsdm", "y")
        psdm[name] = gds.span(name, "psdm", "y")
    nwell_y = one_value(nwell, "nwell y span")
    nwell_overhang = one_value(overhang, "nwell overhang")
    nsdm_y = one_value(nsdm, "nsdm y span")
    psdm_y = one_value(psdm, "psdm y span")

    # npc band
    spans = {}
    for name in NPC_BAND_CELLS:
        npc = gds.region(name, "npc")
        contacts = gds.db.Region()
        for box in gds.poly_contacts(name):
            contacts.insert(box)
        over = npc.interacting(contacts)
        if over.is_empty():
            raise RulesError(f"{GDS}: {KIT_PREFIX}{name} has no npc over its poly contacts")
        spans[name] = (over.bbox().bottom, over.bbox().top)
    npc_y0 = max(span[0] for span in spans.values())
    npc_y1 = min(span[1] for span in spans.values())
    for name in NPC_INSIDE_CELLS:
        for box in gds.poly_contacts(name):
            if box.bottom < npc_y0 or box.top > npc_y1:
                raise RulesError(f"{GDS}: a poly contact of {KIT_PREFIX}{name} at {box} lies outside the npc band "
                                 f"{npc_y0}..{npc_y1}")

    # p strip top
    tops = {}
    for name in PSTRIP_CELLS:
        pdiff = gds.region(name, "diff") & gds.region(name, "nwell")
        if pdiff.is_empty():
            raise RulesError(f"{GDS}: {KIT_PREFIX}{name} has no p diffusion")
        tops[name] = pdiff.bbox().top
    pstrip_y1 = one_value(tops, "top of p diffusion")

    # margins and strips
    def half(key):
        return -(-values[key] // (2 * GRID)) * GRID

    margin_poly = half("poly_space")
    margin_diff = half("diff_space")
    margin_li = half("li_space")
    nstrip_y0 = margin_poly + values["poly_gate_overhang"]

    gds_sources = [GDS + ":" + ",".join(RAIL_CELLS)]
    lef_sources = [MERGED_LEF + ":" + ",".join(RAIL_CELLS)]
    npc_note = (f"the npc band is the overlap of the y spans of npc over the poly contacts of "
                f"{' and '.join(KIT_PREFIX + name for name in NPC_BAND_CELLS)} "
                f"({' and '.join(f'{spans[name][0]}..{spans[name][1]}' for name in NPC_BAND_CELLS)}), "
                f"and every poly contact of {', '.join(NPC_INSIDE_CELLS[:-1])} and {NPC_INSIDE_CELLS[-1]} "
                f"lies inside it")
    pstrip_word = "top_of_kit_pdiff:" + ",".join(PSTRIP_CELLS)
    lines = [
        Line("cell_height", cell_height, "template", [TLEF + ":SITE.unit", MERGED_LEF + ":SIZE"]),
        Line("site_width", site_width, "template", [TLEF + ":SITE.unit"]),
        Line("vgnd_met1_y0", vgnd[0], "template", lef_sources + gds_sources),
        Line("vgnd_met1_y1", vgnd[1], "template", lef_sources + gds_sources),
        Line("vpwr_met1_y0", vpwr[0], "template", lef_sources + gds_sources),
        Line("vpwr_met1_y1", vpwr[1], "template", lef_sources + gds_sources),
        Line("rail_li_width", rail_li_width, "template", lef_sources),
        Line("mcon_x0", mcon_x0, "template", lef_sources),
        Line("mcon_pitch", mcon_pitch, "template", lef_sources),
        Line("nwell_y0", nwell_y[0], "template", gds_sources),
        Line("nwell_y1", nwell_y[1], "template", gds_sources),
        Line("nwell_overhang", nwell_overhang, "template", gds_sources),
        Line("nsdm_y0", nsdm_y[0], "template", gds_sources),
        Line("nsdm_y1", nsdm_y[1], "template", gds_sources),
        Line("psdm_y0", psdm_y[0], "template", gds_sources),
        Line("psdm_y1", psdm_y[1], "template", gds_sources),
        Line("npc_y0", npc_y0, "template", [GDS + ":" + ",".join(NPC_BAND_CELLS)], npc_note),
        Line("npc_y1", npc_y1, "template", [GDS + ":" + ",".join(NPC_BAND_CELLS)]),
        Line("track_x0", tracks["x_offset"], "template", [TRACKS + ":li1"]),
        Line("track_x_pitch", tracks["x_pitch"], "template", [TRACKS + ":li1", TLEF + ":li1.PITCH"]),
        Line("track_y0", tracks["y_offset"], "template", [TRACKS + ":li1"]),
        Line("track_y_pitch", tracks["y_pitch"], "template", [TRACKS + ":li1", TLEF + ":met1.PITCH"]),
        Line("margin_poly", margin_poly, "template", ["half_of:poly_space"]),
        Line("margin_diff", margin_diff, "template", ["half_of:diff_space"]),
        Line("margin_li", margin_li, "template", ["half_of:li_space"]),
        Line("nstrip_y0", nstrip_y0, "template", ["sum_of:margin_poly,poly_gate_overhang"]),
        Line("pstrip_y1", pstrip_y1, "template", [pstrip_word, GDS]),
    ]
    check_template({line.key: line.value for line in lines}, values)
    return lines


def check_template(template, rules):
    problems = []

    def need(condition, text):
        if not condition:
            problems.append(text)

    need(template["vgnd_met1_y0"] + template["vgnd_met1_y1"] == 0, "VGND met1 rail is not centred on y 0")
    need(template["vpwr_met1_y0"] + template["vpwr_met1_y1"] == 2 * template["cell_height"],
         "VPWR met1 rail is not centred on the cell top")
    need(template["mcon_pitch"] == template["site_width"], "rail mcon pitch is not the site width")
    need(template["rail_li_width"] >= rules["li_width"], "li1 rail is narrower than li.1")
    need(template["nwell_y1"] - template["nwell_y0"] >= rules["nwell_width"], "nwell band is narrower than nwell.1")
    need(template["nsdm_y1"] == template["psdm_y0"], "nsdm and psdm do not meet")
    need(template["nsdm_y1"] - template["nsdm_y0"] >= rules["nsdm_width"], "nsdm band is narrower than nsdm.2")
    need(template["psdm_y1"] - template["psdm_y0"] >= rules["psdm_width"], "psdm band is narrower than psdm.2")
    need(template["npc_y1"] - template["npc_y0"] >= rules["licon_size"] + 2 * rules["npc_licon_enclosure"],
         "npc band cannot hold a poly contact with licon.15's enclosure")
    need(template["npc_y1"] - template["npc_y0"] >= rules["npc_width"], "npc band is narrower than npc.1")
    need(template["nstrip_y0"] >= template["margin_diff"], "n strip starts inside the diffusion margin")
    need(template["pstrip_y1"] + rules["poly_gate_overhang"] <= template["cell_height"] - template["margin_poly"],
         "p strip leaves no room for poly.8 inside the poly margin")
    need(template["nwell_y1"] - template["pstrip_y1"] >= rules["nwell_pdiff_enclosure"],
         "nwell does not enclose the p strip by difftap.8")
    for key, value in template.items():
        need(value % GRID == 0, f"{key} {value} is off the 5 nm grid")
    if problems:
        raise RulesError("template fails its own rules: " + "; ".join(problems))


# output

def render(rule_lines, template_lines):
    out = [f"# generated by {COMMAND}; do not edit",
           "# KEY VALUE KIT_RULE SOURCE...; lengths in nm, areas in nm2", ""]
    for section, lines in (("rules", rule_lines), ("template", template_lines)):
        out.append(f"[{section}]")
        width_key = max(len(line.key) for line in lines)
        width_value = max(len(str(line.value)) for line in lines)
        width_rule = max(len(line.kit_rule) for line in lines)
        for line in lines:
            if line.comment:
                out.append(f"# {line.comment}")
            out.append(f"{line.key:<{width_key}}  {line.value:>{width_value}}  {line.kit_rule:<{width_rule}}  "
                       + " ".join(line.sources))
        out.append("")
    return "\n".join(out)


def generate():
    magic = MagicTech(read_text(MAGIC))
    klayout = KlayoutDeck(read_text(KLAYOUT))
    rule_lines, _, values = read_rules(magic, klayout)
    return render(rule_lines, read_template(values))


def read_table(path):
    sections = {}
    section = None
    with open(path, encoding="utf-8") as handle:
        for number, raw in enumerate(handle, 1):
            fields = raw.split("#", 1)[0].split()
            if not fields:
                continue
            if fields[0].startswith("["):
                section = fields[0].strip("[]")
                continue
            if section is None or len(fields) < 4 or not re.fullmatch(r"-?\d+", fields[1]):
                raise RulesError(f"{path}:{number}: garbled line")
            if fields[0] in sections.setdefault(section, {}):
                raise RulesError(f"{path}:{number}: duplicate key {fields[0]}")
            sections[section][fields[0]] = (int(fields[1]), fields[2])
    return sections


def check(table_path):
    magic = MagicTech(read_text(MAGIC))
    klayout = KlayoutDeck(read_text(KLAYOUT))
    rule_lines, back_end, _ = read_rules(magic, klayout)
    table = read_table(table_path).get("rules", {})
    expected = {line.key: line for line in rule_lines}

    failures = []
    for key, (value, kit_rule) in table.items():
        line = expected.get(key)
        if line is None:
            failures.append(f"{key}: no reading of it in either deck")
            continue
        decks = [deck for deck in (MAGIC, KLAYOUT) if any(source.startswith(deck) for source in line.sources)]
        if key in back_end:
            kind = "back-end, both decks agree"
            if len(decks) != 2:
                failures.append(f"{key}: back-end rule not read from both decks")
        elif not decks:
            kind = "derived from " + " ".join(line.sources)
        elif MAGIC not in decks:
            failures.append(f"{key}: front-end rule not found in {MAGIC}")
            continue
        else:
            kind = "front-end, found in Magic" + (", KLayout agrees" if KLAYOUT in decks else "")
        if (value, kit_rule) != (line.value, line.kit_rule):
            failures.append(f"{key}: table has {value} ({kit_rule}), the decks give {line.value} ({line.kit_rule})")
            continue
        print(f"ok {key} {value} {kit_rule} ({kind})")
    for key in expected:
        if key not in table:
            failures.append(f"{key}: missing from {table_path}")
    if failures:
        raise RulesError("check failed:\n  " + "\n  ".join(failures))
    print(f"{len(table)} rules agree with {MAGIC} and {KLAYOUT}")


def main():
    parser = argparse.ArgumentParser(description="write or check the sky130_hs rule table")
    mode = parser.add_mutually_exclusive_group(required=True)
    mode.add_argument("-o", "--output", help="write the table to this file, or to standard output for -")
    mode.add_argument("--check", metavar="TABLE", help="re-read both decks and check TABLE's [rules] against them")
    arguments = parser.parse_args()
    try:
        if arguments.check:
            check(arguments.check)
        elif arguments.output == "-":
            sys.stdout.write(generate())
        else:
            text = generate()
            with open(arguments.output, "w", encoding="utf-8") as handle:
                handle.write(text)
    except (RulesError, OSError) as error:
        print(f"rules_gen: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
