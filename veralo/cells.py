"""Primitive test cells"""

from pathlib import Path

import klayout.db as kdb

from veralo import layout as lay


def label_ports(paint, terminals):
    for port, shapes in terminals.items():
        metal, box = shapes[0]
        paint.label(metal, port, box)


def stack_li_m4(layout):
    top = layout.create_cell("stack_li_m4")
    device = lay.mos(layout, "n", width=1.0, length=0.35, fingers=2, name="stack_li_m4_mos")
    stack = lay.via_stack(layout, "li", "met4", 1.0, 1.0, name="stack_li_m4_via")
    paint = lay.Painter(layout, top)
    terminals = lay.place(top, device)
    drain = terminals.pop("d")[0][1]
    right = device.box().right + 500
    stack_terminals = lay.place(top, stack, right, drain.top - stack.box().height())

    # strap the drain bus to the stack on met1
    paint.box("met1", drain.right - 10, drain.bottom, right + 10, drain.top)
    label_ports(paint, terminals)
    paint.label("met4", "d", stack_terminals["top"][0][1])
    return top


def nmos_f4(layout):
    top = layout.create_cell("nmos_f4")
    device = lay.mos(layout, "n", width=1.0, length=0.35, fingers=4, name="nmos_f4_mos")
    label_ports(lay.Painter(layout, top), lay.place(top, device))
    return top


def pmos_f3(layout):
    top = layout.create_cell("pmos_f3")
    device = lay.mos(layout, "p", width=1.5, length=0.35, fingers=3, name="pmos_f3_mos")
    label_ports(lay.Painter(layout, top), lay.place(top, device))
    return top


def nmos_ring(layout):
    top = layout.create_cell("nmos_ring")
    device = lay.mos(layout, "n", width=1.0, length=0.5, fingers=2, tap=False, name="nmos_ring_mos")
    box = device.box()
    outline = tuple(round(v * layout.dbu, 3) for v in (box.left, box.bottom, box.right, box.top))
    ring = lay.guard_ring(layout, outline, contents=outline, name="nmos_ring_ptap")
    paint = lay.Painter(layout, top)
    label_ports(paint, lay.place(top, device))
    paint.label("met1", "b", lay.place(top, ring)["ring"][0][1])
    return top


def nmos_stacks(layout):
    top = layout.create_cell("nmos_stacks")
    device = lay.mos(layout, "n", width=1.0, length=0.35, fingers=2, name="nmos_stacks_mos")
    paint = lay.Painter(layout, top)
    terminals = lay.place(top, device)
    box = device.box()

    # drain to met2 on the right, source to met4 on the right, gate to met3 on the left
    routes = (("d", "met2", box.right + 500), ("s", "met4", box.right + 500), ("g", "met3", box.left - 1500))
    for port, metal, x in routes:
        strap = terminals.pop(port)[0][1]
        stack = lay.via_stack(layout, "met1", metal, 1.0, 1.0, name=f"nmos_stacks_{port}_via")
        y = strap.top - stack.box().height() if port != "s" else strap.bottom
        placed = lay.place(top, stack, x, y)["top"][0][1]
        paint.box("met1", min(strap.right, x) - 10, strap.bottom, max(strap.left, x + 1000) + 10, strap.top)
        paint.label(metal, port, placed)
    label_ports(paint, terminals)
    return top


def nmos_l1_f8(layout):
    top = layout.create_cell("nmos_l1_f8")
    device = lay.mos(layout, "n", width=5.0, length=1.0, fingers=8, name="nmos_l1_f8_mos")
    label_ports(lay.Painter(layout, top), lay.place(top, device))
    return top


def pmos_l05_f8(layout):
    top = layout.create_cell("pmos_l05_f8")
    device = lay.mos(layout, "p", width=4.0, length=0.5, fingers=8, name="pmos_l05_f8_mos")
    label_ports(lay.Painter(layout, top), lay.place(top, device))
    return top


CELLS = {
    "stack_li_m4": stack_li_m4,
    "nmos_f4": nmos_f4,
    "pmos_f3": pmos_f3,
    "nmos_ring": nmos_ring,
    "nmos_stacks": nmos_stacks,
    "nmos_l1_f8": nmos_l1_f8,
    "pmos_l05_f8": pmos_l05_f8,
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
