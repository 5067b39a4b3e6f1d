"""Loop model"""

import math
from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from veralo import loop

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "design" / "loop.toml"


@pytest.fixture(scope="module")
def chain():
    zeros, poles = loop.target_ntf(4, loop.OSR, 1.5, optimise=True)
    return loop.realise_ct(zeros, poles, 0.5)


def make_run(amplitude, snr, stable=True):
    run = loop.Run(amplitude=amplitude, v=np.zeros(4), y=np.zeros(4), peak=np.zeros(1),
                   quarters=np.zeros((4, 1)), bounded=True, snr_db=snr,
                   noise_dbfs=-60.0 if stable else -20.0)
    return run


# SNR routine

def test_snr_of_known_tone_in_white_noise():
    rng = np.random.default_rng(7)
    points, tone, sigma = 16384, 0.5, 1e-3
    steps = np.arange(points)
    record = tone * np.sin(2 * math.pi * 81 * steps / points) + rng.normal(0, sigma, points)
    counted = len(loop.noise_bins(points, 81))
    expected = 10 * math.log10((tone ** 2 / 2) / (sigma ** 2 * 2 * counted / points))
    measured = loop.snr_db(record, 81)
    print(f"tone 0.5, sigma 1e-3, {counted} noise bins: hand {expected:.2f} dB, routine {measured:.2f} dB")
    assert counted == 327 - 2 + 1 - 3
    assert measured == pytest.approx(expected, abs=0.5)


@pytest.mark.parametrize("record, message", [
    (np.array([]), "empty"),
    (np.full(16384, np.nan), "not finite"),
    (np.ones(1000), "power of two"),
])
def test_snr_refuses_garbled_records(record, message):
    print(f"record of {record.size} samples")
    with pytest.raises(loop.LoopError, match=message):
        loop.snr_db(record, 81)


def test_snr_refuses_bins_outside_the_band_and_a_bad_osr():
    record = np.sin(np.arange(16384))
    print("signal bins 2 and 327, OSR -25 and 1")
    with pytest.raises(loop.LoopError, match="not inside the band"):
        loop.snr_db(record, 2)
    with pytest.raises(loop.LoopError, match="not inside the band"):
        loop.snr_db(record, 327)
    for osr in (-25, 1, float("nan")):
        with pytest.raises(loop.LoopError, match="OSR"):
            loop.snr_db(record, 81, osr)


def test_snr_record_length_limit():
    steps = np.arange(64)
    rng = np.random.default_rng(3)
    record = np.sin(2 * math.pi * 5 * steps / 64) + rng.normal(0, 1e-3, 64)
    print("64 samples at OSR 2 are measured; 32 samples are too short")
    assert loop.snr_db(record, 5, osr=2) > 40
    with pytest.raises(loop.LoopError, match="64 or more"):
        loop.snr_db(record[:32], 5, osr=2)


def test_snr_refuses_a_record_with_no_noise():
    points = 16384
    steps = np.arange(points)
    tone = 0.5 * np.sin(2 * math.pi * 81 * steps / points)
    for name, record in (("all zeros", np.zeros(points)), ("a pure coherent tone", tone)):
        print(f"{name}: refused")
        with pytest.raises(loop.LoopError, match="no in-band noise"):
            loop.snr_db(record, 81)

    # noise 195 dB below the tone is still measured, just inside the 200 dB floor
    rng = np.random.default_rng(5)
    counted = len(loop.noise_bins(points, 81))
    sigma = math.sqrt((0.5 ** 2 / 2) * 10 ** (-195 / 10) / (2 * counted / points))
    measured = loop.snr_db(tone + rng.normal(0, sigma, points), 81)
    print(f"tone with white noise for 195 dB: {measured:.1f} dB")
    assert measured == pytest.approx(195, abs=1.5)


