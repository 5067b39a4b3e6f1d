"""Primitive test cells"""

from functools import partial
from pathlib import Path

import klayout.db as kdb

from veralo import layout as lay
from veralo.checks.structure import Group

STACK_UM = 1.0
# li lead from a segment's head to the stack in stack_li_m4, and the pitch of its two branches (um)
STACK_LEAD_UM = 0.5
STACK_BRANCH_PITCH_UM = 3.0

# Four segments of 1.89 kohm make R1 (7.55 kohm in design/loop.toml), and the DAC reference
# resistor is built from the same segment.
CHAIN_WIDTH = 0.69
CHAIN_LENGTH = 0.6
CHAIN_SEGMENTS = 6


def label_ports(paint, terminals):
    for port, shapes in terminals.items():
        metal, box = shapes[0]
        paint.label(metal, port, box)


def stack_port(layout, top, paint, port, strap, bottom, metal, x, align_top=True):
    """Carry a met1 strap sideways to a via stack at x (nm) and label the port on the stack's top metal."""
    stack = lay.via_stack(layout, bottom, metal, STACK_UM, STACK_UM, name=f"{top.name}_{port}_via")
    size = stack.box().height()
    y = strap.top - size if align_top else strap.bottom
    placed = lay.place(top, stack, x, y)["top"][0][1]

    # strap on met1, overlapping both ends
    paint.box("met1", min(strap.right, x) - 10, strap.bottom, max(strap.left, x + size) + 10, strap.top)
    paint.label(metal, port, placed)


# The MOS of each MOS test cell. Three licon columns on each source and one on each drain meet the current
# rows at ff; pmos_f3 takes a second drain column for margin (layout primitives guide, "Source and drain
# contacts").
MOS_DEVICES = {
    "nmos_f4": dict(kind="n", width=1.0, length=0.35, fingers=4, licon_columns=3, drain_columns=1),
    "pmos_f3": dict(kind="p", width=1.5, length=0.35, fingers=3, licon_columns=3, drain_columns=2),
    "nmos_ring": dict(kind="n", width=1.0, length=0.5, fingers=2, licon_columns=3, drain_columns=1),
    "nmos_stacks": dict(kind="n", width=1.0, length=0.35, fingers=2, licon_columns=3, drain_columns=1),
    "nmos_l1_f8": dict(kind="n", width=5.0, length=1.0, fingers=8, licon_columns=3, drain_columns=1),
    "pmos_l05_f8": dict(kind="p", width=4.0, length=0.5, fingers=8, licon_columns=3, drain_columns=1),
}


def cell_mos(layout, name, **override):
    """The MOS of a test cell from MOS_DEVICES, with any parameter overridden (the contact study's variants)."""
    return lay.mos(layout, **dict(MOS_DEVICES[name], **override), name=f"{name}_mos")


def plain_mos(layout, name, **override):
    top = layout.create_cell(name)
    device = cell_mos(layout, name, **override)
    label_ports(lay.Painter(layout, top), lay.place(top, device))
    return lay.Drawn(top, devices=device.devices)


