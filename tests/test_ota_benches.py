"""OTA bench measurements"""

import cmath
import math

import numpy as np
import pytest

from veralo.sizing import benches, design as dz, runs
from veralo.sizing.benches import BenchError


def sweep(gains):
    """Swing points at -0.5 to +0.5 V in 25 mV steps from a function of the output."""
    return [(round(-0.5 + 0.025 * step, 6), gains(round(-0.5 + 0.025 * step, 6))) for step in range(41)]


# swing

def test_swing_just_past_the_gain_limit_on_each_side():
    print("gain 60 dB inside +-0.3 V and 53.99 dB beyond, on both sides")
    points = sweep(lambda out: 60.0 if abs(out) <= 0.3 + 1e-9 else 53.99)
    figures = benches.swing_figures(points)
    assert figures["swing_vpp"] == pytest.approx(0.6, abs=1e-9)
    assert figures["gain_edge_db"] == 60.0
    print("the same with 54.00 dB beyond, which still counts")
    figures = benches.swing_figures(sweep(lambda out: 60.0 if abs(out) <= 0.3 + 1e-9 else 54.0))
    assert figures["swing_vpp"] == pytest.approx(1.0, abs=1e-9)


def test_swing_takes_the_narrower_side():
    print("gain holds to +0.4 V but only to -0.2 V, and the reverse")
    left = sweep(lambda out: 60.0 if -0.2 - 1e-9 <= out <= 0.4 + 1e-9 else 40.0)
    right = sweep(lambda out: 60.0 if -0.4 - 1e-9 <= out <= 0.2 + 1e-9 else 40.0)
    assert benches.swing_figures(left)["swing_vpp"] == pytest.approx(0.4, abs=1e-9)
    assert benches.swing_figures(right)["swing_vpp"] == pytest.approx(0.4, abs=1e-9)


def test_edge_gain_is_the_lower_edge_in_both_orders():
    print("55 dB at -0.3 V and 58 dB at +0.3 V, then swapped")
    first = sweep(lambda out: 55.0 if abs(out + 0.3) < 1e-9 else 58.0 if abs(out - 0.3) < 1e-9 else 70.0)
    second = sweep(lambda out: 58.0 if abs(out + 0.3) < 1e-9 else 55.0 if abs(out - 0.3) < 1e-9 else 70.0)
    assert benches.swing_figures(first)["gain_edge_db"] == 55.0
    assert benches.swing_figures(second)["gain_edge_db"] == 55.0


def test_swing_refuses_missing_or_garbled_sweeps():
    print("an empty sweep, a NaN point and a sweep without a point near +-0.3 V")
    with pytest.raises(BenchError, match="too few"):
        benches.swing_figures([])
    points = sweep(lambda out: 60.0)
    points[7] = (points[7][0], math.nan)
    with pytest.raises(BenchError, match="not a number"):
        benches.swing_figures(points)
    with pytest.raises(BenchError, match="no point within"):
        benches.swing_figures([(out, 60.0) for out, _ in sweep(lambda out: 60.0) if abs(abs(out) - 0.3) > 0.03])


def test_swing_records_refuse_garbled_lines():
    print("a swing_point line with a word in place of a number, and no lines at all")
    with pytest.raises(BenchError, match="unreadable"):
        benches.swing_records("swing_point 0.1 0.1 abc 0.78 5e-4\n")
    with pytest.raises(BenchError, match="no swing_point"):
        benches.swing_records("nothing here\n")
    records = benches.swing_records("swing_point 0.1 0.0999 80.5 0.78 5e-4\n")
    assert records == {0.1: (0.0999, 80.5, 0.78, 5e-4)}


# operating-point checks

def test_false_operating_points_are_told_apart():
    good = {"check_vmid": 0.78, "check_idd": 0.5e-3, "check_cm": 0.78}
    print("a true point, then the midpoint 0.16 V off, 0.14 V off, the supply at 0.9 mA and a missing figure")
    assert benches.sane(good, 0.78)
    assert not benches.sane({**good, "check_vmid": 0.94}, 0.78)
    assert benches.sane({**good, "check_vmid": 0.92, "check_cm": 0.92}, 0.78)
    assert not benches.sane({**good, "check_idd": 0.9e-3}, 0.78)
    assert not benches.sane({"check_vmid": 0.78, "check_idd": 0.5e-3}, 0.78)