def test_comparator_gain_refusals_and_a_hand_value():
    print("comparator gain: empty run, all-zero input, unequal lengths refused")
    empty = loop.Run(amplitude=0.1, v=np.array([]), y=np.array([]), peak=np.zeros(1), quarters=np.zeros((4, 1)),
                     bounded=True)
    with pytest.raises(loop.LoopError, match="no comparator input"):
        loop.comparator_gain(empty)
    zeros = loop.Run(amplitude=0.1, v=np.ones(8), y=np.zeros(8), peak=np.zeros(1), quarters=np.zeros((4, 1)),
                     bounded=True)
    with pytest.raises(loop.LoopError, match="no comparator input"):
        loop.comparator_gain(zeros)
    short = loop.Run(amplitude=0.1, v=np.ones(8), y=np.ones(7), peak=np.zeros(1), quarters=np.zeros((4, 1)),
                     bounded=True)
    with pytest.raises(loop.LoopError, match="7 comparator inputs for 8 output bits"):
        loop.comparator_gain(short)

    # sign(y) = v, so E[v y]/E[y^2] = sum|y| / sum y^2 = 3 / 5; a NaN pair at the end is left out
    run = loop.Run(amplitude=0.1, v=np.array([1.0, -1.0, 1.0, np.nan]), y=np.array([1.0, -1.0, 0.5, np.nan]),
                   peak=np.zeros(1), quarters=np.zeros((4, 1)), bounded=True)
    print(f"hand value 2.5/2.25 = {2.5 / 2.25:.4f}, routine {loop.comparator_gain(run):.4f}")
    assert loop.comparator_gain(run) == pytest.approx(2.5 / 2.25)
    run.y[1] = np.nan
    print("a NaN input with a finite bit drops that pair only: 1.5/1.25")
    assert loop.comparator_gain(run) == pytest.approx(1.5 / 1.25)


# the paper's reading

def test_paper_reading_in_clock_periods_diverges():
    reading = loop.paper_loop(1.0, 0.0, 0.0, 0.0)
    pulse = -loop.pulse_response(reading, 4)
    # P(t) = 23.2 t + 21.1 t^2/2 + 14.7 t^3/6 + 4.6 t^4/24 + t^5/120, response P(n) - P(n-1)
    total = [23.2 * t + 21.1 * t ** 2 / 2 + 14.7 * t ** 3 / 6 + 4.6 * t ** 4 / 24 + t ** 5 / 120 for t in range(4)]
    hand = [0.0] + [total[n] - total[n - 1] for n in range(1, 4)]
    print(f"pulse response {np.round(pulse, 3)}, hand {np.round(hand, 3)}")
    assert pulse == pytest.approx(hand, rel=1e-9)
    assert np.round(pulse[1:], 1).tolist() == [36.4, 75.1, 136.7]
    for amplitude in (0.01, 0.5):
        run = loop.simulate(reading, amplitude)
        print(f"amplitude {amplitude}: bounded {run.bounded}")
        assert not run.bounded and not run.stable


def test_paper_ct_ntf_and_poles():
    poles = loop.paper_ct_poles()
    print(f"poles of equation (3) without delays: {np.round(poles, 4)}")
    assert np.all(poles.real < 0)
    assert np.prod(-poles).real == pytest.approx(1.0)
    assert abs(loop.paper_ntf_ct([0.0])[0]) == 0.0
    assert abs(loop.paper_ntf_ct([1e6])[0]) == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("a, d, message", [
    ((1, 4.6, 14.7), 23.2, "exactly 4"),
    ((1, 4.6, 14.7, 21.1, 5), 23.2, "exactly 4"),
    ((1, float("nan"), 14.7, 21.1), 23.2, "not finite"),
    ((1, 4.6, 14.7, 21.1), float("inf"), "not finite"),
    ((1, -4.6, 14.7, 21.1), 23.2, "positive"),
    (("one", 4.6, 14.7, 21.1), 23.2, "not numbers"),
    ((), 23.2, "empty"),
])
def test_paper_coefficients_refused(a, d, message):
    print(f"a = {a}, D = {d}")
    with pytest.raises(loop.LoopError, match=message):
        loop.paper_loop(0.5, 0.0, 0.0, 0.0, a=a, d=d)


def test_paper_reading_parameters_refused():
    for args in ((0.0, 0, 0, 0), (-0.5, 0, 0, 0), (0.5, -1, 0, 0), (0.5, 0, -0.25, 0), (0.5, 0, 0, float("nan"))):
        print(f"reading {args}")
        with pytest.raises(loop.LoopError):
            loop.paper_loop(*args)


def test_screen_one_reading():
    found = loop.screen(0.5021, 0.03, 0.0, 0.0, amplitudes=(0.1, 0.3))
    print(f"0.1 and 0.3: {found.verdict}, gain {found.comparator_gain:.3f}, OBG {found.obg_effective:.2f}")
    assert found.verdict == "stable"
    assert found.obg_effective > 2.0
    assert not loop.acceptable(found)
    found = loop.screen(0.5021, 0.03, 0.0, 0.0, amplitudes=(0.1, 0.5))
    print(f"0.1 and 0.5: {found.verdict}")
    assert found.verdict == "diverged"


