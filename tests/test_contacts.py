"""Source and drain contacts, drawn junctions and the via stack's hand figure"""

import re
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from veralo import cells, contact_study, junctions, tech
from veralo import layout as lay

from shapes import region

KIT = tech.load()
ROOT = Path(__file__).resolve().parents[1]


def diffusion_regions(drawn):
    """Source and drain regions (diffusion not under poly), left to right."""
    pieces = (region(drawn, "diff") - region(drawn, "poly")).each()
    return sorted(pieces, key=lambda polygon: polygon.bbox().left)


# column count limits

@pytest.mark.parametrize("parameter", ["licon_columns", "drain_columns"])
def test_column_count_limits(layout, parameter):
    lay.mos(layout, "n", 1.0, 0.35, 2, **{parameter: 1})
    lay.mos(layout, "n", 1.0, 0.35, 2, **{parameter: 3}, name=f"three_{parameter}")
    before = layout.cells()
    for bad in (0, 4, 2.0, True, None if parameter == "licon_columns" else "2"):
        with pytest.raises(lay.LayoutError, match=parameter) as error:
            lay.mos(layout, "n", 1.0, 0.35, 2, **{parameter: bad})
        print(f"  refused: {error.value}")
    assert layout.cells() == before, "a refused column count left a cell behind"


# cuts per column

@pytest.mark.parametrize("kind,width,sources,drains", [
    ("n", 1.0, 2, 2), ("n", 1.0, 3, 3), ("p", 1.5, 3, 1), ("n", 5.0, 2, 3)])
def test_cuts_per_column(layout, kind, width, sources, drains):
    drawn = lay.mos(layout, kind, width, 0.35, 4, licon_columns=sources, drain_columns=drains)
    licon_size = round(KIT.rule("licon.1") * 1000)
    per_column = len(lay.cut_array(round(width * 1000), licon_size, round(KIT.rule("licon.2") * 1000),
                                   round(KIT.rule("licon.5c") * 1000)))
    cuts = region(drawn, "licon")
    print(f"{kind}mos W {width}: {sources} source and {drains} drain columns of {per_column} cuts")
    for index, piece in enumerate(diffusion_regions(drawn)):
        columns = drains if index % 2 else sources
        inside = [cut.bbox() for cut in (cuts & kdb.Region(piece)).each()]
        xs = sorted({box.left for box in inside})
        print(f"  region {index}: {len(inside)} cuts in columns at x {xs}")
        assert len(inside) == columns * per_column
        assert len(xs) == columns
        assert all(box.width() == licon_size for box in inside)

        # columns stand the merge-proof gap apart
        gaps = [right - left - licon_size for left, right in zip(xs, xs[1:])]
        assert all(gap == lay.LICON_COLUMN_GAP_NM for gap in gaps)


def test_column_gap_clears_magic_merge():
    # Magic's GDS reading grows each licon by this much (nm) and shrinks it back, merging cuts up to twice it apart
    text = (KIT.root / "libs.tech" / "magic" / "sky130A.tech").read_text()
    block = re.search(r"layer ndilvtc ndilvtcbase\s*\n\s*grow (\d+)", text)
    assert block, "the tech file's ndilvtc input rule has changed"
    merge_nm = 2 * int(block.group(1))
    print(f"Magic merges licon cuts up to {merge_nm} nm apart; columns stand {lay.LICON_COLUMN_GAP_NM} nm apart")
    assert lay.LICON_COLUMN_GAP_NM > merge_nm
    assert lay.LICON_COLUMN_GAP_NM >= round(KIT.rule("licon.2") * 1000)


# junctions

@pytest.mark.parametrize("width,length,fingers,sources,drains", [
    (1.0, 0.35, 4, 1, 1), (1.0, 0.35, 4, 3, 1), (1.5, 0.35, 3, 3, 2), (5.0, 1.0, 8, 2, 3), (0.42, 0.5, 1, 1, 1)])
