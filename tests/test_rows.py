"""Matched rows: limits, geometry, nets and junctions"""

import itertools

import klayout.db as kdb
import pytest

from veralo import layout as lay
from veralo import tech

from shapes import region

KIT = tech.load()
STACK = ("poly", "licon", "li", "mcon", "met1", "via", "met2", "via2", "met3")


def trace(drawn):
    """Nets from poly and diffusion up to met3, traced from the drawn shapes of the flattened cell."""
    layout = drawn.cell.layout()
    drawn.cell.flatten(-1, True)
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, drawn.cell, []))
    layers = {}
    for name in STACK + ("diff", "tap"):
        layer, datatype = KIT.layer(name)
        layers[name] = l2n.make_layer(layout.layer(layer, datatype), name)
    layers["sd"] = layers["diff"] - layers["poly"]
    l2n.register(layers["sd"], "sd")
    for name in STACK + ("sd", "tap"):
        l2n.connect(layers[name])
    for low, high in zip(STACK, STACK[1:]):
        l2n.connect(layers[low], layers[high])
    l2n.connect(layers["sd"], layers["licon"])
    l2n.connect(layers["tap"], layers["licon"])
    l2n.extract_netlist()

    def net(layer, box):
        found = l2n.probe_net(layers[layer], kdb.DPoint(box.center().x / 1000.0, box.center().y / 1000.0))
        assert found is not None, f"nothing on {layer} at {box}"
        return found.cluster_id

    return net


def terminal_nets(drawn, net):
    return {name: net(shapes[0][0], shapes[0][1]) for name, shapes in drawn.terminals.items()}


def gates_in_rows(drawn):
    """Gate boxes grouped by row (bottom up) and ordered left to right."""
    gates = sorted((g.bbox() for g in (region(drawn, "poly") & region(drawn, "diff")).each()),
                   key=lambda b: (b.bottom, b.left))
    rows = {}
    for gate in gates:
        rows.setdefault(gate.bottom, []).append(gate)
    return [rows[key] for key in sorted(rows)]


# pair limits

def test_pair_pattern_limits(layout):
    for bad in ("ABCA", "", "AB/", "ABBA/BA", "AABA", None):
        print(f"pattern {bad!r} refused")
        with pytest.raises(lay.LayoutError, match="pattern"):
            lay.common_centroid_pair(layout, 1.0, 0.35, pattern=bad)
    lay.common_centroid_pair(layout, 1.0, 0.35, pattern="AB")


def test_pair_size_limits(layout):
    print("fingers 2 passes; 1, 3 and 0 fail; width 0.415 and length 0.345 fail")
    lay.common_centroid_pair(layout, 0.42, 0.35, fingers=2)
    for fingers in (1, 3, 0, 2.0):
        with pytest.raises(lay.LayoutError, match="fingers"):
            lay.common_centroid_pair(layout, 1.0, 0.35, fingers=fingers)
    with pytest.raises(lay.LayoutError, match=r"width = 0.415 .*diff/tap.2"):
        lay.common_centroid_pair(layout, 0.415, 0.35)
    with pytest.raises(lay.LayoutError, match=r"length = 0.345"):
        lay.common_centroid_pair(layout, 1.0, 0.345)
    with pytest.raises(lay.LayoutError, match="grid"):
        lay.common_centroid_pair(layout, 1.0, 0.352)
    with pytest.raises(tech.KitError, match="nokit"):
        lay.common_centroid_pair(layout, 1.0, 0.35, kit="nokit")


def test_bad_rows_add_no_cell(layout):
    before = layout.cells()
    for call in (lambda: lay.common_centroid_pair(layout, 1.0, 0.35, pattern="AAB"),
                 lambda: lay.common_centroid_pair(layout, 1.0, 0.35, fingers=3),
                 lambda: lay.cascode_mirror(layout, "n", 1.0, 1.0, 0.345),
                 lambda: lay.cascode_mirror(layout, "n", 1.0, 1.0, 0.5, units=0)):
        with pytest.raises(lay.LayoutError):
            call()
    assert layout.cells() == before


# pair geometry and nets

