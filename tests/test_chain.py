"""Integrator chain"""

import cmath
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy import linalg

from veralo import chain as ch
from veralo import loop, spice
from veralo.layout import mim_array

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "loop.toml"
NOISE_CORNER = spice.Corner("ss", "high", "high", 125.0)
OMEGA_BAND = 2 * math.pi * ch.BAND_HZ

# first integrator near the design
R1 = 11.3e3
R_RESONATOR = 32.5e3
C1 = 12e-12
GM = 3.3e-3
ROUT = 300e3
COUT = 0.25e-12
CVG = 0.33e-12
LOAD = 49e3

# scaled CIFB chain, rounded
CHAIN = loop.Chain(b=0.0568, a=(0.0568, 0.0947, 0.1237, 0.1218), c=(0.1659, 0.2893, 0.3266), g=(0.0110, 0.0359),
                   k0=0.0560, delay=0.5)


@pytest.fixture(scope="module")
def cards():
    return ch.read_cards(spice.combined())


@pytest.fixture(scope="module")
def data():
    return loop.read_design(DESIGN)


@pytest.fixture(scope="module")
def figures(data):
    keys = ch.corners()
    return ch.Corners(gm=dict(zip(keys, data["kit"]["gm1_s"])), cin=dict(zip(keys, data["kit"]["cin_f"])))


@pytest.fixture(scope="module")
def design_inputs(data, cards, figures):
    """Arguments of chain.design() as make doc passes them, from the design file."""
    kit = data["kit"]
    noise = ch.NoiseInputs(ota=kit["ota_noise_v2_hz"], dac_per_ampere=kit["dac_per_ampere_a_hz"])
    return (loop.design_chain(data), *cards, figures, noise, 10 ** (data["loop"]["peak_dbfs"] / 20),
            data["loop"]["peak_snr_db"], tuple(data["studies"]["rc_window"]), data["studies"]["trim_bits"])


@pytest.fixture(scope="module")
def designed(design_inputs, data):
    return ch.design(*design_inputs, ch.Options(vfs=data["integrator"]["vfs_vpp"]))


def segment_ohm(card):
    return card.segment(ch.UNIT_WIDTH, ch.UNIT_LENGTH, "nom", ch.NOMINAL[1])


def swapped(table, first, second):
    table = dict(table)
    table[first], table[second] = table[second], table[first]
    return table


# node model of one integrator

def test_node_model_against_ngspice():
    deck = "\n".join([
        "active-RC integrator, OTA as a transconductance",
        "Vin in 0 dc 0 ac 1",
        f"R1 in x {R1:g}", f"Rres x 0 {R_RESONATOR:g}", f"C1 x y {C1:g}", f"Cvg x 0 {CVG:g}",
        f"Gota y 0 x 0 {GM:g}", f"Rout y 0 {ROUT:g}", f"Cout y 0 {COUT:g}", f"Rload y 0 {LOAD:g}",
        ".control", "set num_threads=1", "ac lin 1 2.5meg 2.5meg",
        "let re = real(v(y))", "let im = imag(v(y))", "print re im", ".endc", ".end", ""])
    figures = spice.run(deck)
    simulated = complex(*spice.need(figures, ("re", "im"), "integrator deck"))
    stage = ch.Stage(inputs=(R1, R_RESONATOR), c=C1, gm=GM, rout=ROUT, cout=COUT, cvg=CVG, loads=(LOAD,))
    modelled = ch.response(stage, 2.5e6)
    phase = math.degrees(cmath.phase(modelled / simulated))
    print(f"v(y)/v(in) at 2.5 MHz: ngspice {abs(simulated):.6f} at {math.degrees(cmath.phase(simulated)):.4f} deg, "
          f"node model {abs(modelled):.6f} at {math.degrees(cmath.phase(modelled)):.4f} deg")
    # doubling cout or cvg moves the phase by under 0.1 deg, so the limits are tighter than that
    assert abs(modelled) == pytest.approx(abs(simulated), rel=1e-4)
    assert abs(phase) < 0.005


