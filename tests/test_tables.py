"""gm/ID tables"""

import json
import shutil

import numpy as np
import pytest

from veralo import layout, spice
from veralo.sizing import tables as tb

TT = spice.Corner("tt", "nom", "nom", 27.0)
LENGTH = 0.35


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gmid")
    print(f"building the tt 27 C tables at L {LENGTH} um in {folder}")
    tb.build(folder, kinds=("n", "p"), lengths=(LENGTH,), corners=(TT,), jobs=2, log=print)
    return folder


@pytest.fixture(scope="module")
def tables(built):
    return tb.load(built)


@pytest.fixture
def copy(built, tmp_path):
    return shutil.copytree(built, tmp_path / "gmid", ignore=shutil.ignore_patterns("run"))


def refused(action, *words):
    with pytest.raises(tb.TableError) as caught:
        action()
    message = str(caught.value)
    print(f"refused: {message.splitlines()[0]}")
    for word in words:
        assert word in message, f"{word!r} is not in: {message}"
    return message


def fresh_deck(title, lines, control):
    return "\n".join([title] + spice.header(TT) + lines + [".control", "set num_threads=1"] + control
                     + [".endc", ".end", ""])


# against fresh simulations
# Give pytest.approx abs=0 wherever a figure is far below 1e-12, because its default absolute tolerance of
# 1e-12 would pass any femtofarad or noise density.

@pytest.mark.parametrize("kind, current, vds", [("n", 20e-6, 0.45), ("p", 20e-6, 0.3)])
def test_point_against_operating_point(tables, kind, current, vds):
    # check the per-um scaling on 10 um in two 5 um fingers
    reference = spice.operating_point(kind, 10.0, LENGTH, 2, current, vds, 0.0, TT)
    point = tables.at_current(kind, LENGTH, TT, current / 10.0, vds, 0.0)
    expected = reference["gm"] / reference["id"]
    print(f"{kind}fet {current * 1e6:g} uA at VDS {vds} V: VGS {point['vgs']:.4f} V against {reference['vgs']:.4f} V, "
          f"gm/ID {point['gm_id']:.3f} /V against {expected:.3f} /V")
    assert point["vgs"] == pytest.approx(reference["vgs"], rel=0.02)
    assert point["gm_id"] == pytest.approx(expected, rel=0.02)
    assert point["gm"] * 10.0 == pytest.approx(reference["gm"], rel=0.02)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_body_bias_against_fresh_deck(tables, kind):
    # place the source at a rail and the body beyond it, unlike the build's grounded source
    vgs, vds, vsb = 0.7, 0.5, 0.3
    sign = 1 if kind == "n" else -1
    source = 0.3 if kind == "n" else 1.8
    probe = f"@m.xm.m{spice.DEVICES[kind]}"
    deck = fresh_deck("one transistor with its body reverse biased", [
        f"Xm d g s b {spice.DEVICES[kind]} w=5 l={LENGTH} nf=1 ad=0 as=0 pd=0 ps=0",
        f"Vs s 0 {source}", f"Vb b 0 {source - sign * vsb}", f"Vg g 0 {source + sign * vgs}",
        f"Vd d 0 {source + sign * vds}"],
        ["op", f"let channel = {probe}[id]", f"let gm = {probe}[gm]", f"let vth = {probe}[vth]",
         "print channel gm vth"])
    channel, gm, vth = spice.need(spice.run(deck), ("channel", "gm", "vth"), "body bias deck")
    point = tables.point(kind, LENGTH, TT, vgs, vds, vsb)
    print(f"{kind}fet at VSB {vsb} V: id {point['id'] * 5:.4g} A against {channel:.4g} A, "
          f"vth {point['vth']:.4f} V against {vth:.4f} V")
    assert point["id"] * 5 == pytest.approx(channel, rel=0.005)
    assert point["gm"] * 5 == pytest.approx(gm, rel=0.005)
    assert point["vth"] == pytest.approx(vth, abs=1e-3)
    assert point["vth"] > tables.point(kind, LENGTH, TT, vgs, vds, 0.0)["vth"] + 0.02