@pytest.mark.parametrize("pattern,fingers", [("ABBA", 2), ("ABBA/BAAB", 2), ("ABBA", 4), ("AABB", 2)])
def test_pair_gates_follow_the_pattern(layout, pattern, fingers):
    drawn = lay.common_centroid_pair(layout, 2.0, 0.35, pattern=pattern, fingers=fingers)
    net = trace(drawn)
    nets = terminal_nets(drawn, net)
    assert len({nets[n] for n in ("ga", "gb", "da", "db", "s", "rail")}) == 6, "six separate nets"
    rows = gates_in_rows(drawn)
    assert len(rows) == len(pattern.split("/"))
    for row, letters in zip(rows, pattern.split("/")):
        expected = ["rail"] + [f"g{u.lower()}" for u in letters for _ in range(fingers)] + ["rail"]
        found = [next(k for k in ("ga", "gb", "rail") if nets[k] == net("poly", g)) for g in row]
        print(f"{pattern} x{fingers}: row gates {' '.join(found)}")
        assert found == expected
        for gate in row:
            assert gate.width() == 350 and gate.height() == 2000


def test_pair_sources_and_drains(layout):
    drawn = lay.common_centroid_pair(layout, 1.0, 0.35, pattern="ABBA", fingers=2)
    net = trace(drawn)
    nets = terminal_nets(drawn, net)
    pieces = sorted((region(drawn, "diff") - region(drawn, "poly")).each(), key=lambda p: p.bbox().left)
    found = [next(k for k in ("s", "da", "db") if nets[k] == net("sd", p.bbox())) for p in pieces]
    print(f"ABBA columns: {' '.join(found)}")
    assert found == ["s", "s", "da", "s", "db", "s", "db", "s", "da", "s", "s"]


def test_pair_without_dummies(layout):
    drawn = lay.common_centroid_pair(layout, 1.0, 0.35, pattern="ABBA", dummies=False)
    assert "rail" not in drawn.terminals
    assert len(gates_in_rows(drawn)[0]) == 8


# mirror limits

def test_mirror_limits(layout):
    lay.cascode_mirror(layout, "n", 0.42, 0.35, 0.35, units=1, ratio=1)
    print("units 0, ratio 0, lengths 0.345, width 0.415 and kind x each fail")
    with pytest.raises(lay.LayoutError, match="units"):
        lay.cascode_mirror(layout, "n", 1.0, 1.0, 0.5, units=0)
    with pytest.raises(lay.LayoutError, match="ratio"):
        lay.cascode_mirror(layout, "n", 1.0, 1.0, 0.5, ratio=0)
    with pytest.raises(lay.LayoutError, match="ratio"):
        lay.cascode_mirror(layout, "n", 1.0, 1.0, 0.5, ratio=1.5)
    with pytest.raises(lay.LayoutError, match=r"mirror_length = 0.345"):
        lay.cascode_mirror(layout, "n", 1.0, 0.345, 0.5)
    with pytest.raises(lay.LayoutError, match=r"cascode_length = 0.345"):
        lay.cascode_mirror(layout, "n", 1.0, 1.0, 0.345)
    with pytest.raises(lay.LayoutError, match=r"width = 0.415"):
        lay.cascode_mirror(layout, "p", 0.415, 1.0, 0.5)
    with pytest.raises(lay.LayoutError, match="kind"):
        lay.cascode_mirror(layout, "x", 1.0, 1.0, 0.5)


@pytest.mark.parametrize("reference,output,expected", [
    (2, 4, "OORROO"), (1, 2, "ORO"), (2, 2, "ORRO"), (1, 1, "RO"), (3, 6, "OOORRROOO")])
def test_mirror_pattern(reference, output, expected):
    pattern = lay.mirror_pattern(reference, output)
    print(f"{reference} reference and {output} output units: {pattern}")
    assert pattern == expected
    assert pattern.count("R") == reference and pattern.count("O") == output


# mirror geometry and nets

@pytest.mark.parametrize("kind", ["n", "p"])
def test_mirror_nets(layout, kind):
    drawn = lay.cascode_mirror(layout, kind, 2.0, 1.0, 0.5, units=2, ratio=2)
    net = trace(drawn)
    nets = terminal_nets(drawn, net)
    print(f"{kind} mirror terminals: {sorted(nets)}")
    assert nets["g"] == nets["in"], "the diode ties the mirror gates to the reference drain"
    assert len({nets[n] for n in ("in", "out", "vb", "rail")}) == 4
    row = gates_in_rows(drawn)[0]
    assert len(row) == 6 * 4 + 2
    found = [next(k for k in ("g", "vb", "rail") if nets[k] == net("poly", g)) for g in row]
    assert found[0] == found[-1] == "rail"
    assert found[1:-1] == ["g", "vb", "vb", "g"] * 6
    lengths = [g.width() for g in row]
    assert lengths[1:5] == [1000, 500, 500, 1000] and lengths[0] == lengths[-1] == 1000

    # count drains of each side
    pieces = sorted((region(drawn, "diff") - region(drawn, "poly")).each(), key=lambda p: p.bbox().left)
    columns = [net("sd", p.bbox()) for p in pieces]
    assert columns.count(nets["in"]) == 2 and columns.count(nets["out"]) == 4
    assert region(drawn, "tap").count() == 1