def test_low_frequency_error_by_hand():
    stage = ch.Stage(inputs=(R1, R_RESONATOR), c=C1, gm=GM, rout=ROUT, loads=(LOAD,))
    g_in = 1 / R1 + 1 / R_RESONATOR
    gain = GM / (1 / ROUT + 1 / LOAD)
    multiplier = 1 + g_in / GM + 1 / gain
    pole = g_in / (gain * C1 * multiplier) / (2 * math.pi)
    found, found_pole = ch.low_frequency_error(stage)
    print(f"A {gain:.2f}, multiplier {found:.6f} (hand {multiplier:.6f}), leak pole {found_pole:.1f} Hz "
          f"(hand {pole:.1f} Hz)")
    assert found == pytest.approx(multiplier, rel=1e-12)
    assert found_pole == pytest.approx(pole, rel=1e-12)

    # find the pole on the node response, 3 dB down from DC
    drop = abs(ch.response(stage, found_pole)) / abs(ch.response(stage, found_pole / 1e3))
    print(f"response at the pole over DC: {drop:.5f}")
    assert drop == pytest.approx(1 / math.sqrt(2), rel=1e-3)


def test_finite_gm_lags_by_hand():
    # no loads, no parasitics and a huge rout leave only the gm/C zero and the 1/(gm R) loss
    stage = ch.Stage(inputs=(R1,), c=C1, gm=GM, rout=1e12)
    x = 2 * math.pi * 2.5e6 * C1 / GM
    gain_db, phase_deg = ch.transfer_error(stage, ch.TS / (R1 * C1), 2.5e6)
    hand_gain = 20 * math.log10(math.hypot(1, x) / (1 + 1 / (GM * R1)))
    print(f"phase error {phase_deg:+.4f} deg (hand {-math.degrees(math.atan(x)):+.4f}), "
          f"gain error {gain_db:+.5f} dB (hand {hand_gain:+.5f})")
    assert phase_deg < 0
    assert phase_deg == pytest.approx(-math.degrees(math.atan(x)), abs=1e-4)
    assert gain_db == pytest.approx(hand_gain, abs=1e-5)


# chain_loop with the single-stage OTA term

def test_gm_error_step_by_hand():
    chain = CHAIN
    gain, error = 100.0, 0.05
    model = loop.chain_loop(chain, gain=[gain, 1e3, 1e3, 1e3], gm_error=[error, 0.0, 0.0, 0.0])

    # step the input for one period from rest
    size = model.size
    block = np.zeros((size + 1, size + 1))
    block[:size, :size] = model.a
    block[:size, size] = model.b_in
    step = linalg.expm(block)[:size, size]

    # take b/norm with the leak, less the g1 path back from x2 (third order in time)
    norm = 1 + 1 / gain + error
    leak = (chain.b + chain.g[0]) / (gain * norm)
    hand = chain.b / norm * (1 - math.exp(-leak)) / leak * (1 - chain.c[0] * chain.g[0] / (6 * norm))
    print(f"x1 after one period: {step[0]:.7f}, hand {hand:.7f} (without e {chain.b / (1 + 1 / gain):.7f})")
    assert step[0] == pytest.approx(hand, rel=1e-6)


@pytest.mark.parametrize("options, message", [
    (dict(gm_error=[0.01, 0.01, 0.01]), "gm error needs one value or four"),
    (dict(gain=[100.0, 100.0, 100.0]), "OTA gain needs one value or four"),
    (dict(rc=[1.0, 1.0, 1.0]), "RC factor needs one value or four"),
    (dict(gm_error=[0.01, float("nan"), 0.01, 0.01]), "gm error must be zero or positive"),
    (dict(gm_error=-0.01), "gm error must be zero or positive"),
    (dict(gm_error=0.01, gbw=2.0), "without a GBW"),
])
def test_chain_loop_refusals(options, message):
    print(f"chain_loop with {options}")
    with pytest.raises(loop.LoopError, match=message):
        loop.chain_loop(CHAIN, **options)


