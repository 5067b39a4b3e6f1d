"""OTA runs at the 27 combinations"""

import json
import math
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from veralo import spice
from veralo.sizing import benches
from veralo.sizing.benches import BenchError, COMBINATIONS, STRATEGIES

TIMEOUT = 900
VCM = 0.78


def ngspice(deck, folder, strict=True):
    """One deck in its own folder; see spice.run_text."""
    try:
        return spice.run_text(deck, folder, TIMEOUT, strict)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None


def robust(make, folder, agree=None):
    """Run a deck with each operating-point strategy until its operating point is the OTA's own. agree, when
    given, must also hold on the figures: a transient recomputes its own starting point, which can be false
    where the op before it was true."""
    tried = []
    for strategy in STRATEGIES:
        where = Path(folder) / strategy.replace(" ", "_").replace("=", "")
        text, figures = ngspice(make(strategy), where, strict=False)
        if benches.sane(figures, VCM) and (agree is None or agree(figures)):
            # a true operating point whose analysis still failed is a real failure
            if figures.get("failed"):
                raise BenchError(f"ngspice failed in {where} at a true operating point; see {where / 'run.log'}")
            return text, figures, strategy, where
        tried.append(strategy)
    raise BenchError(f"no operating-point strategy ({', '.join(tried)}) found the OTA's own point in {folder}")