def test_mirror_without_diode(layout):
    drawn = lay.cascode_mirror(layout, "n", 1.0, 1.0, 0.5, diode=False)
    nets = terminal_nets(drawn, trace(drawn))
    assert nets["g"] != nets["in"]


# row limits

def test_row_limits(layout):
    print("rows that do not fit their tracks and buses are refused and add no cell")
    before = layout.cells()
    with pytest.raises(lay.LayoutError, match="one length per gate"):
        lay.mos_row(layout, "n", 1.0, [0.35], ["g", "g"], ["s", "d", "s"], ["g"], ["d", "s"])
    with pytest.raises(lay.LayoutError, match=r"no track or bus"):
        lay.mos_row(layout, "n", 1.0, [0.35], ["g"], ["s", "d"], ["g"], ["d"])
    with pytest.raises(lay.LayoutError, match=r"tracks \['h'\] have no gate"):
        lay.mos_row(layout, "n", 1.0, [0.35], ["g"], ["s", "d"], ["g", "h"], ["d", "s"])
    with pytest.raises(lay.LayoutError, match=r"buses \['x'\] have no column"):
        lay.mos_row(layout, "n", 1.0, [0.35], ["g"], ["s", "d"], ["g"], ["d", "x", "s"])
    with pytest.raises(lay.LayoutError, match="last bus"):
        lay.mos_row(layout, "n", 1.0, [0.35], ["g"], ["s", "d"], ["g"], ["s", "d"], rail="s", tap=True)
    with pytest.raises(lay.LayoutError, match="nwell.4"):
        lay.mos_row(layout, "p", 1.0, [0.35], ["g"], ["s", "d"], ["g"], ["d", "s"])
    assert layout.cells() == before


# shared checks for the newer rows

def names_along(net, nets, layer, boxes, names):
    """Terminal name of each box's traced net, from the given candidates."""
    return [next((name for name in names if nets[name] == net(layer, box)), "?") for box in boxes]


def sd_regions(drawn):
    """Source and drain regions (diffusion not under poly), bottom row first, left to right."""
    pieces = (region(drawn, "diff") - region(drawn, "poly")).each()
    return sorted(pieces, key=lambda piece: (piece.bbox().bottom, piece.bbox().left))


def row_layers_match(first, second):
    """Compare the merged shapes of every layer of two drawn primitives; returns the layers that differ."""
    layout = first.cell.layout()
    differ = []
    for index in layout.layer_indexes():
        a = kdb.Region(first.cell.begin_shapes_rec(index)).merged()
        b = kdb.Region(second.cell.begin_shapes_rec(index)).merged()
        if not (a ^ b).is_empty():
            differ.append(str(layout.get_info(index)))
    return differ


def two_finger_row(layout, licon_columns=None, name=None):
    return lay.mos_row(layout, "n", 1.0, [0.35, 0.35], ["g", "g"], ["s", "d", "s"], ["g"], ["d", "s"],
                       licon_columns=licon_columns, name=name)


def four_finger_row(layout, licon_columns=None, name=None, width=1.0, kind="n"):
    return lay.mos_row(layout, kind, width, [0.35] * 4, ["g"] * 4, ["s", "d", "s", "d", "s"], ["g"], ["d", "s"],
                       licon_columns=licon_columns, name=name)


# bound the new parameters

def test_cmfb_fraction_limits(layout):
    print("split_pattern(8, 2) and a hand pattern at exactly 0.2 pass")
    assert lay.split_pattern(8, 2) == "ABBAABBAabbaABBAABBA"
    lay.split_load(layout, 1.0, 0.5, "ABBAabABBA")
    before = layout.cells()

    # check just over a fifth, in both helpers
    print("4 of 18 units in split_pattern and 1 of 4 in a hand pattern are refused")
    with pytest.raises(lay.LayoutError, match=r"cmfb_units = 4 gives a CMFB fraction of 0.222"):
        lay.split_pattern(14, 4)
    with pytest.raises(lay.LayoutError, match=r"pattern = 'ABAabBAB' gives a CMFB fraction of 0.250"):
        lay.split_load(layout, 1.0, 0.5, "ABAabBAB")
    assert layout.cells() == before


