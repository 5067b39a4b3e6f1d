"""Structure check on small drawn layouts"""

import random
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from veralo import cells
from veralo import layout as lay
from veralo import tech
from veralo.checks import structure

KIT = tech.load()
ROOT = Path(__file__).resolve().parent.parent

# row geometry in nm: gate length, finger pitch, diffusion height, first gate
LENGTH, PITCH, HEIGHT, FIRST = 350, 1000, 1000, 500

# gate contact height above the row of each net; M dummies go over all of them
LEVELS = {"B": 1400, "A": 2000, "C": 2600, "M": 3200, "F": 3200}


class Sketch:
    """One cell drawn straight on kit layers, off the 5 nm grid where a case needs it."""

    def __init__(self, name):
        self.layout = kdb.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def index(self, name):
        return self.layout.layer(*KIT.layer(name))

    def box(self, name, x0, y0, x1, y1):
        self.cell.shapes(self.index(name)).insert(kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def label(self, name, text, x, y):
        self.cell.shapes(self.index(name)).insert(kdb.Text(text, kdb.Trans(x, y)))

    def cut(self, name, x, y):
        """A 170 nm cut with its lower left corner at (x, y)."""
        self.box(name, x, y, x + 170, y + 170)

    def write(self, folder):
        path = Path(folder) / f"{self.cell.name}.gds"
        self.layout.write(str(path))
        return path


def gate_head(sketch, x, level, bus=None):
    """Licon, li pad and mcon on top of a gate finger; met1 pad or bus over them."""
    sketch.cut("licon", x + 90, level)
    sketch.box("li", x, level - 50, x + LENGTH, level + 220)
    sketch.cut("mcon", x + 90, level)
    left, right = bus if bus else (x, x + LENGTH)
    sketch.box("met1", left, level - 100, right, level + 270)


def row(sketch, pattern, x0=0, y0=0, shifts=None, height=HEIGHT, well=None, lengths=None):
    """A row of gates on one diffusion with a tap strip below it.

    Letters: A, B, C active gates on their own nets, b a B gate tied to the drain on its right,
    D a dummy tied to the tap by poly-licon-li, M a dummy tied by li-mcon-met1, T a dummy tied on met5,
    F a floating gate labelled like the tap. height is the finger width (nm). well puts an n-well over
    the "row", the "tap" strip or "both". lengths gives a D dummy another gate length (nm) by its index.
    Returns the x span of each net's met1 bus.
    """
    shifts = shifts or {}
    lengths = lengths or {}
    xs = [x0 + FIRST + i * PITCH + shifts.get(i, 0) for i in range(len(pattern))]
    right = x0 + FIRST + (len(pattern) - 1) * PITCH + LENGTH + FIRST
    sketch.box("diff", x0, y0, right, y0 + height)
    raise_by = height - HEIGHT
    wells = {"row": (x0 - 300, y0 - 300, right + 300, y0 + height + 300),
             "tap": (x0 - 700, y0 - 1600, right + 700, y0 - 800),
             "both": (x0 - 700, y0 - 1600, right + 700, y0 + height + 300)}
    if well:
        sketch.box("nwell", *wells[well])

    # tap strip with li over it and contacts along it
    sketch.box("tap", x0 - 500, y0 - 1400, right + 500, y0 - 1000)
    sketch.box("li", x0 - 500, y0 - 1400, right + 500, y0 - 1000)
    for x in range(x0 - 400, right + 400, 340):
        sketch.cut("licon", x, y0 - 1285)
    sketch.label("li1.label", "VSS", x0, y0 - 1200)

    # one met1 bus per active net, from its first gate to its last
    nets = {letter.upper() for letter in pattern if letter in "ABCb"}
    buses = {}
    for net in nets:
        members = [x for x, letter in zip(xs, pattern) if letter.upper() == net]
        buses[net] = (min(members), max(members) + LENGTH)

    for index, (x, letter) in enumerate(zip(xs, pattern)):
        net = letter.upper() if letter in "ABCb" else letter
        level = y0 + LEVELS.get(net, 0) + raise_by
        bottom = y0 - 700 if letter == "D" else y0 - 200
        top = y0 + height + 200 if letter == "D" else level + 220
        sketch.box("poly", x, bottom, x + lengths.get(index, LENGTH), top)
        if letter in "ABCb":
            gate_head(sketch, x, level, buses[net])
        if letter == "b":
            column = x + LENGTH + 190
            sketch.cut("licon", column + 50, y0 + 400)
            sketch.box("li", column, y0 + 350, column + 270, level + 220)
            sketch.box("li", x, level - 50, column + 270, level + 220)
        if letter == "D":
            sketch.cut("licon", x + 90, y0 - 650)
            sketch.box("li", x, y0 - 1400, x + LENGTH, y0 - 430)
        if letter == "M":
            gate_head(sketch, x, level)
            sketch.box("met1", x, y0 - 1400, x + LENGTH, level + 270)
            sketch.cut("mcon", x + 90, y0 - 1285)
        if letter == "T":
            gate_head(sketch, x, level)
            pillar(sketch, x, level, "met1", "met5")
            pillar(sketch, x, y0 - 1285, "li", "met5")
            sketch.box("met5", x, y0 - 1350, x + 300, level + 235)
        if letter == "F":
            gate_head(sketch, x, level)
            sketch.box("met1.pin", x, level - 100, x + LENGTH, level + 270)
            sketch.label("met1.label", "VSS", x + LENGTH // 2, level + 85)
    return buses


def pillar(sketch, x, y, bottom, top):
    """A 0.3 um pad on every conductor from bottom to top at a contact row starting at y, with a cut between each."""
    stack = ("li", "mcon", "met1", "via", "met2", "via2", "met3", "via3", "met4", "via4", "met5")
    for index, name in enumerate(stack[stack.index(bottom):stack.index(top) + 1], stack.index(bottom)):
        if index % 2:
            sketch.box(name, x + 75, y + 10, x + 225, y + 160)
        else:
            sketch.box(name, x, y - 65, x + 300, y + 235)


def bridge(sketch, x, lower, upper, metal):
    """Join two met1 buses whose contact rows start at y lower and upper, through a stack to metal."""
    for y in (lower, upper):
        pillar(sketch, x, y, "met1", metal)
    sketch.box(metal, x, lower - 65, x + 300, upper + 235)


def resistor(sketch, x, low, high):
    """A vertical poly resistor with its heads contacted to met1 at rows starting at y low and high."""
    sketch.box("poly", x, low - 120, x + LENGTH, high + 290)
    sketch.box("polyres", x, low + 400, x + LENGTH, high - 230)
    for y in (low, high):
        gate_head(sketch, x, y)


def capacitor(sketch, plate, x, y):
    """A MIM unit with its met3 plate over the box plate and its capm top joined on met4 to a pad at (x, y)."""
    left, bottom, right, top = plate
    sketch.box("met3", *plate)
    sketch.box("capm", left + 500, bottom + 500, right - 500, top - 500)
    middle_x, middle_y = (left + right) // 2, (bottom + top) // 2
    sketch.box("via3", middle_x - 75, middle_y - 75, middle_x + 75, middle_y + 75)
    sketch.box("met4", left + 500, bottom + 500, right - 500, top - 500)
    sketch.box("met4", min(x, middle_x), middle_y - 65, max(x, middle_x) + 300, middle_y + 235)
    sketch.box("met4", x, min(y, middle_y) - 65, x + 300, max(y, middle_y) + 235)


def device(sketch, x, y):
    sketch.box("diff", x, y, x + 1000, y + 1000)
    sketch.box("poly", x + 325, y - 200, x + 675, y + 1200)


def ring(sketch, left, bottom, right, top, width=410, gap=None):
    """Tap ring around an opening, li closed over it; gap (nm) cuts the tap of the right side."""
    outer = (left - width, bottom - width, right + width, top + width)
    sides = [(outer[0], outer[1], outer[2], bottom), (outer[0], top, outer[2], outer[3]),
             (outer[0], bottom, left, top)]
    for side in sides + [(right, bottom, outer[2], top)]:
        sketch.box("li", *side)
    if gap:
        middle = (bottom + top) // 2
        sides += [(right, bottom, outer[2], middle - gap // 2), (right, middle + gap // 2, outer[2], top)]
    else:
        sides.append((right, bottom, outer[2], top))
    for side in sides:
        sketch.box("tap", *side)
    for x in range(left, right - 170, 340):
        sketch.cut("licon", x, outer[1] + 120)


# source and drain buses on met3, one level per net above every gate bus
BUS_LEVEL, BUS_STEP = 4000, 700


def region_x(index, x0=0):
    """Middle (nm) of the diffusion left of gate index in a row drawn by row() without shifts."""
    return x0 + FIRST + index * PITCH - (PITCH - LENGTH) // 2


def contacts(sketch, regions, nets, x0=0, y0=0, unnamed=()):
    """Source and drain contacts of a row: regions maps a diffusion, by the gate on its right, to a net.

    Each contact runs up li and met1 to a met2 strap that lands on its net's met3 bus, at the level of the net's
    place in nets. Every bus carries a met3 label except those in unnamed. Returns each bus as (left, right, level).
    """
    buses = {}
    for index, net in sorted(regions.items()):
        middle = region_x(index, x0)
        level = y0 + BUS_LEVEL + nets.index(net) * BUS_STEP
        sketch.cut("licon", middle - 85, y0 + 415)
        pillar(sketch, middle - 150, y0 + 400, "li", "met2")
        sketch.box("met2", middle - 150, y0 + 335, middle + 150, level + 235)
        pillar(sketch, middle - 150, level, "met2", "met3")
        left, right, _ = buses.get(net, (middle - 150, middle + 150, level))
        buses[net] = (min(left, middle - 150), max(right, middle + 150), level)
    for net, (left, right, level) in buses.items():
        sketch.box("met3", left, level - 65, right, level + 235)
        if net not in unnamed:
            sketch.label("met3.label", net, (left + right) // 2, level + 85)
    return buses


def name_gates(sketch, buses, names, y0=0, layer="met1.label"):
    """A label on the middle of each gate bus: names maps row() letters to net names."""
    for letter, net in names.items():
        left, right = buses[letter]
        sketch.label(layer, net, (left + right) // 2, y0 + LEVELS[letter] + 85)


def tie_gate(sketch, x, letter, bus):
    """Join the gate bus of letter at x to a met3 bus (left, right, level) through a stack and a met3 strap."""
    left, right, level = bus
    pillar(sketch, x, LEVELS[letter], "met1", "met3")
    sketch.box("met3", x, LEVELS[letter] - 65, x + 300, level + 235)
    sketch.box("met3", min(x, left), level - 65, max(x + 300, right), level + 235)


def placed_cell(sketch, name):
    """A test cell of veralo.cells drawn into the sketch's layout and placed in its top cell."""
    built = cells.CELLS[name](sketch.layout).cell
    sketch.cell.insert(kdb.CellInstArray(built.cell_index(), kdb.Trans()))


def run(sketch, folder, expect):
    path = sketch.write(folder)
    verdict = structure.check(path, sketch.cell.name, expect)
    print(f"  {verdict.line()}")
    return verdict


# guard ring

def test_closed_ring_around_device(tmp_path):
    print("closed tap ring around one device")
    sketch = Sketch("ring_closed")
    device(sketch, 0, 0)
    ring(sketch, -800, -800, 1800, 1800)
    verdict = run(sketch, tmp_path, {"ring"})
    assert verdict.passed
    assert verdict.summary == "ring closed around 1 gate"


def test_ring_with_gap(tmp_path):
    print("tap ring with a 0.34 um gap in its right side, li still closed")
    sketch = Sketch("ring_gap")
    device(sketch, 0, 0)
    ring(sketch, -800, -800, 1800, 1800, gap=340)
    verdict = run(sketch, tmp_path, {"ring"})
    assert not verdict.passed
    assert "guard ring is not a closed loop of tap" in verdict.line()


def test_ring_misses_a_device(tmp_path):
    print("closed ring around one device, a second device outside it")
    sketch = Sketch("ring_short")
    device(sketch, 0, 0)
    device(sketch, 4000, 0)
    ring(sketch, -800, -800, 1800, 1800)
    verdict = run(sketch, tmp_path, {"ring"})
    assert not verdict.passed
    assert "guard ring is not a closed loop of tap" not in verdict.line()
    assert "closed p-tap loop holds 1 of 2 NMOS gates" in verdict.line() and "(4.500, 0.500) um" in verdict.line()


@pytest.mark.parametrize("first", ["two", "one"])
def test_ring_keeps_the_loop_with_most_gates(tmp_path, first):
    print(f"two closed rings, around two devices and around one, the ring around {first} drawn first")
    sketch = Sketch(f"ring_most_{first}")
    rings = {"two": lambda: ring(sketch, -800, -800, 4200, 1800), "one": lambda: ring(sketch, 6200, -800, 8800, 1800)}
    for x in (0, 2200, 7000):
        device(sketch, x, 0)
    for name in (first, "one" if first == "two" else "two"):
        rings[name]()
    verdict = run(sketch, tmp_path, {"ring"})
    assert not verdict.passed
    assert "closed p-tap loop holds 2 of 3 NMOS gates: no loop encloses the gate at (7.500, 0.500) um" in verdict.line()


def test_no_ring(tmp_path):
    print("ring expected in a cell with no tap")
    sketch = Sketch("ring_none")
    device(sketch, 0, 0)
    verdict = run(sketch, tmp_path, {"ring"})
    assert not verdict.passed
    assert "no guard ring" in verdict.line()


def test_ring_row_and_pair_together(tmp_path):
    print("A B B A row with both kinds of dummy tie inside a closed ring")
    sketch = Sketch("ring_pair")
    row(sketch, "DABBAM")
    ring(sketch, -1200, -1900, 7200, 3900)
    verdict = run(sketch, tmp_path, {"ring", "pair"})
    assert verdict.passed
    assert verdict.summary == ("ring closed around 6 gates; 1 matched row with end dummies; "
                               "pair centroids 0 nm, 0 nm apart")


def test_ring_and_row_in_subcells(tmp_path):
    print("ring and row drawn in two subcells, the row placed twice inside the ring")
    sketch = Sketch("ring_hierarchy")
    parts = {}
    for name in ("part_row", "part_ring"):
        part = Sketch(name)
        if name == "part_row":
            row(part, "DABBAD")
        else:
            ring(part, -1200, -1900, 7200, 9900)
        parts[name] = sketch.layout.create_cell(name)
        parts[name].copy_shapes(part.cell)
    for y in (0, 6000):
        sketch.cell.insert(kdb.CellInstArray(parts["part_row"].cell_index(), kdb.Trans(0, y)))
    sketch.cell.insert(kdb.CellInstArray(parts["part_ring"].cell_index(), kdb.Trans()))
    verdict = run(sketch, tmp_path, {"ring", "rows"})
    assert verdict.passed
    assert verdict.summary == "ring closed around 12 gates; 2 matched rows with end dummies"


# dummies

@pytest.mark.parametrize("pattern", ["DABBAD", "DABBAM", "MABBAD", "MABBAM"])
def test_row_with_end_dummies(tmp_path, pattern):
    print(f"row {pattern}: dummies at both ends")
    sketch = Sketch(f"row_{pattern}")
    row(sketch, pattern)
    verdict = run(sketch, tmp_path, {"pair"})
    assert verdict.passed
    assert "1 matched row with end dummies" in verdict.summary


@pytest.mark.parametrize("pattern,ends", [
    ("ABBA", ["left", "right"]), ("DABBA", ["right"]), ("ABBAD", ["left"]), ("MABBA", ["right"])])
def test_row_missing_dummies(tmp_path, pattern, ends):
    print(f"row {pattern}: no dummy at the {' and '.join(ends)} end")
    sketch = Sketch(f"row_{pattern}")
    row(sketch, pattern)
    verdict = run(sketch, tmp_path, {"rows"})
    assert not verdict.passed
    found = [end for end in ("left", "right") if f"matched row lacks a dummy at its {end} end" in verdict.line()]
    assert found == ends


def test_vertical_row_ends(tmp_path):
    print("row D A B B A turned upright: the missing dummy is at the top end")
    sketch = Sketch("row_upright")
    row(sketch, "DABBA")
    sketch.cell.transform(kdb.Trans(kdb.Trans.R90))
    verdict = run(sketch, tmp_path, {"rows"})
    assert not verdict.passed
    assert "matched row lacks a dummy at its top end" in verdict.line()
    assert "bottom end" not in verdict.line()


def test_diode_is_not_a_dummy(tmp_path):
    print("gate tied to its own drain at the row end is an active gate")
    sketch = Sketch("row_diode_end")
    row(sketch, "DABb")
    verdict = run(sketch, tmp_path, {"rows"})
    assert not verdict.passed
    assert "matched row lacks a dummy at its right end" in verdict.line()

    print("diode-connected B inside a row with end dummies")
    sketch = Sketch("row_diode_inside")
    row(sketch, "DAbBAD")
    verdict = run(sketch, tmp_path, {"pair"})
    assert verdict.passed


def test_labels_do_not_join_nets(tmp_path):
    print("floating end gate with a met1 pin and label named like the tap's")
    sketch = Sketch("row_decoy")
    row(sketch, "DABBAF")
    verdict = run(sketch, tmp_path, {"rows"})
    assert not verdict.passed
    assert "matched row lacks a dummy at its right end" in verdict.line()


def test_no_matched_row(tmp_path):
    print("one active gate between dummies, a pair expected")
    sketch = Sketch("row_single")
    row(sketch, "DAD")
    verdict = run(sketch, tmp_path, {"pair"})
    assert not verdict.passed
    assert "no matched row" in verdict.line()
    assert "no pair" in verdict.line()


# pair centroids

def test_pair_aabb(tmp_path):
    print("row D A A B B D: halves two pitches apart")
    sketch = Sketch("pair_aabb")
    row(sketch, "DAABBD")
    verdict = run(sketch, tmp_path, {"pair"})
    assert not verdict.passed
    assert "pair gate centroids differ by dx 2000 nm, dy 0 nm" in verdict.line()


@pytest.mark.parametrize("pattern,found", [("DAAAAD", 1), ("DABCAD", 3)])
def test_pair_halves(tmp_path, pattern, found):
    print(f"row {pattern}: {found} gate nets where a pair needs two")
    sketch = Sketch(f"pair_{pattern}")
    row(sketch, pattern)
    verdict = run(sketch, tmp_path, {"pair"})
    assert not verdict.passed
    assert f"found {found}" in verdict.line()


def test_two_row_pattern(tmp_path):
    print("A B B A over B A A B, halves joined on met2 and met4")
    sketch = Sketch("pair_two_rows")
    lower = row(sketch, "DABBAD")
    upper = row(sketch, "DBAABD", y0=6000)
    bridge(sketch, upper["A"][0], LEVELS["A"], 6000 + LEVELS["A"], "met2")
    bridge(sketch, lower["B"][1] - 300, LEVELS["B"], 6000 + LEVELS["B"], "met4")
    verdict = run(sketch, tmp_path, {"pair"})
    assert verdict.passed
    assert verdict.summary == "2 matched rows with end dummies; pair centroids 0 nm, 0 nm apart"


# one A gate moves by twice the centroid offset; upright rows turn x into y
@pytest.mark.parametrize("upright", [False, True], ids=["x", "y"])
@pytest.mark.parametrize("shift,passes", [(10, True), (-10, True), (12, False), (-12, False),
                                          (20, False), (-20, False)])
def test_pair_centroid_limit(tmp_path, upright, shift, passes):
    axis = "y" if upright else "x"
    offset = abs(shift) // 2
    order = ("A above B" if shift > 0 else "B above A") if upright else (
        "A right of B" if shift > 0 else "B right of A")
    print(f"centroids {offset} nm apart in {axis}, {order}: {'passes' if passes else 'fails'}")
    sketch = Sketch("pair_shift")
    row(sketch, "DABBAD", shifts={1: shift})
    if upright:
        sketch.cell.transform(kdb.Trans(kdb.Trans.R90))
    verdict = run(sketch, tmp_path, {"pair"})
    assert verdict.passed == passes
    if passes:
        expected = f"pair centroids 0 nm, {offset} nm apart" if upright else f"pair centroids {offset} nm, 0 nm apart"
        assert expected in verdict.summary
    else:
        dx, dy = (0, offset) if upright else (offset, 0)
        assert f"pair gate centroids differ by dx {dx} nm, dy {dy} nm" in verdict.line()


# pair halves wherever their gates lie

def join_bus(sketch, net, left, right):
    """A met1 bar at the bus level of net from x left to right."""
    sketch.box("met1", left, LEVELS[net] - 100, right, LEVELS[net] + 270)


def test_pair_halves_outside_the_row(tmp_path):
    print("D A B B A D with a D A D diffusion 12 um right and a D B D diffusion 9 um left, joined on met1")
    sketch = Sketch("pair_outside")
    main = row(sketch, "DABBAD")
    right = row(sketch, "DAD", x0=12000)
    left = row(sketch, "DBD", x0=-9000)
    join_bus(sketch, "A", main["A"][1] - 10, right["A"][0] + 10)
    join_bus(sketch, "B", left["B"][1] - 10, main["B"][0] + 10)
    verdict = run(sketch, tmp_path, {"pair"})
    assert not verdict.passed
    assert "pair gate centroids differ by dx 7000 nm, dy 0 nm" in verdict.line()


@pytest.mark.parametrize("extra", ["A", "B"])
def test_pair_unequal_halves(tmp_path, extra):
    print(f"D A B B A D with one more {extra} gate on a D {extra} D diffusion joined on met1")
    sketch = Sketch(f"pair_more_{extra}")
    main = row(sketch, "DABBAD")
    side = row(sketch, f"D{extra}D", x0=9000)
    join_bus(sketch, extra, main[extra][1] - 10, side[extra][0] + 10)
    verdict = run(sketch, tmp_path, {"pair"})
    assert not verdict.passed
    assert "pair halves hold 2 and 3 gates; they must be equal" in verdict.line()


def test_pair_aba(tmp_path):
    print("row D A B A D: one B between two A, centred but unequal")
    sketch = Sketch("pair_aba")
    row(sketch, "DABAD")
    verdict = run(sketch, tmp_path, {"pair"})
    assert not verdict.passed
    assert "pair halves hold 1 and 2 gates" in verdict.line()


@pytest.mark.parametrize("wide", ["A", "B"])
def test_pair_unequal_gate_area(tmp_path, wide):
    print(f"D A B B A D, a D A D and a D B D beside it, the {wide} one 1.5 um wide")
    sketch = Sketch(f"pair_wide_{wide}")
    main = row(sketch, "DABBAD")
    sides = {}
    for net, x0 in (("A", 9000), ("B", -6000)):
        sides[net] = row(sketch, f"D{net}D", x0=x0, height=1500 if net == wide else HEIGHT)
    # the wider side row raises its contacts by 0.5 um, so its bus comes down on a strap
    level = LEVELS[wide] + 500
    span = sides[wide][wide]
    sketch.box("met1", span[0], LEVELS[wide] - 100, span[1], level + 270)
    join_bus(sketch, "A", main["A"][1] - 10, sides["A"]["A"][0] + 10)
    join_bus(sketch, "B", sides["B"]["B"][1] - 10, main["B"][0] + 10)
    verdict = run(sketch, tmp_path, {"pair"})
    assert not verdict.passed
    assert "pair halves hold 1.0500 and 1.2250 um2 of gate" in verdict.line()


# row direction from the gates

ROTATIONS = {"R0": (kdb.Trans.R0, "right"), "R90": (kdb.Trans.R90, "top"), "R180": (kdb.Trans.R180, "left"),
             "R270": (kdb.Trans.R270, "bottom")}


@pytest.mark.parametrize("turn", ROTATIONS)
def test_tall_row_every_way_up(tmp_path, turn):
    print(f"D A B B A D with 8 um fingers, longer than the row, turned {turn}")
    sketch = Sketch(f"tall_{turn}")
    row(sketch, "DABBAD", height=8000)
    sketch.cell.transform(kdb.Trans(ROTATIONS[turn][0]))
    verdict = run(sketch, tmp_path, {"pair"})
    assert verdict.passed
    assert verdict.summary == "1 matched row with end dummies; pair centroids 0 nm, 0 nm apart"


@pytest.mark.parametrize("turn", ROTATIONS)
def test_tall_row_missing_dummy(tmp_path, turn):
    end = ROTATIONS[turn][1]
    print(f"D A B B A with 8 um fingers turned {turn}: the missing dummy is at the {end} end")
    sketch = Sketch(f"tall_open_{turn}")
    row(sketch, "DABBA", height=8000)
    sketch.cell.transform(kdb.Trans(ROTATIONS[turn][0]))
    verdict = run(sketch, tmp_path, {"rows"})
    assert not verdict.passed
    sides = ("left", "right", "bottom", "top")
    lacks = [side for side in sides if f"lacks a dummy at its {side} end" in verdict.line()]
    assert lacks == [end]


@pytest.mark.parametrize("sides,axis", [(("top",), "x"), (("bottom", "top"), "x"), (("left",), "y"),
                                        (("left", "right"), "y"), ((), None), (("top", "right"), None)])
def test_row_axis_from_running_poly(sides, axis):
    print(f"poly leaves a 350 x 1000 nm gate on {', '.join(sides) or 'no side'}: row axis {axis}")
    box = kdb.Box(0, 0, 350, 1000)
    stubs = {"top": kdb.Box(0, 1000, 350, 1200), "bottom": kdb.Box(0, -200, 350, 0),
             "left": kdb.Box(-200, 0, 0, 1000), "right": kdb.Box(350, 0, 550, 1000)}
    runner = kdb.Region([stubs[side] for side in sides])
    assert structure.row_axis(box, runner, 2) == axis


# dummies tie to the tap of their own well

@pytest.mark.parametrize("well,passes,about", [
    (None, True, "NMOS row, dummies on the p-tap"),
    ("tap", False, "NMOS row, dummies on an n-tap"),
    ("row", False, "PMOS row, dummies on a p-tap outside its n-well"),
    ("both", True, "PMOS row, dummies on the n-tap of its own n-well"),
])
def test_dummy_needs_its_own_tap(tmp_path, well, passes, about):
    print(about)
    sketch = Sketch(f"tie_{well}")
    row(sketch, "DABBAM", well=well)
    verdict = run(sketch, tmp_path, {"rows"})
    assert verdict.passed == passes
    if not passes:
        assert "lacks a dummy at its left end" in verdict.line()
        assert "lacks a dummy at its right end" in verdict.line()


@pytest.mark.parametrize("well,tap,passes", [(None, "p-tap", True), ("both", "n-tap", False),
                                              ("row", "p-tap", False)])
def test_ring_of_the_gates_own_tap(tmp_path, well, tap, passes):
    device_kind = "PMOS" if well == "row" else "NMOS"
    print(f"{device_kind} device inside a closed {tap} ring: {'passes' if passes else 'fails'}")
    sketch = Sketch(f"ring_kind_{well}")
    device(sketch, 0, 0)
    ring(sketch, -800, -800, 1800, 1800)
    if well == "both":
        # an n-well frame under the ring alone, so the device inside stays NMOS
        for frame in ((-1500, -1500, 2500, -500), (-1500, 1500, 2500, 2500), (-1500, -500, -500, 1500),
                      (1500, -500, 2500, 1500)):
            sketch.box("nwell", *frame)
    if well == "row":
        sketch.box("nwell", -300, -300, 1300, 1300)
    verdict = run(sketch, tmp_path, {"ring"})
    assert verdict.passed == passes
    if not passes:
        assert f"closed {'p-tap' if well == 'both' else 'n-tap'} loop holds 0 of 1" in verdict.line()


@pytest.mark.parametrize("index,length,passes", [(0, 350, True), (0, 345, False), (5, 345, False), (5, 150, False),
                                                 (0, 355, False)])
def test_dummy_length_matches_its_neighbour(tmp_path, index, length, passes):
    end = "left" if index == 0 else "right"
    print(f"D A B B A D with the {end} dummy {length} nm long beside 350 nm gates: {'passes' if passes else 'fails'}")
    sketch = Sketch(f"dummy_length_{index}_{length}")
    row(sketch, "DABBAD", lengths={index: length})
    verdict = run(sketch, tmp_path, {"rows"})
    assert verdict.passed == passes
    if not passes:
        assert f"gate row's dummy at its {end} end is {length} nm long where the gate beside it is 350 nm" \
            in verdict.line()


def test_dummy_at_a_wider_spacing(tmp_path):
    print("D A B B A D with the right dummy 0.3 um further out than the finger pitch: expected to fail")
    sketch = Sketch("dummy_far")
    row(sketch, "DABBAD", shifts={5: 300})
    verdict = run(sketch, tmp_path, {"rows"})
    assert not verdict.passed


# weaknesses the primitives' note named

def test_dummies_on_their_own_diffusion(tmp_path):
    print("A B B A row with each dummy on a diffusion of its own: the end units see a diffusion edge, so it fails")
    sketch = Sketch("dummy_islands")
    row(sketch, "ABBA")
    row(sketch, "D", x0=-1700)
    row(sketch, "D", x0=4700)
    verdict = run(sketch, tmp_path, {"rows"})
    assert not verdict.passed
    assert "lacks a dummy at its left end" in verdict.line() and "lacks a dummy at its right end" in verdict.line()


def test_dummy_tied_on_met5(tmp_path):
    print("D A B B A T: the right dummy reaches the tap through a stack up to met5")
    sketch = Sketch("tie_met5")
    row(sketch, "DABBAT")
    verdict = run(sketch, tmp_path, {"pair"})
    assert verdict.passed


# capacitors and resistors are breaks in the trace

def test_resistor_between_the_halves(tmp_path):
    print("D A B B A D with a poly resistor from bus A to bus B, as a sense resistor would be")
    sketch = Sketch("res_between")
    buses = row(sketch, "DABBAD")
    resistor(sketch, 8000, LEVELS["B"], 3000)
    join_bus(sketch, "B", buses["B"][1] - 10, 8000 + LENGTH)
    join_bus(sketch, "A", buses["A"][1] - 10, 7700)
    sketch.box("met1", 7400, LEVELS["A"] - 100, 7700, 3270)
    sketch.box("met1", 7400, 2900, 8000 + LENGTH, 3270)
    verdict = run(sketch, tmp_path, {"pair"})
    assert verdict.passed


def test_resistor_from_a_half_to_the_tap(tmp_path):
    print("D A B B A D with a poly resistor from bus A down to the tap: A stays an active gate")
    sketch = Sketch("res_to_tap")
    buses = row(sketch, "DABBAD")
    resistor(sketch, 8000, -1285, LEVELS["A"])
    sketch.box("li", 6800, -1400, 8000 + LENGTH, -1000)
    join_bus(sketch, "A", buses["A"][1] - 10, 8000 + LENGTH)
    verdict = run(sketch, tmp_path, {"pair"})
    assert verdict.passed


@pytest.mark.parametrize("far", ["B", "tap"])
def test_capacitor_from_a_half(tmp_path, far):
    print(f"D A B B A D with a MIM unit from bus A to {'bus B' if far == 'B' else 'the tap'}")
    sketch = Sketch(f"mim_to_{far}")
    buses = row(sketch, "DABBAD")
    pillar(sketch, buses["A"][0], LEVELS["A"], "met1", "met3")
    sketch.box("met3", buses["A"][0], LEVELS["A"], buses["A"][0] + 300, 4500)
    if far == "B":
        x, y = buses["B"][1] - 300, LEVELS["B"]
        pillar(sketch, x, y, "met1", "met4")
    else:
        x, y = 7000, -1285
        sketch.box("li", 6800, -1400, 7300, -1000)
        pillar(sketch, x, y, "li", "met4")
    capacitor(sketch, (500, 4000, 3500, 7000), x, y)
    verdict = run(sketch, tmp_path, {"pair"})
    assert verdict.passed


# groups named by gate and drain net

def unit_regions(units, drains, source, drain_first=True):
    """Diffusion nets of a row of units between two end dummies, drain and source in turn.

    drains maps each unit letter to its drain net. The first unit has its drain on its left, or on its right
    when drain_first is False, so neighbouring units share a drain or a source.
    """
    regions = {}
    for index, letter in enumerate(units):
        left, right = index + 1, index + 2
        drain, other = (left, right) if (index % 2 == 0) == drain_first else (right, left)
        assert regions.get(drain, drains[letter]) == drains[letter], f"unit {index} shares its drain with another net"
        regions[drain] = drains[letter]
        regions[other] = source
    return regions


# split load: capitals are the fixed part on vbp, lower case the CMFB part on vcmfb, A and a drain into yp
LOAD_GATES = {"A": "A", "B": "A", "a": "C", "b": "C"}
LOAD_DRAINS = {"A": "yp", "B": "yn", "a": "yp", "b": "yn"}
LOAD = structure.Group("load", ((("vbp", "yp"), ("vcmfb", "yp")), (("vbp", "yn"), ("vcmfb", "yn"))))
FIXED = structure.Group("fixed part", ((("vbp", "yp"),), (("vbp", "yn"),)))
CMFB = structure.Group("CMFB part", ((("vcmfb", "yp"),), (("vcmfb", "yn"),)))
SPLIT_LOAD = "ABBAABBAabbaABBAABBA"


def load_cell(name, units, drain_first=True, gate_layer="met1.label"):
    print(f"  PMOS row D {' '.join(units)} D, gates vbp and vcmfb, drains yp and yn, sources vdd")
    sketch = Sketch(name)
    gates = row(sketch, "D" + "".join(LOAD_GATES[unit] for unit in units) + "D", well="both")
    name_gates(sketch, gates, {"A": "vbp", "C": "vcmfb"}, layer=gate_layer)
    buses = contacts(sketch, unit_regions(units, LOAD_DRAINS, "vdd", drain_first), ["yp", "yn", "vdd"])
    return sketch, buses


# mirror: R is the reference draining into xr, O the output into xo, every gate on xr
MIRROR = structure.Group("mirror", ((("xr", "xr"),), (("xr", "xo"),)), (1, 2))


def mirror_cell(name, units, drain_first=False, unnamed=(), **options):
    print(f"  NMOS row D {' '.join(units)} D, gates tied to xr, drains xr and xo, sources vss")
    sketch = Sketch(name)
    gates = row(sketch, "D" + "A" * len(units) + "D", **options)
    buses = contacts(sketch, unit_regions(units, {"R": "xr", "O": "xo"}, "vss", drain_first), ["xr", "xo", "vss"],
                     unnamed=unnamed)
    tie_gate(sketch, gates["A"][0], "A", buses["xr"])
    return sketch, buses


# pair: A on gate ga draining into da, B on gate gb draining into db
PAIR = structure.Group("pair", ((("ga", "da"),), (("gb", "db"),)))


def pair_cell(name, units, drain_first=True, **options):
    print(f"  NMOS row D {' '.join(units)} D, gates ga and gb, drains da and db, sources s")
    sketch = Sketch(name)
    gates = row(sketch, f"D{units}D", **options)
    name_gates(sketch, gates, {"A": "ga", "B": "gb"})
    contacts(sketch, unit_regions(units, {"A": "da", "B": "db"}, "s", drain_first), ["da", "db", "s"])
    return sketch


@pytest.mark.parametrize("gate_layer", ["met1.label", "met1.pin"])
def test_split_load(tmp_path, gate_layer):
    print(f"split load {SPLIT_LOAD}, gate names on {gate_layer}: load, fixed part and CMFB part each centred")
    sketch, _ = load_cell("load_split", SPLIT_LOAD, gate_layer=gate_layer)
    verdict = run(sketch, tmp_path, {"rows", LOAD, FIXED, CMFB})
    assert verdict.passed
    assert verdict.summary == ("1 matched row with end dummies; CMFB part centroids 0 nm, 0 nm apart; "
                               "fixed part centroids 0 nm, 0 nm apart; load centroids 0 nm, 0 nm apart")


def test_split_load_side_by_side(tmp_path):
    units = "AAAAaaAAAABBBBbbBBBB"
    print(f"split load {units}: every yp unit left of every yn unit, counts and areas still equal")
    sketch, _ = load_cell("load_apart", units, drain_first=False)
    verdict = run(sketch, tmp_path, {LOAD, FIXED, CMFB})
    assert not verdict.passed
    for name in ("load", "fixed part", "CMFB part"):
        assert (f"{name} gate centroids differ by dx 10000 nm, dy 0 nm (limit 5 nm on each axis)"
                in verdict.line())


def test_load_not_keyed_on_gate_nets(tmp_path):
    units = "ABBAabbaABBA"
    print(f"split load {units}: 8 gates on vbp and 4 on vcmfb, 6 into yp and 6 into yn")
    sketch, _ = load_cell("load_uneven_gates", units)
    verdict = run(sketch, tmp_path, {LOAD})
    assert verdict.passed
    assert "load centroids 0 nm, 0 nm apart" in verdict.summary

    print("the same cell as a pair, halves by gate net")
    verdict = run(sketch, tmp_path, {"pair"})
    assert not verdict.passed
    assert "pair halves hold 4 and 8 gates; they must be equal" in verdict.line()


@pytest.mark.parametrize("pattern,passes", [(lay.split_pattern(8, 2), True), ("AAAAAAAAaaBBBBBBBBbb", False),
                                             ("ABBAABBAaabbABBAABBA", False)], ids=["symmetric", "apart", "cmfb_off"])
def test_drawn_split_load(tmp_path, pattern, passes):
    print(f"split_load {pattern} from the primitive, labelled as pload_split, against its entry")
    sketch = Sketch(f"drawn_load_{'ok' if passes else 'bad'}")
    load = lay.split_load(sketch.layout, 2.0, 0.5, pattern, licon_columns={"rail": 3}, name="drawn_load")
    terminals = lay.place(sketch.cell, load)
    paint = lay.Painter(sketch.layout, sketch.cell)
    for net, shapes in terminals.items():
        metal, box = shapes[0]
        paint.label(metal, cells.LOAD_NAMES[net], box)
    verdict = run(sketch, tmp_path, cells.STRUCTURE["pload_split"])
    assert verdict.passed == passes
    if not passes:
        assert "CMFB part gate centroids differ by" in verdict.line()


@pytest.mark.parametrize("units,passes", [("OORROOOORROO", True), ("RRRROOOOOOOO", False)],
                         ids=["interleaved", "apart"])
def test_mirror(tmp_path, units, passes):
    print(f"1:2 mirror {units}: {'passes' if passes else 'fails'}")
    sketch, _ = mirror_cell(f"mirror_{units}", units)
    verdict = run(sketch, tmp_path, {MIRROR})
    assert verdict.passed == passes
    if passes:
        assert "mirror centroids 0 nm, 0 nm apart" in verdict.summary
    else:
        assert "mirror gate centroids differ by dx 6000 nm, dy 0 nm (limit 5 nm on each axis)" in verdict.line()


@pytest.mark.parametrize("units,drain_first,halves,ratio,counts", [
    ("ORROORRO", True, ("xr", "xo"), (1, 2), (4, 4)),
    ("OORROOOORROO", False, ("xr", "xo"), (2, 1), (4, 8)),
    ("OORROOOORROO", False, ("xo", "xr"), (1, 2), (8, 4)),
])
def test_mirror_wrong_ratio(tmp_path, units, drain_first, halves, ratio, counts):
    print(f"mirror {units} checked as halves {halves[0]}, {halves[1]} in ratio {ratio[0]}:{ratio[1]}")
    sketch, _ = mirror_cell("mirror_ratio", units, drain_first)
    group = structure.Group("mirror", tuple(((("xr", drain),) for drain in halves)), ratio)
    verdict = run(sketch, tmp_path, {group})
    assert not verdict.passed
    assert (f"mirror halves hold {counts[0]} and {counts[1]} gates where the ratio is {ratio[0]}:{ratio[1]}"
            in verdict.line())


@pytest.mark.parametrize("index,areas", [(4, (1.45, 1.4)), (2, (1.4, 1.45))], ids=["A", "B"])
def test_group_unequal_gate_area(tmp_path, index, areas):
    print(f"pair A B B A A B B A with gate {index} drawn 400 nm long where the others are 350 nm")
    sketch = pair_cell(f"group_area_{index}", "ABBAABBA", lengths={index: 400})
    verdict = run(sketch, tmp_path, {PAIR})
    assert not verdict.passed
    assert f"pair halves hold {areas[0]:.4f} and {areas[1]:.4f} um2 of gate where the ratio is 1:1" in verdict.line()


@pytest.mark.parametrize("index,areas", [(3, (1.45, 2.8)), (5, (1.4, 2.85))], ids=["reference", "output"])
def test_mirror_unequal_gate_area(tmp_path, index, areas):
    print(f"1:2 mirror O O R R O O O O R R O O with gate {index} drawn 400 nm long where the others are 350 nm")
    sketch, _ = mirror_cell(f"mirror_area_{index}", "OORROOOORROO", lengths={index: 400})
    verdict = run(sketch, tmp_path, {MIRROR})
    assert not verdict.passed
    assert f"mirror halves hold {areas[0]:.4f} and {areas[1]:.4f} um2 of gate where the ratio is 1:2" in verdict.line()


def test_group_named_pair(tmp_path):
    print("pair group on A B B A and on A A B B")
    verdict = run(pair_cell("group_abba", "ABBA"), tmp_path, {PAIR})
    assert verdict.passed
    assert verdict.summary == "1 matched row with end dummies; pair centroids 0 nm, 0 nm apart"
    verdict = run(pair_cell("group_aabb", "AABB", drain_first=False), tmp_path, {PAIR})
    assert not verdict.passed
    assert "pair gate centroids differ by dx 2000 nm, dy 0 nm (limit 5 nm on each axis)" in verdict.line()


# one A gate moves by twice the centroid offset; upright rows turn x into y
@pytest.mark.parametrize("upright", [False, True], ids=["x", "y"])
@pytest.mark.parametrize("shift,passes", [(10, True), (-10, True), (12, False), (-12, False)])
def test_group_centroid_limit(tmp_path, upright, shift, passes):
    offset = abs(shift) // 2
    print(f"input pair A B B A with the first A moved {shift} nm along the row, row {'upright' if upright else 'flat'}")
    sketch = pair_cell("group_shift", "ABBA", shifts={1: shift})
    if upright:
        sketch.cell.transform(kdb.Trans(kdb.Trans.R90))
    group = structure.Group("input pair", PAIR.halves)
    verdict = run(sketch, tmp_path, {group})
    assert verdict.passed == passes
    dx, dy = (0, offset) if upright else (offset, 0)
    if passes:
        assert f"input pair centroids {dx} nm, {dy} nm apart" in verdict.summary
    else:
        assert f"input pair gate centroids differ by dx {dx} nm, dy {dy} nm" in verdict.line()


def test_group_net_without_label(tmp_path):
    print("interleaved 1:2 mirror with the xr bus left unlabelled")
    sketch, _ = mirror_cell("mirror_unnamed", "OORROOOORROO", unnamed=("xr",))
    verdict = run(sketch, tmp_path, {MIRROR})
    assert not verdict.passed
    assert "net xr named by the mirror has no label in the cell" in verdict.line()


def test_group_name_on_two_nets(tmp_path):
    print("split load with a second yp label on the yn bus")
    sketch, buses = load_cell("load_two_yp", SPLIT_LOAD)
    left, right, level = buses["yn"]
    sketch.label("met3.label", "yp", left + 200, level + 85)
    verdict = run(sketch, tmp_path, {LOAD})
    assert not verdict.passed
    assert "label yp sits on 2 nets, at" in verdict.line()


@pytest.mark.parametrize("layer,text", [("met5.label", "xo"), ("met2.pin", "note")])
def test_label_on_no_conductor(tmp_path, layer, text):
    print(f"interleaved 1:2 mirror with a label {text} on {layer} where no {layer.split('.')[0]} is drawn")
    sketch, _ = mirror_cell("mirror_stray", "OORROOOORROO")
    sketch.label(layer, text, 20000, 20000)
    verdict = run(sketch, tmp_path, {MIRROR})
    assert not verdict.passed
    conductor = layer.split(".")[0]
    assert f"label {text} on {layer} at (20.000, 20.000) um sits on no {conductor}" in verdict.line()
    assert "has no label in the cell" not in verdict.line()


def test_gate_in_both_halves(tmp_path):
    print("row D A A A A D on gate g, diffusions da s db da s: the third gate sits between da and db")
    sketch = Sketch("group_both")
    gates = row(sketch, "DAAAAD")
    name_gates(sketch, gates, {"A": "g"})
    contacts(sketch, {1: "da", 2: "s", 3: "db", 4: "da", 5: "s"}, ["da", "db", "s"])
    group = structure.Group("pair", ((("g", "da"),), (("g", "db"),)))
    verdict = run(sketch, tmp_path, {group})
    assert not verdict.passed
    assert "pair gate at (3.675, 0.500) um belongs to both halves" in verdict.line()


def test_group_gate_without_direction(tmp_path):
    print("pair A B B A, and a gate on ga at the right edge of a diffusion of its own, its poly running up and right")
    sketch = pair_cell("group_no_axis", "ABBA")
    sketch.box("diff", 8000, 0, 9000, 1000)
    sketch.box("poly", 8650, -200, 9000, LEVELS["A"] + 220)
    sketch.box("poly", 9000, 400, 9200, 600)
    gate_head(sketch, 8650, LEVELS["A"])
    join_bus(sketch, "A", 4000, 8660)
    verdict = run(sketch, tmp_path, {PAIR})
    assert not verdict.passed
    assert "pair gate at (8.825, 0.500) um runs no single way, so its drain is not known" in verdict.line()


def test_group_half_without_gates(tmp_path):
    print("pair A B B A checked with a second half of gate ga draining into db, which no ga gate does")
    sketch = pair_cell("group_empty_half", "ABBA")
    group = structure.Group("pair", ((("ga", "da"),), (("ga", "db"),)))
    verdict = run(sketch, tmp_path, {group})
    assert not verdict.passed
    assert "pair half 1 (gate ga drain db) holds no gate" in verdict.line()


MALFORMED = [
    (structure.Group("load", (LOAD.halves[0],)), "malformed group load: it needs exactly two halves"),
    (structure.Group("load", (LOAD.halves[0], ())), "malformed group load: half 1 names no (gate net, drain net) pair"),
    (structure.Group("load", ((("vbp",),), LOAD.halves[1])),
     "malformed group load: half 0 holds ('vbp',) where a (gate net, drain net) pair of two names belongs"),
    (structure.Group("load", ((("vbp", 3),), LOAD.halves[1])), "half 0 holds ('vbp', 3) where"),
    (structure.Group("load", LOAD.halves, (1, 0)), "malformed group load: ratio (1, 0) is not two positive whole"),
    (structure.Group("load", LOAD.halves, (1.5, 3)), "ratio (1.5, 3) is not two positive whole numbers"),
    (structure.Group("load", LOAD.halves, (1, 2, 3)), "ratio (1, 2, 3) is not two positive whole numbers"),
    (structure.Group("load", LOAD.halves, (True, 1)), "ratio (True, 1) is not two positive whole numbers"),
    (structure.Group("", LOAD.halves), "malformed group '': its name must be a non-empty string"),
    (structure.Group("load", (LOAD.halves[0], LOAD.halves[0][:1])),
     "malformed group load: gate vbp with drain yp is named in both halves"),
    (("load", LOAD.halves), "is neither a name nor a Group"),
]


@pytest.mark.parametrize("entry,message", MALFORMED)
def test_malformed_group(tmp_path, entry, message):
    print(f"split load checked against {entry!r}")
    sketch, _ = load_cell("load_malformed", SPLIT_LOAD)
    verdict = run(sketch, tmp_path, {"rows", entry})
    assert not verdict.passed
    assert message in verdict.line()
    assert "crashed" not in verdict.line()


def test_entry_that_is_no_collection(tmp_path):
    print("an entry of None in place of a set")
    sketch, _ = load_cell("load_none", SPLIT_LOAD)
    verdict = run(sketch, tmp_path, None)
    assert not verdict.passed and "expectations must be a set of names and Groups, got None" in verdict.line()


def test_group_with_other_entries(tmp_path, monkeypatch, capsys):
    with capsys.disabled():
        print("command line on a split load whose entry mixes names and groups")
    sketch, _ = load_cell("load_entry", SPLIT_LOAD)
    sketch.write(tmp_path)
    monkeypatch.setattr(cells, "CELLS", {"load_entry": None})
    monkeypatch.setattr(cells, "STRUCTURE", {"load_entry": {"rows", LOAD, FIXED, CMFB}})
    with capsys.disabled():
        print(capsys.readouterr().out, end="")
    status = structure.main(["--gds", str(tmp_path), "load_entry"])
    lines = capsys.readouterr().out.splitlines()
    with capsys.disabled():
        print("\n".join(f"  {line}" for line in lines) + f"\n  exit {status}")
    assert status == 0
    assert lines == ["structure load_entry: PASS (1 matched row with end dummies; CMFB part centroids 0 nm, 0 nm "
                     "apart; fixed part centroids 0 nm, 0 nm apart; load centroids 0 nm, 0 nm apart)"]


# MIM arrays and resistor rows

def mim_cell(name, dummies=True, edit=None):
    sketch = Sketch(name)
    drawn = lay.mim_array(sketch.layout, 5.0, 5.0, 2, 3, dummies=dummies, name=f"{name}_array")
    lay.place(sketch.cell, drawn)
    sketch.cell.flatten(True)
    if edit:
        edit(sketch)
    return sketch


def drop_corner_unit(sketch):
    capm = sketch.index("capm")
    corner = min(sketch.cell.shapes(capm).each(), key=lambda shape: (shape.box.left, shape.box.bottom))
    sketch.cell.shapes(capm).erase(corner)


def cut_dummy_ties(sketch):
    """Leave out every via3 that is not over capm, so no dummy's top plate reaches the bottom plate."""
    capm = kdb.Region(sketch.cell.shapes(sketch.index("capm")))
    via3 = sketch.index("via3")
    for shape in list(sketch.cell.shapes(via3).each()):
        if (kdb.Region(shape.polygon) & capm).is_empty():
            sketch.cell.shapes(via3).erase(shape)


@pytest.mark.parametrize("about,options,passes,found", [
    ("2 x 3 units in a ring of dummies", dict(), True, "6 MIM units inside a ring of 14 dummies"),
    ("2 x 3 units without dummies", dict(dummies=False), False, "the dummy ring is open"),
    ("one corner dummy left out", dict(edit=drop_corner_unit), False, "the dummy ring is open"),
    ("dummy ties cut, so the ring units join the top net", dict(edit=cut_dummy_ties), False, "the dummy ring is open"),
])
def test_mim_dummy_ring(tmp_path, about, options, passes, found):
    print(about)
    sketch = mim_cell("mim_ring", **options)
    verdict = run(sketch, tmp_path, {"mim"})
    assert verdict.passed == passes
    assert found in verdict.line()


def test_mim_expected_where_there_is_none(tmp_path):
    print("MIM array expected in a cell of gates")
    sketch = Sketch("mim_none")
    row(sketch, "DABBAD")
    verdict = run(sketch, tmp_path, {"mim"})
    assert not verdict.passed and "no MIM array" in verdict.line()


def test_resistor_chain_cell(tmp_path):
    print("res_xhigh_chain as built: segments between dummies tied to the ring")
    sketch = Sketch("chain_as_built")
    placed_cell(sketch, "res_xhigh_chain")
    verdict = run(sketch, tmp_path, {"resistors"})
    assert verdict.passed and verdict.summary == "1 resistor row with end dummies"


@pytest.mark.parametrize("about,dummies,ring_tie,ends", [
    ("four segments without dummies", False, True, ["left", "right"]),
    ("four segments with dummies that are not tied to the tap", True, False, ["left", "right"]),
])
def test_resistor_row_ends(tmp_path, about, dummies, ring_tie, ends):
    print(about)
    sketch = Sketch("res_row")
    chain = lay.xhigh_segments(sketch.layout, 0.69, 2.0, 4, dummies=dummies, name="res_row_chain")
    lay.place(sketch.cell, chain)
    if ring_tie:
        box = chain.box()
        outline = tuple(v / 1000 for v in (box.left, box.bottom, box.right, box.top))
        lay.place(sketch.cell, lay.guard_ring(sketch.layout, outline, contents=outline, name="res_row_ring",
                                             spacing=KIT.rule("poly.9.diff")))
    verdict = run(sketch, tmp_path, {"resistors"})
    assert not verdict.passed
    lacks = [side for side in ("left", "right") if f"resistor row lacks a dummy at its {side} end" in verdict.line()]
    assert lacks == ends


def test_resistor_dummy_of_another_size(tmp_path):
    print("res_xhigh_chain with its right dummy drawn 0.2 um shorter")
    sketch = Sketch("chain_short_dummy")
    placed_cell(sketch, "res_xhigh_chain")
    sketch.cell.flatten(True)
    marker = sketch.index("polyres")
    rightmost = max(sketch.cell.shapes(marker).each(), key=lambda shape: shape.box.left)
    box = rightmost.box
    sketch.cell.shapes(marker).replace(rightmost, kdb.Box(box.left, box.bottom + 200, box.right, box.top))
    verdict = run(sketch, tmp_path, {"resistors"})
    assert not verdict.passed and "bodies of 2 sizes" in verdict.line()


# files

def test_missing_file(tmp_path):
    print("missing GDS")
    verdict = structure.check(tmp_path / "absent.gds", "absent", {"ring"})
    print(f"  {verdict.line()}")
    assert not verdict.passed and "missing" in verdict.line()


def test_garbled_file(tmp_path):
    print("GDS of random bytes, with and without expectations")
    path = tmp_path / "garbled.gds"
    path.write_bytes(random.Random(7).randbytes(4096))
    for expect in ({"ring"}, set()):
        verdict = structure.check(path, "garbled", expect)
        print(f"  {verdict.line()}")
        assert not verdict.passed and "can't be read" in verdict.line()


def test_cell_not_in_file(tmp_path):
    print("GDS without the named cell")
    path = Sketch("other").write(tmp_path)
    verdict = structure.check(path, "wanted", set())
    print(f"  {verdict.line()}")
    assert not verdict.passed and "holds no cell wanted" in verdict.line()


def test_unknown_expectation(tmp_path):
    print("misspelt expectation")
    sketch = Sketch("typo")
    row(sketch, "DABBAD")
    verdict = run(sketch, tmp_path, {"rings"})
    assert not verdict.passed and "unknown expectation rings" in verdict.line()


# command line

def test_command_line(tmp_path, monkeypatch, capsys):
    with capsys.disabled():
        print("command line on a closed ring and an open ring")
    for name, gap in (("good", None), ("open", 340)):
        sketch = Sketch(name)
        device(sketch, 0, 0)
        ring(sketch, -800, -800, 1800, 1800, gap=gap)
        sketch.write(tmp_path)
    monkeypatch.setattr(cells, "CELLS", {"good": None, "open": None})
    monkeypatch.setattr(cells, "STRUCTURE", {"good": {"ring"}, "open": {"ring"}})
    status = structure.main(["--gds", str(tmp_path), "good", "open"])
    lines = capsys.readouterr().out.splitlines()
    with capsys.disabled():
        print("\n".join(f"  {line}" for line in lines) + f"\n  exit {status}")
    assert status == 1
    assert lines[0] == "structure good: PASS (ring closed around 1 gate)"
    assert lines[1].startswith("structure open: FAIL guard ring is not a closed loop of tap")
    assert len(lines) == 2


def test_entry_without_a_cell(tmp_path, monkeypatch, capsys):
    with capsys.disabled():
        print("a structure entry whose cell was renamed in CELLS")
    sketch = Sketch("good")
    device(sketch, 0, 0)
    ring(sketch, -800, -800, 1800, 1800)
    sketch.write(tmp_path)
    monkeypatch.setattr(cells, "CELLS", {"good": None, "nmirror_renamed": None})
    monkeypatch.setattr(cells, "STRUCTURE", {"good": {"ring"}, "nmirror": {"rows"}})
    status = structure.main(["--gds", str(tmp_path), "good"])
    lines = capsys.readouterr().out.splitlines()
    with capsys.disabled():
        print("\n".join(f"  {line}" for line in lines) + f"\n  exit {status}")
    assert status == 1
    assert lines == ["structure nmirror: FAIL the entry in veralo.cells.STRUCTURE names no cell of veralo.cells.CELLS",
                     "structure good: PASS (ring closed around 1 gate)"]


def test_every_entry_names_a_cell():
    print(f"structure entries {sorted(cells.STRUCTURE)} against the test cells")
    assert set(cells.STRUCTURE) <= set(cells.CELLS)


def test_command_line_process(tmp_path):
    print("python -m on a plain cell and a garbled one, nothing expected of either")
    sketch = Sketch("plain")
    device(sketch, 0, 0)
    sketch.write(tmp_path)
    (tmp_path / "broken.gds").write_bytes(random.Random(3).randbytes(2048))
    command = [sys.executable, "-m", "veralo.checks.structure", "--gds", str(tmp_path), "plain", "broken"]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    print("\n".join(f"  {line}" for line in result.stdout.splitlines()) + f"\n  exit {result.returncode}")
    lines = result.stdout.splitlines()
    assert result.returncode == 1
    assert len(lines) == 2
    assert lines[0].startswith("structure plain: PASS (nothing expected; 1 gate")
    assert lines[1].startswith("structure broken: FAIL")

    print("no --gds is a usage error")
    result = subprocess.run([sys.executable, "-m", "veralo.checks.structure"], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    print(f"  exit {result.returncode}")
    assert result.returncode == 2