def stack_li_m4(layout):
    """The li to met4 stack between two equal res_xhigh_po segments, read as a difference of two branches.

    Branch a to b: a segment, an li lead into the stack's li, and port b on the stack's met4, so the current
    crosses every level. Branch ra to rb: the same segment and lead into an li pad alone, port rb on that li.
    The extracted resistance of the first less that of the second is the stack's. Magic 8.3's resistance
    extraction ends in a segmentation fault on res_generic_l1, m1, m3 and m4 bodies, so the segments, which it
    extracts, stand in for a metal body.
    """
    top = lay.new_cell(layout, "stack_li_m4")
    paint = lay.Painter(layout, top)
    segment = lay.xhigh_segments(layout, CHAIN_WIDTH, CHAIN_LENGTH, 1, dummies=False, name="stack_li_m4_res")
    stack = lay.via_stack(layout, "li", "met4", STACK_UM, STACK_UM, name="stack_li_m4_via")
    size, lead = lay.nm(STACK_UM), lay.nm(STACK_LEAD_UM)

    # two segments side by side, each with an li lead up from its top head
    for branch, x in (("", 0), ("r", lay.nm(STACK_BRANCH_PITCH_UM))):
        terminals = lay.place(top, segment, x, 0)
        head = terminals["b"][0][1]
        paint.box("li", head.left, head.top - 10, head.right, head.top + lead + 10)
        x0, y0 = head.center().x - size // 2, head.top + lead
        if branch:
            end = paint.box("li", x0, y0, x0 + size, y0 + size)
            paint.label("li", "rb", end)
        else:
            end = lay.place(top, stack, x0, y0)["top"][0][1]
            paint.label("met4", "b", end)
        paint.label("met1", f"{branch}a", terminals["a"][0][1])

    # p-tap ring around both, as the segments' body
    box = top.bbox()
    outline = tuple(round(value * layout.dbu, 3) for value in (box.left, box.bottom, box.right, box.top))
    ring = lay.guard_ring(layout, outline, spacing=paint.tech.rule("poly.9.diff"), contents=outline,
                          name="stack_li_m4_ptap")
    paint.label("met1", "vss", lay.place(top, ring)["ring"][0][1])
    return lay.Drawn(top)


def nmos_stacks(layout, **override):
    top = layout.create_cell("nmos_stacks")
    device = cell_mos(layout, "nmos_stacks", **override)
    paint = lay.Painter(layout, top)
    terminals = lay.place(top, device)
    box = device.box()

    # drain to met2 and source to met4 on the right, gate to met3 on the left
    routes = (("d", "met2", box.right + 500, True), ("s", "met4", box.right + 500, False),
              ("g", "met3", box.left - 1500, True))
    for port, metal, x, align_top in routes:
        stack_port(layout, top, paint, port, terminals.pop(port)[0][1], "met1", metal, x, align_top)
    label_ports(paint, terminals)
    return lay.Drawn(top, devices=device.devices)


def nmos_ring(layout, **override):
    top = layout.create_cell("nmos_ring")
    device = cell_mos(layout, "nmos_ring", tap=False, **override)
    box = device.box()
    outline = tuple(round(v * layout.dbu, 3) for v in (box.left, box.bottom, box.right, box.top))
    ring = lay.guard_ring(layout, outline, contents=outline, name="nmos_ring_ptap")
    paint = lay.Painter(layout, top)
    label_ports(paint, lay.place(top, device))
    paint.label("met1", "b", lay.place(top, ring)["ring"][0][1])
    return lay.Drawn(top, devices=device.devices)


def renamed(devices, names):
    return [finger.renamed(names) for finger in devices]


def pair_cell(layout, name, pattern, licon_columns=None):
    top = layout.create_cell(name)
    pair = lay.common_centroid_pair(layout, width=2.0, length=0.35, pattern=pattern, fingers=2,
                                    licon_columns=licon_columns, name=f"{name}_pair")
    box = pair.box()
    outline = tuple(round(v * layout.dbu, 3) for v in (box.left, box.bottom, box.right, box.top))
    ring = lay.guard_ring(layout, outline, contents=outline, name=f"{name}_ptap")
    paint = lay.Painter(layout, top)
    terminals = lay.place(top, pair)
    ring_metal = lay.place(top, ring)["ring"][0][1]

    # tie the dummy gates to the ring's left side
    reach = box.left - lay.nm(0.4)
    for metal, shape in terminals.pop("rail", []):
        if metal == "met1":
            paint.box("met1", reach, shape.bottom, shape.left + 10, shape.top)
    label_ports(paint, terminals)
    paint.label("met1", "b", ring_metal)
    return lay.Drawn(top, devices=renamed(pair.devices, {"rail": "b"}))