@pytest.mark.parametrize("label", ["fixed_units", "cmfb_units"])
def test_split_pattern_unit_limits(label):
    counts = {"fixed_units": 8, "cmfb_units": 2}
    for bad in (0, -2, 3, 2.0):
        print(f"split_pattern {label} = {bad!r} refused")
        with pytest.raises(lay.LayoutError, match=label):
            lay.split_pattern(**{**counts, label: bad})

    # odd halves never reach the fraction check
    with pytest.raises(lay.LayoutError, match="fixed_units = 11 must be even"):
        lay.split_pattern(11, 3)


@pytest.mark.parametrize("label", ["mirror_fingers", "cascode_fingers"])
def test_cascode_finger_limits(layout, label):
    lay.cascode_mirror(layout, "n", 1.0, 1.0, 0.5, **{label: 6})
    lay.cascode_mirror(layout, "n", 1.0, 1.0, 0.5, **{label: 10}, name=f"ten_{label}")
    before = layout.cells()
    for bad in (0, -2, 4, 3, 2.0, True):
        print(f"cascode_mirror {label} = {bad!r} refused")
        with pytest.raises(lay.LayoutError, match=label):
            lay.cascode_mirror(layout, "n", 1.0, 1.0, 0.5, **{label: bad})
    assert layout.cells() == before


def test_plain_mirror_limits(layout):
    lay.current_mirror(layout, "n", 0.42, 0.35, fingers=4)
    before = layout.cells()
    for bad in (0, -2, 3, 2.0):
        print(f"current_mirror fingers = {bad!r} refused")
        with pytest.raises(lay.LayoutError, match="fingers"):
            lay.current_mirror(layout, "n", 1.0, 0.5, fingers=bad)
    for label, bad in (("units", 0), ("ratio", 0), ("ratio", 1.5)):
        with pytest.raises(lay.LayoutError, match=label):
            lay.current_mirror(layout, "n", 1.0, 0.5, **{label: bad})
    with pytest.raises(lay.LayoutError, match=r"length = 0.345"):
        lay.current_mirror(layout, "n", 1.0, 0.345)
    with pytest.raises(lay.LayoutError, match=r"width = 0.415"):
        lay.current_mirror(layout, "p", 0.415, 0.5)
    assert layout.cells() == before


def test_unknown_kind(layout):
    before = layout.cells()
    for label, call in (("common_centroid_pair", lambda: lay.common_centroid_pair(layout, 1.0, 0.35, kind="x")),
                        ("split_load", lambda: lay.split_load(layout, 1.0, 0.5, "ABBAabABBA", kind="x")),
                        ("current_mirror", lambda: lay.current_mirror(layout, "x", 1.0, 0.5))):
        print(f"{label} kind 'x' refused")
        with pytest.raises(lay.LayoutError, match="kind = 'x'"):
            call()
    assert layout.cells() == before


def test_pmos_pair_limits(layout):
    lay.common_centroid_pair(layout, 1.0, 0.35, pattern="ABBA", kind="p")
    before = layout.cells()
    for pattern in ("ABBA/BAAB", "AB/BA"):
        print(f"PMOS pair pattern {pattern!r} refused: two rows")
        with pytest.raises(lay.LayoutError, match=r"pattern = .* has 2 rows"):
            lay.common_centroid_pair(layout, 1.0, 0.35, pattern=pattern, kind="p")
    with pytest.raises(lay.LayoutError, match="fingers"):
        lay.common_centroid_pair(layout, 1.0, 0.35, kind="p", fingers=3)
    assert layout.cells() == before


def test_split_load_limits(layout):
    lay.split_load(layout, 1.0, 0.5, lay.split_pattern(8, 2))
    before = layout.cells()
    for pattern in ("AABBab/ABBAab", "ABBAab/", 42, None):
        print(f"split_load pattern {pattern!r} refused: not one row")
        with pytest.raises(lay.LayoutError, match="pattern = .* must be one row"):
            lay.split_load(layout, 1.0, 0.5, pattern)
    for pattern in ("AABBBAab", "ABBAaab", "ABBAAB", "ABBAaBAB", "", "ABBAxaba"):
        print(f"split_load pattern {pattern!r} refused: halves or parts")
        with pytest.raises(lay.LayoutError, match="pattern"):
            lay.split_load(layout, 1.0, 0.5, pattern)
    with pytest.raises(lay.LayoutError, match="fingers = 1"):
        lay.split_load(layout, 1.0, 0.5, lay.split_pattern(8, 2), fingers=1)
    assert layout.cells() == before


