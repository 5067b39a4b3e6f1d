"""SKY130 layout primitives"""

import math
from dataclasses import dataclass, field
from fractions import Fraction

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
class Finger:
    """One drawn transistor finger: its nets, size (um) and its share of the source and drain diffusion each side.

    left and right are the nets of the diffusion before and after the gate along the row. A region between two
    gates is shared half and half by them; a region at a row end belongs whole to its one gate. Areas are in um2
    and perimeters in um, each region counted with its gate edges, as Magic extracts it.
    """
    kind: str
    width: float
    length: float
    gate: str
    left: str
    right: str
    left_area: float
    left_perimeter: float
    right_area: float
    right_perimeter: float

    def renamed(self, names):
        """The same finger with its nets renamed by a dict; nets not in it keep their name."""
        return Finger(self.kind, self.width, self.length, names.get(self.gate, self.gate),
                      names.get(self.left, self.left), names.get(self.right, self.right), self.left_area,
                      self.left_perimeter, self.right_area, self.right_perimeter)


@dataclass
class Drawn:
    """A drawn primitive: its cell, the shapes of its terminals in the cell's own frame (nm) and its fingers."""
    cell: kdb.Cell
    terminals: dict = field(default_factory=dict)
    devices: list = field(default_factory=list)

    def box(self):
        return self.cell.bbox()


def junction_totals(devices):
    """Source and drain area (um2) and perimeter (um) of a list of fingers, summed on each net."""
    totals = {}
    for finger in devices:
        for net, area, perimeter in ((finger.left, finger.left_area, finger.left_perimeter),
                                     (finger.right, finger.right_area, finger.right_perimeter)):
            entry = totals.setdefault(net, {"area": 0.0, "perimeter": 0.0})
            entry["area"] += area
            entry["perimeter"] += perimeter
    return {net: {key: round(value, 6) for key, value in entry.items()} for net, entry in totals.items()}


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

    def text(self, metal, text, box):
        """A text on the metal's label layer, with no pin: Magic reads it as a net name, not a port."""
        centre = box.center()
        self.cell.shapes(self.index(f"{METAL_LAYER_NAMES[metal]}.label")).insert(
            kdb.Text(text, kdb.Trans(centre.x, centre.y)))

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


def stack_ohm(layout, drawn, kit="sky130A"):
    """Hand figure of a via stack's resistance (ohm): on each level, Magic's ohms per cut over the drawn cut count."""
    kit_tech = techmod.load(kit)
    ohms = techmod.read_magic_contacts(kit_tech.root / "libs.tech" / "magic" / f"{kit}.tech")
    total, levels = 0.0, 0
    for cut, per_cut in ohms.items():
        index = layout.find_layer(*kit_tech.layer(cut))
        count = 0 if index is None else sum(1 for _ in drawn.cell.begin_shapes_rec(index))
        if count:
            total += per_cut / count
            levels += 1
    if not levels:
        raise LayoutError(f"cell {drawn.cell.name} holds no cut of {', '.join(ohms)}")
    return total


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


def check_kind(kind):
    if kind not in ("n", "p"):
        raise LayoutError(f"kind = '{kind}' must be 'n' (nfet_01v8_lvt) or 'p' (pfet_01v8_lvt)")


def check_length(name, value):
    if value < MIN_LENGTH_UM - 1e-9:
        raise LayoutError(f"{name} = {value} um is under {MIN_LENGTH_UM} um, the shortest L of the LVT devices "
                          f"(poly.1b for pfet_01v8_lvt, the project's rule for both)")
    on_grid(name, value)


def check_width(name, value, kit_tech):
    if value < kit_tech.rule("diff/tap.2") - 1e-9:
        raise LayoutError(f"{name} = {value} um is under the transistor width rule "
                          f"(diff/tap.2, {kit_tech.rule('diff/tap.2')} um)")
    on_grid(name, value)


def check_count(name, value, least=1):
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise LayoutError(f"{name} = {value!r} must be a whole number of at least {least}")


LICON_COLUMNS_MAX = 3

# Licon columns of one source or drain stand this far apart (nm): licon.2 asks 0.17 um, but Magic's GDS reading
# grows each cut by 0.085 um and shrinks it back, which merges cuts 0.17 um apart into one contact region. It
# extracts a merged region with its diffusion resistance taken to the region's centre, so a merged third column
# costs as much diffusion resistance as it saves in contact resistance. At 0.18 um each column stays a region.
LICON_COLUMN_GAP_NM = 180


def check_licon_columns(licon_columns, drain_columns):
    """Check both column counts; returns the drain's, which defaults to the source's."""
    if drain_columns is None:
        drain_columns = licon_columns
    for name, value in (("licon_columns", licon_columns), ("drain_columns", drain_columns)):
        if not isinstance(value, int) or isinstance(value, bool) or not 1 <= value <= LICON_COLUMNS_MAX:
            raise LayoutError(f"{name} = {value!r} must be a whole number from 1 to {LICON_COLUMNS_MAX} "
                              f"(licon columns on each source and drain)")
    return drain_columns


def contact_width(rule, licon_columns):
    """Width (nm) of licon_columns licon columns, LICON_COLUMN_GAP_NM apart; rule gives a rule's value in nm."""
    licon = rule("licon.1")
    return licon_columns * licon + (licon_columns - 1) * LICON_COLUMN_GAP_NM


def sd_contact(paint, x, width_nm, licon_columns):
    """One source or drain contact at x: licon columns over the diffusion, li over them, mcon on the li.

    Returns the li box and the box around its mcon cuts, which a met1 strap must cover.
    """
    licon, space = paint.rule("licon.1"), paint.rule("licon.2")
    mcon = paint.rule("ct.1")
    li_end = paint.rule("li.5")
    ys = cut_array(width_nm, licon, space, paint.rule("licon.5c"))
    for column in range(licon_columns):
        cx = x + column * (licon + LICON_COLUMN_GAP_NM)
        for y in ys:
            paint.box("licon", cx, y, cx + licon, y + licon)
    cw = contact_width(paint.rule, licon_columns)
    li = paint.box("li", x, ys[0] - li_end, x + cw, ys[-1] + licon + li_end)

    # mcon array on the li
    cuts = None
    for mx in cut_array(cw, mcon, paint.rule("ct.2"), 0):
        for my in cut_array(li.height(), mcon, paint.rule("ct.2"), 0):
            cut = paint.box("mcon", x + mx, li.bottom + my, x + mx + mcon, li.bottom + my + mcon)
            cuts = cut if cuts is None else cuts + cut
    return li, cuts


