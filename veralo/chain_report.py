"""Integrator chain report: kit figures, chain design, loop with in-circuit errors"""

import math

from veralo import chain as ch
from veralo import loop, spice

# input device of the OTA, as the feasibility run sized it
OTA_DEVICE = dict(kind="n", width=200.0, length=0.35, fingers=20, current=200e-6, vds=0.15, vsb=0.2)
OTA_NOISE_SPEC = 8e-9
OTA_NOISE_STUDY = 5.58e-9

# DAC sources at 1.26 V: the headroom each source and its degeneration share, and their overdrive
DAC_LENGTH = 1.0
DAC_FINGERS = 2
DAC_HEADROOM = {"n": 0.48, "p": 0.28}
DAC_MARGIN = 0.05
DEGENERATED_OVERDRIVE = 0.12
NOISE_CORNER = spice.Corner("ss", "high", "high", 125.0)
NOISE_FLOOR_HZ = 1e4
WHITE_HZ = 1e8

# alternatives shown beside the chosen design
GAIN_STUDY = (100.0, 50.0, 20.0)
GM_R_STUDY = (20.0, 40.0, 80.0)


def kit_figures(log=print):
    """gm1 and Cgg of the OTA's input device at the nine corners."""
    gm, cin = {}, {}
    for corner in spice.CORNERS:
        point = spice.operating_point(OTA_DEVICE["kind"], OTA_DEVICE["width"], OTA_DEVICE["length"],
                                      OTA_DEVICE["fingers"], OTA_DEVICE["current"], OTA_DEVICE["vds"],
                                      OTA_DEVICE["vsb"], corner)
        gm[(corner.process, corner.temp)] = point["gm"]
        cin[(corner.process, corner.temp)] = point["cgg"]
        log(f"  input device at {corner.name}: gm {point['gm'] * 1e3:.3f} mS, Cgg {point['cgg'] * 1e15:.1f} fF")
    return ch.Corners(gm=gm, cin=cin)


def dac_sources(current, log=print):
    """Each DAC source plain and degenerated at ss, 125 C and its share of 1.26 V: width, overdrive,
    resistor drop, gm, white density and in-band noise (A^2/Hz averaged over the band)."""
    found = {}
    for kind, share in (("n", 1.0), ("p", 0.5)):
        headroom = DAC_HEADROOM[kind]
        amps = current * share
        for label, overdrive, drop in (("plain", headroom - DAC_MARGIN, 0.0),
                                       ("degenerated", DEGENERATED_OVERDRIVE,
                                        headroom - DAC_MARGIN - DEGENERATED_OVERDRIVE)):
            resistor = drop / amps
            width = spice.width_for_overdrive(kind, DAC_LENGTH, DAC_FINGERS, amps, overdrive, headroom,
                                              NOISE_CORNER, resistor)
            point = spice.source_noise(kind, width, DAC_LENGTH, DAC_FINGERS, amps, headroom, NOISE_CORNER,
                                       [WHITE_HZ], band=(NOISE_FLOOR_HZ, ch.BAND_HZ), degeneration=resistor)
            inband = point["total"] ** 2 / (ch.BAND_HZ - NOISE_FLOOR_HZ)
            found[(kind, label)] = dict(current=amps, width=width, overdrive=point["vgs"] - point["vth"],
                                        drop=point["vr"], resistor=resistor, gm=point["gm"],
                                        white=point["density"][0] ** 2, inband=inband)
            log(f"  DAC {kind} source, {label}: {amps * 1e6:.1f} uA, W {width:.2f} um, "
                f"overdrive {point['vgs'] - point['vth']:.3f} V, in band {inband:.3g} A^2/Hz")
    return found


def per_ampere(sources, label, current):
    """Summed in-band density of the steered source and both half sources, per ampere steered."""
    return (sources[("n", label)]["inband"] + 2 * sources[("p", label)]["inband"]) / current