def test_noise_against_fresh_run(tables):
    vgs = 0.8
    probe = f"onoise.m.xm.m{spice.DEVICES['n']}"
    deck = fresh_deck("drain noise of one transistor", [
        f"Xm d g 0 0 {spice.DEVICES['n']} w=5 l={LENGTH} nf=1 m=2", "Vd dd 0 0.3", "Vsense dd d 0",
        f"Vg g 0 dc {vgs} ac 1", "Hsense out 0 Vsense 1"],
        ["noise v(out) Vg lin 1 5e6 5e6 1", "let total = onoise_spectrum", f"let thermal = {probe}.id",
         "print total thermal"])
    total, thermal = spice.need(spice.run(deck), ("total", "thermal"), "noise deck")
    point = tables.point("n", LENGTH, TT, vgs, 0.3, 0.0)
    print(f"sid {point['sid'] * 10:.4g} A^2/Hz against {thermal ** 2:.4g}, "
          f"sid_total {point['sid_total'] * 10:.4g} A^2/Hz against {total ** 2:.4g}")
    assert point["sid"] * 10 == pytest.approx(thermal ** 2, rel=0.03, abs=0)
    assert point["sid_total"] * 10 == pytest.approx(total ** 2, rel=0.03, abs=0)


def test_gamma_in_strong_inversion(tables):
    # between the long-channel 2/3 and the excess of a short device at the edge of saturation
    point = tables.point("n", LENGTH, TT, 1.0, 0.3, 0.0)
    print(f"gamma at VGS 1.0 V: {point['gamma']:.3f}")
    assert 0.6 < point["gamma"] < 3.0
    assert point["gamma"] == pytest.approx(point["sid"] / (4 * tb.BOLTZMANN * 300.15 * point["gm"]), rel=1e-9)


@pytest.mark.parametrize("kind", ["n", "p"])
def test_junction_against_fresh_run(tables, kind):
    # take the drains of one and two drawn 5 um fingers, each instance holding its own finger's share
    volts, frequency = 0.6, 1e6
    sign = 1 if kind == "n" else -1
    device = spice.DEVICES[kind]
    shares = {}
    for fingers in (1, 2):
        drain = layout.mos_junctions(5, LENGTH, fingers)
        shares[f"f{fingers}"] = (drain["ad"] / fingers, drain["pd"] / fingers)
    shares["bare"] = (0.0, 0.0)

    # read capbd at the operating point and the whole drain capacitance from an ac run
    lines, control = [], ["op"]
    for name, (ad, pd) in shares.items():
        lines += [f"X{name} d{name} 0 0 0 {device} w=5 l={LENGTH} nf=1 ad={ad:g} as=0 pd={pd:g} ps=0",
                  f"V{name} d{name} 0 dc {sign * volts} ac 1"]
        control += [f"let junction_{name} = @m.x{name}.m{device}[capbd]", f"print junction_{name}"]
    control.append(f"ac lin 1 {frequency:g} {frequency:g}")
    for name in shares:
        control += [f"let total_{name} = -imag(i(V{name})) / (2 * pi * {frequency:g})", f"print total_{name}"]
    names = [f"{figure}_{name}" for figure in ("junction", "total") for name in shares]
    figures = dict(zip(names, spice.need(spice.run(fresh_deck("drain junction of drawn fingers", lines, control)),
                                         names, "junction deck")))

    bare = tables.drain_capacitance(kind, TT, volts, 0, 0, 5)
    for name in ("f1", "f2"):
        ad, pd = shares[name]
        expected = tables.drain_capacitance(kind, TT, volts, ad, pd, 5)
        added = figures[f"total_{name}"] - figures["total_bare"]
        print(f"{kind}fet ad {ad:g} um2, pd {pd:g} um at {volts} V: capbd {figures[f'junction_{name}'] * 1e15:.4f} fF "
              f"against {expected * 1e15:.4f} fF, ac over bare {added * 1e15:.4f} fF against "
              f"{(expected - bare) * 1e15:.4f} fF")
        assert expected == pytest.approx(figures[f"junction_{name}"], rel=0.03, abs=0)
        assert expected - bare == pytest.approx(added, rel=0.03, abs=0)
    print(f"{kind}fet gate edge alone: capbd {figures['junction_bare'] * 1e15:.4f} fF against {bare * 1e15:.4f} fF")
    assert bare == pytest.approx(figures["junction_bare"], rel=0.03, abs=0)