def test_acceptable_reading_limits():
    base = loop.Candidate(0.5, 0, 0, 0, verdict="stable", obg_effective=1.5, limit=0.5)
    assert loop.acceptable(base)
    for change in (dict(obg_effective=1.71), dict(obg_effective=1.29), dict(limit=0.49), dict(verdict="limit cycle")):
        probe = loop.Candidate(**{**base.__dict__, **change})
        print(f"{change}: acceptable {loop.acceptable(probe)}")
        assert not loop.acceptable(probe)
    assert loop.acceptable(loop.Candidate(**{**base.__dict__, "obg_effective": 1.69}))


def test_closest_reading_in_both_orders():
    near = loop.Candidate(0.3, 0, 0, 0, verdict="stable", obg_effective=1.6, snr_db=(40.0, 50.0))
    far = loop.Candidate(0.5, 0, 0, 0, verdict="stable", obg_effective=2.2, snr_db=(45.0, 55.0))
    broken = loop.Candidate(0.6, 0, 0, 0, verdict="diverged", obg_effective=1.5, snr_db=(np.nan, np.nan))
    for order in ([near, far, broken], [broken, far, near]):
        assert loop.closest(order) is near
    with pytest.raises(loop.LoopError):
        loop.closest([broken])


def reading(snr, obg, verdict="stable"):
    return loop.Candidate(0.5, 0, 0, 0, verdict=verdict, obg_effective=obg, peak_snr_db=snr)


def test_best_reading_in_both_orders():
    low, high = reading(60.0, 1.6), reading(70.0, 2.4)
    unmeasured = reading(float("nan"), 1.5)
    for order in ([low, high, unmeasured], [unmeasured, high, low]):
        print(f"peak SNR {[c.peak_snr_db for c in order]}: best 70 dB")
        assert loop.best_reading(order) is high
    for bad in ([], [unmeasured]):
        with pytest.raises(loop.LoopError, match="no reading has a peak SNR"):
            loop.best_reading(bad)


def test_least_stable_obg_in_both_orders():
    gains = [reading(60.0, 1.9), reading(65.0, 1.4), reading(50.0, 1.1, "limit cycle"), reading(55.0, float("nan"))]
    for order in (gains, gains[::-1]):
        print(f"OBG {[c.obg_effective for c in order]}: least stable 1.4")
        assert loop.least_stable_obg(order) == 1.4
    with pytest.raises(loop.LoopError, match="no stable reading"):
        loop.least_stable_obg([reading(50.0, 1.1, "diverged")])


# synthesised loop

def test_ct_pulse_response_matches_dt_equivalent(chain):
    zeros, poles = loop.target_ntf(4, loop.OSR, 1.5, optimise=True)
    sampled = -loop.pulse_response(loop.chain_loop(chain), 12)
    target = loop.dt_loop_response(zeros, poles, 12)
    print(f"edge 3: CT {sampled[3]:.6f}, DT {target[3]:.6f}")
    assert sampled[3] == pytest.approx(target[3], rel=1e-9)
    assert sampled == pytest.approx(target, rel=1e-8, abs=1e-12)