def test_ideal_node_loop_matches_chain_loop(designed, cards, figures):
    design, _ = designed
    process, temp = "ss", 125.0
    nodes = loop.pulse_response(ch.node_loop(design, *cards, figures, process, temp, ideal_ota=True), 8)
    errors = ch.loop_errors(design, *cards, figures, process, temp)
    reference = loop.pulse_response(loop.chain_loop(design.chain, rc=errors["rc"]), 8)
    spread = np.max(np.abs(nodes - reference)) / np.max(np.abs(reference))
    print(f"{process} {temp:g} C, code {errors['code']}: pulse responses differ by {spread:.2e} of the peak")
    # an RC off by 1e-3 moves them by 2e-3
    assert spread < 5e-5


# noise budget

def test_noise_rows_by_hand():
    tau1, tau2, r2, temp = 1.4e-7, 4.8e-8, 48.9e3, 125.0
    ota, dac, reference = 6.4e-17, 2e-22, 3e-15
    rows = ch.noise_budget(R1, 1.0, tau1, tau2, temp, ota, dac, ota, r2, dac, R_RESONATOR, reference)
    found = {row.name: row.power for row in rows}
    kt = loop.BOLTZMANN * (temp + 273.15)
    shaped = (OMEGA_BAND * tau1) ** 2 / 3
    hand = {"R1, both sides": 8 * kt * R1 * ch.BAND_HZ,
            "first OTA": ota * ch.BAND_HZ * ((1 + R1 / R_RESONATOR) ** 2 + shaped),
            "R2, both sides": 8 * kt * r2 * ch.BAND_HZ * shaped,
            "first DAC cell": dac * R1 ** 2 * ch.BAND_HZ}
    for name, power in hand.items():
        print(f"{name}: {found[name]:.4e} V^2, hand {power:.4e} V^2")
        assert found[name] == pytest.approx(power, rel=1e-12)


@pytest.mark.parametrize("change, message", [
    (dict(r1=float("nan")), "R1 must be a positive number"),
    (dict(r2=-48.9e3), "R2 must be a positive number"),
    (dict(ota_density=-1e-17), "OTA density must be zero or positive"),
    (dict(dac_density=float("nan")), "DAC density must be zero or positive"),
])
def test_noise_budget_refusals(change, message):
    inputs = dict(r1=R1, vfs=1.0, tau1=1.4e-7, tau2=4.8e-8, temp=125.0, ota_density=6.4e-17, dac_density=2e-22,
                  ota2_density=6.4e-17, r2=48.9e3, dac2_density=2e-22, resonator=R_RESONATOR, reference=0.0)
    inputs.update(change)
    print(f"noise budget with {change}")
    with pytest.raises(ch.ChainError, match=message):
        ch.noise_budget(**inputs)


def test_dac_source_noise_against_own_deck(data):
    kit = data["kit"]
    current, width = kit["dac_n_current_a"], kit["dac_n_plain_width_um"]
    overdrive, stored = kit["dac_n_plain_overdrive_v"], kit["dac_n_plain_white_a2_hz"]
    vds = 0.48
    gate = spice.operating_point("n", width, 1.0, 2, current, vds, 0.0, NOISE_CORNER)["vg"]

    # read the drain current through a noiseless 1 ohm transresistance
    deck = "\n".join(["plain DAC source, drain noise"] + spice.header(NOISE_CORNER) + [
        f"Xm d g 0 0 sky130_fd_pr__nfet_01v8_lvt w={width / 2:.6g} l=1 nf=1 m=2",
        f"Vd dd 0 {vds}", "Vsense dd d 0", f"Vg g 0 dc {gate:.9g} ac 1", "Hsense out 0 Vsense 1",
        ".control", "set num_threads=1", "noise v(out) Vg lin 1 100meg 100meg",
        "let density = onoise_spectrum", "print density", "op", "let id = i(Vsense)", "print id",
        ".endc", ".end", ""])
    density, drain = spice.need(spice.run(deck), ("density", "id"), "DAC source noise deck")
    white = density ** 2
    kt = loop.BOLTZMANN * (NOISE_CORNER.temp + 273.15)
    hand = 4 * kt * 2 / 3 * 2 * current / overdrive
    print(f"{current * 1e6:.2f} uA ({drain * 1e6:.2f} uA in the deck), W {width:.2f} um: white {white:.3e} A^2/Hz, "
          f"file {stored:.3e}, long-channel 4kT (2/3) 2I/Vov {hand:.3e} (ratio {white / hand:.2f})")
    assert drain == pytest.approx(current, rel=0.01)
    assert white == pytest.approx(stored, rel=0.1)
    assert hand / 5 < stored < hand * 5


