"""res_xhigh_po segments: limits, geometry and value"""

import os
import re
import subprocess
import tomllib
from pathlib import Path

import pytest

from veralo import cells, tech
from veralo import layout as lay
from veralo.layout import LayoutError

from shapes import region

KIT = tech.load()
ROOT = Path(__file__).resolve().parents[1]

# licon slots per contact head, from rpm.1g to rpm.1k of the rule manual
SLOTS = {0.35: 1, 0.69: 1, 1.41: 2, 2.85: 4, 5.73: 8}


def hand_ohm(width, length):
    """One segment from the model card: two heads and the body (combined/continuous/models_resistors.spice)."""
    rsheet = 2000.0
    weff = width - 0.056
    head = 188.2 / (weff + 1.41)
    body = rsheet * (length - 0.0592) / weff
    return 2 * head + body


# parameter limits

def rejects(layout, match, *args, **kwargs):
    before = layout.cells()
    with pytest.raises(LayoutError, match=match) as error:
        lay.xhigh_segments(layout, *args, **kwargs)
    assert layout.cells() == before, "a refused segment row left a cell behind"
    print(f"  refused: {error.value}")


def test_width_limits(layout):
    for width in SLOTS:
        lay.xhigh_segments(layout, width, 0.6, 2)
        print(f"width {width} um drawn")
    for width in (0.345, 0.685, 0.695, 1.0, 5.735):
        print(f"width {width} um")
        rejects(layout, rf"width = {width} um .*rpm\.1b", width, 0.6, 2)


def test_length_limit(layout):
    print(f"shortest segment {lay.xhigh_min_length(KIT, '0p69')} um")
    lay.xhigh_segments(layout, 0.69, 0.51, 2)
    print("length 0.51 um drawn, 0.505 um")
    rejects(layout, r"length = 0.505 um .*0.51 um.*uhrpoly.1a", 0.69, 0.505, 2)
    print("length 0.6025 um, off grid")
    rejects(layout, r"length = 0.6025 um .*grid", 0.69, 0.6025, 2)


def test_segments_limit(layout):
    lay.xhigh_segments(layout, 0.69, 0.6, 1)
    print("1 segment drawn")
    for bad in (0, -1, 2.0, True, None):
        print(f"segments {bad!r}")
        rejects(layout, "segments", 0.69, 0.6, bad)


def test_dummies_flag(layout):
    for bad in (1, "yes", None):
        print(f"dummies {bad!r}")
        rejects(layout, "dummies", 0.69, 0.6, 2, dummies=bad)


def test_wrong_kit(layout):
    print("kit nokit")
    before = layout.cells()
    with pytest.raises(tech.KitError, match="nokit"):
        lay.xhigh_segments(layout, 0.69, 0.6, 2, kit="nokit")
    assert layout.cells() == before


def test_widths_match_kit_files():
    """The generator's widths, the xschem symbols and Magic's device lines name the same variants."""
    root = tech.kit_root("sky130A") / "libs.tech"
    symbols = sorted(p.stem.rsplit("_", 1)[1] for p in (root / "xschem" / "sky130_fd_pr").glob("res_xhigh_po_*.sym"))
    magic = (root / "magic" / "sky130A.tech").read_text()
    windows = dict(re.findall(r"sky130_fd_pr__res_xhigh_po_(\w+)\s+uhrpoly\s*\\\s*\n.*?w>([0-9.]+)", magic))
    print(f"symbols {symbols}, Magic windows {windows}")
    assert symbols == sorted(tech.XHIGH_VARIANTS)
    for variant in tech.XHIGH_VARIANTS:
        width = KIT.rule(f"res_xhigh_po_{variant}.wmin")
        print(f"{variant}: generator w {width} um, Magic extracts w > {windows[variant]} um")
        assert width == KIT.rule(f"res_xhigh_po_{variant}.wmax")
        assert width == pytest.approx(float(variant.replace("p", ".")))
        assert float(windows[variant]) < width < float(windows[variant]) + 0.02


# drawn geometry

@pytest.mark.parametrize("width,length,segments,dummies", [
    (0.69, 0.6, 4, True), (0.35, 0.51, 1, True), (1.41, 2.0, 3, False), (5.73, 1.0, 2, True)])