def test_ct_pulse_response_against_lsim(chain):
    model = loop.chain_loop(chain)
    system = signal.StateSpace(model.a, model.b_dac, model.c.reshape(1, -1), np.zeros((1, 1)))
    fine = 2000
    time = np.arange(4 * fine + 1) / fine
    pulse = ((time >= chain.delay) & (time < 1 + chain.delay)).astype(float)
    _, response, _ = signal.lsim(system, pulse, time)
    direct = -chain.k0 * ((time >= chain.delay) & (time < 1 + chain.delay))
    engine = loop.pulse_response(model, 4)
    second = response[3 * fine] + direct[3 * fine - 1]
    print(f"edge 3: engine {engine[3]:.6f}, lsim {second:.6f}")
    assert engine[3] == pytest.approx(second, rel=2e-3)
    # half a period early or late would be off by far more
    assert abs(response[3 * fine - fine // 2] - engine[3]) > 0.05 * abs(engine[3])


def test_realised_ntf_is_the_target(chain):
    zeros, poles = loop.target_ntf(4, loop.OSR, 1.5, optimise=True)
    omega = np.array([0.01, 0.1, 0.5, 1.0, math.pi])
    model = loop.chain_loop(chain)
    print(f"|NTF| {np.round(np.abs(loop.ntf(model, omega)), 5)}")
    assert loop.ntf(model, omega) == pytest.approx(loop.ntf_response(zeros, poles, omega), rel=1e-6)
    assert loop.out_of_band_gain(model) == pytest.approx(1.5, abs=1e-3)
    assert sorted(np.abs(loop.closed_loop_poles(model)))[-1] == pytest.approx(max(abs(poles)), rel=1e-6)


def test_in_band_noise_prediction(chain):
    model = loop.chain_loop(chain)
    run = loop.simulate(model, 0.1)
    predicted, gain = loop.predicted_noise_db(model, run, loop.SIGNAL_BIN)
    simulated = loop.inband_noise_db(run.v, loop.SIGNAL_BIN)
    print(f"-20 dBFS: simulated {simulated:.2f} dB, |NTF|^2 prediction {predicted:.2f} dB at K {gain:.3f}")
    assert simulated == pytest.approx(predicted, abs=1.5)
    # the bins at twice the frequency give a very different figure
    bins = np.array(loop.noise_bins(loop.POINTS, loop.SIGNAL_BIN))
    shaped = np.abs(loop.ntf(model, 4 * math.pi * bins / loop.POINTS, gain)) ** 2
    error = run.v - gain * run.y
    doubled = 10 * math.log10(np.mean(error ** 2) * np.sum(shaped) * 2 / loop.POINTS)
    print(f"with the frequency doubled the prediction is {doubled:.2f} dB")
    assert abs(doubled - simulated) > 3


def test_ct_loop_against_toolbox_dt_loop(chain):
    from pydsm.delsig import simulateDSM
    zeros, poles = loop.target_ntf(4, loop.OSR, 1.5, optimise=True)
    steps = np.arange(loop.POINTS)
    ct, dt = [], []
    for level in (-12, -9, -6, -4):
        amplitude = 10 ** (level / 20)
        bits = np.asarray(simulateDSM(amplitude * np.sin(2 * math.pi * loop.SIGNAL_BIN * steps / loop.POINTS),
                                      (zeros, poles, 1))[0]).ravel()
        dt.append(loop.inband_noise_db(bits, loop.SIGNAL_BIN))
        ct.append(loop.inband_noise_db(loop.simulate(loop.chain_loop(chain), amplitude).v, loop.SIGNAL_BIN))
        print(f"{level} dBFS: in-band noise CT {ct[-1]:.2f} dB, toolbox DT {dt[-1]:.2f} dB")
    # one run scatters by a dB or two, so the mean of four is compared
    assert np.mean(ct) == pytest.approx(np.mean(dt), abs=1.0)


def test_synthesis_limits():
    zeros, poles = loop.target_ntf(4, loop.OSR, 1.5, optimise=True)
    for delay in (0.0, 1.0001, -0.5):
        print(f"delay {delay}")
        with pytest.raises(loop.LoopError, match="delay"):
            loop.realise_ct(zeros, poles, delay)
    for obg in (1.0, 4.0, float("nan")):
        with pytest.raises(loop.LoopError, match="out-of-band gain"):
            loop.target_ntf(4, loop.OSR, obg)
    with pytest.raises(loop.LoopError, match="OSR"):
        loop.target_ntf(4, -25, 1.5)
    with pytest.raises(loop.LoopError, match="fourth order"):
        loop.target_ntf(3, loop.OSR, 1.5)
    assert loop.realise_ct(zeros, poles, 1.0).delay == 1.0


@pytest.mark.parametrize("change, message", [
    (dict(a=(1, 2, 3)), "4 DAC"),
    (dict(c=(1, 1)), "3 interstage"),
    (dict(a=(1, np.nan, 1, 1)), "not finite"),
    (dict(delay=1.01), "within one clock period"),
    (dict(delay=-0.01), "within one clock period"),
    (dict(k0=np.inf), "not finite"),
])
def test_chain_refuses_garbled_coefficients(change, message):
    base = dict(b=0.1, a=(0.1, 0.2, 0.3, 0.4), c=(1, 1, 1), g=(0, 0), k0=0.3, delay=0.5)
    print(f"chain with {change}")
    with pytest.raises(loop.LoopError, match=message):
        loop.Chain(**{**base, **change})


@pytest.mark.parametrize("change, message", [
    ("zeros inside", "on the unit circle"),
    ("three zero pairs", "on the unit circle"),
    ("extra pole", "as many poles as zeros"),
    ("unpaired pole", "conjugate pairs"),
    ("pole outside", "inside the unit circle"),
    ("pole nan", "conjugate pairs"),
    ("sixth order", "no CIFB chain matches"),
])
def test_realise_ct_refuses(change, message):
    zeros, poles = loop.target_ntf(4, loop.OSR, 1.5, optimise=True)
    pair = np.exp(1j * np.array([0.05, -0.05]))
    edits = {
        "zeros inside": (zeros * 0.99, poles),
        "three zero pairs": (np.exp(1j * np.array([0.1, -0.1, 0.2, -0.2, 0.05, -0.05])), np.append(poles, [0.5, 0.5])),
        "extra pole": (zeros, np.append(poles, 0.3)),
        "unpaired pole": (zeros, np.array([0.7, 0.8 + 0.1j, 0.8 + 0.1j, 0.6])),
        "pole outside": (zeros, poles * 1.5),
        "pole nan": (zeros, np.array([0.7, 0.7, np.nan, 0.5])),
        # a sixth-order NTF whose zeros sit on two angles passes the zero test but no four-state chain fits it
        "sixth order": (np.append(zeros[:2], np.append(zeros[:2], pair)), np.append(poles, [0.6 + 0.1j, 0.6 - 0.1j])),
    }
    new_zeros, new_poles = edits[change]
    with pytest.raises(loop.LoopError, match=message) as error:
        loop.realise_ct(new_zeros, new_poles, 0.5)
    print(f"{change}: {error.value}")


def test_loop_refuses_a_bad_shape_and_a_negative_delay():
    good = dict(a=np.zeros((2, 2)), b_in=[1, 0], b_dac=[[1], [0]], delays=(0.5,), c=[0, 1], d_dac=[0])
    loop.Loop(**good)
    for change, message in ((dict(a=np.zeros((2, 3))), "A must be square"),
                            (dict(delays=(-0.01,)), "delay is negative"),
                            (dict(delays=(0.5, 0.5)), "one delay and one feedthrough"),
                            (dict(delays=(float("nan"),)), "not finite"),
                            (dict(b_in=[1, 0, 0]), "must match the 2 states")):
        print(f"loop with {change}: refused")
        with pytest.raises(loop.LoopError, match=message):
            loop.Loop(**{**good, **change})
    print("delay 0 is accepted")
    loop.Loop(**{**good, "delays": (0.0,)})


def test_simulate_refuses_a_bad_amplitude(chain):
    built = loop.chain_loop(chain)
    for amplitude in (-0.01, float("nan"), float("inf")):
        print(f"amplitude {amplitude}: refused")
        with pytest.raises(loop.LoopError, match="amplitude"):
            loop.simulate(built, amplitude, points=64)
    print("amplitude 0 runs")
    assert loop.simulate(built, 0.0, points=64).v.size == 64


def test_chain_options_refused(chain):
    for options in (dict(gain=0), dict(gain=-10), dict(gbw=0), dict(gbw=np.nan), dict(rc=0), dict(rc=-1)):
        print(f"options {options}")
        with pytest.raises(loop.LoopError):
            loop.chain_loop(chain, **options)


def test_leaky_integrator_pole_by_hand():
    single = loop.Chain(b=0.2, a=(0.2, 0, 0, 0), c=(0.0, 0.0, 0.0), g=(0, 0), k0=0, delay=0.5)
    gain = 100.0
    model = loop.chain_loop(single, gain=gain)
    pole = -model.a[0, 0]
    hand = 0.2 / (gain + 1)
    print(f"leak rate {pole:.6f} per Ts, hand b/(A + 1) = {hand:.6f}, pole {pole * loop.FS_HZ / (2 * math.pi) / 1e3:.1f} kHz")
    assert pole == pytest.approx(hand, rel=1e-12)
    assert model.b_in[0] == pytest.approx(0.2 / (1 + 1 / gain))


def test_gbw_model_approaches_ideal(chain):
    ideal = loop.pulse_response(loop.chain_loop(chain), 8)
    fast = loop.pulse_response(loop.chain_loop(chain, gbw=1e4), 8)
    slow = loop.pulse_response(loop.chain_loop(chain, gbw=0.05), 8)
    print(f"edge 4: ideal {ideal[4]:.6f}, GBW 1e4 Fs {fast[4]:.6f}, GBW 0.05 Fs {slow[4]:.6f}")
    assert fast == pytest.approx(ideal, rel=1e-3, abs=1e-9)
    assert abs(slow[4] - ideal[4]) > 0.01 * abs(ideal[4])


def test_rc_factor_slows_every_integrator(chain):
    base = loop.chain_loop(chain)
    slow = loop.chain_loop(chain, rc=2.0)
    print("rc 2 halves every integrator row")
    assert slow.a == pytest.approx(base.a / 2)
    assert slow.b_dac == pytest.approx(base.b_dac / 2)
    assert slow.d_dac == pytest.approx(base.d_dac)


# boundedness and picks

def test_growth_limit():
    quarters = np.ones((4, 2))
    quarters[3, 1] = loop.BOUND_GROWTH * 1.001
    print("last quarter 4.004 times the second: grows")
    assert loop.grows(quarters)
    quarters[3, 1] = loop.BOUND_GROWTH * 0.999
    assert not loop.grows(quarters)
    with pytest.raises(loop.LoopError):
        loop.grows(np.ones((3, 2)))
    with pytest.raises(loop.LoopError):
        loop.grows(np.full((4, 2), np.nan))


def test_noise_floor_limit():
    run = make_run(0.5, 40.0)
    run.noise_dbfs = loop.NOISE_FLOOR_DBFS - 0.01
    assert run.stable
    run.noise_dbfs = loop.NOISE_FLOOR_DBFS + 0.01
    print("in-band noise 0.01 dB over the floor: a limit cycle")
    assert not run.stable


def test_peak_in_both_orders():
    low, high = make_run(0.1, 50.0), make_run(0.5, 60.0)
    broken = make_run(0.7, 80.0, stable=False)
    for order in ([low, high, broken], [broken, high, low]):
        assert loop.peak(order) is high
    with pytest.raises(loop.LoopError):
        loop.peak([broken])
    with pytest.raises(loop.LoopError):
        loop.peak([])


def test_stable_limit_in_both_orders():
    runs = [make_run(0.1, 40), make_run(0.3, 50), make_run(0.5, 30, stable=False), make_run(0.7, 60)]
    print("stable to 0.3, then a limit cycle at 0.5")
    assert loop.stable_limit(runs) == 0.3
    assert loop.stable_limit(runs[::-1]) == 0.3
    assert loop.stable_limit([make_run(0.1, 10, stable=False), make_run(0.3, 50)]) == 0.0


def test_worst_in_both_orders():
    good = loop.Outcome("coefficient", ("a1", 0.1), 66.0, 0.8)
    bad = loop.Outcome("coefficient", ("a2", -0.1), 60.0, 0.7)
    broken = loop.Outcome("coefficient", ("k0", 0.1), float("nan"), 0.0)
    assert loop.worst([good, bad]) is bad
    assert loop.worst([bad, good]) is bad
    assert loop.worst([good, broken, bad]) is broken
    assert loop.worst([bad, broken, good]) is broken
    with pytest.raises(loop.LoopError):
        loop.worst([])


def test_window_edges():
    values = [0.8, 0.9, 1.0, 1.1, 1.2]
    snrs = [60.0, 67.0, 68.0, 67.5, 62.0]
    low, high = loop.window(values, snrs, 68.0)
    print(f"window {low:.4f} to {high:.4f}")
    assert low == pytest.approx(0.9)
    assert high == pytest.approx(1.1 + 0.1 * 0.5 / 5.5)
    assert loop.window(values[::-1], snrs[::-1], 68.0) == pytest.approx((low, high))
    # just past the 1 dB loss
    assert loop.window([0.9, 1.0, 1.1], [66.99, 68.0, 67.01], 68.0)[0] < 1.0
    assert loop.window([0.9, 1.0, 1.1], [66.99, 68.0, 67.01], 68.0)[1] == pytest.approx(1.1)
    with pytest.raises(loop.LoopError, match="nominal"):
        loop.window([0.9, 1.1], [68.0, 68.0], 68.0)
    with pytest.raises(loop.LoopError, match="nominal"):
        loop.window([0.9, 1.0, 1.1], [68.0, 60.0, 68.0], 68.0)
    with pytest.raises(loop.LoopError):
        loop.window([0.9, 1.0], [68.0], 68.0)


def test_threshold_in_both_orders():
    gains = [20, 30, 40, 60]
    snrs = [50.0, 66.0, 67.5, 68.0]
    value = loop.threshold(gains, snrs, 68.0)
    print(f"least gain within 1 dB: {value:.3f}")
    assert value == pytest.approx(40 - 10 * (67.5 - 67.0) / (67.5 - 66.0))
    assert loop.threshold(gains[::-1], snrs[::-1], 68.0) == pytest.approx(value)
    assert loop.threshold([30, 40], [67.01, 68.0], 68.0) == 30
    with pytest.raises(loop.LoopError, match="largest"):
        loop.threshold([30, 40], [60.0, 66.99], 68.0)
    with pytest.raises(loop.LoopError):
        loop.threshold([30], [60.0], 68.0)


# trim

def test_trim_code_picks_the_nearest():
    factors = loop.trim_factors(4)
    print(f"4-bit factors from {factors[0]} to {factors[-1]}, step {factors[1] - factors[0]:.4f}")
    assert factors[0] == loop.TRIM_LOW and factors[-1] == pytest.approx(loop.TRIM_HIGH)
    for rc in (0.59, 0.8, 1.0, 1.2, 1.55):
        code, result = loop.trim_code(rc, 4)
        assert abs(result - 1) <= min(abs(rc * f - 1) for f in factors) + 1e-12
    assert loop.trim_code(1 / factors[5], 4)[0] == 5


def test_trim_range_limits():
    step = (loop.TRIM_HIGH - loop.TRIM_LOW) / 15
    edge = (1 - step / (2 * loop.TRIM_HIGH)) / loop.TRIM_HIGH
    print(f"lowest RC the 4-bit trim corrects: {edge:.4f}")
    loop.trim_code(edge * 1.001, 4)
    with pytest.raises(loop.LoopError, match="outside"):
        loop.trim_code(edge * 0.999, 4)
    with pytest.raises(loop.LoopError, match="outside"):
        loop.trim_code(2.0, 4)
    for bits in (0, 13, 4.0):
        with pytest.raises(loop.LoopError, match="bits"):
            loop.trim_factors(bits)
    with pytest.raises(loop.LoopError):
        loop.trim_code(-1.0, 4)


def test_trim_bits_fit_the_window():
    half = lambda bits: (loop.TRIM_HIGH - loop.TRIM_LOW) / (2 ** bits - 1) / (2 * loop.TRIM_LOW)
    print(f"half bottom steps: 4 bits {half(4):.4f}, 5 bits {half(5):.4f}")
    assert loop.trim_bits(1 - half(4) * 1.001, 1.2) == 4
    assert loop.trim_bits(1 - half(4) * 0.999, 1.2) == 5
    assert loop.trim_bits(0.8, 1 + half(4) * 0.999) == 5
    with pytest.raises(loop.LoopError):
        loop.trim_bits(1.01, 1.2)


# derived figures

def test_dc_gain_bound_by_hand():
    vpp = loop.dbm_to_vpp(13.0)
    print(f"13 dBm into 50 ohm: {vpp:.4f} Vpp (19.95 mW, 0.999 Vrms by hand)")
    assert vpp == pytest.approx(2 * math.sqrt(2) * math.sqrt(0.019953 * 50), rel=1e-4)
    assert loop.dc_gain_bound_db(vpp, 11) == pytest.approx(20 * math.log10(2 * 2048 / 2.8251), abs=0.01)
    assert loop.dc_gain_bound_db(1.0, 11) == pytest.approx(72.25, abs=0.01)
    for vfs, bits in ((0.0, 11), (-1.0, 11), (1.0, 0), (float("nan"), 11)):
        with pytest.raises(loop.LoopError):
            loop.dc_gain_bound_db(vfs, bits)


def test_full_scale_in_dbm():
    print(f"1.0 Vpp sine into 50 ohm: {loop.vpp_to_dbm(1.0):.3f} dBm (2.5 mW by hand)")
    assert loop.vpp_to_dbm(1.0) == pytest.approx(10 * math.log10(2.5), abs=1e-9)
    assert loop.dbm_to_vpp(loop.vpp_to_dbm(0.7)) == pytest.approx(0.7, rel=1e-12)
    for vpp in (0.0, -1.0, float("nan")):
        with pytest.raises(loop.LoopError):
            loop.vpp_to_dbm(vpp)


def test_swing_limit():
    print("0.3 V peak is 0.6 Vpp, at the limit; 0.3001 V is over it")
    assert loop.check_swing([0.1, 0.3, 0.2, 0.25]) == pytest.approx(0.6)
    with pytest.raises(loop.LoopError, match="integrator 2"):
        loop.check_swing([0.1, 0.3001, 0.2, 0.25])
    with pytest.raises(loop.LoopError, match="integrator 4"):
        loop.check_swing([0.25, 0.2, 0.1, 0.3001])
    with pytest.raises(loop.LoopError):
        loop.check_swing([0.1, np.nan, 0.2, 0.2])


def test_state_scaling_in_both_orders(chain):
    levels = [0.5, 0.1]
    forward = loop.scale_states(chain, levels, 0.5)
    backward = loop.scale_states(chain, levels[::-1], 0.5)
    peaks = loop.state_peaks(forward, levels)
    print(f"scaled peaks {np.round(peaks, 4)}")
    assert forward.a == pytest.approx(backward.a)
    assert peaks == pytest.approx([0.5] * 4, rel=0.05)
    with pytest.raises(loop.LoopError):
        loop.scale_states(chain, levels, 0.0)
    with pytest.raises(loop.LoopError, match="no stable run"):
        loop.state_peaks(chain, [5.0])


def test_scaled_chain_keeps_the_bits(chain):
    scaled = chain.scaled([2.0, 4.0, 0.5, 8.0])
    base = loop.simulate(loop.chain_loop(chain), 0.3, points=2048)
    other = loop.simulate(loop.chain_loop(scaled), 0.3, points=2048)
    print(f"bits that differ after scaling: {int(np.sum(base.v != other.v))}")
    assert np.array_equal(base.v, other.v)
    with pytest.raises(loop.LoopError):
        chain.scaled([1.0, 1.0, 0.0, 1.0])
    with pytest.raises(loop.LoopError):
        chain.perturbed("a9", 1.1)


# the committed design file

def test_design_file_matches_its_generator():
    data = loop.read_design(DESIGN)
    scaled = loop.design_chain(data)
    runs = loop.sweep(loop.chain_loop(scaled), [10 ** (data["loop"]["peak_dbfs"] / 20)])
    print(f"scaled chain at the peak: {runs[0].snr_db:.3f} dB, file {data['chain']['peak_snr_db']:.3f} dB")
    # the bit stream is chaotic, so a last-digit change elsewhere moves the SNR by a few tenths
    assert runs[0].snr_db == pytest.approx(data["chain"]["peak_snr_db"], abs=0.5)
    derived = data["derived"]
    assert derived["ota_gbw_min_hz"] == 3 * loop.FS_HZ
    assert scaled.unity_gain() == pytest.approx(data["chain"]["unity_gain_fs"], rel=1e-4)
    assert data["paper"]["acceptable"] == 0


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("[loop\nobg = 1.5", "not valid TOML"),
    ("[chain]\nb = 1\n", r"no \[loop\] section"),
])
def test_design_file_refused(tmp_path, text, message):
    path = tmp_path / "loop.toml"
    if text is not None:
        path.write_text(text)
    print(f"design file: {text!r}")
    with pytest.raises(loop.LoopError, match=message):
        loop.read_design(path)


@pytest.mark.parametrize("old, new, message", [
    ("r1_ohm = ", "r1_ohms = ", "no entry r1_ohm"),
    ("c1_f = ", "c1_f = nan #", "not finite"),
    ("r1_ohm = ", "r1_ohm = -", "must be positive"),
    ("r2_segments = ", "r2_segments = 0 #", "must be positive"),
    ("gm1_s = [", "gm1_s = [nan, ", "not finite"),
    ("k0 = ", 'k0 = "x" #', "not a number"),
])
def test_design_entry_refused(tmp_path, old, new, message):
    text = DESIGN.read_text()
    assert old in text
    path = tmp_path / "loop.toml"
    path.write_text(text.replace(old, new, 1))
    print(f"replaced {old!r} with {new!r}")
    with pytest.raises(loop.LoopError, match=message):
        loop.read_design(path)