def build(scaled, vfs, peak_amplitude, peak_snr_db, snr_window, study_bits, pool_map, jobs, log=print):
    """Design the chain, run its studies and the loop at every corner; return the design, its
    figures for design/loop.toml and the tables for the report."""
    card, mim = ch.read_cards(spice.combined())
    log("chain: OTA input device at nine corners")
    figures = kit_figures(log)

    # DAC density at the chosen R1's current; one more pass if R1 moves
    options = ch.Options(vfs=vfs)
    current = options.vfs / 2 / (6 * card.segment(ch.UNIT_WIDTH, ch.UNIT_LENGTH, "nom", ch.NOMINAL[1]))
    for _ in range(3):
        log(f"chain: DAC sources at {current * 1e6:.1f} uA steered")
        sources = dac_sources(current, log)
        noise = ch.NoiseInputs(ota=OTA_NOISE_SPEC ** 2, dac_per_ampere=per_ampere(sources, "degenerated", current))
        chosen, r1_study = ch.design(scaled, card, mim, figures, noise, peak_amplitude, peak_snr_db, snr_window,
                                     study_bits, options)
        moved = abs(chosen.stages[0].dac_current / current - 1)
        current = chosen.stages[0].dac_current
        if moved < 0.02:
            break
    log(f"chain: R1 of {chosen.r1_segments} segments, R2 of {chosen.r2_segments}, "
        f"{chosen.trim.bits}-bit trim, drift {chosen.drift:.1f} K")

    # the OTA at its study figure, and the plain DAC sources, for comparison
    study_noise = ch.NoiseInputs(ota=OTA_NOISE_STUDY ** 2, dac_per_ampere=noise.dac_per_ampere)
    with_study, _ = ch.design(scaled, card, mim, figures, study_noise, peak_amplitude, peak_snr_db, snr_window,
                              study_bits, ch.Options(vfs=vfs, r1_segments=chosen.r1_segments))
    plain_noise = ch.NoiseInputs(ota=noise.ota, dac_per_ampere=per_ampere(sources, "plain", current))
    with_plain, _ = ch.design(scaled, card, mim, figures, plain_noise, peak_amplitude, peak_snr_db, snr_window,
                              study_bits, ch.Options(vfs=vfs, r1_segments=chosen.r1_segments))

    # R2 and R3/R4 rules against their alternatives
    gain_study = []
    for least in GAIN_STUDY:
        found, _ = ch.design(scaled, card, mim, figures, noise, peak_amplitude, peak_snr_db, snr_window,
                             study_bits, ch.Options(vfs=vfs, least_gain=least, r1_segments=chosen.r1_segments))
        phase = ch.worst_transfer(found, card, mim, figures)[1]
        gain_study.append((least, found, phase))
    gm_r_designs = []
    for least in GM_R_STUDY:
        found, _ = ch.design(scaled, card, mim, figures, noise, peak_amplitude, peak_snr_db, snr_window,
                             study_bits, ch.Options(vfs=vfs, least_gm_r=least, r1_segments=chosen.r1_segments))
        gm_r_designs.append((least, found))

    # loop runs: ideal chain, then the node model at every corner, then the gm R study at ff 125 C
    jobs_list = [("ideal", chosen, None)]
    jobs_list += [("corner", chosen, key) for key in ch.corners()]
    jobs_list += [(f"gm_r {least:g}", found, ("ff", 125.0)) for least, found in gm_r_designs]
    log(f"chain: {len(jobs_list)} loop runs with {jobs} workers")
    outcomes = pool_map(_run, [(label, found, key, card, mim, figures) for label, found, key in jobs_list], jobs)
    ideal = outcomes[0]
    corner_outcomes = dict(zip(ch.corners(), outcomes[1:10]))
    gm_r_outcomes = outcomes[10:]

    transfer = ch.worst_transfer(chosen, card, mim, figures)
    held = ch.held_code_errors(chosen, card, mim, figures)
    return dict(design=chosen, card=card, mim=mim, figures=figures, sources=sources, noise=noise,
                r1_study=r1_study, with_study=with_study, with_plain=with_plain, gain_study=gain_study,
                gm_r_designs=gm_r_designs, gm_r_outcomes=gm_r_outcomes, ideal=ideal,
                corner_outcomes=corner_outcomes, transfer=transfer, held=held,
                errors={key: ch.loop_errors(chosen, card, mim, figures, *key) for key in ch.corners()})


def _run(job):
    label, found, key, card, mim, figures = job
    if key is None:
        return loop.chain_outcome(found.chain, label)
    return ch.loop_outcome(ch.node_loop(found, card, mim, figures, *key), label)


# design/loop.toml

