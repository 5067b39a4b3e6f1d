"""Kit layers and rules"""

import shutil

import pytest

from veralo import tech

# values from the SKY130 periphery rule tables, typed from the rule manual for comparison
MANUAL = {
    "poly.1a": 0.15, "poly.2": 0.21, "poly.7": 0.25, "poly.8": 0.13, "diff/tap.2": 0.42,
    "diff/tap.3": 0.27, "licon.1": 0.17, "licon.2": 0.17, "licon.5a": 0.04, "licon.5c": 0.06,
    "licon.7": 0.12, "licon.11": 0.055, "licon.14": 0.19, "li.1": 0.17, "li.3": 0.17, "li.5": 0.08,
    "ct.1": 0.17, "ct.2": 0.19, "m1.1": 0.14, "m1.2": 0.14, "m1.4": 0.03, "m1.5": 0.06,
    "via.1a": 0.15, "via.2": 0.17, "via.5a": 0.085, "m2.5": 0.085, "via2.1a": 0.2, "via2.2": 0.2,
    "m3.1": 0.3, "m3.2": 0.3, "via3.1": 0.2, "via3.2": 0.2, "m4.3": 0.065, "m4.4a": 0.24,
    "nwell.1": 0.84, "lvtn.1a": 0.38, "nsdm.1": 0.38, "psdm.2": 0.38,
}


def test_rules_match_manual():
    kit = tech.load()
    for name, value in MANUAL.items():
        print(f"rule {name}: deck {kit.rule(name)} um, manual {value} um")
        assert kit.rule(name) == pytest.approx(value, abs=1e-9)


def test_layers():
    kit = tech.load()
    assert kit.layer("met1") == (68, 20)
    assert kit.layer("met1.label") == (68, 5)
    assert kit.layer("met5.label") == (72, 5)
    assert kit.layer("met5.pin") == (72, 16)
    assert kit.layer("lvtn") == (125, 44)
    assert kit.layer("tap") == (65, 44)


def test_unknown_layer_and_rule():
    kit = tech.load()
    with pytest.raises(tech.KitError, match="met9"):
        kit.layer("met9")
    with pytest.raises(tech.KitError, match="m9.1"):
        kit.rule("m9.1")


def test_wrong_kit():
    with pytest.raises(tech.KitError, match="nokit"):
        tech.load("nokit")


@pytest.fixture
def kit_at(monkeypatch):
    """Point PDK_ROOT somewhere else (or nowhere) for one test, with a fresh kit cache."""
    def point(root):
        if root is None:
            monkeypatch.delenv("PDK_ROOT", raising=False)
        else:
            monkeypatch.setenv("PDK_ROOT", str(root))
        tech.load.cache_clear()
    yield point
    tech.load.cache_clear()


KIT_FILES = ("klayout/tech/sky130A.lyp", "klayout/drc/sky130A_mr.drc", "magic/sky130A.tech", "magic/sky130A.tcl")


def copy_kit(tmp_path):
    source = tech.kit_root("sky130A") / "libs.tech"
    target = tmp_path / "sky130A" / "libs.tech"
    for part in KIT_FILES:
        (target / part).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source / part, target / part)
    return target


def test_kit_missing_under_root(kit_at, tmp_path):
    kit_at(tmp_path)
    with pytest.raises(tech.KitError, match="not installed"):
        tech.load("sky130A")


def test_no_pdk_root(kit_at):
    kit_at(None)
    with pytest.raises(tech.KitError, match="PDK_ROOT"):
        tech.load("sky130A")


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


@pytest.mark.parametrize("part,old,new,message", [
    ("klayout/drc/sky130A_mr.drc", 'output("difftap.3"', 'output("garbled"', "difftap.3"),
    ("magic/sky130A.tech", '(licon.11)"', '(garbled)"', "licon.11"),
    ("magic/sky130A.tech", "\ndrc\n", "\ndrx\n", "no drc section"),
    ("klayout/tech/sky130A.lyp", "lvtn.drawing - 125/44", "lvtx.drawing - 125/44", "lvtn.drawing"),
])
def test_garbled_kit_file_fails(kit_at, tmp_path, part, old, new, message):
    target = copy_kit(tmp_path)
    edit(target / part, old, new)
    kit_at(tmp_path)
    with pytest.raises(tech.KitError, match=message) as error:
        tech.load("sky130A")
    print(f"{part} garbled: {error.value}")


def test_copied_kit_loads(kit_at, tmp_path):
    copy_kit(tmp_path)
    kit_at(tmp_path)
    kit = tech.load("sky130A")
    print(f"copied kit: cap_mim_m3_1 wmax {kit.rule('mim.wmax')} um")
    assert kit.rule("mim.wmax") == pytest.approx(30.0)


@pytest.mark.parametrize("old,new,message", [
    ("proc sky130::sky130_fd_pr__cap_mim_m3_1_defaults", "proc sky130::sky130_fd_pr__cap_mim_m3_1_default",
     "no defaults for sky130_fd_pr__cap_mim_m3_1"),
    ("lmax 30.0 wmax 30.0 dc 0 bconnect", "lmax 30.0 dc 0 bconnect", "states no wmax for sky130_fd_pr__cap_mim_m3_1"),
    ("lmax 30.0 wmax 30.0 dc 0 bconnect", "lmax 30.0 wmax thirty dc 0 bconnect", "gives 'thirty' as the wmax"),
])
def test_garbled_generator_fails(kit_at, tmp_path, old, new, message):
    target = copy_kit(tmp_path)
    edit(target / "magic/sky130A.tcl", old, new)
    kit_at(tmp_path)
    with pytest.raises(tech.KitError, match=message) as error:
        tech.load("sky130A")
    print(f"sky130A.tcl garbled: {error.value}")


@pytest.mark.parametrize("part", KIT_FILES)
def test_missing_kit_file_fails(kit_at, tmp_path, part):
    target = copy_kit(tmp_path)
    (target / part).unlink()
    kit_at(tmp_path)
    with pytest.raises(tech.KitError, match=part.split("/")[-1]):
        tech.load("sky130A")