def test_row_licon_column_limits(layout):
    four_finger_row(layout, {"s": 3, "d": 2})
    four_finger_row(layout, {"s": 1, "d": 1}, name="ones")
    before = layout.cells()
    for bad in (0, 4, -1, 2.0, True, "2", None):
        print(f"mos_row licon_columns s = {bad!r} refused")
        with pytest.raises(lay.LayoutError, match=r"licon_columns\['s'\] .* from 1 to 3"):
            four_finger_row(layout, {"s": bad})
    for other in ({"x": 2}, {"g": 2}, 2, [("s", 2)], "s"):
        print(f"mos_row licon_columns = {other!r} refused")
        with pytest.raises(lay.LayoutError, match="licon_columns"):
            four_finger_row(layout, other)
    assert layout.cells() == before


def pair(layout, columns, name=None):
    return lay.common_centroid_pair(layout, 1.0, 0.35, licon_columns=columns, name=name)


def pmos_pair(layout, columns, name=None):
    return lay.common_centroid_pair(layout, 1.0, 0.35, kind="p", licon_columns=columns, name=name)


def cascode(layout, columns, name=None):
    return lay.cascode_mirror(layout, "n", 1.0, 1.0, 0.5, licon_columns=columns, name=name)


def plain(layout, columns, name=None):
    return lay.current_mirror(layout, "n", 1.0, 0.5, licon_columns=columns, name=name)


def load(layout, columns, name=None):
    return lay.split_load(layout, 1.0, 0.5, lay.split_pattern(8, 2), licon_columns=columns, name=name)


# pair each group with a net it holds and one it does not
GROUPS = {"pair": (pair, "s", "rail"), "pmos_pair": (pmos_pair, "rail", "g"), "cascode": (cascode, "in", "da"),
          "plain": (plain, "out", "vb"), "load": (load, "da", "in")}


@pytest.mark.parametrize("group", GROUPS)
def test_group_licon_column_limits(layout, group):
    draw, held, missing = GROUPS[group]
    draw(layout, {held: 3}, name="three")
    for index, bad in enumerate([{held: 0}, {held: 4}, {held: 1.5}, {missing: 1}, 3, [(held, 2)]]):
        print(f"{group} licon_columns = {bad!r} refused")
        with pytest.raises(lay.LayoutError, match="licon_columns"):
            draw(layout, bad, name=f"bad{index}")


@pytest.mark.parametrize("group", GROUPS)
def test_refused_licon_columns_add_no_cell(layout, group):
    draw, held, _ = GROUPS[group]
    before = layout.cells()
    print(f"{group} with licon_columns {held} = 4 leaves the layout as it was")
    with pytest.raises(lay.LayoutError, match="licon_columns"):
        draw(layout, {held: 4})
    left = [cell.name for cell in layout.each_cell()]
    assert layout.cells() == before, f"a refused licon_columns left {left}"


# new rows: geometry and nets

def test_pmos_pair_rows(layout):
    drawn = lay.common_centroid_pair(layout, 1.0, 0.35, pattern="ABBA", kind="p")
    taps, well, implant = region(drawn, "tap"), region(drawn, "nwell"), region(drawn, "nsdm")
    diffusion = region(drawn, "diff")
    net = trace(drawn)
    nets = terminal_nets(drawn, net)
    assert len({nets[n] for n in ("da", "db", "s", "ga", "gb", "rail")}) == 6, "six separate nets"

    # check gates and columns along the row
    rows = gates_in_rows(drawn)
    assert len(rows) == 1
    gates = names_along(net, nets, "poly", rows[0], ("ga", "gb", "rail"))
    columns = names_along(net, nets, "sd", [piece.bbox() for piece in sd_regions(drawn)], ("s", "da", "db", "rail"))
    print(f"PMOS ABBA gates {' '.join(gates)}")
    print(f"PMOS ABBA columns {' '.join(columns)}")
    assert gates == ["rail", "ga", "ga", "gb", "gb", "gb", "gb", "ga", "ga", "rail"]
    assert columns == ["rail", "s", "da", "s", "db", "s", "db", "s", "da", "s", "rail"]

    # check the n-tap strip
    print(f"{taps.count()} tap strip, inside n-well and nsdm, on the rail")
    assert taps.count() == 1
    assert (taps - well).is_empty() and (taps - implant).is_empty()
    assert (diffusion - well).is_empty()
    assert net("tap", next(taps.each()).bbox()) == nets["rail"]