# settling

def test_settle_time_of_a_known_exponential():
    times = np.linspace(0, 3e-6, 3001)
    tau = 100e-9
    start = 0.2e-6
    rising = [0.78 + (0.05 * (1 - math.exp(-(t - start) / tau)) if t >= start else 0.0) for t in times]
    falling = [0.83 - (0.05 * (1 - math.exp(-(t - start) / tau)) if t >= start else 0.0) for t in times]
    expected = tau * math.log(0.05 / 0.5e-3)
    print(f"a 50 mV step with a 100 ns time constant settles to 0.5 mV in {expected * 1e9:.1f} ns")
    assert benches.settle_time(list(times), rising, 0.83, start, 0.5e-3) == pytest.approx(expected, abs=2e-9)
    assert benches.settle_time(list(times), falling, 0.78, start, 0.5e-3) == pytest.approx(expected, abs=2e-9)


def test_settle_time_of_a_trace_that_ends_outside_is_infinite():
    print("a trace that stops 1 mV short of its final value")
    times = [0.0, 1e-6, 2e-6]
    assert benches.settle_time(times, [0.78, 0.80, 0.829], 0.83, 0.0, 0.5e-3) == math.inf
    with pytest.raises(BenchError):
        benches.settle_time([], [], 0.83, 0.0, 0.5e-3)


# loop gain by Tian's method, on a loop known by hand

GM1, GM2 = 1e-3, 2e-3
R1, C1 = 100e3, 1e-12
LOAD_R, LOAD_C = 200e3, 0.5e-12
R3, C3 = 50e3, 20e-12


def hand_loop(frequency):
    s = 2j * math.pi * frequency
    driver = 1 / (1 / R1 + s * C1 + 1 / LOAD_R + s * LOAD_C)
    second = R3 / (1 + s * R3 * C3)
    return GM1 * GM2 * driver * second


def hand_margin():
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(hand_loop(middle)) > 1:
            low = middle
        else:
            high = middle
    return low, 180 + math.degrees(cmath.phase(hand_loop(low)))


def test_tian_loop_gain_matches_a_two_pole_loop(tmp_path):
    """The driver is a transconductance into R1 and C1 at node a, the loop input at node b carries its own load,
    and a second stage closes the loop with a sign inversion, so the loop gain is gm1 gm2 Z3 (Z1 || Zload)."""
    deck = "\n".join([
        "two-pole loop with a known margin",
        "Gdrive 0 a c 0 {gm1}".replace("{gm1}", f"{GM1:g}"),
        f"R1 a 0 {R1:g}", f"C1 a 0 {C1:g}",
        "Vinj b a dc 0 ac {vinj}", "Iinj 0 b dc 0 ac {iinj}",
        f"Rload b 0 {LOAD_R:g}", f"Cload b 0 {LOAD_C:g}",
        f"Gsecond c 0 b 0 {GM2:g}", f"R3 c 0 {R3:g}", f"C3 c 0 {C3:g}",
        ".param vinj=0 iinj=0", ".control", "set num_threads=1", "op"]
        + benches.tian("a", "b", "vinj") + ["print loop_ugf_hz loop_phase loop_dc_db", ".endc", ".end", ""])
    _, figures = runs.ngspice(deck, tmp_path)
    ugf, margin = hand_margin()
    dc = 20 * math.log10(abs(hand_loop(1e3)))
    print(f"hand: {ugf / 1e6:.2f} MHz, {margin:.2f} deg, {dc:.2f} dB; "
          f"Tian: {figures['loop_ugf_hz'] / 1e6:.2f} MHz, {180 + figures['loop_phase']:.2f} deg, "
          f"{figures['loop_dc_db']:.2f} dB")
    assert figures["loop_ugf_hz"] == pytest.approx(ugf, rel=0.02)
    assert 180 + figures["loop_phase"] == pytest.approx(margin, abs=1.0)
    assert figures["loop_dc_db"] == pytest.approx(dc, abs=0.1)


# booster_bias_open cut

def test_cut_moves_only_the_bias_sink_drain():
    text = "\n".join([".subckt ota a", "XMAB vbpa iref vss vss nfet w=1", "XMAD vbpa vbpa vdd vdd pfet w=1",
                      ".ends ota"])
    cut = runs.cut_booster_bias(text)
    print(cut)
    assert "XMAB vbpa_cut iref vss vss nfet w=1" in cut
    assert "XMAD vbpa vbpa vdd vdd pfet w=1" in cut