def test_junctions_match_drawing(layout, width, length, fingers, sources, drains):
    drawn = lay.mos(layout, "n", width, length, fingers, licon_columns=sources, drain_columns=drains)
    measured = {"as": 0.0, "ad": 0.0, "ps": 0.0, "pd": 0.0}
    for index, piece in enumerate(diffusion_regions(drawn)):
        side = "d" if index % 2 else "s"
        measured[f"a{side}"] += piece.area() / 1e6
        measured[f"p{side}"] += piece.perimeter() / 1e3
    stated = lay.mos_junctions(width, length, fingers, sources, drains)
    print(f"W {width} L {length} x {fingers}, {sources}/{drains} columns: drawn {measured}, stated {stated}")
    for key, value in stated.items():
        assert value == pytest.approx(measured[key], abs=1e-6)


def test_junctions_hand():
    # one column: end regions 0.06 + 0.17 + 0.055 um, inner ones 0.055 + 0.17 + 0.055 um, 1 um wide
    stated = lay.mos_junctions(1.0, 0.35, 4)
    hand = {"as": 2 * 0.285 + 0.28, "ad": 2 * 0.28, "ps": 2 * 2.57 + 2.56, "pd": 2 * 2.56}
    print(f"nmos_f4 with one column: stated {stated}, hand {hand}")
    assert stated == pytest.approx(hand, abs=1e-9)


def test_schematics_carry_drawn_junctions(tmp_path):
    print("committed schematics against the drawn junctions")
    assert junctions.main(["--check"]) == 0
    from veralo import netlist
    for cell, device in cells.MOS_DEVICES.items():
        text = netlist.netlist(ROOT / "xschem" / f"{cell}.sch", tmp_path).read_text()
        line = next(line for line in text.splitlines() if line.startswith("XM"))
        fields = dict(re.findall(r"(\w+)=(\S+)", line))
        totals = lay.mos_junctions(device["width"], device["length"], device["fingers"],
                                   device["licon_columns"], device["drain_columns"])
        print(f"  {cell}: {line}")
        assert int(fields["m"]) == device["fingers"]
        for key, total in totals.items():
            assert float(fields[key]) * device["fingers"] == pytest.approx(total, rel=1e-5)


def test_every_transistor_cell_gets_junctions():
    found = junctions.junction_cells()
    print(f"  cells with drawn fingers: {found}")
    assert set(cells.MOS_DEVICES) < set(found)
    assert {"pair_abba", "ppair_abba", "pmirror_m6c2", "nmirror_plain", "pload_split"} <= set(found)
    assert "mim_4x4" not in found and "res_xhigh_chain" not in found


INSTANCES = [{"name": "M1", "kind": "n", "d": "d", "g": "g", "s": "s", "W": 1.0, "L": 0.35, "m": 2}]


def two_fingers(layout, order):
    """Two fingers of one device, s d s, with the diffusion drawn at 1 um width; order flips the second finger."""
    drawn = lay.mos_row(layout, "n", 1.0, [0.35, 0.35], ["g", "g"], ["s", "d", "s"], ["g"], ["d", "s"],
                        name=f"two_{order}")
    return drawn.devices if order == "drawn" else drawn.devices[::-1]


@pytest.mark.parametrize("order", ["drawn", "reversed"])
def test_junction_values_by_hand(layout, order):
    # end regions 0.285 um wide, the shared drain 0.28 um, all 1 um high
    figures = junctions.values("two", INSTANCES, two_fingers(layout, order))
    hand = {"ad": 0.28 / 2, "as": 2 * 0.285 / 2, "pd": 2 * 1.28 / 2, "ps": 2 * 2 * 1.285 / 2}
    print(f"  {order}: {figures['M1']}, hand {hand}")
    assert figures["M1"] == pytest.approx(hand, abs=1e-9)


def test_junction_values_follow_the_schematic_drain(layout):
    swapped = [dict(INSTANCES[0], d="s", s="d")]
    figures = junctions.values("two", swapped, two_fingers(layout, "drawn"))
    print(f"  drain and source swapped in the schematic: {figures['M1']}")
    assert figures["M1"]["ad"] == pytest.approx(0.285) and figures["M1"]["as"] == pytest.approx(0.14)


@pytest.mark.parametrize("change,message", [
    ({"m": 1}, "2 drawn, 1 in the schematic"), ({"m": 3}, "2 drawn, 3 in the schematic"),
    ({"g": "x"}, "0 drawn, 2 in the schematic"), ({"L": 0.5}, "0 drawn, 2 in the schematic"),
    ({"kind": "p"}, "0 drawn, 2 in the schematic")])