def test_split_load_rows(layout):
    pattern = lay.split_pattern(8, 2)
    drawn = lay.split_load(layout, 1.0, 0.5, pattern)
    net = trace(drawn)
    nets = terminal_nets(drawn, net)
    assert len({nets[n] for n in ("da", "db", "gf", "gc", "rail")}) == 5

    # check gates in the pattern's order
    gates = names_along(net, nets, "poly", gates_in_rows(drawn)[0], ("gf", "gc", "rail"))
    expected = ["rail"] + ["gf" if unit.isupper() else "gc" for unit in pattern for _ in range(2)] + ["rail"]
    print(f"{pattern} gates {' '.join(gates)}")
    assert gates == expected

    # check drains alternate with the rail as the pattern says
    columns = names_along(net, nets, "sd", [piece.bbox() for piece in sd_regions(drawn)], ("da", "db", "rail"))
    drains = [name for name in columns if name != "rail"]
    print(f"{pattern} drains {' '.join(drains)}")
    assert drains == ["da" if unit in "Aa" else "db" for unit in pattern]
    assert columns == ["rail", "rail"] + [name for drain in drains for name in (drain, "rail")] + ["rail"]
    assert region(drawn, "tap").count() == 1


def test_cascode_mirror_six_two(layout):
    drawn = lay.cascode_mirror(layout, "n", 1.0, 1.0, 0.5, units=1, ratio=2, mirror_fingers=6, cascode_fingers=2)
    net = trace(drawn)
    nets = terminal_nets(drawn, net)
    assert nets["g"] == nets["in"]
    assert len({nets[n] for n in ("in", "out", "vb", "rail", "xr", "xo")}) == 6

    # check three mirror, two cascode and three mirror gates per unit
    row = gates_in_rows(drawn)[0]
    gates = names_along(net, nets, "poly", row, ("g", "vb", "rail"))
    print(f"m6 c2 1:2 gates {' '.join(gates)}")
    assert gates == ["rail"] + ["g", "g", "g", "vb", "vb", "g", "g", "g"] * 3 + ["rail"]
    assert [gate.width() for gate in row[1:9]] == [1000] * 3 + [500] * 2 + [1000] * 3

    # check one reference unit between two output units
    names = ("in", "out", "xr", "xo", "rail")
    columns = names_along(net, nets, "sd", [piece.bbox() for piece in sd_regions(drawn)], names)
    print(f"m6 c2 1:2 columns {' '.join(columns)}")
    print(f"  in {columns.count('in')} drain columns, out {columns.count('out')}")
    assert columns.count("in") == 1 and columns.count("out") == 2

    def unit(middle, drain):
        return [middle, "rail", middle, drain, middle, "rail", middle, "rail"]

    assert columns == ["rail", "rail"] + unit("xo", "out") + unit("xr", "in") + unit("xo", "out") + ["rail"]


def test_plain_mirror_one_to_four(layout):
    drawn = lay.current_mirror(layout, "n", 1.0, 0.5, units=1, ratio=4)
    net = trace(drawn)
    nets = terminal_nets(drawn, net)
    print("1:4 plain mirror: g tied to in; in, out and rail apart")
    assert nets["g"] == nets["in"]
    assert len({nets[n] for n in ("in", "out", "rail")}) == 3

    # count fingers beside each drain
    gates = names_along(net, nets, "poly", gates_in_rows(drawn)[0], ("g", "rail"))
    columns = names_along(net, nets, "sd", [piece.bbox() for piece in sd_regions(drawn)], ("in", "out", "rail"))
    assert gates == ["rail"] + ["g"] * 10 + ["rail"]
    fingers = {drain: sum(1 for k in range(len(gates)) if drain in columns[k:k + 2]) for drain in ("in", "out")}
    print(f"  columns {' '.join(columns)}; fingers {fingers}")
    assert fingers == {"in": 2, "out": 8}
    assert fingers == {drain: sum(1 for f in drawn.devices if drain in (f.left, f.right)) for drain in fingers}


# licon columns per net

@pytest.mark.parametrize("columns", [{"s": 3}, {"d": 3}, {"s": 2, "d": 3}, {"s": 3, "d": 2}])
def test_licon_columns_per_net(layout, columns):
    drawn = four_finger_row(layout, columns)
    licon_size = round(KIT.rule("licon.1") * 1000)
    per_column = len(lay.cut_array(1000, licon_size, round(KIT.rule("licon.2") * 1000),
                                   round(KIT.rule("licon.5c") * 1000)))
    cuts = region(drawn, "licon")
    print(f"licon_columns {columns}, {per_column} cuts a column")
    for index, piece in enumerate(sd_regions(drawn)):
        expected = columns.get("d" if index % 2 else "s", 1)
        inside = [cut.bbox() for cut in (cuts & kdb.Region(piece)).each()]
        xs = sorted({box.left for box in inside})
        print(f"  region {index}: {len(inside)} cuts in columns at x {xs}")
        assert len(xs) == expected
        assert len(inside) == expected * per_column
        assert all(right - left - licon_size == lay.LICON_COLUMN_GAP_NM for left, right in zip(xs, xs[1:]))


