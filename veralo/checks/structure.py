"""Structure check on built layouts"""

import argparse
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from veralo import tech as techmod
from veralo.tech import GRID_NM

EXPECTATIONS = ("ring", "rows", "pair", "mim", "resistors")

# conducting stack from poly to met5, each layer joined to the next
STACK = ("poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5")
READ = STACK + ("diff", "tap", "nwell", "capm", "polyres")

# resistor bodies closer than this along their row belong to one row (nm)
RESISTOR_ROW_GAP_NM = 1000

# how far outside a gate or body the probes for running poly look (nm)
PROBE_NM = 2

# text layers by the conductor whose net they name
LABEL_LAYERS = {"li": ("li1.label", "li1.pin"),
                **{f"met{level}": (f"met{level}.label", f"met{level}.pin") for level in range(1, 6)}}


@dataclass(frozen=True)
class Group:
    """Matched gates in two halves, each half named by (gate net, drain net) pairs, with half 0 to half 1 in ratio.

    For example Group("mirror", ((("xr", "xr"),), (("xr", "xo"),)), (1, 2)) holds a 1:2 mirror whose gates are
    on xr, with the reference draining into xr and the output into xo.
    """
    name: str
    halves: tuple
    ratio: tuple = (1, 1)


@dataclass
class Verdict:
    cell: str
    passed: bool
    findings: list = field(default_factory=list)
    summary: str = ""

    def line(self):
        if self.passed:
            text = f"structure {self.cell}: PASS ({self.summary})"
        else:
            text = f"structure {self.cell}: FAIL {'; '.join(self.findings)}"
        return " ".join(text.split())


@dataclass
class Channel:
    """One gate or resistor body: area in nm2, centroid in nm, its net, the axis its row runs along, and for a gate
    the nets of the diffusion before and after it along that axis (None where there is none)."""
    polygon: kdb.Polygon
    area: float
    x: float
    y: float
    net: int
    axis: str = None
    dummy: bool = False
    well: str = "p"
    sides: tuple = ()

    def length(self, scale):
        """Length (nm) along the row."""
        box = self.polygon.bbox()
        return (box.width() if self.axis == "x" else box.height()) * scale


@dataclass
class Row:
    """One diffusion island, or one run of resistor bodies, with its members ordered along the row."""
    polygon: kdb.Polygon
    axis: str
    channels: list

    def active(self):
        return [channel for channel in self.channels if not channel.dummy]


@dataclass
class Label:
    """One text on a label or pin layer, its place in nm and the net of the conductor under it (None if none)."""
    text: str
    layer: str
    conductor: str
    x: float
    y: float
    net: int = None


@dataclass
class Unit:
    """One cap_mim_m3_1 unit: its capm box in nm and whether both plates sit on one net."""
    box: kdb.Box
    dummy: bool


def number(value):
    text = f"{round(value, 1):.1f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def plural(amount, word, many=None):
    return f"{amount} {word if amount == 1 else many or word + 's'}"


def where(item):
    return f"({item.x / 1000:.3f}, {item.y / 1000:.3f}) um"


def centroid(polygon, scale):
    """Area (nm2) and centroid (nm) of a polygon, holes included, from its trapezoids."""
    area = moment_x = moment_y = 0.0
    for piece in polygon.decompose_trapezoids():
        points = [(p.x * scale, p.y * scale) for p in piece.each_point()]
        for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
            cross = x0 * y1 - x1 * y0
            area += cross / 2
            moment_x += (x0 + x1) * cross / 6
            moment_y += (y0 + y1) * cross / 6
    if area == 0:
        box = polygon.bbox()
        return 0.0, box.center().x * scale, box.center().y * scale
    return abs(area), moment_x / area, moment_y / area