# R2 from the in-circuit gain

def test_r2_segments_by_hand(cards):
    card, _ = cards
    segment = segment_ohm(card)
    gm = {key: 4e-3 + 1e-4 * index for index, key in enumerate(ch.corners())}
    figures = ch.Corners(gm=gm, cin={key: CVG for key in ch.corners()})
    ratio = {key: ch.ratio_to_nominal(card, ch.UNIT_WIDTH, ch.UNIT_LENGTH, *key) for key in ch.corners()}
    worst = min(ch.corners(), key=lambda key: gm[key] * ratio[key])

    def least(count, ohm):
        return min(gm[key] / (1 / (count * ohm * ratio[key]) + gm[key] / 1e3) for key in ch.corners())

    def ohm_for(gain, count):
        return 1 / (gm[worst] * (1 / gain - 1e-3)) / (count * ratio[worst])

    # place 20 segments just under 100, then 21 segments just over 100
    for ohm in (ohm_for(99.99, 20), ohm_for(100.01, 21)):
        count, corner, lowest = ch.r2_for_gain(figures, card, ch.UNIT_WIDTH, ch.UNIT_LENGTH, ohm)
        print(f"{ohm:.1f} ohm segments: {count} segments give {lowest:.3f} at {corner}, "
              f"{count - 1} give {least(count - 1, ohm):.3f}")
        assert count == 21 and corner == worst
        assert lowest == pytest.approx(least(count, ohm), rel=1e-12)
        assert least(count, ohm) >= 100 > least(count - 1, ohm)

    # move the lowest gm to another corner
    low = dict(gm)
    low[("tt", 27.0)] = 1e-3
    for table, expected in ((low, ("tt", 27.0)), (swapped(low, ("tt", 27.0), ("ff", -40.0)), ("ff", -40.0))):
        figures = ch.Corners(gm=table, cin={key: CVG for key in ch.corners()})
        _, corner, _ = ch.r2_for_gain(figures, card, ch.UNIT_WIDTH, ch.UNIT_LENGTH, segment)
        print(f"1 mS at {expected}: lowest gain at {corner}")
        assert corner == expected

    for floor_db in (40.0, 35.0):
        with pytest.raises(ch.ChainError, match="cannot give"):
            ch.r2_for_gain(figures, card, ch.UNIT_WIDTH, ch.UNIT_LENGTH, segment, 100.0, floor_db)


# shared trim

@pytest.mark.parametrize("bits", [1, 2, 3, 4, 5, 6, 8, 10, 12])
def test_trim_span(bits):
    trim = ch.Trim(bits)
    factors = trim.factors()
    print(f"{bits} bits: {factors[0]:.4f} to {factors[-1]:.4f}, base {trim.base} LSBs, step {trim.step:.5f}")
    assert isinstance(trim.base, int)
    assert factors[0] == pytest.approx(loop.TRIM_LOW, abs=trim.step / 2)
    assert factors[-1] == pytest.approx(loop.TRIM_HIGH, abs=trim.step / 2)
    assert factors[-1] - factors[0] == pytest.approx(loop.TRIM_HIGH - loop.TRIM_LOW, rel=1e-12)
    assert np.diff(factors) == pytest.approx(trim.step, rel=1e-9)
    assert trim.bottom_half_step == pytest.approx(trim.step / (2 * factors[0]), rel=1e-12)