def test_noise_only_at_its_bias(tables):
    print("noise figures at VDS 0.3 V and VSB 0 only")
    assert "sid" in tables.point("n", LENGTH, TT, 0.9, 0.3, 0.0)
    assert "sid" not in tables.point("n", LENGTH, TT, 0.9, 0.4, 0.0)


# searches and interpolation

def test_grid_point_is_the_stored_value(built, tables):
    print("point at VGS 0.6 V, VDS 0.3 V, VSB 0.15 V against the npz")
    point = tables.point("n", LENGTH, TT, 0.6, 0.3, 0.15)
    with np.load(built / "n_tt_27.npz") as stored:
        for figure in tb.FIGURES:
            assert point[figure] == stored[figure][0, 1, 5, 60], figure


@pytest.mark.parametrize("vds, vsb", [(0.4, 0.15), (0.15, 0.4)])
def test_at_current_in_both_orders(tables, vds, vsb):
    low = tables.at_current("n", LENGTH, TT, 1e-6, vds, vsb)
    high = tables.at_current("n", LENGTH, TT, 1e-5, vds, vsb)
    again = tables.at_current("n", LENGTH, TT, 1e-6, vds, vsb)
    print(f"VDS {vds} V, VSB {vsb} V: 1 uA/um at VGS {low['vgs']:.4f} V, 10 uA/um at {high['vgs']:.4f} V")
    assert low["vgs"] < high["vgs"]
    assert again == low
    for point, target in ((low, 1e-6), (high, 1e-5)):
        assert point["id"] == pytest.approx(target, rel=1e-9, abs=0)
        assert tables.point("n", LENGTH, TT, point["vgs"], vds, vsb)["id"] == pytest.approx(target, rel=1e-9, abs=0)


def test_at_current_tells_vds_from_vsb(tables):
    first = tables.at_current("n", LENGTH, TT, 1e-6, 0.4, 0.15)
    second = tables.at_current("n", LENGTH, TT, 1e-6, 0.15, 0.4)
    print(f"VGS {first['vgs']:.4f} V at VDS 0.4 V, VSB 0.15 V and {second['vgs']:.4f} V the other way round")
    assert second["vgs"] > first["vgs"] + 0.02


@pytest.mark.parametrize("vds, vsb", [(0.4, 0.15), (0.15, 0.4)])
def test_at_gmid_in_both_orders(tables, vds, vsb):
    weak = tables.at_gmid("p", LENGTH, TT, 20.0, vds, vsb)
    strong = tables.at_gmid("p", LENGTH, TT, 8.0, vds, vsb)
    print(f"VDS {vds} V, VSB {vsb} V: gm/ID 20 /V at VGS {weak['vgs']:.4f} V, 8 /V at {strong['vgs']:.4f} V")
    assert weak["vgs"] < strong["vgs"]
    for point, target in ((weak, 20.0), (strong, 8.0)):
        assert point["gm_id"] == pytest.approx(target, rel=1e-9)