def test_junction_values_refuse_other_devices(layout, change, message):
    with pytest.raises(junctions.JunctionError, match=message) as error:
        junctions.values("two", [dict(INSTANCES[0], **change)], two_fingers(layout, "drawn"))
    print(f"  refused: {error.value}")


@pytest.mark.parametrize("line,message", [
    ("XM1 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=2 m=1", "nf=2"),
    ("XM1 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.35 m=1", "has no W"),
    ("XM1 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.35 W=one m=1", "not a number"),
    ("R1 a b 1k", "no MOS instance")])
def test_instance_reader_refuses(line, message):
    with pytest.raises(junctions.JunctionError, match=message) as error:
        junctions.read_instances(f".subckt two d g s b\n{line}\n.ends\n", "two")
    print(f"  refused: {error.value}")


def test_junction_writer_refuses_garbled(tmp_path):
    text = (ROOT / "xschem" / "nmos_f4.sch").read_text()
    figures = {"M1": {"ad": 0.1, "as": 0.2, "pd": 1.0, "ps": 2.0}}
    twice = text + text[text.index("C {sky130_fd_pr/nfet_01v8_lvt.sym}"):]
    with pytest.raises(junctions.JunctionError, match=r"\['M1', 'M1'\]"):
        junctions.rewrite(twice, "nmos_f4", figures)
    with pytest.raises(junctions.JunctionError, match=r"\[\] in the schematic text"):
        junctions.rewrite(text.replace("nfet_01v8_lvt.sym", "nfet_01v8.sym"), "nmos_f4", figures)
    written = junctions.rewrite(text, "nmos_f4", figures)
    assert "ad=0.1\nas=0.2\npd=1.0\nps=2.0\n" in written and written.count(junctions.NOTE) == 1
    print("  a missing schematic folder fails")
    assert junctions.main(["--check", "--schematics", str(tmp_path)]) == 1


# junctions of the schematic against an extracted netlist

SCHEMATIC = """** schematic of a two-finger NMOS
.subckt pair d g s b
XM1 d g s b sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.14 as=0.49 pd=1.28 ps=1.98 m=2
.ends
"""

# Magic swaps drain and source on the second finger and splits the port nets into labelled pieces
EXTRACTED = """* pair, extracted by Magic
.subckt pair d g s b
X0 d__label0xt1 g__label1xt0 s__label2xt1 b__label3xt1 sky130_fd_pr__nfet_01v8_lvt ad=0.14 pd=1.28
+ as=0.49 ps=1.98 w=1 l=0.35
X1 s__label2xt0 g__label1xt1 d__label0xt0 b__label3xt0 sky130_fd_pr__nfet_01v8_lvt ad=AREA pd=1.98 as=0.14
+ ps=1.28 w=1 l=0.35
Rw0 d d__label0xt1 16.8
.ends
"""


def write_pair(folder, area="0.49", schematic=SCHEMATIC):
    (folder / "schematic.spice").write_text(schematic)
    (folder / "extracted.spice").write_text(EXTRACTED.replace("AREA", area))
    return folder / "schematic.spice", folder / "extracted.spice"


def test_junction_totals_by_hand(tmp_path):
    # d: 0.14 + 0.14 um2 and 1.28 + 1.28 um; s: 0.49 + 0.49 um2 and 1.98 + 1.98 um
    totals = junctions.read_totals(write_pair(tmp_path)[1], extracted=True)
    print(f"  extracted totals {totals}")
    assert totals["d"] == pytest.approx({"area": 0.28, "perimeter": 2.56})
    assert totals["s"] == pytest.approx({"area": 0.98, "perimeter": 3.96})
    assert set(totals) == {"d", "s"}
    assert junctions.compare("pair", *write_pair(tmp_path))[0] == []


@pytest.mark.parametrize("area,passes", [("0.4909", True), ("0.4891", True), ("0.4911", False), ("0.4889", False)])
def test_junction_total_limit(tmp_path, area, passes):
    problems = junctions.compare("pair", *write_pair(tmp_path, area))[0]
    print(f"  source area of one finger {area} against 0.49 um2: {problems or 'equal'}")
    assert (problems == []) == passes
    if not passes:
        assert problems[0].startswith("pair: net s area")