def test_trim_code_range():
    trim = ch.Trim(5)
    factors = trim.factors()
    longest = (1 + trim.step / (2 * factors[0])) / factors[0]
    shortest = (1 - trim.step / (2 * factors[-1])) / factors[-1]
    print(f"5-bit trim corrects time constants from {shortest:.5f} to {longest:.5f} of nominal")
    assert trim.code(longest * (1 - 1e-6))[0] == 0
    assert trim.code(shortest * (1 + 1e-6))[0] == trim.codes - 1
    for tau in (longest * (1 + 1e-6), shortest * (1 - 1e-6)):
        with pytest.raises(ch.ChainError, match="outside what the trim"):
            trim.code(tau)
    for bits in (0, 13, True, 4.5):
        with pytest.raises(ch.ChainError, match="trim bits"):
            ch.Trim(bits)


# drift with the code held

def test_drift_allowance_by_hand(cards):
    card, _ = cards
    trim = ch.Trim(6)
    slope = 2e-5
    gain_share = 10 ** (0.5 / 20) - 1

    # take the steepest body coefficient from the card's numbers, on a fine grid
    def coefficient(sheet, temp):
        tc1, tc2, delta = -1.47e-3 - 5e-7 * sheet, 2.7e-6, temp - 25.0
        return (tc1 + 2 * tc2 * delta) / (1 + tc1 * delta + tc2 * delta ** 2)
    steepest = max(abs(coefficient(sheet, temp)) for sheet in (2000.0, 2300.0, 1700.0)
                   for temp in np.arange(-40.0, 125.005, 0.01))

    # the gain share binds in the first window, the window itself in the second
    for window in ((0.87, 1.06), (0.95, 1.2)):
        drift, found_steepest, systematic = ch.drift_allowance(trim, card, window, 0.5, slope,
                                                                ("nom", "high", "low"))
        margin = min(1 - window[0], window[1] - 1)
        by_gain = (gain_share - trim.bottom_half_step) / (steepest + slope)
        by_window = (margin - trim.bottom_half_step) / steepest
        hand = by_gain if gain_share - slope * by_gain < margin else by_window
        print(f"window {window}: drift {drift:.4f} K (hand {hand:.4f} K), steepest {found_steepest:.6e}/K "
              f"(hand {steepest:.6e}/K)")
        assert found_steepest == pytest.approx(steepest, rel=1e-6)
        assert drift == pytest.approx(hand, rel=1e-6)
        assert systematic == pytest.approx(slope * drift, rel=1e-9)

    for window, gain_row, rate, message in (((1.0, 1.1), 0.5, slope, "must hold the nominal"),
                                            ((0.9, 0.99), 0.5, slope, "must hold the nominal"),
                                            ((0.9, 1.1), 0.5, -1e-6, "slope must be zero or positive"),
                                            ((0.9, 1.1), 0.0, slope, "gain row must be a positive")):
        print(f"refused: window {window}, gain row {gain_row} dB, slope {rate:g}/K")
        with pytest.raises(ch.ChainError, match=message):
            ch.drift_allowance(trim, card, window, gain_row, rate, ("nom",))


# drawing

def test_drawing_faults_at_the_edges(cards):
    card, _ = cards
    options = ch.Options()
    segment = segment_ohm(card)
    c, unit = 5 * CVG, 20e-15
    cases = ((dict(), []),
             (dict(c=c * (1 - 1e-6)), ["C under 5 OTA input capacitances"]),
             (dict(lsb_units=0.999), ["trim step under one unit"]),
             (dict(r=segment * (1 - 1e-6)), ["R under one unit segment"]))
    for change, reasons in cases:
        inputs = dict(c=c, lsb_units=1, unit=unit, r=segment, segment=segment, cin=CVG, options=options)
        inputs.update(change)
        found = ch.drawing_faults(**inputs)
        print(f"{change or 'exact edges'}: {found or 'drawable'}")
        assert found == reasons