def test_at_gmid_at_the_largest(built, tables):
    with np.load(built / "n_tt_27.npz") as stored:
        top = float((stored["gm"] / stored["id"])[0, 0, 5].max())
    print(f"largest gm/ID at VDS 0.3 V, VSB 0: {top:.3f} /V")
    inside = tables.at_gmid("n", LENGTH, TT, top * 0.999, 0.3, 0.0)
    assert inside["gm_id"] == pytest.approx(top * 0.999, rel=1e-9)
    refused(lambda: tables.at_gmid("n", LENGTH, TT, top * 1.001, 0.3, 0.0), "gm/ID", f"{top:.4g}")


@pytest.mark.parametrize("kind", ["n", "p"])
@pytest.mark.parametrize("first, second", [(0.3, 0.9), (0.9, 0.3)])
def test_junction_falls_with_reverse_voltage(tables, kind, first, second):
    one, other = tables.junction(kind, TT, first), tables.junction(kind, TT, second)
    print(f"{kind}fet area, perimeter and gate edge at {first} V {[f'{value:.4g}' for value in one]}, "
          f"at {second} V {[f'{value:.4g}' for value in other]}")
    for near, far in zip(one, other):
        assert near > 0 and far > 0
        assert (near > far) == (first < second)
    drains = [tables.drain_capacitance(kind, TT, volts, 1.425, 10.57, 5) for volts in (first, second)]
    assert (drains[0] > drains[1]) == (first < second)


def test_junction_grid_point_is_the_stored_value(built, tables):
    print("junction at 0.6 V against the npz, and 0.5 V halfway to 0.4 V")
    with np.load(built / "p_tt_27.npz") as stored:
        assert tables.junction("p", TT, 0.6) == tuple(float(stored[figure][3]) for figure in tb.JUNCTION)
        halfway = tuple(float((stored[figure][2] + stored[figure][3]) / 2) for figure in tb.JUNCTION)
    assert tables.junction("p", TT, 0.5) == pytest.approx(halfway, rel=1e-12, abs=0)


def test_corner_as_pair(tables):
    print("corner given as (tt, 27)")
    assert tables.point("p", LENGTH, ("tt", 27), 0.7, 0.3, 0.0) == tables.point("p", LENGTH, TT, 0.7, 0.3, 0.0)


# refusals

def test_refuses_length_under_the_shortest(tables):
    refused(lambda: tables.point("n", 0.3, TT, 0.7, 0.3, 0.0), "L 0.3", "0.35 um")


def test_refuses_length_not_in_table(tables):
    refused(lambda: tables.point("n", 0.5, TT, 0.7, 0.3, 0.0), "L 0.5", "0.35")


def test_refuses_corner_not_in_table(tables):
    refused(lambda: tables.point("n", LENGTH, ("ss", 125), 0.7, 0.3, 0.0), "ss 125 C")


def test_refuses_vds_outside(tables):
    refused(lambda: tables.point("n", LENGTH, TT, 0.7, 1.3, 0.0), "VDS 1.3", "0.05 to 1.2 V")


def test_refuses_vsb_outside(tables):
    refused(lambda: tables.point("n", LENGTH, TT, 0.7, 0.3, 0.95), "VSB 0.95", "0 to 0.9 V")


@pytest.mark.parametrize("volts", [1.3, -0.1])
def test_refuses_junction_voltage_outside(tables, volts):
    refused(lambda: tables.junction("n", TT, volts), f"reverse voltage {volts:g} V", "0 to 1.2 V")
    refused(lambda: tables.drain_capacitance("n", TT, volts, 1.425, 10.57, 5), f"reverse voltage {volts:g} V")


def test_refuses_negative_drain(tables):
    refused(lambda: tables.drain_capacitance("n", TT, 0.6, -1.0, 10.57, 5), "ad", "-1")


