"""SKY130 layout primitives"""

import math
from dataclasses import dataclass, field

import klayout.db as kdb

from veralo import tech as techmod
from veralo.tech import GRID_NM

MIN_LENGTH_UM = 0.35
METALS = ("li", "met1", "met2", "met3", "met4")

# cut layer between each metal and the one above, with its size, spacing and enclosure rules
CUTS = {
    "li": ("mcon", "ct.1", "ct.2", None, "m1.5"),
    "met1": ("via", "via.1a", "via.2", "via.5a", "m2.5"),
    "met2": ("via2", "via2.1a", "via2.2", "via2.5", "via2.5"),
    "met3": ("via3", "via3.1", "via3.2", "via3.5", "m4.3"),
}

# kit layer names of each metal, for pins and labels
METAL_LAYER_NAMES = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}

# width and area rules of each metal
METAL_RULES = {
    "li": ("li.1", "li.6"),
    "met1": ("m1.1", "m1.6"),
    "met2": ("m2.1", "m2.6"),
    "met3": ("m3.1", "m3.6"),
    "met4": ("m4.1", "m4.4a"),
}


class LayoutError(ValueError):
    """A primitive's parameter that breaks a rule; the message names the parameter and the rule."""


@dataclass
class Drawn:
    """A drawn primitive: its cell and the shapes of its terminals in the cell's own frame (nm)."""
    cell: kdb.Cell
    terminals: dict = field(default_factory=dict)

    def box(self):
        return self.cell.bbox()


def nm(value_um):
    """Round a length in um up to the 5 nm grid, in nm."""
    return int(math.ceil(round(value_um * 1000.0, 3) / GRID_NM) * GRID_NM)


def snap(value_nm):
    return int(round(value_nm / GRID_NM)) * GRID_NM


def on_grid(name, value_um, rule="x.1b"):
    if abs(value_um * 1000.0 / GRID_NM - round(value_um * 1000.0 / GRID_NM)) > 1e-6:
        raise LayoutError(f"{name} = {value_um} um is off the {GRID_NM} nm grid ({rule})")


class Painter:
    """Draws boxes on named kit layers into one cell."""

    def __init__(self, layout, cell, kit="sky130A"):
        self.layout = layout
        self.cell = cell
        self.tech = techmod.load(kit)
        self.indices = {}

    def rule(self, name):
        return nm(self.tech.rule(name))

    def index(self, name):
        if name not in self.indices:
            layer, datatype = self.tech.layer(name)
            self.indices[name] = self.layout.layer(layer, datatype)
        return self.indices[name]

    def box(self, name, x0, y0, x1, y1):
        box = kdb.Box(snap(min(x0, x1)), snap(min(y0, y1)), snap(max(x0, x1)), snap(max(y0, y1)))
        self.cell.shapes(self.index(name)).insert(box)
        return box

    def label(self, metal, text, box):
        self.cell.shapes(self.index(f"{METAL_LAYER_NAMES[metal]}.pin")).insert(box)
        centre = box.center()
        self.cell.shapes(self.index(f"{METAL_LAYER_NAMES[metal]}.label")).insert(
            kdb.Text(text, kdb.Trans(centre.x, centre.y)))


def new_cell(layout, name):
    if layout.dbu != 0.001:
        raise LayoutError(f"layout dbu is {layout.dbu} um; primitives draw in 1 nm units")
    if layout.has_cell(name):
        raise LayoutError(f"cell name '{name}' is already used in this layout")
    return layout.create_cell(name)


def cut_array(span, size, space, enclosure):
    """Positions (lower edges, nm) of the most cuts that fit in a span with the given edge enclosure."""
    room = span - 2 * enclosure
    if room < size:
        return []
    count = (room + space) // (size + space)
    used = count * size + (count - 1) * space
    start = enclosure + snap((room - used) / 2)
    return [start + i * (size + space) for i in range(count)]


def check_layer(name, value):
    if value not in METALS:
        raise LayoutError(f"{name} = '{value}' is not a layer of the stack (one of {', '.join(METALS)})")