def ppair_abba(layout):
    """PMOS A B B A pair with end dummies and three source columns, its n-tap and dummies on vdd."""
    top = layout.create_cell("ppair_abba")
    pair = lay.common_centroid_pair(layout, width=2.0, length=0.35, pattern="ABBA", fingers=2, kind="p",
                                    licon_columns={"s": 3}, name="ppair_abba_pair")
    terminals = lay.place(top, pair)
    terminals["vdd"] = terminals.pop("rail")
    label_ports(lay.Painter(layout, top), terminals)
    return lay.Drawn(top, devices=renamed(pair.devices, {"rail": "vdd"}))


def mirror_cell(layout, name, kind, rail, mirror_fingers=2, cascode_fingers=2, units=2, ratio=2):
    top = layout.create_cell(name)
    mirror = lay.cascode_mirror(layout, kind, width=2.0, mirror_length=1.0, cascode_length=0.5, units=units,
                                ratio=ratio, mirror_fingers=mirror_fingers, cascode_fingers=cascode_fingers,
                                name=f"{name}_mirror")
    terminals = lay.place(top, mirror)
    paint = lay.Painter(layout, top)

    # name the cascode nodes for the structure check, as texts that are no ports
    for inner in ("xr", "xo"):
        metal, box = terminals.pop(inner)[0]
        paint.text(metal, inner, box)
    terminals.pop("g")
    terminals[rail] = terminals.pop("rail")
    label_ports(paint, terminals)
    return lay.Drawn(top, devices=renamed(mirror.devices, {"rail": rail, "g": "in"}))


def nmirror_plain(layout):
    """NMOS mirror without cascode, 1:4, L of 1 um as the tail's, its p-tap on vss."""
    top = layout.create_cell("nmirror_plain")
    mirror = lay.current_mirror(layout, "n", width=2.0, length=1.0, units=1, ratio=4, fingers=2,
                                name="nmirror_plain_mirror")
    terminals = lay.place(top, mirror)
    terminals.pop("g")
    terminals["vss"] = terminals.pop("rail")
    label_ports(lay.Painter(layout, top), terminals)
    return lay.Drawn(top, devices=renamed(mirror.devices, {"rail": "vss", "g": "in"}))


# units in each half of the split load, 2 of 10 being the OTA's CMFB fraction of 0.2
LOAD_FIXED_UNITS = 8
LOAD_CMFB_UNITS = 2
LOAD_NAMES = {"da": "yp", "db": "yn", "gf": "vbp", "gc": "vcmfb", "rail": "vdd"}


def pload_split(layout):
    """Split PMOS load: drains yp and yn, each a fixed part on vbp and a CMFB part on vcmfb, sources on vdd."""
    top = layout.create_cell("pload_split")
    load = lay.split_load(layout, width=2.0, length=0.5, pattern=lay.split_pattern(LOAD_FIXED_UNITS, LOAD_CMFB_UNITS),
                          fingers=2, licon_columns={"rail": 3}, name="pload_split_load")
    terminals = {LOAD_NAMES[net]: shapes for net, shapes in lay.place(top, load).items()}
    label_ports(lay.Painter(layout, top), terminals)
    return lay.Drawn(top, devices=renamed(load.devices, LOAD_NAMES))


def mim_4x4(layout):
    # 10 x 10 um units give 206 fF at tt, so one unit is the 7 % trim step of a 3 pF capacitor
    array = lay.mim_array(layout, 10.0, 10.0, 4, 4, name="mim_4x4_array")
    top = lay.new_cell(layout, "mim_4x4")
    paint = lay.Painter(layout, top)
    for port, shapes in lay.place(top, array).items():
        metal, box = shapes[0]
        paint.label(metal, port, box)
    return lay.Drawn(top)