def test_cut_refuses_a_netlist_it_no_longer_fits():
    print("a netlist without the bias sink, and one whose sink drains another net")
    with pytest.raises(BenchError, match="not one"):
        runs.cut_booster_bias(".subckt ota a\n.ends ota")
    with pytest.raises(BenchError, match="not vbpa"):
        runs.cut_booster_bias("XMAB other iref vss vss nfet w=1")


# finger plans

def test_finger_plans():
    print("311 um in fingers of at least 5 um, in multiples of 20, and a narrow device")
    assert dz.fingers("M", 311.0) == (62, 5.02)
    assert dz.fingers("M", 311.0, multiple=20) == (60, 5.18)
    assert dz.fingers("M", 0.3) == (1, 0.42)
    with pytest.raises(dz.SizingError, match="not a positive size"):
        dz.fingers("M", float("nan"))


# results tables and prediction pieces

def test_report_worst_in_both_orders():
    from veralo.sizing import report
    print("lowest gain and highest noise picked in both orders")
    assert report.worst_of({"a": {"g": 70.0}, "b": {"g": 65.0}}, "g", "min") == ("b", 65.0)
    assert report.worst_of({"a": {"g": 65.0}, "b": {"g": 70.0}}, "g", "min") == ("a", 65.0)
    assert report.worst_of({"a": {"n": 6.0}, "b": {"n": 6.5}}, "n", "max") == ("b", 6.5)
    assert report.worst_of({"a": {"n": 6.5}, "b": {"n": 6.0}}, "n", "max") == ("a", 6.5)


def test_report_refuses_missing_or_garbled_results(tmp_path):
    from veralo.sizing import report
    print("a missing results file and one that is not JSON")
    with pytest.raises(dz.SizingError, match="missing"):
        report.read_json(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{not json")
    with pytest.raises(dz.SizingError, match="not readable JSON"):
        report.read_json(tmp_path / "bad.json")


def test_gbw_with_a_second_pole_by_hand():
    from veralo.sizing import predict as pr
    print("a second pole far away leaves the crossing; one at the crossing moves it to 0.786 of it")
    assert pr.crossing(500e6, 1e15) == pytest.approx(500e6, rel=1e-6)
    assert pr.crossing(500e6, 500e6) == pytest.approx(500e6 * math.sqrt((math.sqrt(5) - 1) / 2), rel=1e-9)
    assert pr.crossing(500e6, 500e6) == pytest.approx(0.786 * 500e6, rel=1e-3)


def test_mismatch_least_branch_in_both_orders():
    print("the least booster branch picked whichever device holds it, and a table without a booster device")
    for first, second, expected in ((1.2e-6, -0.8e-6, "MBCAp"), (0.8e-6, 1.2e-6, "MAT")):
        table = {name: {"id": 5e-6} for name in runs.BOOSTER_DEVICES}
        table["MAT"]["id"], table["MBCAp"]["id"] = first, second
        assert runs.least_branch(table) == (expected, 0.8e-6)
    with pytest.raises(BenchError, match="lacks the booster devices MAT"):
        runs.least_branch({name: {"id": 5e-6} for name in runs.BOOSTER_DEVICES if name != "MAT"})


def test_an_unsolved_target_ends_the_swing():
    print("gain everywhere, but the target +0.35 V found no operating point")
    points = [point for point in sweep(lambda out: 60.0) if abs(point[0] - 0.35) > 1e-9]
    assert benches.swing_figures(points, unsolved=[0.35])["swing_vpp"] == pytest.approx(0.65, abs=1e-9)
    assert benches.swing_figures(points)["swing_vpp"] == pytest.approx(1.0, abs=1e-9)


def test_report_refuses_runs_without_every_combination(tmp_path):
    from veralo.sizing import report
    (tmp_path / "results.json").write_text("{}")
    print("a results file that holds no combination")
    with pytest.raises(dz.SizingError, match="lacks the combinations tt_-40_1.26"):
        report.write(tmp_path / "results.json", {}, tmp_path / "cut.json", tmp_path / "mismatch.json",
                     tmp_path / "out.rst", "a test", tmp_path / "sizes.toml")