def via_stack(layout, bottom, top, width, height, name=None, kit="sky130A"):
    """Stack from one metal to another over a width x height area (um), with a full cut array on each level."""
    kit_tech = techmod.load(kit)
    check_layer("bottom", bottom)
    check_layer("top", top)
    low, high = METALS.index(bottom), METALS.index(top)
    if low >= high:
        raise LayoutError(f"bottom = '{bottom}' must lie below top = '{top}'")
    on_grid("width", width)
    on_grid("height", height)
    w, h = nm(width), nm(height)

    # check every level before drawing
    for metal in METALS[low:high + 1]:
        width_rule, area_rule = METAL_RULES[metal]
        if min(w, h) < nm(kit_tech.rule(width_rule)):
            raise LayoutError(f"stack {width} x {height} um is narrower than {metal}'s minimum width "
                              f"({width_rule}, {kit_tech.rule(width_rule)} um)")
        if w * h < kit_tech.rule(area_rule) * 1e6 - 1e-6:
            raise LayoutError(f"stack {width} x {height} um is under {metal}'s minimum area "
                              f"({area_rule}, {kit_tech.rule(area_rule)} um2)")
    arrays = {}
    for metal in METALS[low:high]:
        cut, size_rule, space_rule, below_rule, above_rule = CUTS[metal]
        size, space = nm(kit_tech.rule(size_rule)), nm(kit_tech.rule(space_rule))
        enclosure = max(nm(kit_tech.rule(r)) for r in (below_rule, above_rule) if r)
        xs, ys = cut_array(w, size, space, enclosure), cut_array(h, size, space, enclosure)
        if not xs or not ys:
            raise LayoutError(f"stack {width} x {height} um holds no {cut} cut "
                              f"({size_rule} {size / 1000} um with {enclosure / 1000} um enclosure)")
        arrays[cut] = (size, xs, ys)

    cell = new_cell(layout, name or f"via_{bottom}_{top}_{w}x{h}")
    paint = Painter(layout, cell, kit)
    for metal in METALS[low:high + 1]:
        paint.box(metal, 0, 0, w, h)
    for cut, (size, xs, ys) in arrays.items():
        for x in xs:
            for y in ys:
                paint.box(cut, x, y, x + size, y + size)

    box = kdb.Box(0, 0, w, h)
    return Drawn(cell, {"bottom": [(bottom, box)], "top": [(top, box)]})


def contact_strip(paint, box, cut, size_rule, space_rule, end_enclosure):
    """One row of cuts along the longer side of a box, centred across it."""
    size, space = paint.rule(size_rule), paint.rule(space_rule)
    horizontal = box.width() >= box.height()
    span, across = (box.width(), box.height()) if horizontal else (box.height(), box.width())
    if across < size:
        raise LayoutError(f"a {across / 1000} um strip is too narrow for {cut} ({size_rule}, {size / 1000} um)")
    offset = snap((across - size) / 2)
    for a in cut_array(span, size, space, end_enclosure):
        if horizontal:
            paint.box(cut, box.left + a, box.bottom + offset, box.left + a + size, box.bottom + offset + size)
        else:
            paint.box(cut, box.left + offset, box.bottom + a, box.left + offset + size, box.bottom + a + size)