def corner_names():
    return [f"{process} {temp:g}" for process, temp in ch.corners()]


def sections(result, peak_snr_db):
    design = result["design"]
    first = design.stages[0]
    (gain, gain_corner), (phase, phase_corner), _ = result["transfer"]
    stages = design.stages
    sources = result["sources"]
    return {
        "integrator": dict(
            vfs_vpp=design.options.vfs, r1_ohm=first.r, r1_segments=design.r1_segments,
            segment_ohm=design.segment_ohm, c1_f=first.c, c1_units=first.units, r2_ohm=stages[1].r,
            r2_segments=design.r2_segments, least_in_circuit_gain=first.least_gain,
            unit_side_um=design.unit_side, unit_f=design.unit, trim_bits=design.trim.bits,
            trim_step=design.trim.step, trim_bottom_half_step=design.trim.bottom_half_step,
            trim_range=[float(design.trim.factors()[0]), float(design.trim.factors()[-1])],
            trim_base_lsb=design.trim.base, drift_k=design.drift,
            resistor_coefficient=design.steepest, systematic=design.systematic,
            dac_current_a=first.dac_current, v_ref_v=design.dac_reference["v_ref"],
            r_dac_ohm=design.dac_reference["r_dac"], reference_ratio=design.dac_reference["ratio"],
            gain_error_db=gain, gain_error_corner=f"{gain_corner[0]} {gain_corner[1]:g}", phase_error_deg=phase,
            phase_error_corner=f"{phase_corner[0]} {phase_corner[1]:g}", held_code_error_db=result["held"][0],
            thermal_v2=design.thermal, quantisation_v2=design.quantisation, front_v2=design.front,
            allowance_v2=design.allowance, snr_with_thermal_db=design.snr_db(peak_snr_db)),
        "stages": dict(
            coefficient=[s.coefficient for s in stages], r_ohm=[s.r for s in stages], c_f=[s.c for s in stages],
            units=[s.units for s in stages], lsb_units=[s.lsb_units for s in stages],
            least_gain=[s.least_gain for s in stages], gm_error=[s.gm_error for s in stages],
            multiplier=[s.multiplier for s in stages], dac_current_a=[s.dac_current for s in stages],
            drawable=[s.drawable for s in stages], resonators_ohm=list(design.resonators),
            chain_b=design.chain.b, chain_a=list(design.chain.a), chain_c=list(design.chain.c),
            chain_g=list(design.chain.g), chain_k0=design.chain.k0),
        "kit": dict(
            corners=corner_names(), gm1_s=[result["figures"].gm[key] for key in ch.corners()],
            cin_f=[result["figures"].cin[key] for key in ch.corners()],
            ota_noise_v2_hz=result["noise"].ota, dac_per_ampere_a_hz=result["noise"].dac_per_ampere,
            dac_plain_per_ampere_a_hz=(sources[("n", "plain")]["inband"] + 2 * sources[("p", "plain")]["inband"])
            / sources[("n", "plain")]["current"],
            dac_n_current_a=sources[("n", "degenerated")]["current"],
            dac_n_width_um=sources[("n", "degenerated")]["width"],
            dac_n_overdrive_v=sources[("n", "degenerated")]["overdrive"],
            dac_n_white_a2_hz=sources[("n", "degenerated")]["white"],
            dac_n_plain_width_um=sources[("n", "plain")]["width"],
            dac_n_plain_overdrive_v=sources[("n", "plain")]["overdrive"],
            dac_n_plain_white_a2_hz=sources[("n", "plain")]["white"],
            dac_n_plain_gm_s=sources[("n", "plain")]["gm"]),
        "noise": dict(sources=[row.name for row in design.budget], power_v2=[row.power for row in design.budget]),
        "loop_errors": dict(
            ideal_snr_db=result["ideal"].peak_snr_db, corners=corner_names(),
            snr_db=[result["corner_outcomes"][key].peak_snr_db for key in ch.corners()],
            codes=[result["errors"][key]["code"] for key in ch.corners()]),
    }


# report tables

def hand_source(kt, source):
    """Long-channel drain noise of a source, with its degeneration resistor where it has one."""
    g = 2 * source["current"] / source["overdrive"]
    resistor = source["resistor"]
    if resistor <= 0:
        return 4 * kt * 2 / 3 * g
    loop_gain = g * resistor
    return 4 * kt * (2 / 3 * g / (1 + loop_gain) ** 2 + (loop_gain / (1 + loop_gain)) ** 2 / resistor)