# worst corners

def test_least_gain_follows_the_lowest_gm(cards, figures):
    card, _ = cards
    stage = dict(inputs=(R1, R_RESONATOR), c=C1, loads=(48.9e3,), options=ch.Options())
    low = dict(figures.gm)
    low[("ss", -40.0)] *= 0.3
    for table, expected in ((low, ("ss", -40.0)), (swapped(low, ("ss", -40.0), ("tt", 125.0)), ("tt", 125.0))):
        gain, corner = ch.least_gain_of(card, ch.Corners(gm=table, cin=figures.cin), **stage)
        print(f"gm {table[expected] * 1e3:.3f} mS at {expected}: least gain {gain:.2f} at {corner}")
        assert corner == expected


def test_worst_transfer_follows_the_lowest_gm(designed, cards, figures):
    design, _ = designed
    low = dict(figures.gm)
    low[("tt", 27.0)] *= 0.1
    for table, expected in ((low, ("tt", 27.0)), (swapped(low, ("tt", 27.0), ("ff", -40.0)), ("ff", -40.0))):
        (gain, gain_corner), (phase, phase_corner), results = ch.worst_transfer(
            design, *cards, ch.Corners(gm=table, cin=figures.cin))
        print(f"gm {table[expected] * 1e3:.3f} mS at {expected}: worst gain {gain:+.3f} dB at {gain_corner}, "
              f"worst phase {phase:+.2f} deg at {phase_corner}")
        assert gain_corner == expected and phase_corner == expected
        assert abs(gain) == max(abs(value[0]) for value in results.values())
        assert abs(phase) == max(abs(value[1]) for value in results.values())


# R1 from the phase row

def test_design_picks_the_fewest_segments(designed, design_inputs, data):
    design, study = designed
    rows = {row["segments"]: row for row in study}
    chosen = rows[design.r1_segments]
    before = rows.get(design.r1_segments - 1)
    fewer = f"{before['phase_deg']:+.3f} deg" if before and "phase_deg" in before else "none"
    print(f"R1 of {design.r1_segments} segments: worst phase {chosen['phase_deg']:+.3f} deg, one fewer {fewer}")
    assert abs(chosen["phase_deg"]) <= 4.5
    assert before is None or "error" in before or abs(before["phase_deg"]) > 4.5

    # move the target just above, then just below, the chosen row's phase
    margin = ch.Options().phase_margin_deg
    for shift, expected in ((1e-6, design.r1_segments), (-1e-6, design.r1_segments + 1)):
        limit = abs(chosen["phase_deg"]) + margin + shift
        found, _ = ch.design(*design_inputs, ch.Options(vfs=data["integrator"]["vfs_vpp"], phase_limit_deg=limit))
        print(f"phase limit {limit:.6f} deg: {found.r1_segments} segments")
        assert found.r1_segments == expected


# design/loop.toml

def test_design_file_recomputed(designed, data, cards, figures):
    design, _ = designed
    integrator, stages = data["integrator"], data["stages"]
    print(f"recomputed: R1 {design.r1_segments} segments, R2 {design.r2_segments}, {design.trim.bits}-bit trim, "
          f"unit {design.unit_side:.4f} um, drift {design.drift:.3f} K")
    assert design.r1_segments == integrator["r1_segments"]
    assert design.r2_segments == integrator["r2_segments"]
    assert design.trim.bits == integrator["trim_bits"]
    assert design.unit_side == pytest.approx(integrator["unit_side_um"], rel=1e-6)
    assert design.drift == pytest.approx(integrator["drift_k"], rel=1e-6)
    assert design.stages[0].dac_current == pytest.approx(integrator["dac_current_a"], rel=1e-6)
    assert [s.c for s in design.stages] == pytest.approx(stages["c_f"], rel=1e-6)
    assert [s.r for s in design.stages] == pytest.approx(stages["r_ohm"], rel=1e-6)
    assert [s.dac_current for s in design.stages] == pytest.approx(stages["dac_current_a"], rel=1e-6)

    gain, where = ch.held_code_errors(design, *cards, figures)
    print(f"held code: worst gain error {gain:+.3f} dB ({where[0]}, calibrated at {where[1]:g} C, "
          f"run at {where[2]:.1f} C)")
    assert abs(gain) <= 0.5