def tap_strip(paint, kind, x0, x1, yc):
    """Body tap along x centred at yc, contacted up to met1; returns the tap and its met1."""
    licon = paint.rule("licon.1")
    tap_height = licon + 2 * paint.rule("licon.7")
    tap = paint.box("tap", x0, yc - tap_height // 2, x1, yc + tap_height // 2)
    implant = "psdm" if kind == "n" else "nsdm"
    grow = paint.rule(f"{implant}.enclosure")
    paint.box(implant, tap.left - grow, tap.bottom - grow, tap.right + grow, tap.top + grow)
    contact_strip(paint, tap, "licon", "licon.1", "licon.2", paint.rule("licon.7"))
    paint.box("li", tap.left, tap.bottom, tap.right, tap.top)
    mcon = paint.rule("ct.1")
    metal_height = mcon + 2 * paint.rule("m1.5")
    metal = paint.box("met1", tap.left, yc - metal_height // 2, tap.right, yc + metal_height // 2)
    contact_strip(paint, metal, "mcon", "ct.1", "ct.2", paint.rule("m1.5"))
    return tap, metal


def mos(layout, kind, width, length, fingers, tap=True, name=None, kit="sky130A"):
    """Multi-finger LVT MOS: fingers of width x length (um) with gate, source, drain and body straps on met1."""
    kit_tech = techmod.load(kit)
    if kind not in ("n", "p"):
        raise LayoutError(f"kind = '{kind}' must be 'n' (nfet_01v8_lvt) or 'p' (pfet_01v8_lvt)")
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise LayoutError(f"fingers = {fingers!r} must be a whole number of at least 1")
    if length < MIN_LENGTH_UM - 1e-9:
        raise LayoutError(f"length = {length} um is under {MIN_LENGTH_UM} um, the shortest L of the "
                          f"LVT devices (poly.1b for pfet_01v8_lvt, the project's rule for both)")
    if kind == "p" and not tap:
        raise LayoutError("tap = False would leave the PMOS n-well without a contacted n-tap (nwell.4)")
    if width < kit_tech.rule("diff/tap.2") - 1e-9:
        raise LayoutError(f"width = {width} um is under the transistor width rule "
                          f"(diff/tap.2, {kit_tech.rule('diff/tap.2')} um)")
    on_grid("length", length)
    on_grid("width", width)

    cell = new_cell(layout, name or f"{kind}fet_lvt_w{nm(width)}_l{nm(length)}_f{fingers}")
    paint = Painter(layout, cell, kit)

    w, l = nm(width), nm(length)
    licon, licon_space = paint.rule("licon.1"), paint.rule("licon.2")
    to_gate = paint.rule("licon.11")
    diff_end = paint.rule("licon.5c")
    li_end = paint.rule("li.5")
    mcon = paint.rule("ct.1")
    m1_side, m1_end = paint.rule("m1.4"), paint.rule("m1.5")
    m1_space = paint.rule("m1.2")

    # diffusion and gates
    inner = licon + 2 * to_gate
    outer = diff_end + licon + to_gate
    diff_length = 2 * outer + fingers * l + (fingers - 1) * inner
    diff = paint.box("diff", 0, 0, diff_length, w)
    gates = [outer + i * (l + inner) for i in range(fingers)]
    columns = [outer - to_gate - licon] + [g + l + to_gate for g in gates]

    implant = "nsdm" if kind == "n" else "psdm"
    grow = paint.rule(f"{implant}.enclosure")
    paint.box(implant, -grow, -grow, diff_length + grow, w + grow)
    vt_grow = paint.rule("lvtn.4b")
    paint.box("lvtn", -vt_grow, -vt_grow, diff_length + vt_grow, w + vt_grow)

    # poly fingers and gate bar
    endcap = paint.rule("poly.8")
    to_diffusion = paint.rule("licon.14") if kind == "n" else paint.rule("licon.9")
    gate_contact_y = w + max(to_diffusion, li_end - diff_end + paint.rule("li.3")) + 2 * GRID_NM
    bar_bottom = gate_contact_y - paint.rule("licon.8a")
    bar_top = gate_contact_y + licon + paint.rule("licon.8a")
    for g in gates:
        paint.box("poly", g, -endcap, g + l, bar_top)
    paint.box("poly", gates[0], bar_bottom, gates[-1] + l, bar_top)
    gate_cuts = []
    for g in gates:
        x = g + snap((l - licon) / 2)
        paint.box("licon", x, gate_contact_y, x + licon, gate_contact_y + licon)
        gate_cuts.append(x)
    npc = paint.rule("npc.enclosure")
    paint.box("npc", gate_cuts[0] - npc, gate_contact_y - npc, gate_cuts[-1] + licon + npc,
              gate_contact_y + licon + npc)

    # gate strap on li, brought out on met1 left of the device
    pad = max(nm(0.4), mcon + 2 * m1_end)
    pad_right = columns[0] - m1_side - m1_space
    pad_left = pad_right - pad
    li_bar = paint.box("li", pad_left, gate_contact_y, gate_cuts[-1] + licon + li_end,
                       gate_contact_y + licon)
    pad_bottom = gate_contact_y + licon // 2 - pad // 2
    gate_pad = paint.box("met1", pad_left, pad_bottom, pad_right, pad_bottom + pad)
    mx = pad_left + (pad - mcon) // 2
    paint.box("mcon", mx, li_bar.bottom, mx + mcon, li_bar.top)

    # source and drain columns
    sd_cuts = cut_array(w, licon, licon_space, diff_end)
    li_bottom = sd_cuts[0] - li_end
    li_top = sd_cuts[-1] + licon + li_end
    mcon_ys = cut_array(li_top - li_bottom, mcon, paint.rule("ct.2"), 0)
    bus = mcon + 2 * m1_end
    source_bus_top = li_bottom - m1_end - m1_space
    drain_bus_bottom = gate_pad.top + m1_space
    sources, drains = [], []
    for index, x in enumerate(columns):
        for y in sd_cuts:
            paint.box("licon", x, y, x + licon, y + licon)
        paint.box("li", x, li_bottom, x + licon, li_top)
        for y in mcon_ys:
            paint.box("mcon", x, li_bottom + y, x + mcon, li_bottom + y + mcon)
        column_top = li_bottom + mcon_ys[-1] + mcon + m1_end
        column_bottom = li_bottom + mcon_ys[0] - m1_end
        if index % 2 == 0:
            paint.box("met1", x - m1_side, source_bus_top, x + licon + m1_side, column_top)
            sources.append(x)
        else:
            paint.box("met1", x - m1_side, column_bottom, x + licon + m1_side, drain_bus_bottom)
            drains.append(x)
    source_bus = paint.box("met1", sources[0] - m1_side, source_bus_top - bus,
                           sources[-1] + licon + m1_side, source_bus_top)
    drain_bus = paint.box("met1", drains[0] - m1_side, drain_bus_bottom,
                          drains[-1] + licon + m1_side, drain_bus_bottom + bus)

    terminals = {"d": [("met1", drain_bus)], "g": [("met1", gate_pad)], "s": [("met1", source_bus)]}

    # body tap below the source bus
    left, right = min(pad_left, -grow), max(diff_length, drain_bus.right)
    if tap:
        tap_metal_height = mcon + 2 * m1_end
        tap_centre = source_bus.bottom - m1_space - tap_metal_height // 2
        tap_box, tap_metal = tap_strip(paint, kind, left, right, tap_centre)
        terminals["b"] = [("met1", tap_metal)]

    # n-well of the PMOS
    if kind == "p":
        well = paint.rule("diff/tap.8")
        bbox = cell.bbox()
        paint.box("nwell", min(left, -well) - well, tap_box.bottom - paint.rule("diff/tap.10"),
                  max(right, diff_length + well) + well, max(w + well, bbox.top))
    return Drawn(cell, terminals)


def guard_ring(layout, box, spacing=None, width=None, pitch=None, contents=None, name=None, kit="sky130A"):
    """Closed p-tap ring around a box (um: left, bottom, right, top), strapped on li and met1."""
    kit_tech = techmod.load(kit)
    licon = kit_tech.rule("licon.1")
    min_spacing = kit_tech.rule("diff/tap.3")
    min_width = licon + 2 * kit_tech.rule("licon.7")
    min_pitch = licon + kit_tech.rule("licon.2")
    spacing = min_spacing if spacing is None else spacing
    width = min_width if width is None else width
    pitch = min_pitch if pitch is None else pitch

    if len(box) != 4 or box[2] <= box[0] or box[3] <= box[1]:
        raise LayoutError(f"box = {box} must be (left, bottom, right, top) with right > left and top > bottom")
    if spacing < min_spacing - 1e-9:
        raise LayoutError(f"spacing = {spacing} um is under the tap to diffusion spacing (diff/tap.3, {min_spacing} um)")
    if width < min_width - 1e-9:
        raise LayoutError(f"width = {width} um is under a contacted tap's width (licon.1 + 2 x licon.7, {min_width} um)")
    if pitch < min_pitch - 1e-9:
        raise LayoutError(f"pitch = {pitch} um is under the contact pitch (licon.1 + licon.2, {round(min_pitch, 3)} um)")
    for label, value in (("spacing", spacing), ("width", width), ("pitch", pitch)) + tuple(zip(("box",) * 4, box)):
        on_grid(label, value)
    if contents is not None:
        if not (box[0] <= contents[0] and box[1] <= contents[1] and box[2] >= contents[2] and box[3] >= contents[3]):
            raise LayoutError(f"ring box {tuple(box)} is smaller than its contents {tuple(contents)} "
                              f"(the ring must keep diff/tap.3 from everything it encloses)")

    cell = new_cell(layout, name or "ptap_ring")
    paint = Painter(layout, cell, kit)
    x0, y0, x1, y1 = (nm(v) for v in box)
    gap, ring = nm(spacing), nm(width)
    inner = (x0 - gap, y0 - gap, x1 + gap, y1 + gap)
    outer = (inner[0] - ring, inner[1] - ring, inner[2] + ring, inner[3] + ring)
    grow = paint.rule("psdm.enclosure")
    m1_end = paint.rule("m1.5")
    mcon = paint.rule("ct.1")
    metal = mcon + 2 * m1_end
    trim = (ring - metal) // 2
    step = nm(pitch)
    licon_size = paint.rule("licon.1")
    for layer, shift in (("tap", 0), ("li", 0), ("psdm", -grow), ("met1", trim)):
        ring_sides(paint, layer, shrink(outer, shift), shrink(inner, -shift))

    # contacts along each side, at the pitch, clear of the corners
    for horizontal, fixed0, start, stop in (
            (True, outer[1], outer[0], outer[2]), (True, inner[3], outer[0], outer[2]),
            (False, outer[0], inner[1] + licon_size, inner[3] - licon_size),
            (False, inner[2], inner[1] + licon_size, inner[3] - licon_size)):
        span = stop - start
        for cut, size, space, enclosure in (("licon", licon_size, step - licon_size, paint.rule("licon.7")),
                                            ("mcon", mcon, max(step, mcon + paint.rule("ct.2")) - mcon,
                                             trim + m1_end)):
            along = cut_array(span, size, space, enclosure)
            across = fixed0 + (ring - size) // 2
            for a in along:
                if horizontal:
                    paint.box(cut, start + a, across, start + a + size, across + size)
                else:
                    paint.box(cut, across, start + a, across + size, start + a + size)

    metal_box = kdb.Box(outer[0] + trim, outer[1] + trim, outer[2] - trim, outer[1] + trim + metal)
    return Drawn(cell, {"ring": [("met1", metal_box)]})


def shrink(box, amount):
    return (box[0] + amount, box[1] + amount, box[2] - amount, box[3] - amount)


def ring_sides(paint, layer, outer, inner):
    """Four boxes that make a closed ring between an outer and an inner rectangle."""
    paint.box(layer, outer[0], outer[1], outer[2], inner[1])
    paint.box(layer, outer[0], inner[3], outer[2], outer[3])
    paint.box(layer, outer[0], inner[1], inner[0], inner[3])
    paint.box(layer, inner[2], inner[1], outer[2], inner[3])


def place(parent, drawn, x=0, y=0):
    """Instantiate a drawn primitive in a parent cell, moved by (x, y) nm; returns its terminals there."""
    trans = kdb.Trans(snap(x), snap(y))
    parent.insert(kdb.CellInstArray(drawn.cell.cell_index(), trans))
    return {name: [(layer, box.transformed(trans)) for layer, box in shapes]
            for name, shapes in drawn.terminals.items()}