@pytest.mark.parametrize("group", ["row", "pmos_pair", "cascode", "load"])
def test_default_columns_are_one(layout, group):
    draw = four_finger_row if group == "row" else GROUPS[group][0]
    default = draw(layout, None, name="default")
    nets = {finger.left for finger in default.devices} | {finger.right for finger in default.devices}
    ones = draw(layout, {net: 1 for net in nets}, name="ones")
    print(f"{group}: licon_columns None against one column on {sorted(nets)}")
    assert row_layers_match(default, ones) == []
    assert default.devices == ones.devices


# junctions against the drawn diffusion

def junction_sums(drawn, net, nets):
    """Drawn and stated area (um2) and full perimeter (um) of the source and drain regions on each traced net."""
    measured, stated = {}, {}
    for piece in sd_regions(drawn):
        entry = measured.setdefault(net("sd", piece.bbox()), {"area": 0.0, "perimeter": 0.0})
        entry["area"] += piece.area() / 1e6
        entry["perimeter"] += piece.perimeter() / 1e3
    for name, totals in lay.junction_totals(drawn.devices).items():
        entry = stated.setdefault(nets[name], {"area": 0.0, "perimeter": 0.0})
        for key, value in totals.items():
            entry[key] += value
    return measured, stated


def check_junctions(drawn):
    net = trace(drawn)
    measured, stated = junction_sums(drawn, net, terminal_nets(drawn, net))
    assert set(measured) == set(stated)
    for key, totals in measured.items():
        print(f"  net {key}: drawn {totals}, stated {stated[key]}")
        assert stated[key] == pytest.approx(totals, abs=1e-6)


JUNCTION_ROWS = {
    "nmos pair s3": lambda layout: lay.common_centroid_pair(layout, 1.0, 0.35, pattern="ABBA/BAAB",
                                                             licon_columns={"s": 3}),
    "pmos pair s3": lambda layout: lay.common_centroid_pair(layout, 1.5, 0.35, kind="p", licon_columns={"s": 3}),
    "split load": lambda layout: lay.split_load(layout, 2.0, 0.5, lay.split_pattern(8, 2)),
    "cascode m6": lambda layout: lay.cascode_mirror(layout, "p", 1.0, 1.0, 0.5, units=1, ratio=2,
                                                    mirror_fingers=6, licon_columns={"rail": 2, "out": 3}),
    "plain 1:4": lambda layout: lay.current_mirror(layout, "n", 1.0, 0.5, units=1, ratio=4,
                                                   licon_columns={"in": 2}),
}


@pytest.mark.parametrize("row", JUNCTION_ROWS)
def test_junctions_match_regions(layout, row):
    drawn = JUNCTION_ROWS[row](layout)
    print(f"{row}: stated {lay.junction_totals(drawn.devices)}")
    check_junctions(drawn)


@pytest.mark.parametrize("drain_columns,drain_length", [(1, 0.28), (3, 0.98)])
def test_junctions_by_hand(layout, drain_columns, drain_length):
    # end regions 0.06 + 0.17 + 0.055 um, the drain 0.055 + its columns + 0.055 um, all 1 um high
    drawn = two_finger_row(layout, {"d": drain_columns})
    hand = {"s": {"area": 2 * 0.285, "perimeter": 2 * 2 * (0.285 + 1.0)},
            "d": {"area": drain_length, "perimeter": 2 * (drain_length + 1.0)}}
    stated = lay.junction_totals(drawn.devices)
    print(f"s d s with {drain_columns} drain columns: stated {stated}, hand {hand}")
    assert set(stated) == set(hand)
    for name in hand:
        assert stated[name] == pytest.approx(hand[name], abs=1e-9)

    # check the first finger holds its end region whole and half the drain
    first = drawn.devices[0]
    assert (first.left, first.right) == ("s", "d")
    assert first.left_area == pytest.approx(0.285) and first.right_area == pytest.approx(drain_length / 2)
    check_junctions(drawn)


# unequal values in both orders

def centroid_gap(pattern):
    """Distance (units) between the centroids of R and O in a pattern."""
    spots = {unit: [index for index, letter in enumerate(pattern) if letter == unit] for unit in "RO"}
    return abs(sum(spots["R"]) / len(spots["R"]) - sum(spots["O"]) / len(spots["O"]))


@pytest.mark.parametrize("reference,output", [(2, 4), (4, 2), (1, 2), (2, 1), (1, 3), (3, 1), (2, 6), (6, 2),
                                              (3, 5), (5, 3)])