def test_unit_side_can_be_drawn(designed, layout):
    design, _ = designed
    drawable = all(stage.drawable for stage in design.stages)
    print(f"MIM unit side {design.unit_side:.6f} um, every stage marked drawable: {drawable}")
    assert drawable
    mim_array(layout, design.unit_side, design.unit_side, 2, 2)


def edited(tmp_path, section, key, line):
    """Copy of the design file with one entry of one section replaced (or removed, for None)."""
    text = DESIGN.read_text()
    head = f"\n[{section}]\n"
    start = text.index(head) + len(head)
    end = text.find("\n[", start)
    end = len(text) if end < 0 else end
    block, count = re.subn(rf"^{key} = .*\n", "" if line is None else f"{line}\n", text[start:end + 1],
                           count=1, flags=re.M)
    assert count == 1
    path = tmp_path / "loop.toml"
    path.write_text(text[:start] + block + text[end + 1:])
    return path


@pytest.mark.parametrize("key, line, message", [
    ("r1_ohm", None, r"\[integrator\] has no entry r1_ohm"),
    ("c1_f", "c1_f = nan", r"\[integrator\] c1_f = nan is not finite"),
    ("r2_ohm", "r2_ohm = -48920.0", r"\[integrator\] r2_ohm = -48920.0 must be positive"),
])
def test_design_file_integrator_refused(tmp_path, key, line, message):
    path = edited(tmp_path, "integrator", key, line)
    print(f"[integrator] {key}: {line or 'removed'}")
    with pytest.raises(loop.LoopError, match=message):
        loop.read_design(path)


# kit cards

def kit_copy(tmp_path):
    source = spice.combined() / "continuous"
    folder = tmp_path / "continuous"
    folder.mkdir()
    names = [f"parameters_{kind}_{corner}.spice" for kind in ("res", "cap") for corner in ("nom", "high", "low")]
    for name in names + ["models_resistors.spice"]:
        shutil.copy(source / name, folder / name)
    return folder


def test_read_cards_from_a_copy(tmp_path, cards):
    folder = kit_copy(tmp_path)
    card, mim = ch.read_cards(tmp_path)
    print(f"copy of the kit: sheet {card.sheet}, MIM area {mim.area}")
    assert (card, mim) == cards

    # remove one parameters file
    (folder / "parameters_res_high.spice").unlink()
    with pytest.raises(ch.ChainError, match="parameters_res_high.spice is missing"):
        ch.read_cards(tmp_path)


def test_read_cards_refuses_a_garbled_resbody(tmp_path):
    folder = kit_copy(tmp_path)
    models = folder / "models_resistors.spice"
    text = models.read_text()
    line = ".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}"
    assert text.count(line) == 1
    models.write_text(text.replace(line, ".model resbody r tc1 = {-1.47x-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs}"))
    print("resbody tc1 of res_xhigh_po garbled")
    with pytest.raises(ch.ChainError, match=r"models_resistors.spice: body tc1 of sky130_fd_pr__res_xhigh_po is not"):
        ch.read_cards(tmp_path)


# full scale in dBm

def test_full_scale_dbm():
    dbm = loop.vpp_to_dbm(1.0)
    print(f"1.0 Vpp into 50 ohm: {dbm:.3f} dBm, back to {loop.dbm_to_vpp(dbm):.6f} Vpp")
    assert dbm == pytest.approx(3.98, abs=0.005)
    assert loop.dbm_to_vpp(dbm) == pytest.approx(1.0, rel=1e-12)
    assert loop.vpp_to_dbm(loop.dbm_to_vpp(-7.5)) == pytest.approx(-7.5, abs=1e-12)