def report(result, peak_snr_db, table, fmt):
    design = result["design"]
    figures = result["figures"]
    stages = design.stages
    sources = result["sources"]
    kt = loop.BOLTZMANN * (NOISE_CORNER.temp + ch.KELVIN)
    (gain, gain_corner), (phase, phase_corner), transfers = result["transfer"]
    parts = []

    parts += ["Integrator chain", "~~~~~~~~~~~~~~~~", "",
              "OTA input device (nfet_01v8_lvt, 200/0.35 um in 20 fingers, 200 uA, VDS 0.15 V, VSB 0.2 V)", "",
              table(["corner", "gm1 (mS)", "Cgg (fF)"],
                    [[f"{p}, {t:g} C", f"{figures.gm[(p, t)] * 1e3:.3f}", f"{figures.cin[(p, t)] * 1e15:.1f}"]
                     for p, t in ch.corners()])]

    parts += [f"R1 study, {design.segment_ohm:.1f} ohm unit segments (0.69 x 0.6 um) at tt and 27 C", "",
              table(["segments", "R1 (kohm)", "first stage noise (V^2)", "all thermal noise (V^2)",
                     "SNR with it (dB)", "worst gain error (dB)", "worst phase error (deg)", "C1 (pF)", "DAC (uA)"],
                    [[row["segments"], f"{row['r1'] / 1e3:.2f}", fmt(row["front"]), fmt(row["thermal"]),
                      f"{row['snr_db']:.2f}", f"{row['gain_db']:+.2f}",
                      f"{row['phase_deg']:+.2f} ({row['phase_corner'][0]}, {row['phase_corner'][1]:g} C)",
                      f"{row['c1'] * 1e12:.2f}", f"{row['current'] * 1e6:.1f}"]
                     if "error" not in row else [row["segments"], "--", "--", "--", "--", "--", row["error"], "--", "--"]
                     for row in result["r1_study"]])]

    parts += ["First integrator at 2.5 MHz, node model with the code its replica finds", "",
              table(["corner", "time constant before trim", "code", "gain error (dB)", "phase error (deg)"],
                    [[f"{p}, {t:g} C", f"{design.taus[(p, t)]:.4f}", result["errors"][(p, t)]["code"],
                      f"{transfers[(p, t)][0]:+.3f}", f"{transfers[(p, t)][1]:+.2f}"] for p, t in ch.corners()])]

    total = design.thermal
    parts += [f"Noise budget at {design.options.noise_temp:g} C, referred to the input (2.5 MHz band)", "",
              table(["source", "power (V^2)", "share", "density (nV/rtHz)"],
                    [[row.name, fmt(row.power), f"{100 * row.power / total:.1f} %",
                      f"{math.sqrt(row.power / ch.BAND_HZ) * 1e9:.1f}"] for row in design.budget]
                    + [["all thermal noise", fmt(total), "100 %", f"{math.sqrt(total / ch.BAND_HZ) * 1e9:.1f}"],
                       ["quantisation noise at the peak", fmt(design.quantisation), "--", "--"],
                       ["first stage allowance (quantisation less 6 dB)", fmt(design.allowance), "--", "--"]])]

    parts += ["DAC sources at ss, 125 C and 1.26 V, against the long-channel hand figure "
              "4kT ((2/3) g/(1 + g R)^2 + (g R/(1 + g R))^2/R) with g = 2I/Vov", "",
              table(["source", "current (uA)", "W (um)", "overdrive (V)", "resistor drop (V)",
                     "white noise (A^2/Hz)", "hand (A^2/Hz)", "in band (A^2/Hz)"],
                    [[f"{kind}, {label}", f"{s['current'] * 1e6:.1f}", f"{s['width']:.2f}", f"{s['overdrive']:.3f}",
                      f"{s['drop']:.3f}", fmt(s["white"]), fmt(hand_source(kt, s)), fmt(s["inband"])]
                     for (kind, label), s in sources.items()])]

    parts += ["Chain", "", table(
        ["stage", "k (1/Ts)", "R (kohm)", "C (pF)", "C (units)", "fixed part (units)", "trim step (units)",
         "1/(gm R) at tt", "least in-circuit gain", "DAC (uA)", "drawn"],
        [[s.name, f"{s.coefficient:.4f}", f"{s.r / 1e3:.2f}", f"{s.c * 1e12:.3f}", f"{s.units:.1f}",
          s.lsb_units * design.trim.base, s.lsb_units,
          f"{s.gm_error:.4f}", f"{s.least_gain:.1f} ({s.gain_corner[0]}, {s.gain_corner[1]:g} C)",
          f"{s.dac_current * 1e6:.2f}", "yes" if s.drawable else f"no: {s.why}"] for s in stages]),
        f"Resonator resistors {design.resonators[0] / 1e3:.2f} kohm (second stage into the first) and "
        f"{design.resonators[1] / 1e3:.2f} kohm (fourth into the third). The unit is a {design.unit_side:.3f} um "
        f"square cap_mim_m3_1 of {design.unit * 1e15:.2f} fF. State scaling of the chain: "
        + ", ".join(f"{s:.4f}" for s in design.scale) + ".", ""]

    parts += ["Trim bits", "", table(
        ["bits", "unit side (um)", "drift with the code held (K)", "note"],
        [[bits, f"{side:.3f}", fmt(drift, 3) if drift is not None else "--", note or "--"]
         for bits, side, drift, note in design.bits_candidates])]

    parts += ["DAC full-scale current from V_REF across R_DAC", "", table(
        ["corner", "I (uA)", "I R1 (V, differential full scale)"],
        [[f"{p}, {t:g} C", f"{design.dac_reference['current'][(p, t)] * 1e6:.2f}",
          f"{design.dac_reference['full_scale'][(p, t)]:.4f}"] for p, t in ch.corners()])]

    ideal = result["ideal"].peak_snr_db
    parts += ["Loop with the node model of every stage", "", table(
        ["corner", "code", "peak SNR (dB)", "change (dB)", "stable limit"],
        [["ideal chain", "--", f"{ideal:.2f}", "--", fmt(result["ideal"].limit)]]
        + [[f"{p}, {t:g} C", result["errors"][(p, t)]["code"], f"{o.peak_snr_db:.2f}",
            f"{o.peak_snr_db - ideal:+.2f}", fmt(o.limit)] for (p, t), o in result["corner_outcomes"].items()])]

    parts += ["R2 rule against lower in-circuit gains", "", table(
        ["least in-circuit gain", "R2 (kohm)", "SNR with thermal noise (dB)", "worst phase error (deg)"],
        [[f"{least:g}", f"{found.stages[1].r / 1e3:.1f}", f"{found.snr_db(peak_snr_db):.2f}", f"{phase[0]:+.2f}"]
         for least, found, phase in result["gain_study"]])]

    parts += ["Least gm R of the third and fourth stages", "", table(
        ["least gm R", "R3 (kohm)", "R4 (kohm)", "SNR with thermal noise (dB)", "loop at ff, 125 C (dB)"],
        [[f"{least:g}", f"{found.stages[2].r / 1e3:.2f}", f"{found.stages[3].r / 1e3:.2f}",
          f"{found.snr_db(peak_snr_db):.2f}", f"{outcome.peak_snr_db:.2f}"]
         for (least, found), outcome in zip(result["gm_r_designs"], result["gm_r_outcomes"])])]

    parts += [f"With the OTA at the booster study's {OTA_NOISE_STUDY * 1e9:.2f} nV/rtHz instead of the "
              f"specification's {OTA_NOISE_SPEC * 1e9:.0f} nV/rtHz, the thermal noise falls to "
              f"{fmt(result['with_study'].thermal)} V^2 and the SNR with it is "
              f"{result['with_study'].snr_db(peak_snr_db):.2f} dB. With undegenerated DAC sources it is "
              f"{fmt(result['with_plain'].thermal)} V^2 and {result['with_plain'].snr_db(peak_snr_db):.2f} dB. "
              f"The worst gain error with the code held over {design.drift:.1f} K is "
              f"{result['held'][0]:+.3f} dB ({result['held'][1][0]}, calibrated at {result['held'][1][1]:g} C, "
              f"run at {result['held'][1][2]:.1f} C).", ""]
    return "\n".join(parts)