def diffusion(paint, kind, length, w):
    """Diffusion of length x w (nm) at the origin, with its source and drain implant and lvtn."""
    paint.box("diff", 0, 0, length, w)
    implant = "nsdm" if kind == "n" else "psdm"
    grow = paint.rule(f"{implant}.enclosure")
    paint.box(implant, -grow, -grow, length + grow, w + grow)
    vt_grow = paint.rule("lvtn.4b")
    paint.box("lvtn", -vt_grow, -vt_grow, length + vt_grow, w + vt_grow)
    return grow


def column_plan(rule, lengths, widths):
    """Where a row's contact columns and gates start (nm), from each gate's L and each column's width (nm).

    Returns the column x, the gate x and the diffusion length; the diffusion starts at x = 0.
    """
    to_gate, diff_end = rule("licon.11"), rule("licon.5c")
    columns, gates = [], []
    x = diff_end
    for index, cw in enumerate(widths):
        columns.append(x)
        x += cw + to_gate
        if index < len(lengths):
            gates.append(x)
            x += lengths[index] + to_gate
    return columns, gates, x - to_gate + diff_end


def plan_fingers(kind, w, lengths, gates, nets, starts, diff_length):
    """Finger records of one diffusion row: gate nets, column nets, gate x and lengths in nm."""
    edges = [0] + [edge for start, length in zip(starts, lengths) for edge in (start, start + length)] + [diff_length]
    regions = []
    for index in range(len(nets)):
        span = edges[2 * index + 1] - edges[2 * index]
        share = 1.0 if index in (0, len(nets) - 1) else 0.5
        regions.append((share * span * w / 1e6, share * 2 * (span + w) / 1e3))
    fingers = []
    for index, (gate, length) in enumerate(zip(gates, lengths)):
        (left_area, left_perimeter), (right_area, right_perimeter) = regions[index], regions[index + 1]
        fingers.append(Finger(kind, w / 1000, length / 1000, gate, nets[index], nets[index + 1], left_area,
                              left_perimeter, right_area, right_perimeter))
    return fingers


def finger_plan(rule, l, fingers, licon_columns, drain_columns):
    """Where a mos() row's columns and gates start (nm): contact widths, column and gate x, diffusion length."""
    source_width, drain_width = contact_width(rule, licon_columns), contact_width(rule, drain_columns)
    widths = [drain_width if i % 2 else source_width for i in range(fingers + 1)]
    columns, gates, diff_length = column_plan(rule, [l] * fingers, widths)
    return widths, columns, gates, diff_length


def mos_junctions(width, length, fingers, licon_columns=1, drain_columns=None, kit="sky130A"):
    """Source and drain diffusion of mos(): total area (um2) and perimeter (um) of each, keys as, ad, ps, pd.

    Each region between gates, or between a gate and the diffusion's end, counts whole, its gate edges included,
    as Magic extracts it; a region shared by two fingers counts once.
    """
    check_count("fingers", fingers)
    drain_columns = check_licon_columns(licon_columns, drain_columns)
    kit_tech = techmod.load(kit)
    w, l = nm(width), nm(length)
    _, _, gates, diff_length = finger_plan(lambda name: nm(kit_tech.rule(name)), l, fingers, licon_columns,
                                           drain_columns)
    nets = ["d" if i % 2 else "s" for i in range(fingers + 1)]
    totals = junction_totals(plan_fingers("n", w, [l] * fingers, ["g"] * fingers, nets, gates, diff_length))
    drain = totals.get("d", {"area": 0.0, "perimeter": 0.0})
    return {"as": totals["s"]["area"], "ad": drain["area"], "ps": totals["s"]["perimeter"],
            "pd": drain["perimeter"]}


def mos(layout, kind, width, length, fingers, tap=True, licon_columns=1, drain_columns=None, name=None,
        kit="sky130A"):
    """Multi-finger LVT MOS: fingers of width x length (um) with gate, source, drain and body straps on met1."""
    kit_tech = techmod.load(kit)
    check_kind(kind)
    check_count("fingers", fingers)
    drain_columns = check_licon_columns(licon_columns, drain_columns)
    check_length("length", length)
    if kind == "p" and not tap:
        raise LayoutError("tap = False would leave the PMOS n-well without a contacted n-tap (nwell.4)")
    check_width("width", width, kit_tech)

    suffix = f"_c{licon_columns}" if licon_columns > 1 else ""
    suffix += f"_d{drain_columns}" if drain_columns != licon_columns else ""
    cell = new_cell(layout, name or f"{kind}fet_lvt_w{nm(width)}_l{nm(length)}_f{fingers}{suffix}")
    paint = Painter(layout, cell, kit)

    w, l = nm(width), nm(length)
    licon = paint.rule("licon.1")
    source_width, drain_width = contact_width(paint.rule, licon_columns), contact_width(paint.rule, drain_columns)
    diff_end = paint.rule("licon.5c")
    li_end = paint.rule("li.5")
    mcon = paint.rule("ct.1")
    m1_side, m1_end = paint.rule("m1.4"), paint.rule("m1.5")
    m1_space = paint.rule("m1.2")

    # diffusion and gates, with room between gates for the contact columns; sources have even indices
    widths, columns, gates, diff_length = finger_plan(paint.rule, l, fingers, licon_columns, drain_columns)
    grow = diffusion(paint, kind, diff_length, w)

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
    bus = mcon + 2 * m1_end
    sources, drains = [], []
    for index, (x, cw) in enumerate(zip(columns, widths)):
        li, cuts = sd_contact(paint, x, w, drain_columns if index % 2 else licon_columns)
        column_top, column_bottom = cuts.top + m1_end, cuts.bottom - m1_end
        if index == 0:
            source_bus_top = li.bottom - m1_end - m1_space
            drain_bus_bottom = gate_pad.top + m1_space
        if index % 2 == 0:
            paint.box("met1", x - m1_side, source_bus_top, x + cw + m1_side, column_top)
            sources.append(x)
        else:
            paint.box("met1", x - m1_side, column_bottom, x + cw + m1_side, drain_bus_bottom)
            drains.append(x)
    source_bus = paint.box("met1", sources[0] - m1_side, source_bus_top - bus,
                           sources[-1] + source_width + m1_side, source_bus_top)
    drain_bus = paint.box("met1", drains[0] - m1_side, drain_bus_bottom,
                          drains[-1] + drain_width + m1_side, drain_bus_bottom + bus)

    terminals = {"d": [("met1", drain_bus)], "g": [("met1", gate_pad)], "s": [("met1", source_bus)]}
    nets = ["d" if i % 2 else "s" for i in range(fingers + 1)]
    devices = plan_fingers(kind, w, [l] * fingers, ["g"] * fingers, nets, gates, diff_length)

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
    return Drawn(cell, terminals, devices)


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


