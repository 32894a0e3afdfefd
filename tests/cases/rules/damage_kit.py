import os
import shutil
import sys

MAGIC = "sky130A/libs.tech/magic/sky130A.tech"
KLAYOUT = "sky130A/libs.tech/klayout/drc/sky130A_mr.drc"
PLATFORM = "platforms/sky130hs"
PLATFORM_FILES = ["lef/sky130_fd_sc_hs.tlef", "lef/sky130_fd_sc_hs_merged.lef",
                  "gds/sky130_fd_sc_hs.gds", "make_tracks.tcl"]

TEXT_CASES = {
    "klayout_m1_2_wide": (
        "pdk", KLAYOUT,
        'non_huge_m1.space(0.14, euclidian).output("m1.2", "m1.2 : min. m1 spacing : 0.14um")',
        'non_huge_m1.space(0.145, euclidian).output("m1.2", "m1.2 : min. m1 spacing : 0.145um")'),
    "magic_m1_2_wide": (
        "pdk", MAGIC,
        'spacing allm1,m1fill allm1,*obsm1,m1fill 140 touching_ok "Metal1 spacing < %d (met1.2)"',
        'spacing allm1,m1fill allm1,*obsm1,m1fill 145 touching_ok "Metal1 spacing < %d (met1.2)"'),
    "klayout_li_3_garbled": (
        "pdk", KLAYOUT,
        '"li.3 : min. li spacing outside or crossing areaid:ce : 0.17um"',
        '"li.3 : min. li spacing outside or crossing areaid:ce : 0.l7um"'),
    "magic_no_sc_licon_11": (
        "pdk", MAGIC,
        ' spacing ndc,pdc scnfet,scpfet,scpfethvt 50 touching_illegal \\\n'
        '\t"Diffusion contact to standard cell gate < %d (licon.11)"\n',
        ''),
    "magic_no_drc": ("pdk", MAGIC, "\ndrc\n", "\n"),
    "tracks_y_pitch": (
        "flow", PLATFORM + "/make_tracks.tcl",
        "make_tracks li1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37",
        "make_tracks li1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.375"),
}

# cell, new npc bottom or None, new npc top or None
NPC_CASES = {
    "npc_xnor_bottom_1300": ("xnor2_1", 1300, None),
    "npc_xnor_bottom_1310": ("xnor2_1", 1310, None),
    "npc_xor_bottom_1200": ("xor2_1", 1200, None),
    "npc_xnor_top_1700": ("xnor2_1", None, 1700),
    "npc_xor_top_1800": ("xor2_1", None, 1800),
}


def fail(text):
    print(f"damage_kit: {text}", file=sys.stderr)
    sys.exit(1)


def link_tree(pdk_root, flow_home, out):
    for name in (MAGIC, KLAYOUT):
        link(os.path.join(pdk_root, name), os.path.join(out, "pdk", name))
    for name in PLATFORM_FILES:
        link(os.path.join(flow_home, PLATFORM, name), os.path.join(out, "flow", PLATFORM, name))


def link(source, target):
    if not os.path.isfile(source):
        fail(f"no {source}")
    os.makedirs(os.path.dirname(target), exist_ok=True)
    os.symlink(source, target)


def damage_text(out, tree, name, old, new):
    path = os.path.join(out, tree, name)
    with open(path, encoding="utf-8") as handle:
        text = handle.read()
    if text.count(old) != 1:
        fail(f"{name}: the text to change occurs {text.count(old)} times, not once")
    os.remove(path)
    with open(path, "w", encoding="utf-8") as handle:
        handle.write(text.replace(old, new))


def damage_npc(out, cell_name, bottom, top):
    import klayout.db as db
    path = os.path.join(out, "flow", PLATFORM, "gds/sky130_fd_sc_hs.gds")
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell("sky130_fd_sc_hs__" + cell_name)
    layer = layout.find_layer(95, 20)
    if cell is None or layer is None or cell.shapes(layer).is_empty():
        fail(f"no npc shapes in {cell_name}")
    npc = db.Region(cell.shapes(layer))
    box = npc.bbox()
    if bottom is not None:
        if bottom > box.bottom:
            npc &= db.Region(db.Box(box.left, bottom, box.right, box.top))
        else:
            npc += db.Region(db.Box(box.left, bottom, box.right, box.bottom))
    if top is not None:
        if top < box.top:
            npc &= db.Region(db.Box(box.left, box.bottom, box.right, top))
        else:
            npc += db.Region(db.Box(box.left, box.top, box.right, top))
    npc.merge()
    cell.shapes(layer).clear()
    cell.shapes(layer).insert(npc)
    os.remove(path)
    layout.write(path)


def main():
    if len(sys.argv) != 3:
        fail("usage: damage_kit.py CASE OUTDIR")
    case, out = sys.argv[1], sys.argv[2]
    if case not in TEXT_CASES and case not in NPC_CASES:
        fail(f"unknown case {case}")
    pdk_root = os.environ.get("PDK_ROOT")
    flow_home = os.environ.get("FLOW_HOME")
    if not pdk_root or not flow_home:
        fail("PDK_ROOT and FLOW_HOME must be set")

    shutil.rmtree(out, ignore_errors=True)
    link_tree(pdk_root, flow_home, out)

    if case in TEXT_CASES:
        damage_text(out, *TEXT_CASES[case])
    else:
        damage_npc(out, *NPC_CASES[case])


if __name__ == "__main__":
    main()