def need(figures, names, where):
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise BenchError(f"{where}: ngspice printed no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def run_combination(sizes, combination, models, root, devices=()):
    """Every bench at one combination; returns the figures, the strategy of each bench and the device table.
    A start-up from zero runs first, and every operating-point bench starts from its settled nets."""
    folder = Path(root) / combination.name
    result = {"combination": combination.name, "strategies": {}}
    startup, nodes = benches_startup(sizes, combination, models, folder / "startup", VCM)

    def bench(name, make, agree=None):
        text, figures, strategy, where = robust(
            lambda strategy: make(sizes, combination, models, strategy, VCM, nodes=nodes), folder / name, agree)
        result["strategies"][name] = strategy
        return text, figures, where

    text, figures, _ = bench("ac", lambda *args, **keys: benches.ac_deck(*args, devices=devices, **keys))
    result["ac"] = need(figures, ("gain_db", "gbw_mhz", "pm_deg", "gbw_wired_mhz", "pm_wired_deg", "check_idd"),
                        f"ac at {combination.label}")
    result["ac"]["idd_ma"] = result["ac"].pop("check_idd") * 1e3
    result["op"] = benches.operating_points(figures, devices)
    result["node"] = {"check_vmid": figures["check_vmid"], "check_cm": figures["check_cm"]}

    _, figures, _ = bench("noise", benches.noise_deck)
    result["noise"] = need(figures, ("vn_nv",), f"noise at {combination.label}")

    _, figures, _ = bench("cmloop", benches.cmloop_deck)
    result["cmloop"] = need(figures, ("pm_deg", "loop_ugf_hz", "loop_dc_db"), f"cmloop at {combination.label}")

    points, strategies, unsolved = swing(sizes, combination, models, folder / "swing", nodes)
    result["swing"] = benches.swing_figures(points, unsolved=unsolved)
    result["swing"]["unsolved_targets"] = unsolved
    result["strategies"]["swing"] = strategies

    _, figures, where = bench("cmstep", benches.cmstep_deck,
                              agree=lambda found: abs(found.get("cm_start", 99) - found["check_cm"]) < 5e-3)
    final = final_common_mode(sizes, combination, models, folder / "cmstep_final")
    times, values = benches.read_wrdata(where / "cmstep.txt")
    start = need(figures, ("cm_start",), f"cmstep at {combination.label}")["cm_start"]
    result["cmstep"] = {"final_v": final, "error_mv": (values[-1] - final) * 1e3,
                        "settle_ns": benches.settle_time(times, values, final, 0.2e-6, 0.5e-3) * 1e9,
                        "overshoot_mv": (max(values) - final) * 1e3, "start_v": start}

    result["startup"] = startup
    result["startup"]["cm_error_mv"] = (startup["start_cm"] - result["node"]["check_cm"]) * 1e3
    result["startup"]["idd_error_pct"] = (startup["start_idd"] / (result["ac"]["idd_ma"] * 1e-3) - 1) * 100
    return result


def swing(sizes, combination, models, folder, nodes=None):
    """The swing sweep, with every point whose operating point is false run again by the next strategy. A target
    that no strategy solves is left out, which swing_figures counts as a point without the gain."""
    left = benches.swing_targets()
    kept, used = {}, []
    for strategy in STRATEGIES:
        text, _ = ngspice(benches.swing_deck(sizes, combination, models, strategy, VCM, left, nodes=nodes),
                          Path(folder) / strategy.replace(" ", "_").replace("=", ""), strict=False)
        records = benches.swing_records(text)
        for target in list(left):
            if target in records and benches.point_sane(records[target], VCM):
                kept[target] = records[target]
                left.remove(target)
        used.append(strategy)
        if not left:
            break
    points = [(kept[target][0], kept[target][1]) for target in sorted(kept)]
    return points, used, left


def final_common_mode(sizes, combination, models, folder):
    """Output common mode at the DC point with vcm 50 mV up, which the step must settle to. Its operating point
    starts from a start-up settled at that vcm."""
    moved = VCM + benches.CMSTEP_V
    _, nodes = benches_startup(sizes, combination, models, Path(folder) / "startup", moved)

    def make(strategy):
        return benches.ac_deck(sizes, combination, models, strategy, moved, nodes=nodes)
    for strategy in STRATEGIES:
        _, figures = ngspice(make(strategy), Path(folder) / strategy.replace(" ", "_").replace("=", ""),
                             strict=False)
        if benches.sane(figures, moved) and not figures.get("failed"):
            return figures["check_cm"]
    raise BenchError(f"no operating point found at vcm + {benches.CMSTEP_V:g} V in {folder}")


def benches_startup(sizes, combination, models, folder, vcm):
    """A start-up from zero, settled at 20 us: its figures and every net's voltage."""
    text, figures = ngspice(benches.startup_deck(sizes, combination, models, STRATEGIES[0], vcm), folder)
    found = need(figures, ("start_cm", "start_idd", "start_diff"), f"start-up at {combination.label}")
    if not benches.own_point(found["start_cm"], found["start_idd"], vcm):
        raise BenchError(f"the start-up at {combination.label} settled at an output common mode of "
                         f"{found['start_cm']:.3f} V and {found['start_idd'] * 1e3:.3f} mA, not at the OTA's own point")
    return found, benches.settled_nodes(figures, sizes)


def run_all(sizes, models, root, jobs=4, combinations=COMBINATIONS, log=print):
    devices = tuple(sizes.devices)
    started = time.time()
    results = {}

    def one(combination):
        outcome = run_combination(sizes, combination, models, root, devices)
        log(f"{combination.label}: gain {outcome['ac']['gain_db']:.1f} dB, GBW {outcome['ac']['gbw_mhz']:.1f} MHz, "
            f"PM {outcome['ac']['pm_deg']:.1f} deg, CM PM {outcome['cmloop']['pm_deg']:.1f} deg, "
            f"noise {outcome['noise']['vn_nv']:.2f} nV/rtHz, IDD {outcome['ac']['idd_ma']:.4f} mA, "
            f"swing {outcome['swing']['swing_vpp']:.3f} Vpp at {outcome['swing']['gain_edge_db']:.1f} dB")
        return combination.name, outcome

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for name, outcome in pool.map(one, combinations):
            results[name] = outcome
    log(f"ran {len(results)} combinations in {time.time() - started:.0f} s with {jobs} jobs")
    return results


def write(results, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(results, indent=1, sort_keys=True) + "\n")


# mismatch study of the booster branches

MISMATCH_SEED = 2412
MISMATCH_SAMPLES = 40
MISMATCH_COMBINATIONS = (benches.Combination("ss", 125.0, 1.26), benches.Combination("tt", 27.0, 1.4))


def mismatch_sample(sizes, combination, models, folder, seed, devices):
    """One mismatch sample: the kit's mismatch switch on, a fixed seed, and the ac bench with its device table."""
    def make(strategy):
        text = benches.ac_deck(sizes, combination, models, strategy, VCM, devices=devices)
        return text.replace(".param MC_MM_SWITCH=0", ".param MC_MM_SWITCH=1").replace(
            ".option rshunt=1e12", f".option seed={seed}\n.option rshunt=1e12", 1)
    _, figures, strategy, _ = robust(make, folder)
    least, current = least_branch(benches.operating_points(figures, devices))
    return {"seed": seed, "gain_db": figures["gain_db"], "least_branch": least, "least_ua": current * 1e6,
            "strategy": strategy}


def least_branch(table):
    """The booster device with the least current, and that current (A)."""
    missing = [name for name in BOOSTER_DEVICES if name not in table]
    if missing:
        raise BenchError(f"the operating point lacks the booster devices {', '.join(missing)}")
    currents = {name: abs(table[name]["id"]) for name in BOOSTER_DEVICES}
    least = min(currents, key=currents.get)
    return least, currents[least]


# every device that carries a booster branch's current
BOOSTER_DEVICES = ("MAT", "MAP", "MAN", "MKP", "MKN", "MKCP", "MKCN", "MASP", "MASN", "MCT", "MCA1", "MCA2", "MCB",
                   "MBTp", "MBAp", "MBBp", "MBSAp", "MBSBp", "MBCAp", "MBCBp", "MBMAp", "MBMBp",
                   "MBTn", "MBAn", "MBBn", "MBSAn", "MBSBn", "MBCAn", "MBCBn", "MBMAn", "MBMBn")


def mismatch(sizes, models, root, jobs=4, samples=MISMATCH_SAMPLES, log=print):
    devices = tuple(device for device in sizes.devices if device.name in BOOSTER_DEVICES)
    jobs_list = [(combination, MISMATCH_SEED + index) for combination in MISMATCH_COMBINATIONS
                 for index in range(samples)]

    def one(item):
        combination, seed = item
        return combination.name, mismatch_sample(sizes, combination, models,
                                                 Path(root) / combination.name / f"seed{seed}", seed, devices)

    results = {combination.name: [] for combination in MISMATCH_COMBINATIONS}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        for name, sample in pool.map(one, jobs_list):
            results[name].append(sample)
    for name, items in results.items():
        least = min(items, key=lambda item: item["least_ua"])
        gains = [item["gain_db"] for item in items]
        log(f"{name}: {len(items)} samples, least booster branch {least['least_ua']:.3f} uA in "
            f"{least['least_branch']} (seed {least['seed']}), DC gain {min(gains):.1f} to {max(gains):.1f} dB")
    return results


# booster_bias_open: the current into the An booster's own PMOS bias diode is cut

CUT_DEVICE = "MAB"
CUT_NET = "vbpa"


def cut_booster_bias(text):
    """The OTA netlist with the drain of the An bias sink moved to a net of its own, so the An booster's PMOS
    bias diode gets no current."""
    out, cut = [], 0
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == f"X{CUT_DEVICE}":
            if words[1] != CUT_NET:
                raise BenchError(f"X{CUT_DEVICE} drains {words[1]}, not {CUT_NET}; the cut no longer fits")
            words[1] = f"{CUT_NET}_cut"
            line = " ".join(words)
            cut += 1
        out.append(line)
    if cut != 1:
        raise BenchError(f"the netlist holds {cut} X{CUT_DEVICE} lines, not one")
    return "\n".join(out)


def cut_combination(sizes, combination, models, folder):
    """Gain and M3 gate voltage with the cut, at the first strategy whose point is not a rail-far solver point;
    the common mode need not hold, because the cut may take it away."""
    body = cut_booster_bias(benches.netlist.subckt(sizes, resistor=benches.netlist.CORRECTED_RESISTOR))
    for strategy in STRATEGIES:
        text = benches.gain_deck(sizes, combination, models, strategy, VCM, body)
        _, figures = ngspice(text, Path(folder) / strategy.replace(" ", "_").replace("=", ""), strict=False)
        if abs(figures.get("check_vmid", 99)) < 2 and 0 < figures.get("check_idd", -1) < 0.8e-3 \
                and not figures.get("failed"):
            return {"gain_db": figures["gain_db"], "m3_gate_v": figures["m3_gate"], "strategy": strategy,
                    "idd_ma": figures["check_idd"] * 1e3}
    raise BenchError(f"no operating point found with the cut in {folder}")


def cut_all(sizes, models, root, jobs=4, log=print):
    def one(combination):
        result = cut_combination(sizes, combination, models, Path(root) / combination.name)
        log(f"{combination.label}: gain {result['gain_db']:.1f} dB, M3 gate {result['m3_gate_v']:.3f} V")
        return combination.name, result

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, COMBINATIONS))