# matched rows: pairs and mirrors

TRACK_PITCH_NM = 400
BUS_PITCH_NM = 460
RISER_PITCH_NM = 700


def via1_pad(paint, x, y):
    """One via centred at (x, y) with a met2 pad that also holds a via2 above it; returns the pad."""
    via = paint.rule("via.1a")
    paint.box("via", x - via // 2, y - via // 2, x - via // 2 + via, y - via // 2 + via)
    half = (paint.rule("via2.1a") + 2 * paint.rule("via2.5")) // 2
    return paint.box("met2", x - half, y - half, x + half, y + half)


def via2_pad(paint, x, y):
    """One via2 centred at (x, y) with met2 and met3 pads; returns the met3 pad."""
    via = paint.rule("via2.1a")
    paint.box("via2", x - via // 2, y - via // 2, x - via // 2 + via, y - via // 2 + via)
    below = via // 2 + paint.rule("via2.5")
    paint.box("met2", x - below, y - below, x + below, y + below)
    half = via // 2 + paint.rule("m3.4")
    return paint.box("met3", x - half, y - half, x + half, y + half)


def check_net_columns(licon_columns, columns):
    """Licon column count of every net of a row's columns, from a dict of counts that defaults to one."""
    counts = {net: 1 for net in columns}
    if licon_columns is None:
        return counts
    if not isinstance(licon_columns, dict):
        raise LayoutError(f"licon_columns = {licon_columns!r} must be a dict of licon column counts by net")
    for net, value in licon_columns.items():
        if net not in counts:
            raise LayoutError(f"licon_columns names net {net!r}, which no column of the row holds")
        if not isinstance(value, int) or isinstance(value, bool) or not 1 <= value <= LICON_COLUMNS_MAX:
            raise LayoutError(f"licon_columns[{net!r}] = {value!r} must be a whole number from 1 to "
                              f"{LICON_COLUMNS_MAX} (licon columns on each of the net's sources or drains)")
        counts[net] = value
    return counts


def mos_row(layout, kind, width, lengths, gates, columns, tracks, buses, rail=None, tap=False, licon_columns=None,
            name=None, kit="sky130A"):
    """One diffusion row of LVT fingers: gate nets on li and met1 tracks above it, source and drain nets on buses below.

    gates holds the gate net of each finger and lengths its L (um); columns holds the net of each source or drain
    column, one more than the fingers. tracks and buses list the gate and column nets outward from the diffusion.
    The last bus is met1 and the others met2. A rail track runs the whole row; rail columns at the row ends also
    reach up to it. With tap, a body tap runs under the last bus, which must be the rail. licon_columns gives the
    licon column count of a net's columns (1 to 3, default 1).
    """
    kit_tech = techmod.load(kit)
    check_kind(kind)
    check_width("width", width, kit_tech)
    if len(gates) < 1 or len(lengths) != len(gates) or len(columns) != len(gates) + 1:
        raise LayoutError(f"{len(gates)} gates, {len(lengths)} lengths and {len(columns)} columns do not make a row "
                          f"(one length per gate and one column more than the gates)")
    for length in lengths:
        check_length("length", length)
    counts = check_net_columns(licon_columns, columns)
    missing = sorted({g for g in gates if g not in tracks} | {c for c in columns if c not in buses})
    if missing:
        raise LayoutError(f"nets {missing} have no track or bus in this row")
    idle = [net for net in tracks if net not in gates]
    if idle:
        raise LayoutError(f"tracks {idle} have no gate in this row")
    idle = [net for net in buses if net not in columns and not (tap and net == rail)]
    if idle:
        raise LayoutError(f"buses {idle} have no column in this row")
    if tap and (rail is None or buses[-1] != rail):
        raise LayoutError("tap = True needs the rail as the last bus, which the body tap joins")
    if kind == "p" and not tap:
        raise LayoutError("tap = False would leave the PMOS n-well without a contacted n-tap (nwell.4)")

    cell = new_cell(layout, name or f"{kind}row_{len(gates)}")
    paint = Painter(layout, cell, kit)
    w = nm(width)
    licon = paint.rule("licon.1")
    li_end, li_space = paint.rule("li.5"), paint.rule("li.3")
    diff_end = paint.rule("licon.5c")
    mcon, m1_end, m1_space = paint.rule("ct.1"), paint.rule("m1.5"), paint.rule("m1.2")
    m1_side = paint.rule("m1.4")
    via, via_end, via_side = paint.rule("via.1a"), paint.rule("via.5a"), paint.rule("via.4a")
    strip = via + 2 * via_side
    m2_end = paint.rule("m2.5")

    # diffusion, implants and gates, each column as wide as its licon columns
    widths = [contact_width(paint.rule, counts[net]) for net in columns]
    xs, starts, diff_length = column_plan(paint.rule, [nm(length) for length in lengths], widths)
    diffusion(paint, kind, diff_length, w)
    centres = [x + cw // 2 for x, cw in zip(xs, widths)]
    straps = [(min(c - strip // 2, x - m1_side), max(c + strip // 2, x + cw + m1_side))
              for c, x, cw in zip(centres, xs, widths)]
    devices = plan_fingers(kind, w, [nm(length) for length in lengths], list(gates), list(columns), starts,
                           diff_length)

    # source and drain contacts
    for x, net in zip(xs, columns):
        _, cuts = sd_contact(paint, x, w, counts[net])
    strip_top, strip_bottom = cuts.top + m1_end, cuts.bottom - m1_end

    # place the gate tracks clear of the diffusion and the column straps
    to_diffusion = paint.rule("licon.14") if kind == "n" else paint.rule("licon.9")
    first = w + max(to_diffusion, li_end - diff_end + li_space) + 2 * GRID_NM
    first = max(first, snap(strip_top + m1_space + strip // 2 - licon // 2 + GRID_NM))
    track_y = {net: first + i * TRACK_PITCH_NM for i, net in enumerate(tracks)}
    terminals = {}

    # poly fingers up to their track, with a contact there
    endcap, poly_over = paint.rule("poly.8"), paint.rule("licon.8a")
    heads = {net: [] for net in tracks}
    for start, length, net in zip(starts, lengths, gates):
        l = nm(length)
        y = track_y[net]
        paint.box("poly", start, -endcap, start + l, y + licon + poly_over)
        cx = start + snap((l - licon) / 2)
        paint.box("licon", cx, y, cx + licon, y + licon)
        paint.box("mcon", cx, y, cx + mcon, y + mcon)
        heads[net].append(cx)
    npc = paint.rule("npc.enclosure")
    all_heads = [x for h in heads.values() for x in h]
    paint.box("npc", min(all_heads) - npc, first - npc, max(all_heads) + licon + npc,
              track_y[tracks[-1]] + licon + npc)

    # gate tracks on li and met1
    least = snap(math.ceil(kit_tech.rule("m1.6") * 1e6 / strip) + GRID_NM)
    for net in tracks:
        y = track_y[net]
        left, right = min(heads[net]), max(heads[net]) + licon
        paint.box("li", left - li_end, y, right + li_end, y + licon)
        left, right = left - m1_end, right + m1_end
        if net == rail:
            left, right = min(left, centres[0] - strip // 2), max(right, centres[-1] + strip // 2)
        if right - left < least:
            grow_by = snap((least - (right - left)) / 2 + GRID_NM)
            left, right = left - grow_by, right + grow_by
        mid = y + licon // 2
        terminals[net] = [("met1", paint.box("met1", left, mid - strip // 2, right, mid + strip // 2))]

    # buses below, outermost on met1
    bus_top = {}
    top = strip_bottom - m1_space - GRID_NM * 2
    for i, net in enumerate(buses):
        if i == len(buses) - 1 and i > 0:
            top -= (via_end - via_side) + m1_space
        bus_top[net] = top
        top -= BUS_PITCH_NM
    for i, net in enumerate(buses):
        on_met1 = i == len(buses) - 1
        y1 = bus_top[net]
        y0 = y1 - strip
        mine = [index for index, col in enumerate(columns) if col == net]
        for index in mine:
            c = centres[index]
            ends = [y1 if on_met1 else y0 + via_side - via_end]
            if net == rail and index in (0, len(columns) - 1) and rail in track_y:
                ends.append(track_y[rail] + licon // 2 + strip // 2)
            left, right = straps[index]
            paint.box("met1", left, min(ends[0], strip_bottom), right, max(max(ends), strip_top))
            if not on_met1:
                paint.box("via", c - via // 2, y0 + via_side, c + via // 2, y0 + via_side + via)
        # a rail bus with no column of its own spans the row for the body tap
        span = mine or [0, len(columns) - 1]
        if on_met1:
            box = paint.box("met1", min(straps[index][0] for index in span), y0,
                            max(straps[index][1] for index in span), y1)
        else:
            box = paint.box("met2", min(centres[index] for index in span) - via // 2 - m2_end, y0,
                            max(centres[index] for index in span) + via // 2 + m2_end, y1)
        terminals.setdefault(net, []).append(("met1" if on_met1 else "met2", box))

    # body tap under the rail bus
    bottom_y = bus_top[buses[-1]] - strip
    left_x, right_x = min(0, straps[0][0]), max(diff_length, straps[-1][1])
    tap_box = None
    if tap:
        tap_box, tap_metal = tap_strip(paint, kind, left_x, right_x, bottom_y + strip // 2)
        terminals[rail].append(("met1", tap_metal))

    # n-well of a PMOS row
    if kind == "p":
        well = paint.rule("diff/tap.8")
        bbox = cell.bbox()
        paint.box("nwell", min(bbox.left, -well), tap_box.bottom - paint.rule("diff/tap.10"),
                  max(bbox.right, diff_length + well), max(bbox.top, w + well))
    return Drawn(cell, terminals, devices)


def stack_rows(layout, cell, rows, gap):
    """Place row cells bottom up, gap nm apart; returns each row's terminals in the parent."""
    placed, y = [], 0
    for row in rows:
        box = row.box()
        placed.append(place(cell, row, 0, y - box.bottom))
        y += box.height() + gap
    return placed


def join_rows(paint, placed, nets, x0):
    """Join each net's shapes in every row with a met3 riser right of x0 (nm); returns the risers."""
    risers = {}
    for k, net in enumerate(nets):
        x = x0 + k * RISER_PITCH_NM
        ys = []
        for terminals in placed:
            metal, box = terminals[net][0]
            y = box.center().y
            paint.box(metal, box.right - 10, box.bottom, x + RISER_PITCH_NM // 3, box.top)
            if metal == "met1":
                via1_pad(paint, x, y)
            via2_pad(paint, x, y)
            ys.append(y)
        half = (paint.rule("via2.1a") // 2) + paint.rule("m3.4")
        risers[net] = [("met3", paint.box("met3", x - half, min(ys) - half, x + half, max(ys) + half))]
    return risers


def check_pattern(pattern, letters):
    rows = pattern.split("/") if isinstance(pattern, str) else []
    if not rows or any(not row for row in rows) or any(set(row) - set(letters) for row in rows):
        raise LayoutError(f"pattern = {pattern!r} must be rows of the letters {', '.join(letters)} "
                          f"separated by '/' (for example 'ABBA' or 'ABBA/BAAB')")
    if len({len(row) for row in rows}) != 1:
        raise LayoutError(f"pattern = {pattern!r} has rows of unequal length")
    return rows


def check_unit_fingers(fingers):
    check_count("fingers", fingers)
    if fingers % 2:
        raise LayoutError(f"fingers = {fingers} must be even, so every unit has a source at both ends")


def join_placed(layout, cell, drawn, nets, kit):
    """Stack a group's rows, join each net across them on met3 risers; returns the group's terminals."""
    paint = Painter(layout, cell, kit)
    placed = stack_rows(layout, cell, drawn, nm(0.4))
    if len(placed) == 1:
        return {net: placed[0][net] for net in nets}
    right = max(t[net][0][1].right for t in placed for net in nets)
    terminals = join_rows(paint, placed, nets, right + RISER_PITCH_NM)
    for net in nets:
        terminals[net] += [shape for t in placed for shape in t[net]]
    return terminals


def common_centroid_pair(layout, width, length, pattern="ABBA", fingers=2, dummies=True, kind="n", licon_columns=None,
                         name=None, kit="sky130A"):
    """LVT pair of units A and B in rows, each unit fingers x width x length (um), with a dummy at each row end.

    A unit is source, drain, source across its fingers, so neighbouring units share a source (s). Odd rows swap
    the order of the A and B tracks and buses, so each half gets the same wiring over two rows. In an NMOS pair the
    dummies are shorted to s with their gates on the rail track, which the caller ties to the body. A PMOS pair is
    one row with its n-tap under a rail bus: the dummies sit between the rail and s with their gates on the rail.
    licon_columns gives the licon columns of s, da, db (and rail) as in mos_row.
    """
    kit_tech = techmod.load(kit)
    check_kind(kind)
    rows = check_pattern(pattern, "AB")
    text = "".join(rows)
    if text.count("A") != text.count("B"):
        raise LayoutError(f"pattern = {pattern!r} gives A {text.count('A')} units and B {text.count('B')}; "
                          f"the halves of a pair must be equal")
    if kind == "p" and len(rows) > 1:
        raise LayoutError(f"pattern = {pattern!r} has {len(rows)} rows; a PMOS pair is drawn in one row, because "
                          f"rows 0.4 um apart that each draw their own n-well break nwell.2a")
    check_unit_fingers(fingers)
    check_width("width", width, kit_tech)
    check_length("length", length)

    outer = "rail" if kind == "p" and dummies else "s"
    plans = []
    for r, row in enumerate(rows):
        gates, columns = [], [outer]
        if dummies:
            gates.append("rail")
            columns.append("s")
        for unit in row:
            gate, drain = ("ga", "da") if unit == "A" else ("gb", "db")
            for f in range(fingers):
                gates.append(gate)
                columns.append(drain if f % 2 == 0 else "s")
        if dummies:
            gates.append("rail")
            columns.append(outer)
        halves = [h for h in ("a", "b") if f"g{h}" in gates]
        if r % 2:
            halves.reverse()
        tracks = (["rail"] if dummies else []) + [f"g{h}" for h in halves]
        buses = [f"d{h}" for h in halves] + ["s"] + (["rail"] if kind == "p" else [])
        plans.append((gates, columns, tracks, buses))
    check_net_columns(licon_columns, [net for plan in plans for net in plan[1]])

    cell = new_cell(layout, name or f"{'p' if kind == 'p' else ''}pair_{text.lower()}")
    drawn = [mos_row(layout, kind, width, [length] * len(gates), gates, columns, tracks, buses,
                     rail="rail" if dummies or kind == "p" else None, tap=kind == "p", licon_columns=licon_columns,
                     name=f"{cell.name}_row{r}", kit=kit)
             for r, (gates, columns, tracks, buses) in enumerate(plans)]

    nets = ["da", "db", "s", "ga", "gb"] + (["rail"] if dummies or kind == "p" else [])
    terminals = join_placed(layout, cell, drawn, nets, kit)
    return Drawn(cell, terminals, [finger for row in drawn for finger in row.devices])


def rail_dummies(gates, columns, dummies):
    """A row's gates and columns from its units', which start after a rail column, with rail dummies at both ends."""
    if dummies:
        return ["rail"] + gates + ["rail"], ["rail", "rail"] + columns + ["rail"]
    return gates, ["rail"] + columns


MAX_CMFB_FRACTION = Fraction(1, 5)


def check_cmfb_fraction(name, fixed, cmfb):
    fraction = Fraction(cmfb, fixed + cmfb)
    if fraction > MAX_CMFB_FRACTION:
        raise LayoutError(f"{name} gives a CMFB fraction of {float(fraction):.3f} ({cmfb} of {fixed + cmfb} units "
                          f"in each half), over {float(MAX_CMFB_FRACTION)}")


def split_pattern(fixed_units, cmfb_units):
    """A one-row split-load pattern that is its own mirror image: fixed units A, B outside, CMFB units a, b inside.

    fixed_units and cmfb_units count the units of each half. Both must be even, so each letter sits symmetric
    about the row's centre and every part of both halves shares one centroid.
    """
    for label, value in (("fixed_units", fixed_units), ("cmfb_units", cmfb_units)):
        check_count(label, value)
        if value % 2:
            raise LayoutError(f"{label} = {value} must be even, so the part is symmetric about the row's centre")
    check_cmfb_fraction(f"fixed_units = {fixed_units} with cmfb_units = {cmfb_units}", fixed_units, cmfb_units)
    side = ("ABBA" * fixed_units)[:fixed_units]
    middle = ("abba" * cmfb_units)[:cmfb_units]
    return side + middle + middle[::-1] + side[::-1]


def split_load(layout, width, length, pattern, fingers=2, kind="p", dummies=True, licon_columns=None, name=None,
               kit="sky130A"):
    """Split load in one row: halves draining into da and db, each a fixed part (gate gf) and a CMFB part (gate gc).

    pattern is one row of units: A and B are the fixed parts of halves a and b, lower case a and b their CMFB
    parts. The CMFB part may be at most a fifth of each half. Every source, the dummies and the body tap share the
    rail, with the tap under the rail bus.
    """
    kit_tech = techmod.load(kit)
    check_kind(kind)
    if not isinstance(pattern, str) or "/" in pattern:
        raise LayoutError(f"pattern = {pattern!r} must be one row of the letters A, B, a, b (for example "
                          f"{split_pattern(8, 2)!r})")
    check_pattern(pattern, "ABab")
    counts = {letter: pattern.count(letter) for letter in "ABab"}
    if counts["A"] != counts["B"] or counts["a"] != counts["b"]:
        raise LayoutError(f"pattern = {pattern!r} gives A {counts['A']}, B {counts['B']}, a {counts['a']} and "
                          f"b {counts['b']} units; both halves need equal fixed and CMFB parts")
    if not counts["A"] or not counts["a"]:
        raise LayoutError(f"pattern = {pattern!r} needs a fixed part (A, B) and a CMFB part (a, b) in each half")
    check_cmfb_fraction(f"pattern = {pattern!r}", counts["A"], counts["a"])
    check_unit_fingers(fingers)
    check_width("width", width, kit_tech)
    check_length("length", length)

    gates, columns = [], []
    for unit in pattern:
        gate = "gf" if unit.isupper() else "gc"
        drain = "da" if unit in "Aa" else "db"
        for f in range(fingers):
            gates.append(gate)
            columns.append(drain if f % 2 == 0 else "rail")
    gates, columns = rail_dummies(gates, columns, dummies)

    check_net_columns(licon_columns, columns)

    cell = new_cell(layout, name or f"{kind}load_{pattern}")
    row = mos_row(layout, kind, width, [length] * len(gates), gates, columns,
                  (["rail"] if dummies else []) + ["gf", "gc"], ["da", "db", "rail"], rail="rail", tap=True,
                  licon_columns=licon_columns, name=f"{cell.name}_row", kit=kit)
    return Drawn(cell, place(cell, row), row.devices)


def mirror_pattern(reference, output):
    """Reference units R in the middle of the output units O, symmetric where the counts allow."""
    left = "O" * (output // 2) + "R" * (reference // 2)
    middle = "R" * (reference % 2) + "O" * (output % 2)
    return left + middle + left[::-1]


def check_side_fingers(name, value, span):
    check_count(name, value)
    if value % 4 != 2:
        raise LayoutError(f"{name} = {value} must be twice an odd number (2, 6, 10, ...), so each side of a unit "
                          f"runs from {span}")


def tie_diode(layout, cell, terminals, kit):
    """Tie a mirror's gates to its reference drain (in) on a met2 riser left of the row."""
    paint = Painter(layout, cell, kit)
    gate = terminals["g"][0][1]
    drain = terminals["in"][0][1]
    via, via_side = paint.rule("via.1a"), paint.rule("via.4a")
    strip = via + 2 * via_side
    x = min(shape[1].left for shapes in terminals.values() for shape in shapes
            if shape[0] in ("met1", "met2") and shape[1].top > drain.bottom) - paint.rule("m2.2") - strip
    paint.box("met2", x, drain.bottom, drain.left + 10, drain.top)
    paint.box("met1", x - paint.rule("via.5a") + via_side, gate.bottom, gate.left + 10, gate.top)
    paint.box("met2", x, drain.bottom, x + strip, gate.top)
    via1_pad(paint, x + strip // 2, gate.center().y)


def cascode_mirror(layout, kind, width, mirror_length, cascode_length, units=2, ratio=1, mirror_fingers=2,
                   cascode_fingers=2, dummies=True, diode=True, licon_columns=None, name=None, kit="sky130A"):
    """Cascode current mirror in one row: each unit is mirror and cascode fingers in series on both sides.

    units is the reference's unit count and ratio the output's multiple of it. mirror_fingers and cascode_fingers
    are the fingers of each in one unit, half on each side. The mirror sources, the dummies and the body tap share
    the rail. With diode, the mirror gates are tied to the reference drain (the in terminal), as in a wide-swing
    mirror whose cascode gates take a separate bias (vb).
    """
    kit_tech = techmod.load(kit)
    check_kind(kind)
    check_count("units", units)
    check_count("ratio", ratio)
    check_side_fingers("mirror_fingers", mirror_fingers, "the rail to the cascode node")
    check_side_fingers("cascode_fingers", cascode_fingers, "the cascode node to the drain")
    check_width("width", width, kit_tech)
    check_length("mirror_length", mirror_length)
    check_length("cascode_length", cascode_length)

    gates, lengths, columns = [], [], ["rail"]
    if dummies:
        gates.append("rail")
        lengths.append(mirror_length)
        columns.append("rail")
    side_m, side_c = mirror_fingers // 2, cascode_fingers // 2
    for unit in mirror_pattern(units, units * ratio):
        middle, drain = ("xr", "in") if unit == "R" else ("xo", "out")
        gates += ["g"] * side_m + ["vb"] * (2 * side_c) + ["g"] * side_m
        lengths += [mirror_length] * side_m + [cascode_length] * (2 * side_c) + [mirror_length] * side_m
        columns += [middle if k % 2 else "rail" for k in range(1, side_m + 1)]
        columns += [drain if k % 2 else middle for k in range(1, side_c + 1)]
        columns += [middle if k % 2 else drain for k in range(1, side_c + 1)]
        columns += ["rail" if k % 2 else middle for k in range(1, side_m + 1)]
    if dummies:
        gates.append("rail")
        lengths.append(mirror_length)
        columns.append("rail")
    tracks = (["rail"] if dummies else []) + ["g", "vb"]
    buses = ["xr", "xo", "in", "out", "rail"]

    check_net_columns(licon_columns, columns)

    cell = new_cell(layout, name or f"{kind}mirror_{units}x{ratio}")
    row = mos_row(layout, kind, width, lengths, gates, columns, tracks, buses, rail="rail", tap=True,
                  licon_columns=licon_columns, name=f"{cell.name}_row", kit=kit)
    terminals = place(cell, row)
    if diode:
        tie_diode(layout, cell, terminals, kit)
    return Drawn(cell, terminals, row.devices)


def current_mirror(layout, kind, width, length, units=1, ratio=1, fingers=2, dummies=True, diode=True,
                   licon_columns=None, name=None, kit="sky130A"):
    """Plain current mirror in one row, without a cascode: units of fingers fingers, rail, drain, rail, ...

    units is the reference's unit count and ratio the output's multiple of it. With diode, the gates are tied to
    the reference drain (the in terminal).
    """
    kit_tech = techmod.load(kit)
    check_kind(kind)
    check_count("units", units)
    check_count("ratio", ratio)
    check_count("fingers", fingers)
    if fingers % 2:
        raise LayoutError(f"fingers = {fingers} must be even, so every unit has the rail at both ends")
    check_width("width", width, kit_tech)
    check_length("length", length)

    gates, columns = [], []
    for unit in mirror_pattern(units, units * ratio):
        drain = "in" if unit == "R" else "out"
        gates += ["g"] * fingers
        columns += [drain if k % 2 else "rail" for k in range(1, fingers + 1)]
    gates, columns = rail_dummies(gates, columns, dummies)
    tracks = (["rail"] if dummies else []) + ["g"]

    check_net_columns(licon_columns, columns)

    cell = new_cell(layout, name or f"{kind}mirror_plain_{units}x{ratio}")
    row = mos_row(layout, kind, width, [length] * len(gates), gates, columns, tracks, ["in", "out", "rail"],
                  rail="rail", tap=True, licon_columns=licon_columns, name=f"{cell.name}_row", kit=kit)
    terminals = place(cell, row)
    if diode:
        tie_diode(layout, cell, terminals, kit)
    return Drawn(cell, terminals, row.devices)


# passives: MIM unit array and res_xhigh_po segments

MIM_PAD_UM = 1.0


def check_unit_side(name, value, kit_tech, max_rule):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LayoutError(f"{name} = {value!r} must be a length in um")
    low, high = kit_tech.rule("capm.1"), kit_tech.rule(max_rule)
    if value < low - 1e-9:
        raise LayoutError(f"{name} = {value} um is under the minimum capm width (capm.1, {low} um)")
    if value > high + 1e-9:
        raise LayoutError(f"{name} = {value} um is over the largest cap_mim_m3_1 the kit's device generator "
                          f"draws ({max_rule}, {high} um)")
    on_grid(name, value)


def mim_array(layout, unit_width, unit_length, rows, columns, dummies=True, name=None, kit="sky130A"):
    """rows x columns cap_mim_m3_1 units (um) in parallel on one met3 bottom plate, top plates joined on met4.

    With dummies, a ring of units of the same size surrounds the array. Each dummy's top plate is tied
    down to the bottom plate, so both of its plates sit on the bottom net and it adds no capacitance
    between the terminals.
    """
    kit_tech = techmod.load(kit)
    check_unit_side("unit_width", unit_width, kit_tech, "mim.wmax")
    check_unit_side("unit_length", unit_length, kit_tech, "mim.lmax")
    check_count("rows", rows)
    check_count("columns", columns)
    if not isinstance(dummies, bool):
        raise LayoutError(f"dummies = {dummies!r} must be True or False")

    width, length = nm(unit_width), nm(unit_length)
    name = name or f"mim_w{width}_l{length}_{rows}x{columns}" + ("_dummies" if dummies else "")
    names = [name, f"{name}_unit"] + ([f"{name}_tie"] if dummies else [])
    for cell_name in names:
        if layout.has_cell(cell_name):
            raise LayoutError(f"cell name '{cell_name}' is already used in this layout")

    def rule(rule_name):
        return nm(kit_tech.rule(rule_name))

    # size the spine for two via3 columns and the straps at twice met4's minimum width
    via, via_space = rule("via3.1"), rule("via3.2")
    spine = 2 * via + via_space + 2 * rule("m4.3")
    strap = 2 * rule("m4.1")
    gap = max(rule("capm.2a"), strap + 2 * rule("m4.2"))
    xs = cut_array(spine, via, via_space, rule("m4.3"))
    ys = cut_array(length, via, via_space, rule("capm.4"))
    tie = via + 2 * rule("via3.5")
    to_tie = rule("capm.5")
    pad = nm(MIM_PAD_UM)

    # draw one unit: capm with a met4 spine down its middle, on a via3 array the unit's whole length
    # Magic extracts capm on a plane above every metal, so any met4 over a unit counts as met4-to-met3
    # overlap. A spine instead of a full met4 plate keeps that extracted parasitic near 1 %.
    unit = new_cell(layout, f"{name}_unit")
    paint = Painter(layout, unit, kit)
    paint.box("capm", 0, 0, width, length)
    spine_left = snap((width - spine) / 2)
    paint.box("met4", spine_left, 0, spine_left + spine, length)
    for x in xs:
        for y in ys:
            paint.box("via3", spine_left + x, y, spine_left + x + via, y + via)
    drawn_unit = Drawn(unit, {"top": [("met4", kdb.Box(spine_left, 0, spine_left + spine, length))]})

    cell = new_cell(layout, name)
    paint = Painter(layout, cell, kit)
    ring = 1 if dummies else 0
    grid_rows, grid_columns = rows + 2 * ring, columns + 2 * ring

    def left(column):
        return column * (width + gap)

    def bottom(row):
        return row * (length + gap)

    for row in range(grid_rows):
        for column in range(grid_columns):
            place(cell, drawn_unit, left(column), bottom(row))

    # choose the exit gaps: the middle one, or the two beside the middle column
    middle = ring + columns // 2
    exit_columns = [middle - 1] if columns % 2 == 0 else [middle - 1, middle]
    exit_lefts = [left(column) + width + snap((gap - strap) / 2) for column in exit_columns]

    # join the active spines of each column, and the columns by a bus below and above the active units
    first, last = ring, ring + columns - 1
    low_bus = bottom(ring) - (gap + strap) // 2
    high_bus = bottom(ring + rows - 1) + length + (gap - strap) // 2
    for column in range(first, last + 1):
        paint.box("met4", left(column) + spine_left, low_bus, left(column) + spine_left + spine, high_bus + strap)
    bus_left = min(left(first) + spine_left, exit_lefts[0])
    bus_right = max(left(last) + spine_left + spine, exit_lefts[-1] + strap)
    for y in (low_bus, high_bus):
        paint.box("met4", bus_left, y, bus_right, y + strap)

    # tie the dummies' spines down to the bottom plate beyond the outer rows
    if dummies:
        tie_stack = via_stack(layout, "met3", "met4", spine / 1000, tie / 1000, name=f"{name}_tie", kit=kit)
        below, above = bottom(0) - to_tie - tie, bottom(grid_rows - 1) + length + to_tie
        for column in range(grid_columns):
            x = left(column) + spine_left
            place(cell, tie_stack, x, below)
            place(cell, tie_stack, x, above)
            if column in (0, grid_columns - 1):
                paint.box("met4", x, below, x + spine, above + tie)
            else:
                paint.box("met4", x, below, x + spine, bottom(0) + length)
                paint.box("met4", x, bottom(grid_rows - 1), x + spine, above + tie)
        reach_x, reach_y = rule("capm.3"), to_tie + tie
    else:
        reach_x, reach_y = rule("capm.3"), gap

    # lay the bottom plate under everything, with a pad strip below
    outline = (left(0), bottom(0), left(grid_columns - 1) + width, bottom(grid_rows - 1) + length)
    plate = (outline[0] - reach_x, outline[1] - reach_y, outline[2] + reach_x, outline[3] + reach_y)
    paint.box("met3", plate[0], plate[1] - pad, plate[2], plate[3])
    bottom_pad = kdb.Box(plate[0], plate[1] - pad, plate[2], plate[1])

    # bring the top bus out through the exit gaps to a pad above the bottom plate
    pad_bottom = plate[3] + rule("m4.2")
    for x in exit_lefts:
        paint.box("met4", x, high_bus, x + strap, pad_bottom + pad)
    pad_left, pad_right = exit_lefts[0], exit_lefts[-1] + strap
    if pad_right - pad_left < pad:
        pad_left -= (pad - strap) // 2
        pad_right = pad_left + pad
    top_pad = paint.box("met4", pad_left, pad_bottom, pad_right, pad_bottom + pad)

    return Drawn(cell, {"top": [("met4", top_pad)], "bottom": [("met3", bottom_pad)]})


def xhigh_variant(kit_tech, width):
    """The kit's res_xhigh_po variant (0p35, 0p69, ...) drawn at this width, or None."""
    for variant in techmod.XHIGH_VARIANTS:
        low = kit_tech.rule(f"res_xhigh_po_{variant}.wmin")
        high = kit_tech.rule(f"res_xhigh_po_{variant}.wmax")
        if low - 1e-9 <= width <= high + 1e-9:
            return variant
    return None


def head_overlap(kit_tech):
    """How far (um) Magic's contact head reaches into the poly.res marker at each end."""
    return round(kit_tech.rule("xpc.head") - kit_tech.rule("licon.1c") - kit_tech.rule("li.5"), 3)


def xhigh_min_length(kit_tech, variant):
    """Shortest segment (um): the generator's lmin, and a body of uhrpoly.1a between the two heads."""
    body = kit_tech.rule("uhrpoly.1a") + 2 * head_overlap(kit_tech)
    return round(max(kit_tech.rule(f"res_xhigh_po_{variant}.lmin"), body), 3)


def xhigh_segments(layout, width, length, segments, dummies=True, name=None, kit="sky130A"):
    """Parallel res_xhigh_po segments of width x length (um) in series on met1, with a dummy segment at each end."""
    kit_tech = techmod.load(kit)
    check_count("segments", segments)
    if not isinstance(dummies, bool):
        raise LayoutError(f"dummies = {dummies!r} must be True or False")
    for label, value in (("width", width), ("length", length)):
        if not isinstance(value, (int, float)) or isinstance(value, bool):
            raise LayoutError(f"{label} = {value!r} must be a number of um")
    variant = xhigh_variant(kit_tech, width)
    if variant is None:
        widths = ", ".join(f"{kit_tech.rule(f'res_xhigh_po_{v}.wmin')}" for v in techmod.XHIGH_VARIANTS)
        raise LayoutError(f"width = {width} um is not a res_xhigh_po width of {kit} ({widths} um; "
                          f"rpm.1b to rpm.1f, and Magic extracts only these)")
    on_grid("length", length)
    shortest = xhigh_min_length(kit_tech, variant)
    if length < shortest - 1e-9:
        raise LayoutError(f"length = {length} um is under {shortest} um, the shortest res_xhigh_po_{variant} "
                          f"segment (the generator's lmin {kit_tech.rule(f'res_xhigh_po_{variant}.lmin')} um, "
                          f"and uhrpoly.1a: {kit_tech.rule('uhrpoly.1a')} um of body between the contact heads)")

    w, l = nm(width), nm(length)
    cell = new_cell(layout, name or f"res_xhigh_w{w}_l{l}_s{segments}{'_d' if dummies else ''}")
    paint = Painter(layout, cell, kit)
    space = paint.rule("poly.9")
    slot_width, slot_length = paint.rule("licon.1b"), paint.rule("licon.1c")
    enclosure = paint.rule("li.5")
    head = slot_length + enclosure
    overlap = nm(head_overlap(kit_tech))
    mcon, m1_end = paint.rule("ct.1"), paint.rule("m1.5")
    slots = cut_array(w, slot_width, paint.rule("licon.2c"), enclosure)
    pad_height = head + overlap
    mcon_columns = cut_array(w, mcon, paint.rule("ct.2"), m1_end)
    mcon_rows = cut_array(pad_height, mcon, paint.rule("ct.2"), m1_end)

    # Draw each segment with its contact heads, pads and cuts. The slot starts where poly.res ends, and Magic
    # reads the head from 0.08 um inside the marker, so the extracted l is the marker's length.
    count = segments + (2 if dummies else 0)
    pitch = w + space
    pads = []
    for index in range(count):
        x = index * pitch
        paint.box("poly", x, -head, x + w, l + head)
        paint.box("polyres", x, 0, x + w, l)
        bottom = paint.box("met1", x, -head, x + w, overlap)
        top = paint.box("met1", x, l - overlap, x + w, l + head)
        for pad, slot_bottom in ((bottom, -slot_length), (top, l)):
            paint.box("li", pad.left, pad.bottom, pad.right, pad.top)
            for sx in slots:
                paint.box("licon", x + sx, slot_bottom, x + sx + slot_width, slot_bottom + slot_length)
            for mx in mcon_columns:
                for my in mcon_rows:
                    paint.box("mcon", x + mx, pad.bottom + my, x + mx + mcon, pad.bottom + my + mcon)
        pads.append((bottom, top))

    # cover the whole row with psdm, npc and urpm
    row_right = (count - 1) * pitch + w
    for layer, rule in (("psdm", "rpm.4"), ("npc", "rpm.5")):
        grow = paint.rule(rule)
        paint.box(layer, -grow, -head - grow, row_right + grow, l + head + grow)
    grow = paint.rule("rpm.3")
    # widen the urpm of a narrow row to urpm.1a
    widen = nm(max(0, paint.rule("urpm.1a") - row_right - 2 * grow) / 2000)
    paint.box("urpm", -grow - widen, -head - grow, row_right + grow + widen, l + head + grow)

    # join the segments in series, alternately at the top and the bottom heads
    chain = pads[1:-1] if dummies else pads
    for index in range(segments - 1):
        side = 1 if index % 2 == 0 else 0
        left, right = chain[index][side], chain[index + 1][side]
        paint.box("met1", left.left, left.bottom, right.right, left.top)
    last = chain[-1][1] if (segments - 1) % 2 == 0 else chain[-1][0]
    terminals = {"a": [("met1", chain[0][0])], "b": [("met1", last)]}

    # short each dummy end to end with a strap over its whole length
    if dummies:
        straps = []
        for bottom, top in (pads[0], pads[-1]):
            straps.append(("met1", paint.box("met1", bottom.left, bottom.bottom, top.right, top.top)))
        terminals["dummy"] = straps
    return Drawn(cell, terminals)