@pytest.mark.parametrize("area,schematic,message", [
    ("x", SCHEMATIC, "not a number"),
    ("0.49", SCHEMATIC.replace(" ad=0.14", ""), "has no ad"),
    ("0.49", SCHEMATIC.replace("XM1 d g s b", "XM1 d g s"), "four terminals"),
    ("0.49", "* no devices\n", "holds no MOS device"),
    ("0.49", SCHEMATIC.replace("XM1 d g s b", "XM1 d g x b"), "net s has source or drain junctions in only one"),
])
def test_junction_comparison_refuses_garbled(tmp_path, area, schematic, message):
    try:
        problems = junctions.compare("pair", *write_pair(tmp_path, area, schematic))[0]
    except junctions.JunctionError as error:
        problems = [str(error)]
    print(f"  {problems}")
    assert any(message in problem for problem in problems)


SHORTED = "XM2 s b s b sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.2 as=0.2 pd=1.5 ps=1.5 m=2\n"
EXTRACTED_SHORTED = "X2 s__label2xt3 b__label3xt2 s__label2xt4 b__label3xt2 sky130_fd_pr__nfet_01v8_lvt ad=AREA pd=1.5 as=0 ps=0 w=1 l=0.35\n"


@pytest.mark.parametrize("areas,message", [
    (("0.2", "0.2"), None), (("0.4", "0"), None), (("0.6", "0.3"), "more than the 0.8000 um2"),
    (("0.3", "0.6"), "more than the 0.8000 um2"), (None, "shorted devices sit on ['s'] in the schematic and on []")])
def test_shorted_dummies_compared_apart(tmp_path, areas, message):
    # Magic gives a dummy whose drain and source are one node one side's area only
    extracted = EXTRACTED
    if areas:
        lines = [EXTRACTED_SHORTED.replace("AREA", area).replace("X2", f"X{2 + index}")
                 for index, area in enumerate(areas)]
        extracted = EXTRACTED.replace(".ends", "".join(lines) + ".ends")
    (tmp_path / "schematic.spice").write_text(SCHEMATIC.replace(".ends", SHORTED + ".ends"))
    (tmp_path / "extracted.spice").write_text(extracted.replace("AREA", "0.49"))
    problems, _, drawn, found = junctions.compare("pair", tmp_path / "schematic.spice", tmp_path / "extracted.spice")
    print(f"  shorted dummies drawn {drawn}, extracted {found}: {problems or 'passes'}")
    if message is None:
        assert problems == []
    else:
        assert any(message in problem for problem in problems)


def test_junction_comparison_command(tmp_path, capsys):
    with capsys.disabled():
        print("  --extracted on a folder with no netlists fails for every MOS test cell")
    status = junctions.main(["--extracted", str(tmp_path), "--netlists", str(tmp_path)])
    lines = capsys.readouterr().out.splitlines()
    with capsys.disabled():
        print("\n".join(f"  {line}" for line in lines))
    assert status == 1
    assert len(lines) == len(junctions.junction_cells()) and all("is missing" in line for line in lines)


def test_junction_writer_finds_drift(tmp_path):
    for cell in junctions.junction_cells():
        (tmp_path / f"{cell}.sch").write_text((ROOT / "xschem" / f"{cell}.sch").read_text())
    for name in ("pmos_f3", "pload_split"):
        stale = tmp_path / f"{name}.sch"
        stale.write_text(re.sub(r"^ad=\S+$", "ad=0.29", stale.read_text(), count=1, flags=re.M))
    assert junctions.main(["--check", "--schematics", str(tmp_path)]) == 1
    assert junctions.main(["--schematics", str(tmp_path)]) == 0
    assert junctions.main(["--check", "--schematics", str(tmp_path)]) == 0


# via stack hand figure

