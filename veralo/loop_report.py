"""Loop model report: search, synthesis, studies, design/loop.toml"""

import os

# keep BLAS to one thread per worker, or the pool oversubscribes the cores
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import argparse
import itertools
import math
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

from veralo import chain_report, loop

ALPHAS = tuple(float(a) for a in np.round(np.geomspace(0.01, 2.0, 24), 4))
WPS = (0.0, 0.03, 0.1, 0.3, 1.0, 3.0, 10.0, 30.0, 100.0)
DELAYS = (0.0, 0.25, 0.5, 0.75, 1.0)
R1_AMPLITUDES = (0.01, 0.03, 0.1, 0.2, 0.3, 0.5)

# design choices of the loop and the first integrator
OBG = 1.5
EXCESS_DELAY = 0.5
VFS_VPP = 1.0
SWING_TARGET_V = 0.25
SWING_LIMIT_VPP = 0.6
PAPER_FULL_SCALE_DBM = 13.0
PAPER_BITS = 11

COEFFICIENT_ERRORS = (-0.10, -0.05, 0.05, 0.10)
RC_FACTORS = (0.59, 0.65, 0.7, 0.75, 0.8, 0.85, 0.9, 0.95, 1.0, 1.05, 1.1, 1.15, 1.2, 1.3, 1.4, 1.55)
GAINS_DB = (20, 26, 30, 34, 40, 46, 50, 60, 80)
COMPARE_DBFS = (-12, -9, -6, -4)
GBWS_FS = (0.05, 0.1, 0.2, 0.3, 0.5, 1.0, 2.0, 3.0, 10.0)


def log(message):
    print(message, flush=True)