def inner_point(polygon):
    """A point (dbu) inside a polygon, for probing its net."""
    piece = polygon.decompose_trapezoids()[0]
    points = list(piece.each_point())
    return kdb.Point(sum(p.x for p in points) // len(points), sum(p.y for p in points) // len(points))


def row_axis(box, runner, reach):
    """The axis a row of gates or bodies runs along: across the way poly runs on past the member.

    runner is the poly outside the member's own layer. Poly that leaves the box at its top or bottom makes a
    vertical finger in a row along x; poly that leaves at its sides makes a row along y. Anything else is None.
    """
    middle_x = (box.left + box.right) // 2
    middle_y = (box.bottom + box.top) // 2
    probes = {
        "x": (kdb.Box(middle_x - 1, box.top, middle_x + 1, box.top + reach),
              kdb.Box(middle_x - 1, box.bottom - reach, middle_x + 1, box.bottom)),
        "y": (kdb.Box(box.left - reach, middle_y - 1, box.left, middle_y + 1),
              kdb.Box(box.right, middle_y - 1, box.right + reach, middle_y + 1)),
    }
    found = [axis for axis, pair in probes.items() if any(not (runner & kdb.Region(p)).is_empty() for p in pair)]
    return found[0] if len(found) == 1 else None


def ordered_row(polygon, members):
    """A row whose axis its members agree on, ordered along it; the axis is None where they do not."""
    axes = {member.axis for member in members}
    axis = axes.pop() if len(axes) == 1 else None
    if axis:
        members.sort(key=lambda m: m.x if axis == "x" else m.y)
    return Row(polygon, axis, members)


class Geometry:
    """Gates, resistor bodies, MIM units, taps and labels of one flattened cell, with their nets traced through the
    stack."""

    def __init__(self, layout, cell, kit):
        tech = techmod.load(kit)
        self.scale = layout.dbu * 1000.0
        reach = max(1, round(PROBE_NM / self.scale))
        cell.flatten(True)
        indices = {}
        for name in READ:
            layer, datatype = tech.layer(name)
            indices[name] = layout.layer(layer, datatype)

        def flat(name):
            return kdb.Region(cell.begin_shapes_rec(indices[name])).merged()

        diff, poly, polyres = flat("diff"), flat("poly"), flat("polyres")
        self.tap, self.nwell, self.capm = flat("tap"), flat("nwell"), flat("capm")
        self.channel_region = (poly & diff).merged()
        self.body_region = (poly & polyres).merged()

        # Trace nets from polygons only, so no label or pin can join two of them. A capacitor or a resistor is
        # a break: via3 over capm joins only capm to met4, and poly under poly.res is left out.
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
        layers = {name: l2n.make_polygon_layer(indices[name], name) for name in indices}
        derived = {
            "source_drain": layers["diff"] - layers["poly"],
            "poly_wire": layers["poly"] - layers["polyres"],
            "via3_wire": layers["via3"] - layers["capm"],
            "via3_plate": layers["via3"] & layers["capm"],
        }
        for name, region in derived.items():
            l2n.register(region, name)
        conductors = dict(layers, poly=derived["poly_wire"], via3=derived["via3_wire"])
        for name in STACK:
            l2n.connect(conductors[name])
        for lower, upper in zip(STACK, STACK[1:]):
            l2n.connect(conductors[lower], conductors[upper])
        for name in ("source_drain", "via3_plate"):
            l2n.connect(derived[name])
        for name in ("tap", "capm"):
            l2n.connect(layers[name])
        l2n.connect(derived["source_drain"], layers["licon"])
        l2n.connect(layers["tap"], layers["licon"])
        # join diffusion butted against tap, as the silicide over the junction does
        l2n.connect(derived["source_drain"], layers["tap"])
        l2n.connect(layers["capm"], derived["via3_plate"])
        l2n.connect(derived["via3_plate"], layers["met4"])
        l2n.extract_netlist()

        # rails: tap nets by the well they sit in, "n" for an n-tap in n-well and "p" for a p-tap
        self.rails = {"n": set(), "p": set()}
        for polygon in self.tap.each():
            net = l2n.probe_net(layers["tap"], inner_point(polygon))
            if net is None:
                raise RuntimeError(f"tap at {polygon.bbox()} has no net")
            self.rails[self.well(polygon)].add(net.cluster_id)

        # gates: a dummy is tied to the tap of its own well (p-tap for NMOS, n-tap for PMOS)
        runner = poly - diff
        self.channels = []
        for polygon in self.channel_region.each():
            net = l2n.probe_net(derived["poly_wire"], inner_point(polygon))
            if net is None:
                raise RuntimeError(f"gate at {polygon.bbox()} has no poly net")
            area, x, y = centroid(polygon, self.scale)
            well = self.well(polygon)
            box = polygon.bbox()
            axis = row_axis(box, runner, reach)
            sides = ()
            if axis:
                middle = box.center()
                probes = ([(box.left - reach, middle.y), (box.right + reach, middle.y)] if axis == "x" else
                          [(middle.x, box.bottom - reach), (middle.x, box.top + reach)])
                sides = tuple(self.net_at(l2n, derived["source_drain"], x, y) for x, y in probes)
            self.channels.append(Channel(polygon, area, x, y, net.cluster_id, axis, net.cluster_id in self.rails[well],
                                         well, sides))

        self.rows = []
        for island in diff.each():
            members = [c for c in self.channels if island.inside(inner_point(c.polygon))]
            self.rows.append(ordered_row(island, members))

        # resistor bodies: a dummy has every head on the tap of its own well
        heads = poly - polyres
        self.bodies = []
        for polygon in self.body_region.each():
            box = polygon.bbox()
            axis = row_axis(box, heads, reach)
            nets = set()
            if axis:
                middle = box.center()
                ends = ([(middle.x, box.top + reach), (middle.x, box.bottom - reach)] if axis == "x" else
                        [(box.left - reach, middle.y), (box.right + reach, middle.y)])
                for x, y in ends:
                    net = l2n.probe_net(derived["poly_wire"], kdb.Point(x, y))
                    nets.add(None if net is None else net.cluster_id)
            area, x, y = centroid(polygon, self.scale)
            rails = self.rails[self.well(polygon)]
            dummy = bool(nets) and all(net in rails for net in nets)
            self.bodies.append(Channel(polygon, area, x, y, -1, axis, dummy))
        self.resistor_rows = []
        half_gap = round(RESISTOR_ROW_GAP_NM / 2 / self.scale)
        for axis, grow in (("x", (half_gap, 0)), ("y", (0, half_gap))):
            members = [b for b in self.bodies if b.axis == axis]
            spread = kdb.Region([b.polygon for b in members]).sized(*grow).merged()
            for island in spread.each():
                self.resistor_rows.append(ordered_row(island, [b for b in members
                                                               if island.inside(inner_point(b.polygon))]))
        self.loose_bodies = [b for b in self.bodies if b.axis is None]

        # MIM units: a dummy has its top plate on the net of the met3 under it
        self.units = []
        for polygon in self.capm.each():
            point = inner_point(polygon)
            top = l2n.probe_net(layers["capm"], point)
            bottom = l2n.probe_net(layers["met3"], point)
            if bottom is None:
                raise RuntimeError(f"capm at {polygon.bbox()} has no met3 under it")
            self.units.append(Unit(polygon.bbox(), top is not None and top.cluster_id == bottom.cluster_id))

        # Labels name nets but never join them: each text takes the net of its own conductor under it.
        self.labels = []
        for conductor, names in LABEL_LAYERS.items():
            for name in names:
                texts = kdb.Texts(cell.begin_shapes_rec(layout.layer(*tech.layer(name))))
                for text in texts.each():
                    point = text.position()
                    self.labels.append(Label(text.string, name, conductor, point.x * self.scale,
                                             point.y * self.scale,
                                             self.net_at(l2n, layers[conductor], point.x, point.y)))

    @staticmethod
    def net_at(l2n, layer, x, y):
        net = l2n.probe_net(layer, kdb.Point(x, y))
        return None if net is None else net.cluster_id

    def well(self, polygon):
        point = inner_point(polygon)
        return "n" if any(well.inside(point) for well in self.nwell.each()) else "p"

    def matched_rows(self):
        return [row for row in self.rows if len(row.active()) >= 2]


def check_ring(geometry, findings):
    loops = {"n": [], "p": []}
    for polygon in geometry.tap.each():
        for hole in range(polygon.holes()):
            loops[geometry.well(polygon)].append(kdb.Region(kdb.Polygon(list(polygon.each_point_hole(hole)))))
    total = len(geometry.channels)
    if geometry.tap.is_empty():
        findings.append("no guard ring: the cell holds no tap")
        return None
    if not loops["n"] and not loops["p"]:
        findings.append("guard ring is not a closed loop of tap: no tap shape has a hole")
        return None
    if total == 0:
        findings.append("guard ring has nothing to guard: the cell holds no gate")
        return None

    # each gate needs a closed loop of the tap of its own well; keep the loop that holds the most of them
    passed = True
    for well, device, ring_tap in (("p", "NMOS", "p-tap"), ("n", "PMOS", "n-tap")):
        gates = [c for c in geometry.channels if c.well == well]
        if not gates:
            continue
        best, outside = -1, gates
        for opening in loops[well]:
            held = [c for c in gates if kdb.Region(c.polygon).inside(opening).count()]
            if len(held) > best:
                best = len(held)
                outside = [c for c in gates if c not in held]
        if outside:
            findings.append(f"closed {ring_tap} loop holds {max(best, 0)} of {len(gates)} {device} gates: "
                            f"no loop encloses the gate at {where(outside[0])}")
            passed = False
    return f"ring closed around {plural(total, 'gate')}" if passed else None


def check_row_ends(rows, kind, findings, scale):
    """Every row must run one way and end in a dummy at both ends; returns False if any does not."""
    passed = True
    for row in rows:
        if row.axis is None:
            findings.append(f"{kind} row holding the {kind} at {where(row.channels[0])} has no single direction: "
                            f"its {kind}s do not all run the same way")
            passed = False
            continue
        ends = (("left", "right") if row.axis == "x" else ("bottom", "top"))
        members = row.channels
        for end, channel, neighbour in zip(ends, (members[0], members[-1]), (members[1:2], members[-2:-1])):
            if not channel.dummy:
                findings.append(f"{'matched' if kind == 'gate' else kind} row lacks a dummy at its {end} end, "
                                f"{kind} at {where(channel)}")
                passed = False
            elif neighbour and channel.length(scale) != neighbour[0].length(scale):
                findings.append(f"{kind} row's dummy at its {end} end is {number(channel.length(scale))} nm long "
                                f"where the {kind} beside it is {number(neighbour[0].length(scale))} nm")
                passed = False
    return passed


def check_rows(geometry, findings):
    matched = geometry.matched_rows()
    if not matched:
        findings.append("no matched row: no diffusion holds two or more active gates")
        return None
    if check_row_ends(matched, "gate", findings, geometry.scale):
        return f"{plural(len(matched), 'matched row')} with end dummies"
    return None


def check_pair(geometry, findings):
    matched = geometry.matched_rows()
    if not matched:
        findings.append("no pair: the cell has no matched row to hold one")
        return None
    nets = {channel.net for row in matched for channel in row.active()}
    if len(nets) != 2:
        findings.append(f"pair needs exactly two gate nets in its matched rows, found {len(nets)}")
        return None

    # each half takes every active gate on its net, in a matched row or not
    halves = [[c for c in geometry.channels if c.net == net and not c.dummy] for net in sorted(nets)]
    counts = sorted(len(gates) for gates in halves)
    if counts[0] != counts[1]:
        findings.append(f"pair halves hold {counts[0]} and {counts[1]} gates; they must be equal")
        return None
    areas = sorted(sum(g.area for g in gates) / 1e6 for gates in halves)
    if areas[1] - areas[0] > GRID_NM * GRID_NM / 1e6:
        findings.append(f"pair halves hold {areas[0]:.4f} and {areas[1]:.4f} um2 of gate; they must be equal")
        return None
    return centroid_summary("pair", halves, findings)


def centroid_summary(name, halves, findings):
    """Compare the area-weighted gate centroids of two halves; a summary part if they meet, else a finding."""
    centres = []
    for gates in halves:
        area = sum(g.area for g in gates)
        centres.append((sum(g.area * g.x for g in gates) / area, sum(g.area * g.y for g in gates) / area))
    dx = abs(centres[0][0] - centres[1][0])
    dy = abs(centres[0][1] - centres[1][1])
    if dx > GRID_NM + 1e-6 or dy > GRID_NM + 1e-6:
        findings.append(f"{name} gate centroids differ by dx {number(dx)} nm, dy {number(dy)} nm "
                        f"(limit {GRID_NM} nm on each axis)")
        return None
    return f"{name} centroids {number(dx)} nm, {number(dy)} nm apart"


def sequence(value):
    return isinstance(value, (tuple, list))


def group_problem(group):
    """What is wrong with a Group's fields, or None when it can be checked."""
    if not isinstance(group.name, str) or not group.name.strip():
        return f"malformed group {group.name!r}: its name must be a non-empty string"
    start = f"malformed group {group.name}:"
    halves = group.halves
    if not sequence(halves) or len(halves) != 2:
        return f"{start} it needs exactly two halves, got {halves!r}"
    for index, half in enumerate(halves):
        if not sequence(half) or not half:
            return f"{start} half {index} names no (gate net, drain net) pair, got {half!r}"
        for pair in half:
            if not sequence(pair) or len(pair) != 2 or not all(isinstance(n, str) and n.strip() for n in pair):
                return f"{start} half {index} holds {pair!r} where a (gate net, drain net) pair of two names belongs"
    ratio = group.ratio
    if (not sequence(ratio) or len(ratio) != 2
            or not all(isinstance(v, int) and not isinstance(v, bool) and v > 0 for v in ratio)):
        return f"{start} ratio {ratio!r} is not two positive whole numbers"
    shared = sorted(set(map(tuple, halves[0])) & set(map(tuple, halves[1])))
    if shared:
        gate, drain = shared[0]
        return f"{start} gate {gate} with drain {drain} is named in both halves"
    return None


def describe(half):
    return " or ".join(f"gate {gate} drain {drain}" for gate, drain in half)


def check_groups(geometry, groups, findings):
    """Labels first, then each group in turn; returns one summary part (or None) for each group."""
    if not groups:
        return []

    # every label on a conductor of its own layer
    for label in geometry.labels:
        if label.net is None:
            findings.append(f"label {label.text} on {label.layer} at {where(label)} sits on no {label.conductor}")

    # each name the groups use on exactly one net
    named = {name for group in groups for half in group.halves for pair in half for name in pair}
    nets = {}
    for name in sorted(named):
        placed = {}
        for label in geometry.labels:
            if label.text == name and label.net is not None:
                placed.setdefault(label.net, label)
        if len(placed) > 1:
            findings.append(f"label {name} sits on {len(placed)} nets, at "
                            f"{', '.join(where(label) for label in placed.values())}")
        elif placed:
            nets[name] = next(iter(placed))
    return [check_group(geometry, group, nets, findings) for group in groups]


def check_group(geometry, group, nets, findings):
    name = group.name
    resolved = True
    for net in dict.fromkeys(n for half in group.halves for pair in half for n in pair):
        if net in nets:
            continue
        resolved = False
        if not any(label.text == net for label in geometry.labels):
            findings.append(f"net {net} named by the {name} has no label in the cell")
    if not resolved:
        return None

    # sort active gates into halves by gate net and either source/drain net
    keys = [{(nets[gate], nets[drain]) for gate, drain in half} for half in group.halves]
    gate_nets = {gate for key in keys for gate, _ in key}
    halves, both = ([], []), []
    for channel in geometry.channels:
        if channel.dummy or channel.net not in gate_nets:
            continue
        if channel.axis is None:
            findings.append(f"{name} gate at {where(channel)} runs no single way, so its drain is not known")
            return None
        inside = [any(channel.net == gate and drain in channel.sides for gate, drain in key) for key in keys]
        if all(inside):
            both.append(channel)
        for gates, held in zip(halves, inside):
            if held:
                gates.append(channel)
    if both:
        more = f", as do {plural(len(both) - 1, 'other')}" if len(both) > 1 else ""
        findings.append(f"{name} gate at {where(both[0])} belongs to both halves{more}")
        return None
    empty = [index for index, gates in enumerate(halves) if not gates]
    for index in empty:
        findings.append(f"{name} half {index} ({describe(group.halves[index])}) holds no gate")
    if empty:
        return None

    # counts and areas in the ratio, areas per ratio unit within the pair's tolerance
    first, second = group.ratio
    counts = [len(gates) for gates in halves]
    if counts[0] * second != counts[1] * first:
        findings.append(f"{name} halves hold {counts[0]} and {counts[1]} gates where the ratio is {first}:{second}")
        return None
    areas = [sum(g.area for g in gates) for gates in halves]
    if abs(areas[0] * second - areas[1] * first) > GRID_NM * GRID_NM * first * second:
        findings.append(f"{name} halves hold {areas[0] / 1e6:.4f} and {areas[1] / 1e6:.4f} um2 of gate "
                        f"where the ratio is {first}:{second}")
        return None
    return centroid_summary(name, halves, findings)


def check_resistors(geometry, findings):
    before = len(findings)
    for body in geometry.loose_bodies:
        findings.append(f"resistor body at {where(body)} has no head that poly leads out of")
    rows = [row for row in geometry.resistor_rows if row.active()]
    if not rows:
        findings.append("no resistor row: the cell holds no active poly resistor body")
        return None
    for row in rows:
        sizes = {(b.polygon.bbox().width(), b.polygon.bbox().height()) for b in row.channels}
        if len(sizes) != 1:
            findings.append(f"resistor row holding the body at {where(row.channels[0])} has bodies of "
                            f"{len(sizes)} sizes; its dummies must match its segments")
    check_row_ends(rows, "resistor", findings, geometry.scale)
    if len(findings) == before:
        return f"{plural(len(rows), 'resistor row')} with end dummies"
    return None


def check_mim(geometry, findings):
    units = geometry.units
    active = [unit for unit in units if not unit.dummy]
    if not active:
        findings.append("no MIM array: the cell holds no capm unit between two nets")
        return None
    sizes = {(unit.box.width(), unit.box.height()) for unit in units}
    if len(sizes) != 1:
        findings.append(f"MIM units come in {len(sizes)} sizes; an array takes one")
        return None

    # each active unit needs a unit at every neighbouring grid place, so the dummies ring the array
    centres = {(unit.box.center().x, unit.box.center().y) for unit in units}
    pitches = []
    for axis in (0, 1):
        places = sorted({centre[axis] for centre in centres})
        pitches.append(min(b - a for a, b in zip(places, places[1:])) if len(places) > 1 else None)
    pitch_x, pitch_y = pitches
    for unit in sorted(active, key=lambda u: (u.box.center().y, u.box.center().x)):
        x, y = unit.box.center().x, unit.box.center().y
        for step_x in (-1, 0, 1):
            for step_y in (-1, 0, 1):
                if (step_x, step_y) == (0, 0):
                    continue
                place = (x + step_x * (pitch_x or 0), y + step_y * (pitch_y or 0))
                if (step_x and pitch_x is None) or (step_y and pitch_y is None) or place not in centres:
                    findings.append(f"MIM unit at ({x / 1000:.3f}, {y / 1000:.3f}) um has no unit beside it "
                                    f"on the side ({step_x:+d}, {step_y:+d}): the dummy ring is open")
                    return None
    dummies = len(units) - len(active)
    return f"{plural(len(active), 'MIM unit')} inside a ring of {plural(dummies, 'dummy', 'dummies')}"


CHECKS = {"ring": check_ring, "rows": check_rows, "pair": check_pair, "mim": check_mim,
          "resistors": check_resistors}


def read_expectations(expect):
    """Expectation names and Groups from one entry, with a finding for each that can't be checked."""
    words, groups, problems = set(), [], []
    try:
        entries = list(expect)
    except TypeError:
        return words, groups, [f"expectations must be a set of names and Groups, got {expect!r}"]
    for entry in entries:
        if isinstance(entry, Group):
            problem = group_problem(entry)
            if problem:
                problems.append(problem)
            elif entry not in groups:
                groups.append(entry)
        elif isinstance(entry, str):
            words.add(entry)
        else:
            problems.append(f"expectation {entry!r} is neither a name nor a Group")
    if "pair" in words or groups:
        words.add("rows")
    unknown = sorted(words - set(EXPECTATIONS))
    if unknown:
        problems.insert(0, f"unknown expectation {', '.join(unknown)} (known: {', '.join(EXPECTATIONS)})")
    groups.sort(key=lambda group: (group.name, repr(group.halves), repr(group.ratio)))
    return words, groups, problems


def check(gds, cell_name, expect=(), kit="sky130A"):
    """Check one cell of one GDS against an entry that mixes expectation names and Groups."""
    expect, groups, problems = read_expectations(expect)
    if problems:
        return Verdict(cell_name, False, problems)
    path = Path(gds)
    if not path.is_file():
        return Verdict(cell_name, False, [f"{path} is missing"])
    try:
        layout = kdb.Layout()
        layout.read(str(path))
    except Exception as error:
        return Verdict(cell_name, False, [f"{path} can't be read as a layout: {error}"])
    cell = layout.cell(cell_name)
    if cell is None:
        return Verdict(cell_name, False, [f"{path} holds no cell {cell_name}"])

    try:
        geometry = Geometry(layout, cell, kit)
        findings, measured = [], []
        for name in EXPECTATIONS:
            if name in expect:
                measured.append(CHECKS[name](geometry, findings))
        measured += check_groups(geometry, groups, findings)
    except Exception as error:
        return Verdict(cell_name, False, [f"check crashed on {path}: {type(error).__name__}: {error}"])

    if not expect:
        dummies = sum(c.dummy for c in geometry.channels)
        measured = [f"nothing expected; {plural(len(geometry.channels), 'gate')}, {dummies} tied to a rail, "
                    f"{plural(len(geometry.rows), 'diffusion')}"]
    return Verdict(cell_name, not findings, findings, "; ".join(m for m in measured if m))


def main(argv=None):
    from veralo import cells

    parser = argparse.ArgumentParser(prog="python -m veralo.checks.structure",
                                     description="check guard rings, row dummies, pair and group centroids and "
                                                 "dummy rings in built GDS")
    parser.add_argument("--gds", required=True, help="folder of CELL.gds files")
    parser.add_argument("cells", nargs="*", help="cells to check (default: every cell of veralo.cells)")
    args = parser.parse_args(argv)

    # an entry for a cell that is never built would never be checked
    failed = False
    for name in sorted(set(cells.STRUCTURE) - set(cells.CELLS)):
        print(f"structure {name}: FAIL the entry in veralo.cells.STRUCTURE names no cell of veralo.cells.CELLS",
              flush=True)
        failed = True

    for name in args.cells or list(cells.CELLS):
        verdict = check(Path(args.gds) / f"{name}.gds", name, cells.STRUCTURE.get(name, set()))
        print(verdict.line(), flush=True)
        failed = failed or not verdict.passed
    return 1 if failed else 0


if __name__ == "__main__":
    # run the imported module, so entries built with veralo.checks.structure.Group are of this Group class
    from veralo.checks import structure
    sys.exit(structure.main())