def test_stack_hand_figure(layout):
    drawn = lay.via_stack(layout, "li", "met4", 1.0, 1.0)
    figure = lay.stack_ohm(layout, drawn)
    # Magic's tech file: mcon 9.3, via 4.5, via2 and via3 3.41 ohm per cut; the cut counts are those of
    # test_via_stack_layers
    hand = 9.3 / 4 + 4.5 / 9 + 3.41 / 4 + 3.41 / 4
    print(f"li to met4, 1 x 1 um: figure {figure:.4f} ohm, hand {hand:.4f} ohm")
    assert figure == pytest.approx(hand, rel=1e-9)


def test_stack_row_brackets_hand_figure(layout):
    drawn = lay.via_stack(layout, "li", "met4", cells.STACK_UM, cells.STACK_UM)
    figure = lay.stack_ohm(layout, drawn)
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    row = next(spec for spec in config["spec"] if spec["name"] == "stack_li_m4_resistance")
    print(f"row {row['min']} to {row['max']} ohm around the hand figure {figure:.3f} ohm")
    assert row["min"] == pytest.approx(0.95 * figure, abs=0.005)
    assert row["max"] == pytest.approx(1.05 * figure, abs=0.005)


def test_stack_without_cuts_fails(layout):
    cell = lay.new_cell(layout, "bare")
    with pytest.raises(lay.LayoutError, match="no cut"):
        lay.stack_ohm(layout, lay.Drawn(cell, {}))


@pytest.mark.parametrize("text,match", [
    ("tech\nend\n", "no extract section"),
    ("extract\n style one\n contact mcon 9300\n contact m2c 4500\n contact m3c 3410\nend\n", "via3"),
    ("extract\n style one\n contact mcon nine\n contact m2c 4500\n contact m3c 3410\n contact via3 3410\nend\n",
     "'nine'"),
    ("extract\n contact mcon 9300\nend\n", "no extract style")])
def test_contact_reader_refuses(tmp_path, text, match):
    path = tmp_path / "broken.tech"
    path.write_text(text)
    with pytest.raises(tech.KitError, match=match):
        tech.read_magic_contacts(path)
    print(f"  refused: {match}")


def test_contact_reader_first_style(tmp_path):
    path = tmp_path / "two.tech"
    path.write_text("extract\n style low\n contact mcon 9300\n contact m2c 4500\n contact m3c 3410\n"
                    " contact via3 3410\n style high\n contact mcon 99999\nend\n")
    assert tech.read_magic_contacts(path)["mcon"] == pytest.approx(9.3)


# contact study table

def test_study_table_needs_every_figure():
    figures = {(f"{name}_{row}", corner): 1.0 for name in contact_study.STUDIED for row in ("current", "cd")
               for corner in contact_study.CORNERS}
    area = {name: 10.0 for name in contact_study.STUDIED}
    results = {tag: (dict(figures), area) for tag, *_ in contact_study.VARIANTS}
    assert "nmos_f4" in contact_study.table(results)
    del results["s3d1"][0][("pmos_f3_cd", "ff")]
    with pytest.raises(contact_study.StudyError, match="pmos_f3_cd at ff"):
        contact_study.table(results)


def test_study_fails_on_a_bad_check_capacitor(tmp_path, monkeypatch):
    def fake_figures(reading):
        figures = {(f"{name}_{row}", corner): 1.0 for name in contact_study.STUDIED for row in ("current", "cd")
                   for corner in contact_study.CORNERS}
        figures.update({("check_10f", corner): reading for corner in contact_study.CORNERS})
        return figures, {name: 10.0 for name in contact_study.STUDIED}

    monkeypatch.setattr(contact_study, "build", lambda tag, *rest: tmp_path / f"contact_{tag}.toml")
    for reading, status in ((10.0, 0), (10.009, 0), (9.991, 0), (10.011, 1), (9.989, 1), (5.0, 1), (float("nan"), 1),
                            (float("inf"), 1)):
        monkeypatch.setattr(contact_study, "run", lambda config, reading=reading: fake_figures(reading))
        doc = tmp_path / "study.rst"
        print(f"  check capacitor reads {reading} fF: exit {status} expected")
        assert contact_study.main(["--root", str(tmp_path), "--doc", str(doc), "--jobs", "1"]) == status
        assert doc.is_file() == (status == 0)
        doc.unlink(missing_ok=True)