def test_mirror_pattern_both_orders(reference, output):
    pattern = lay.mirror_pattern(reference, output)
    assert pattern.count("R") == reference and pattern.count("O") == output
    if reference % 2 == 0 or output % 2 == 0:
        assert pattern == pattern[::-1], "the pattern is its own mirror image"

    # compare with the best placement of the reference units
    size = reference + output
    best = min(centroid_gap("".join("R" if index in spots else "O" for index in range(size)))
               for spots in itertools.combinations(range(size), reference))
    print(f"{reference} reference and {output} output units: {pattern}, centroids {centroid_gap(pattern):.3f} "
          f"apart, best {best:.3f}")
    assert centroid_gap(pattern) == pytest.approx(best)


@pytest.mark.parametrize("mirror,cascode", [(6, 2), (2, 6), (10, 6), (6, 10)])
def test_cascode_finger_counts_both_orders(layout, mirror, cascode):
    drawn = lay.cascode_mirror(layout, "n", 1.0, 1.0, 0.5, units=1, ratio=1, mirror_fingers=mirror,
                               cascode_fingers=cascode)
    net = trace(drawn)
    nets = terminal_nets(drawn, net)
    gates = names_along(net, nets, "poly", gates_in_rows(drawn)[0], ("g", "vb", "rail"))
    unit = ["g"] * (mirror // 2) + ["vb"] * cascode + ["g"] * (mirror // 2)
    print(f"mirror {mirror} cascode {cascode}: unit gates {' '.join(unit)}")
    assert gates == ["rail"] + unit * 2 + ["rail"]
    columns = names_along(net, nets, "sd", [piece.bbox() for piece in sd_regions(drawn)], ("in", "out"))
    print(f"  in {columns.count('in')} drain columns, out {columns.count('out')}")
    assert columns.count("in") == columns.count("out") == cascode // 2
    assert sum(1 for finger in drawn.devices if finger.gate == "vb") == 2 * cascode


@pytest.mark.parametrize("mirror_length,cascode_length", [(1.0, 0.5), (0.5, 1.0)])
def test_cascode_lengths_both_orders(layout, mirror_length, cascode_length):
    drawn = lay.cascode_mirror(layout, "n", 1.0, mirror_length, cascode_length, units=1, ratio=1)
    net = trace(drawn)
    nets = terminal_nets(drawn, net)
    row = gates_in_rows(drawn)[0]
    gates = names_along(net, nets, "poly", row, ("g", "vb", "rail"))
    expected = {"g": mirror_length, "vb": cascode_length, "rail": mirror_length}
    print(f"mirror L {mirror_length}, cascode L {cascode_length}")
    assert [gate.width() for gate in row] == [round(expected[name] * 1000) for name in gates]
    measured, stated = junction_sums(drawn, net, nets)
    assert set(measured) == set(stated)
    for key, totals in measured.items():
        assert stated[key] == pytest.approx(totals, abs=1e-6)


@pytest.mark.parametrize("lengths", [[0.35, 0.345], [0.345, 0.35]])
def test_short_gate_in_either_place(layout, lengths):
    before = layout.cells()
    print(f"row lengths {lengths} refused")
    with pytest.raises(lay.LayoutError, match=r"length = 0.345"):
        lay.mos_row(layout, "n", 1.0, lengths, ["g", "g"], ["s", "d", "s"], ["g"], ["d", "s"])
    assert layout.cells() == before


@pytest.mark.parametrize("columns", [{"s": 2, "d": 4}, {"d": 4, "s": 2}, {"s": 2, "x": 1}, {"x": 1, "s": 2}])
def test_bad_column_entry_in_either_place(layout, columns):
    before = layout.cells()
    print(f"licon_columns {columns} refused")
    with pytest.raises(lay.LayoutError, match="licon_columns"):
        four_finger_row(layout, columns)
    assert layout.cells() == before


@pytest.mark.parametrize("width", [1.0, 2.0])
def test_gate_track_clears_columns(layout, width):
    # at 1 um the diffusion clearance places the first track, at 2 um the column straps do
    drawn = four_finger_row(layout, {"s": 3}, width=width)
    li, met1 = region(drawn, "li"), region(drawn, "met1")
    li_space, m1_space = round(KIT.rule("li.3") * 1000), round(KIT.rule("m1.2") * 1000)
    print(f"W {width}: li spacing {li_space} nm, met1 spacing {m1_space} nm")
    assert li.space_check(li_space).is_empty()
    assert met1.space_check(m1_space).is_empty()
    nets = terminal_nets(drawn, trace(drawn))
    assert len({nets[name] for name in ("g", "s", "d")}) == 3