def test_refuses_npz_without_junction(copy):
    path = copy / "n_tt_27.npz"
    with np.load(path) as stored:
        arrays = {name: stored[name] for name in stored.files if name not in tb.JUNCTION}
    np.savez(path, **arrays)
    old = tb.load(copy)
    print("gm/ID of the old npz still reads")
    assert old.point("n", LENGTH, TT, 0.7, 0.3, 0.0)["id"] > 0
    refused(lambda: old.junction("n", TT, 0.6), "n_tt_27.npz", "cj_area", "rebuild")
    refused(lambda: old.drain_capacitance("n", TT, 0.6, 1.425, 10.57, 5), "n_tt_27.npz", "cj_area")


def test_refuses_index_without_junction_volts(copy):
    path = copy / "index.json"
    index = json.loads(path.read_text())
    del index["junction_volts"]
    path.write_text(json.dumps(index))
    refused(lambda: tb.load(copy).junction("p", TT, 0.6), "junction_volts", "rebuild")


def test_refuses_current_outside(tables):
    refused(lambda: tables.at_current("n", LENGTH, TT, 1e-2, 0.3, 0.0), "current density", "A/um")


def test_refuses_unknown_kit(tmp_path):
    refused(lambda: tb.build(tmp_path / "gmid", kit="nokit", lengths=(LENGTH,), corners=(TT,)), "nokit")


def test_refuses_missing_folder(tmp_path):
    refused(lambda: tb.load(tmp_path / "absent"), "absent")


def test_refuses_missing_file(copy):
    (copy / "p_tt_27.npz").unlink()
    refused(lambda: tb.load(copy), "p_tt_27.npz", "missing")


def test_refuses_truncated_npz(copy):
    path = copy / "n_tt_27.npz"
    path.write_bytes(path.read_bytes()[:len(path.read_bytes()) // 2])
    refused(lambda: tb.load(copy), "n_tt_27.npz", "garbled")


def test_refuses_nan(copy):
    path = copy / "n_tt_27.npz"
    with np.load(path) as stored:
        arrays = dict(stored)
    arrays["cgd"][0, 2, 3, 40] = np.nan
    np.savez(path, **arrays)
    refused(lambda: tb.load(copy), "n_tt_27.npz", "cgd", "NaN")


def test_refuses_wrong_shape(copy):
    path = copy / "n_tt_27.npz"
    with np.load(path) as stored:
        arrays = dict(stored)
    arrays["gm"] = arrays["gm"][..., :-1]
    np.savez(path, **arrays)
    refused(lambda: tb.load(copy), "n_tt_27.npz", "gm", "shape")


def test_refuses_index_that_disagrees(copy):
    path = copy / "index.json"
    index = json.loads(path.read_text())
    index["vds_v"][6] = 0.45
    path.write_text(json.dumps(index))
    refused(lambda: tb.load(copy), "does not match", "vds")


def test_refuses_garbled_index(copy):
    (copy / "index.json").write_text("{\"kit\": ")
    refused(lambda: tb.load(copy), "index.json", "garbled")


# build

def test_index_records_the_build(built):
    index = json.loads((built / "index.json").read_text())
    print(f"index: kit {index['kit']}, {index['ngspice']}, {index['finger_width_um']} um fingers")
    assert index["kit"] == "sky130A"
    assert index["ngspice"].startswith("ngspice-")
    assert index["finger_width_um"] == 5.0
    assert index["lengths_um"] == [LENGTH]
    assert index["vgs_v"][-1] == 1.4 and len(index["vgs_v"]) == 141
    assert index["junction_volts"] == [0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2]
    assert sorted(index["tables"]) == ["n_tt_27", "p_tt_27"]


def test_rebuild_is_bit_identical(built, tmp_path):
    print("building the same tables again")
    tb.build(tmp_path, kinds=("n", "p"), lengths=(LENGTH,), corners=(TT,), jobs=2)
    for name in ("index.json", "n_tt_27.npz", "p_tt_27.npz"):
        assert (tmp_path / name).read_bytes() == (built / name).read_bytes(), name