def test_bodies(layout, width, length, segments, dummies):
    drawn = lay.xhigh_segments(layout, width, length, segments, dummies=dummies)
    bodies = sorted((p.bbox() for p in (region(drawn, "polyres") & region(drawn, "poly")).each()),
                    key=lambda box: box.left)
    expected = segments + (2 if dummies else 0)
    print(f"w {width} l {length}: {len(bodies)} bodies for {segments} segments, dummies {dummies}")
    assert len(bodies) == expected
    for body in bodies:
        assert body.width() == round(width * 1000)
        assert body.height() == round(length * 1000)

    # dummies lie under their own straps at both ends of the row
    straps = drawn.terminals.get("dummy", [])
    assert len(straps) == (2 if dummies else 0)
    for _, strap in straps:
        assert sum(1 for body in bodies if strap.contains(body.center())) == 1
    if dummies:
        assert straps[0][1].contains(bodies[0].center()) and straps[1][1].contains(bodies[-1].center())

    # met1 islands: the chain's segments + 1 nodes and one per dummy
    islands = region(drawn, "met1").count()
    print(f"  {islands} met1 islands")
    assert islands == segments + 1 + len(straps)


@pytest.mark.parametrize("width", list(SLOTS))
def test_slots_per_head(layout, width):
    drawn = lay.xhigh_segments(layout, width, 0.6, 1, dummies=False)
    slots = list(region(drawn, "licon").each())
    print(f"w {width}: {len(slots)} slots on two heads, rpm.1 allows {SLOTS[width]} each")
    assert len(slots) == 2 * SLOTS[width]
    for slot in slots:
        assert sorted((slot.bbox().width(), slot.bbox().height())) == [190, 2000]


def test_chain_cell(layout):
    top = cells.res_xhigh_chain(layout).cell
    layer, datatype = KIT.layer("met1.label")
    labels = sorted(shape.text.string for shape in top.shapes(layout.layer(layer, datatype)).each())
    print(f"res_xhigh_chain labels {labels}")
    assert labels == ["a", "b", "vss"]


# value against the model card

def test_chain_sized_for_r1():
    design = tomllib.loads((ROOT / "design" / "loop.toml").read_text())["integrator"]
    r1 = design["r1_ohm"]
    chain = cells.CHAIN_SEGMENTS * hand_ohm(cells.CHAIN_WIDTH, cells.CHAIN_LENGTH)
    print(f"chain {chain:.1f} ohm by hand, R1 {r1:.1f} ohm of {design['r1_segments']} segments")
    assert cells.CHAIN_SEGMENTS == design["r1_segments"]
    assert chain == pytest.approx(r1, rel=0.01)


def test_kit_device_against_hand(tmp_path):
    combined = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined"
    includes = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice",
                "continuous/parameters_cap_nom.spice", "continuous/models_global.spice",
                "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
                "rescap/res_typical__cap_typical.spice"]
    for name in includes:
        assert (combined / name).is_file(), f"{combined / name} is missing"
    width, length = cells.CHAIN_WIDTH, cells.CHAIN_LENGTH

    # run at the card's tnom of 25 C, with 10 mV across, so neither tc nor voltage coefficients act
    deck = tmp_path / "one.sp"
    deck.write_text("\n".join(
        ["one res_xhigh_po device against the model card",
         ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
        + [f".include {combined / name}" for name in includes]
        + [".temp 25", "Vdrive top 0 0.01",
           f"Xres top end 0 sky130_fd_pr__res_xhigh_po_0p69 l={length}", "Vsense end 0 0",
           ".control", "set num_threads=1", "op", "let ohm = 0.01 / i(Vsense)", "print ohm", ".endc", ".end", ""]))
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120, cwd=tmp_path)
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(r"^ohm\s*=\s*(\S+)", result.stdout, re.M)
    assert match, f"ngspice printed no resistance:\n{result.stdout}"
    simulated = float(match.group(1))
    hand = hand_ohm(width, length)
    print(f"w {width} l {length}: ngspice {simulated:.1f} ohm, hand {hand:.1f} ohm")
    assert simulated == pytest.approx(hand, rel=0.02)