def res_xhigh_chain(layout):
    top = lay.new_cell(layout, "res_xhigh_chain")
    chain = lay.xhigh_segments(layout, CHAIN_WIDTH, CHAIN_LENGTH, CHAIN_SEGMENTS, name="res_xhigh_chain_res")
    paint = lay.Painter(layout, top)
    box = chain.box()
    outline = tuple(round(value * layout.dbu, 3) for value in (box.left, box.bottom, box.right, box.top))

    # keep the p-tap ring poly.9 clear of the urpm edge, and so of the resistor
    ring = lay.guard_ring(layout, outline, spacing=paint.tech.rule("poly.9.diff"), contents=outline,
                          name="res_xhigh_chain_ptap")
    rail = lay.place(top, ring)["ring"][0][1]
    terminals = lay.place(top, chain)

    # tie both dummies sideways to the ring
    tie = lay.nm(0.5)
    for (_, strap), to_left in zip(terminals.pop("dummy"), (True, False)):
        middle = strap.center().y
        if to_left:
            paint.box("met1", rail.left, middle - tie // 2, strap.right, middle + tie // 2)
        else:
            paint.box("met1", strap.left, middle - tie // 2, rail.right, middle + tie // 2)

    # label the ports on met1
    for port in ("a", "b"):
        paint.label("met1", port, terminals[port][0][1])
    paint.label("met1", "vss", rail)
    return lay.Drawn(top)


CELLS = {
    "stack_li_m4": stack_li_m4,
    "nmos_f4": partial(plain_mos, name="nmos_f4"),
    "pmos_f3": partial(plain_mos, name="pmos_f3"),
    "nmos_ring": nmos_ring,
    "nmos_stacks": nmos_stacks,
    "nmos_l1_f8": partial(plain_mos, name="nmos_l1_f8"),
    "pmos_l05_f8": partial(plain_mos, name="pmos_l05_f8"),
    "pair_abba": partial(pair_cell, name="pair_abba", pattern="ABBA"),
    "pair_2d": partial(pair_cell, name="pair_2d", pattern="ABBA/BAAB"),
    "nmirror": partial(mirror_cell, name="nmirror", kind="n", rail="vss"),
    "pmirror": partial(mirror_cell, name="pmirror", kind="p", rail="vdd"),
    "pair_abba_s3": partial(pair_cell, name="pair_abba_s3", pattern="ABBA", licon_columns={"s": 3}),
    "ppair_abba": ppair_abba,
    "pmirror_m6c2": partial(mirror_cell, name="pmirror_m6c2", kind="p", rail="vdd", mirror_fingers=6,
                            cascode_fingers=2, units=1, ratio=2),
    "nmirror_plain": nmirror_plain,
    "pload_split": pload_split,
    "mim_4x4": mim_4x4,
    "res_xhigh_chain": res_xhigh_chain,
}


# what the structure check expects in each cell: a closed guard ring, matched groups whose halves are named by
# gate and drain net with their unit ratio (each in rows with end dummies), a MIM array in a ring of dummies,
# resistor rows with end dummies
PAIR = Group("pair", ((("ga", "da"),), (("gb", "db"),)))


def mirror_groups(ratio):
    return {Group("mirror", ((("in", "xr"),), (("in", "xo"),)), (1, ratio)),
            Group("cascode", ((("vb", "in"),), (("vb", "out"),)), (1, ratio))}


STRUCTURE = {
    "nmos_ring": {"ring"},
    "pair_abba": {"ring", PAIR},
    "pair_2d": {"ring", PAIR},
    "pair_abba_s3": {"ring", PAIR},
    "ppair_abba": {PAIR},
    "nmirror": mirror_groups(2),
    "pmirror": mirror_groups(2),
    "pmirror_m6c2": mirror_groups(2),
    "nmirror_plain": {Group("mirror", ((("in", "in"),), (("in", "out"),)), (1, 4))},
    "pload_split": {Group("load", ((("vbp", "yp"), ("vcmfb", "yp")), (("vbp", "yn"), ("vcmfb", "yn")))),
                    Group("fixed part", ((("vbp", "yp"),), (("vbp", "yn"),))),
                    Group("CMFB part", ((("vcmfb", "yp"),), (("vcmfb", "yn"),)))},
    "mim_4x4": {"mim"},
    "res_xhigh_chain": {"resistors"},
}


def build(name, path):
    """Write one test cell's GDS; a cell that fails to draw leaves no file behind."""
    path = Path(path)
    if path.exists():
        path.unlink()
    layout = kdb.Layout()
    layout.dbu = 0.001
    CELLS[name](layout)
    layout.write(str(path))