def pool_map(function, items, jobs):
    if jobs <= 1:
        return [function(item) for item in items]
    with ProcessPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(function, items, chunksize=max(1, len(items) // (8 * jobs))))


def _screen(args):
    return loop.screen(*args)


def _outcome(job):
    chain, label, value, options = job
    return loop.chain_outcome(chain, label, value, **options)


def _confirm(candidate):
    found, runs = loop.confirm(candidate, loop.amplitudes(loop.SWEEP_DBFS))
    return found, [(run.amplitude, run.snr_db, run.stable) for run in runs]


# the paper's reading of equation (3)

def paper_case():
    """R1 of the design review: wp = dt1 = dt2 = 0 with time in clock periods."""
    reading = loop.paper_loop(1.0, 0.0, 0.0, 0.0)
    pulse = -loop.pulse_response(reading, 4)[1:]
    runs = [loop.simulate(reading, amplitude) for amplitude in R1_AMPLITUDES]
    return pulse, runs


def search(jobs):
    grid = list(itertools.product(ALPHAS, WPS, DELAYS, DELAYS))
    log(f"search: screening {len(grid)} readings with {jobs} workers")
    screened = pool_map(_screen, grid, jobs)
    stable = [c for c in screened if c.verdict == "stable"]
    near = sorted(stable, key=lambda c: abs(c.obg_effective - OBG))[:12]
    best_snr = sorted(stable, key=lambda c: -c.snr_db[1])[:6]
    shortlist = list({c.key: c for c in near + best_snr}.values())
    log(f"search: {len(stable)} stable at both amplitudes; confirming {len(shortlist)} at full length")
    confirmed = pool_map(_confirm, shortlist, jobs)
    return screened, confirmed


# the loop that works

def synthesise():
    zeros, poles = loop.target_ntf(4, loop.OSR, OBG, optimise=True)
    chain = loop.realise_ct(zeros, poles, EXCESS_DELAY, name="cifb")
    flat_zeros, flat_poles = loop.target_ntf(4, loop.OSR, OBG, optimise=False)
    flat = loop.realise_ct(flat_zeros, flat_poles, EXCESS_DELAY, name="cifb_dc_zeros")
    return (zeros, poles, chain), (flat_zeros, flat_poles, flat)


def dt_reference(zeros, poles, levels):
    """In-band noise of the same NTF simulated in discrete time by the toolbox (pydsm)."""
    from pydsm.delsig import simulateDSM
    steps = np.arange(loop.POINTS)
    out = []
    for amplitude in levels:
        record = amplitude * np.sin(2 * math.pi * loop.SIGNAL_BIN * steps / loop.POINTS)
        bits = np.asarray(simulateDSM(record, (zeros, poles, 1))[0]).ravel()
        out.append(loop.inband_noise_db(bits, loop.SIGNAL_BIN) - 10 * math.log10(0.5))
    return out


def studies(chain, jobs):
    jobs_list = []
    for name in chain.coefficient_names():
        for error in COEFFICIENT_ERRORS:
            jobs_list.append((chain.perturbed(name, 1 + error), "coefficient", (name, error), {}))
    for factor in RC_FACTORS:
        jobs_list.append((chain, "rc", factor, {"rc": factor}))
    for gain_db in GAINS_DB:
        jobs_list.append((chain, "gain", gain_db, {"gain": 10 ** (gain_db / 20)}))
    for gbw in GBWS_FS:
        jobs_list.append((chain, "gbw", gbw, {"gbw": gbw}))
    jobs_list.append((chain, "nominal", 1.0, {}))
    log(f"studies: {len(jobs_list)} chains, each swept over {len(loop.STUDY_DBFS)} amplitudes")
    results = pool_map(_outcome, jobs_list, jobs)
    grouped = {}
    for outcome in results:
        grouped.setdefault(outcome.label, []).append(outcome)
    return grouped


def trimmed(chain, bits, jobs):
    """Peak SNR over the RC spread with the calibrated code, and at the worst residual."""
    factors = loop.trim_factors(bits)
    step = factors[1] - factors[0]
    residual = step / (2 * factors[0])
    cases = []
    for rc in RC_FACTORS:
        cases.append((chain, "trimmed", rc, {"rc": loop.trim_code(rc, bits)[1]}))
    for sign in (-1, 1):
        cases.append((chain, "residual", 1 + sign * residual, {"rc": 1 + sign * residual}))
    return pool_map(_outcome, cases, jobs), step, residual


# report files

def fmt(value, digits=3):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return "--"
    return f"{value:.{digits}g}" if isinstance(value, float) else str(value)


def table(headers, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [headers] + rows:
        lines.append("   * - " + str(row[0]))
        lines.extend("     - " + str(cell) for cell in row[1:])
    return "\n".join(lines) + "\n"


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(v) for v in value) + "]"
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return repr(float(value))


def write_toml(path, sections):
    lines = ["# Generated by `make doc` (python -m veralo.loop_report); regenerate, never edit.", ""]
    for section, values in sections.items():
        lines.append(f"[{section}]")
        for key, value in values.items():
            lines.append(f"{key} = {toml_value(value)}")
        lines.append("")
    Path(path).write_text("\n".join(lines))


def plots(folder, data):
    import matplotlib
    import matplotlib.ticker
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    style = dict(figsize=(6.4, 3.6), dpi=80)

    # NTF magnitude
    figure, axis = plt.subplots(**style)
    frequency = np.geomspace(1e-4, 0.5, 400)
    omega = 2 * math.pi * frequency
    for label, values in data["ntf_curves"]:
        axis.semilogx(frequency * loop.FS_HZ / 1e6, 20 * np.log10(np.abs(values(omega)) + 1e-12), label=label)
    axis.axvline(loop.FS_HZ / (2 * loop.OSR) / 1e6, color="grey", linestyle=":", label="band edge")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("|NTF| (dB)")
    axis.set_ylim(-120, 15)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "ntf.png")
    plt.close(figure)

    # spectrum at the peak
    figure, axis = plt.subplots(**style)
    power = loop.spectrum(data["peak_run"].v)
    bins = np.arange(power.size)
    axis.semilogx(bins[1:] * loop.FS_HZ / loop.POINTS / 1e6, 10 * np.log10(power[1:] + 1e-20), linewidth=0.6)
    axis.axvline(loop.FS_HZ / (2 * loop.OSR) / 1e6, color="grey", linestyle=":")
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("power per bin (dBFS)")
    axis.set_title(f"{loop.POINTS} points, Hann, peak SNR {data['peak_snr']:.1f} dB", fontsize=9)
    axis.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(folder / "spectrum.png")
    plt.close(figure)

    # SNR against amplitude
    figure, axis = plt.subplots(**style)
    for label, points in data["snr_curves"]:
        levels = [20 * math.log10(a) for a, s, ok in points if ok]
        values = [s for a, s, ok in points if ok]
        axis.plot(levels, values, marker=".", label=label)
    axis.axhline(loop.PUBLISHED_PEAK_SNR_DB, color="grey", linestyle="--",
                 label=f"published peak {loop.PUBLISHED_PEAK_SNR_DB} dB (comparison)")
    axis.set_xlabel("input amplitude (dBFS)")
    axis.set_ylabel("SNR (dB)")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "snr_amplitude.png")
    plt.close(figure)

    # search
    figure, axis = plt.subplots(**style)
    alphas, gains, snrs = (np.array(values) for values in zip(*data["search"]))
    marks = axis.scatter(alphas, gains, c=snrs, s=10, cmap="viridis")
    figure.colorbar(marks, ax=axis, label="SNR at -6 dBFS, 4096 points (dB)")
    axis.axhline(OBG, color="grey", linestyle="--", label=f"target {OBG}")
    axis.set_xscale("log")
    axis.xaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axis.set_xlabel("alpha = Ts / time unit of the coefficients")
    axis.set_ylabel("OBG at the comparator gain")
    axis.set_ylim(0, 6)
    axis.grid(True, which="both", alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(folder / "search.png")
    plt.close(figure)

    # studies
    nominal = data["nominal"]
    for name, xlabel, curves, log_x in data["study_plots"]:
        figure, axis = plt.subplots(**style)
        for label, xs, ys in curves:
            (axis.semilogx if log_x else axis.plot)(xs, ys, marker="o", markersize=3, label=label)
        axis.axhline(nominal - 1.0, color="grey", linestyle=":", label="nominal peak - 1 dB")
        axis.set_xlabel(xlabel)
        axis.set_ylabel("peak SNR (dB)")
        axis.grid(True, which="both", alpha=0.3)
        axis.legend(fontsize=7)
        figure.tight_layout()
        figure.savefig(folder / f"study_{name}.png")
        plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the loop model and write its report")
    parser.add_argument("--doc", default="doc", help="folder of loop_results.rst and loop/*.png")
    parser.add_argument("--design", default="design", help="folder of loop.toml")
    parser.add_argument("--jobs", type=int, default=os.cpu_count() or 1)
    args = parser.parse_args(argv)
    started = time.time()
    doc = Path(args.doc)
    design = Path(args.design)
    design.mkdir(parents=True, exist_ok=True)
    doc.mkdir(parents=True, exist_ok=True)
    sweep_levels = loop.amplitudes(loop.SWEEP_DBFS)

    # R1 case
    log("paper: wp = dt1 = dt2 = 0, time in clock periods")
    pulse, r1_runs = paper_case()
    for run in r1_runs:
        log(f"  amplitude {run.amplitude}: {'bounded' if run.bounded else 'diverged'}")

    # interpretation search
    screened, confirmed = search(args.jobs)
    counts = {v: sum(c.verdict == v for c in screened) for v in ("diverged", "limit cycle", "stable")}
    readings = [c for c, _ in confirmed]
    accepted = [c for c in readings if loop.acceptable(c, OBG)]
    nearest = loop.closest(readings, OBG)
    best_reading = loop.best_reading(readings)
    least_obg = loop.least_stable_obg(screened)
    log(f"search: {counts}; least OBG of a stable reading {least_obg:.2f}; {len(accepted)} readings acceptable")

    # loop that works
    (zeros, poles, chain), (flat_zeros, flat_poles, flat) = synthesise()
    chosen_runs = loop.sweep(loop.chain_loop(chain), sweep_levels)
    flat_runs = loop.sweep(loop.chain_loop(flat), sweep_levels)
    peak_run = loop.peak(chosen_runs)
    limit = loop.stable_limit(chosen_runs)
    flat_peak = loop.peak(flat_runs)
    log(f"chain: peak SNR {peak_run.snr_db:.2f} dB at {20 * math.log10(peak_run.amplitude):.1f} dBFS, "
        f"stable to {limit:.3f}")
    dt_levels = loop.amplitudes(COMPARE_DBFS)
    dt_noise = dt_reference(zeros, poles, dt_levels)
    ct_noise = [loop.measure(loop.simulate(loop.chain_loop(chain), a)).noise_dbfs for a in dt_levels]

    # linear prediction at -20 dBFS
    probe = loop.simulate(loop.chain_loop(chain), 0.1)
    predicted, probe_gain = loop.predicted_noise_db(loop.chain_loop(chain), probe, loop.SIGNAL_BIN)
    simulated = loop.inband_noise_db(probe.v, loop.SIGNAL_BIN)

    # state scaling
    stable_levels = [run.amplitude for run in chosen_runs if run.amplitude <= limit]
    target = SWING_TARGET_V / (VFS_VPP / 2)
    scaled = loop.scale_states(chain, stable_levels, target)
    scaled.name = "cifb_scaled"
    peaks_v = loop.state_peaks(scaled, stable_levels) * VFS_VPP / 2
    swing_vpp = loop.check_swing(peaks_v, SWING_LIMIT_VPP)
    scaled_peak = loop.sweep(loop.chain_loop(scaled), [peak_run.amplitude])[0]
    unity = scaled.unity_gain()

    # derived figures
    paper_vpp = loop.dbm_to_vpp(PAPER_FULL_SCALE_DBM)
    bound_paper = loop.dc_gain_bound_db(paper_vpp, PAPER_BITS)
    bound_veralo = loop.dc_gain_bound_db(VFS_VPP, PAPER_BITS)
    bound_normalised = loop.dc_gain_bound_db(1.0, PAPER_BITS)

    # studies
    grouped = studies(scaled, args.jobs)
    nominal = grouped["nominal"][0].peak_snr_db
    coefficient = grouped["coefficient"]
    worst_coefficient = loop.worst(coefficient)
    rc = sorted(grouped["rc"], key=lambda o: o.value)
    rc_low, rc_high = loop.window([o.value for o in rc], [o.peak_snr_db for o in rc], nominal)
    bits = loop.trim_bits(rc_low, rc_high)
    trim_runs, trim_step, trim_residual = trimmed(scaled, bits, args.jobs)
    gains = sorted(grouped["gain"], key=lambda o: o.value)
    gain_1db = loop.threshold([o.value for o in gains], [o.peak_snr_db for o in gains], nominal)
    gbws = sorted(grouped["gbw"], key=lambda o: o.value)
    gbw_1db = loop.threshold([o.value for o in gbws], [o.peak_snr_db for o in gbws], nominal)
    log(f"studies: RC window {rc_low:.3f} to {rc_high:.3f}, trim {bits} bits, gain for 1 dB {gain_1db:.1f} dB, "
        f"GBW for 1 dB {gbw_1db:.2f} Fs")

    # integrator chain
    integrator = chain_report.build(scaled, VFS_VPP, peak_run.amplitude, peak_run.snr_db, (rc_low, rc_high), bits,
                                    pool_map, args.jobs, log)

    # design/loop.toml
    sections = {
        "model": dict(fs_hz=loop.FS_HZ, osr=loop.OSR, points=loop.POINTS, signal_bin=loop.SIGNAL_BIN,
                      signal_hz=loop.SIGNAL_BIN * loop.FS_HZ / loop.POINTS,
                      published_peak_snr_db=loop.PUBLISHED_PEAK_SNR_DB),
        "paper": dict(readings=len(screened), diverged=counts["diverged"], limit_cycle=counts["limit cycle"],
                      stable=counts["stable"], acceptable=len(accepted),
                      nearest_alpha=nearest.alpha, nearest_wp=nearest.wp, nearest_dt1=nearest.dt1,
                      nearest_dt2=nearest.dt2, nearest_obg=nearest.obg_effective, nearest_limit=nearest.limit,
                      nearest_peak_snr_db=nearest.peak_snr_db, least_obg=least_obg,
                      best_alpha=best_reading.alpha, best_wp=best_reading.wp, best_dt1=best_reading.dt1,
                      best_dt2=best_reading.dt2, best_obg=best_reading.obg_effective,
                      best_limit=best_reading.limit, best_peak_snr_db=best_reading.peak_snr_db),
        "loop": dict(kind="synthesised fourth-order CIFB, optimised zeros, NRZ DACs", obg=OBG,
                     excess_delay_ts=EXCESS_DELAY,
                     ntf_zeros_re=[z.real for z in zeros], ntf_zeros_im=[z.imag for z in zeros],
                     ntf_poles_re=[p.real for p in poles], ntf_poles_im=[p.imag for p in poles],
                     peak_snr_db=peak_run.snr_db, peak_dbfs=20 * math.log10(peak_run.amplitude),
                     stable_limit=limit, dc_zero_peak_snr_db=flat_peak.snr_db),
        "chain": dict(b=scaled.b, a=list(scaled.a), c=list(scaled.c), g=list(scaled.g), k0=scaled.k0,
                      unity_gain_fs=unity, swing_vpp=swing_vpp, peaks_v=list(peaks_v),
                      peak_snr_db=scaled_peak.snr_db),
        "derived": dict(vfs_vpp=VFS_VPP, ota_dc_gain_bound_db=bound_veralo, paper_dc_gain_bound_db=bound_paper,
                        ota_gbw_min_hz=3 * loop.FS_HZ),
        "studies": dict(nominal_peak_snr_db=nominal, worst_coefficient=worst_coefficient.value[0],
                        worst_coefficient_error=worst_coefficient.value[1],
                        worst_coefficient_snr_db=worst_coefficient.peak_snr_db,
                        rc_window=[rc_low, rc_high], trim_range=[loop.TRIM_LOW, loop.TRIM_HIGH], trim_bits=bits,
                        trim_step=trim_step, trim_bottom_half_step=trim_residual,
                        gain_for_1db_db=gain_1db, gbw_for_1db_fs=gbw_1db),
    }
    sections.update(chain_report.sections(integrator, peak_run.snr_db))
    write_toml(design / "loop.toml", sections)
    log(f"wrote {design / 'loop.toml'}")

    # plots
    shown = best_reading
    best_loop = loop.paper_loop(shown.alpha, shown.wp, shown.dt1, shown.dt2)
    chosen_loop = loop.chain_loop(chain)
    curves = [
        ("synthesised CIFB, optimised zeros", lambda w: loop.ntf(chosen_loop, w)),
        ("synthesised CIFB, zeros at DC", lambda w: loop.ntf(loop.chain_loop(flat), w)),
        (f"paper, alpha {shown.alpha}, wp {shown.wp}, dt {shown.dt1}/{shown.dt2}, K {shown.comparator_gain:.3f}",
         lambda w: loop.ntf(best_loop, w, shown.comparator_gain)),
        ("paper, equation (3) in CT, same reading, K = 1",
         lambda w: loop.paper_ntf_ct(w / (2 * math.pi), shown.alpha, shown.wp, shown.dt1, shown.dt2)),
    ]
    shown_points = next(points for found, points in confirmed if found is shown)
    snr_curves = [
        ("synthesised CIFB, optimised zeros", [(r.amplitude, r.snr_db, r.stable) for r in chosen_runs]),
        ("synthesised CIFB, zeros at DC", [(r.amplitude, r.snr_db, r.stable) for r in flat_runs]),
        ("paper, reading of best SNR", shown_points),
    ]
    by_name = {}
    for outcome in coefficient:
        by_name.setdefault(outcome.value[0], []).append((100 * outcome.value[1], outcome.peak_snr_db))
    coefficient_curves = []
    for name, points in by_name.items():
        points = sorted(points + [(0.0, nominal)])
        coefficient_curves.append((name, [p for p, _ in points], [s for _, s in points]))
    trim_cases = [o for o in trim_runs if o.label == "trimmed"]
    study_plots = [
        ("coefficients", "coefficient error (%)", coefficient_curves, False),
        ("rc", "RC / nominal", [("untrimmed", [o.value for o in rc], [o.peak_snr_db for o in rc]),
                                (f"{bits}-bit trim", [o.value for o in trim_cases],
                                 [o.peak_snr_db for o in trim_cases])], False),
        ("gain", "OTA DC gain (dB)", [("all four integrators", [o.value for o in gains],
                                       [o.peak_snr_db for o in gains])], False),
        ("gbw", "OTA GBW / Fs", [("all four integrators", [o.value for o in gbws],
                                  [o.peak_snr_db for o in gbws])], True),
    ]
    stable = [c for c in screened if c.verdict == "stable"]
    plots(doc / "loop", dict(ntf_curves=curves, peak_run=peak_run, peak_snr=peak_run.snr_db,
                             snr_curves=snr_curves, study_plots=study_plots, nominal=nominal,
                             search=[(c.alpha, c.obg_effective, c.snr_db[1]) for c in stable]))
    log(f"wrote plots to {doc / 'loop'}")

    # results page
    parts = [
        "..", "   Generated by `make doc` (python -m veralo.loop_report); regenerate, never edit.", "",
        "Results of the loop model run", "-----------------------------", "",
        f"This page was written by ``make doc`` in {time.time() - started:.0f} s "
        f"with {args.jobs} workers. Every figure below comes from that run.", "",
        "Reading of equation (3) with wp = dt1 = dt2 = 0 and time in clock periods", "", 
        table(["", "value"], [["sampled NRZ loop response at edges 1, 2, 3", ", ".join(f"{p:.1f}" for p in pulse)]] +
              [[f"single-bit run at amplitude {r.amplitude}", "bounded" if r.bounded else "diverged"] for r in r1_runs]),
        "Interpretation search", "",
        table(["verdict of the short runs", "readings"], [[k, v] for k, v in counts.items()] +
              [["least OBG of a stable reading, at its comparator gain", f"{least_obg:.3f}"],
               ["acceptable after the full-length sweep", len(accepted)]]),
        "Readings confirmed at full length", "",
        table(["alpha", "wp", "dt1", "dt2", "comparator gain", "OBG at that gain", "OBG at K = 1",
               "stable limit", "peak SNR (dB)"],
              [[c.alpha, c.wp, c.dt1, c.dt2, fmt(c.comparator_gain), fmt(c.obg_effective), fmt(c.obg_unit),
                fmt(c.limit), fmt(c.peak_snr_db)] for c in sorted(readings, key=lambda c: c.obg_effective)]),
        f"NTF of the reading of best SNR (alpha {best_reading.alpha}, wp {best_reading.wp}, "
        f"dt1 {best_reading.dt1}, dt2 {best_reading.dt2})", "",
        table(["", "value"], [
            ["sampled NTF zeros", ", ".join(f"{z:.5f}" for z in sorted(np.linalg.eigvals(
                loop.discretise(best_loop).phi).real))],
            [f"sampled NTF poles at its comparator gain {best_reading.comparator_gain:.3f}",
             ", ".join(f"{p.real:.4f}{p.imag:+.4f}j" for p in sorted(
                 loop.closed_loop_poles(best_loop, best_reading.comparator_gain), key=abs) if abs(p) > 1e-9)],
            ["largest pole magnitude at K = 1", f"{max(abs(loop.closed_loop_poles(best_loop))):.4f}"],
            ["poles of equation (3) without delays, in the coefficients' time unit",
             ", ".join(f"{p.real:.3f}{p.imag:+.3f}j" for p in loop.paper_ct_poles(best_reading.wp))],
        ]),
        "Synthesised loop", "",
        table(["", "optimised zeros", "zeros at DC"], [
            ["NTF zeros", ", ".join(f"{z.real:.5f}{z.imag:+.5f}j" for z in zeros),
             ", ".join(f"{z.real:.3f}" for z in flat_zeros)],
            ["NTF poles", ", ".join(f"{p.real:.5f}{p.imag:+.5f}j" for p in poles),
             ", ".join(f"{p.real:.5f}{p.imag:+.5f}j" for p in flat_poles)],
            ["CT DAC coefficients a1..a4 (1/Ts)", ", ".join(f"{v:.5g}" for v in chain.a),
             ", ".join(f"{v:.5g}" for v in flat.a)],
            ["resonators g1, g2 (1/Ts^2)", ", ".join(f"{v:.5g}" for v in chain.g), "0, 0"],
            ["direct path k0", f"{chain.k0:.5g}", f"{flat.k0:.5g}"],
            ["peak SNR (dB)", f"{peak_run.snr_db:.2f}", f"{flat_peak.snr_db:.2f}"],
            ["at amplitude (dBFS)", f"{20 * math.log10(peak_run.amplitude):.1f}",
             f"{20 * math.log10(flat_peak.amplitude):.1f}"],
            ["stable limit (of full scale)", f"{limit:.3f}", f"{loop.stable_limit(flat_runs):.3f}"],
            ["published peak SNR, for comparison (dB)", f"{loop.PUBLISHED_PEAK_SNR_DB}", ""],
        ]),
        "Second simulations of the chosen loop", "",
        table(["check", "CT model", "second figure"], [
            [f"in-band noise at {level} dBFS against the toolbox DT loop", f"{c:.2f} dBFS", f"{d:.2f} dBFS"]
            for level, c, d in zip(COMPARE_DBFS, ct_noise, dt_noise)] + [
            ["mean of the four", f"{np.mean(ct_noise):.2f} dBFS", f"{np.mean(dt_noise):.2f} dBFS"]] + [
            [f"in-band noise at -20 dBFS against |NTF|^2 at comparator gain {probe_gain:.3f}",
             f"{simulated:.2f} dBFS", f"{predicted:.2f} dBFS"]]),
        "Scaled chain", "",
        table(["integrator", "signal input coefficient (1/Ts)", "DAC coefficient (1/Ts)", "unity-gain frequency / Fs",
               "peak output (V, differential)"],
              [[i + 1, f"{scaled.inputs(i)[0][1]:.4g}", f"{scaled.a[i]:.4g}", f"{unity[i]:.4f}", f"{peaks_v[i]:.3f}"]
               for i in range(4)]),
        f"Resonators g1 = {scaled.g[0]:.4g} and g2 = {scaled.g[1]:.4g}, direct path k0 = {scaled.k0:.4g}, "
        f"SNR of the scaled chain at the same amplitude {scaled_peak.snr_db:.2f} dB.", "",
        "Derived figures", "",
        table(["figure", "value"], [
            ["paper full scale, 13 dBm into 50 ohm", f"{paper_vpp:.3f} Vpp"],
            ["DC gain bound, equations (6) and (7), paper full scale, N = 11", f"{bound_paper:.1f} dB"],
            [f"DC gain bound, same rule, Veralo VFS of {VFS_VPP} Vpp", f"{bound_veralo:.1f} dB"],
            ["DC gain bound, same rule, full scale normalised to 1", f"{bound_normalised:.1f} dB"],
            [f"Veralo VFS of {VFS_VPP} Vpp as a sine into 50 ohm", f"{loop.vpp_to_dbm(VFS_VPP):.2f} dBm, "
             f"{PAPER_FULL_SCALE_DBM - loop.vpp_to_dbm(VFS_VPP):.2f} dB below the paper's full scale"],
            ["OTA DC gain that costs 1 dB of peak SNR (leakage study)", f"{gain_1db:.1f} dB"],
            ["OTA GBW, equation (8), 3 Fs", f"{3 * loop.FS_HZ / 1e6:.0f} MHz"],
            ["OTA GBW that costs 1 dB of peak SNR (GBW study)", f"{gbw_1db * loop.FS_HZ / 1e6:.0f} MHz"],
        ]),
        "Coefficient study (peak SNR in dB)", "",
        table(["coefficient"] + [f"{100 * e:+.0f} %" for e in COEFFICIENT_ERRORS],
              [[name] + [fmt(s, 4) for _, s in sorted(points)] for name, points in by_name.items()]),
        "RC study (peak SNR in dB)", "",
        table(["RC / nominal", "untrimmed", "stable limit", f"{bits}-bit trim, RC after trim", "trimmed"],
              [[o.value, fmt(o.peak_snr_db, 4), fmt(o.limit), f"{loop.trim_code(o.value, bits)[1]:.4f}",
                fmt(t.peak_snr_db, 4)] for o, t in zip(rc, trim_cases)]),
        f"Worst residual after the trim: RC of {1 - trim_residual:.4f} and {1 + trim_residual:.4f} gave "
        + " and ".join(f"{o.peak_snr_db:.2f} dB" for o in trim_runs if o.label == "residual") + ".", "",
        "Trim resolution", "",
        table(["bits", "step (of nominal C)", "half step at the bottom code", "half step at the top code"],
              [[n, f"{(loop.TRIM_HIGH - loop.TRIM_LOW) / (2 ** n - 1):.4f}",
                f"{(loop.TRIM_HIGH - loop.TRIM_LOW) / (2 ** n - 1) / (2 * loop.TRIM_LOW) * 100:.2f} %",
                f"{(loop.TRIM_HIGH - loop.TRIM_LOW) / (2 ** n - 1) / (2 * loop.TRIM_HIGH) * 100:.2f} %"]
               for n in range(3, 8)]),
        "OTA gain study", "",
        table(["DC gain (dB)", "peak SNR (dB)", "stable limit"],
              [[o.value, fmt(o.peak_snr_db, 4), fmt(o.limit)] for o in gains]),
        "OTA GBW study", "",
        table(["GBW / Fs", "GBW (MHz)", "peak SNR (dB)", "stable limit"],
              [[o.value, f"{o.value * loop.FS_HZ / 1e6:.0f}", fmt(o.peak_snr_db, 4), fmt(o.limit)] for o in gbws]),
        chain_report.report(integrator, peak_run.snr_db, table, fmt),
    ]
    (doc / "loop_results.rst").write_text("\n".join(parts) + "\n")
    log(f"wrote {doc / 'loop_results.rst'} in {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
