"""OTA figures predicted from the gm/ID tables"""

import math
from dataclasses import dataclass

from veralo.chain import KELVIN
from veralo.loop import BOLTZMANN
from veralo.sizing import design as dz
from veralo.sizing import netlist
from veralo.sizing.benches import COMBINATIONS, LOAD_F, WIRING_F
from veralo.sizing.tables import TableError

# res_xhigh_po's parasitic to the substrate, half at each end of a segment (kit's cap_p2ps, crpf_precision)
P2PS_F_PER_UM2 = 1.06e-16


@dataclass
class Point:
    """One device at its estimated bias: every table figure scaled to the device's width."""
    name: str
    vgs: float
    vds: float
    vsb: float
    vdsat: float
    gm: float
    gds: float
    gmbs: float
    cdd: float
    cgg: float
    cgs: float
    current: float

    @property
    def margin(self):
        return self.vds - self.vdsat


def clip(vds, tables):
    return min(max(vds, tables.vds[0]), tables.vds[-1])


def bias(tables, device, corner, current, vds, vsb=0.0):
    """A device at a forced current, from the table at its VDS and VSB."""
    width = device.width_um
    vsb = min(max(vsb, tables.vsb[0]), tables.vsb[-1])
    try:
        point = tables.at_current(device.kind, device.length_um, corner, current / width, clip(vds, tables), vsb)
    except TableError as error:
        raise dz.SizingError(f"{device.name} at {corner.name}: {error}") from None
    return Point(device.name, point["vgs"], vds, vsb, point["vdsat"], point["gm"] * width, point["gds"] * width,
                 point["gmbs"] * width, point["cdd"] * width, point["cgg"] * width, point["cgs"] * width, current)


def junction(tables, device, corner, volts):
    junctions = netlist.finger_junctions(device.finger_um, device.length_um, device.fingers)
    try:
        return tables.drain_capacitance(device.kind, corner, min(max(volts, 0.0), 1.2),
                                        junctions["ad"] * device.fingers, junctions["pd"] * device.fingers,
                                        device.finger_um * device.fingers)
    except (AttributeError, TableError) as error:
        raise dz.SizingError(f"{device.name}: no junction capacitance in the tables ({error})") from None


def thermal(tables, device, corner, gm, vgs):
    """Channel thermal noise current density (A^2/Hz) of a device with transconductance gm, from the table's
    gamma at the noise bias and the same VGS."""
    try:
        point = tables.point(device.kind, device.length_um, corner, vgs, *tables.noise_bias)
    except TableError as error:
        raise dz.SizingError(f"{device.name}: {error}") from None
    gamma = point.get("gamma")
    if gamma is None or not math.isfinite(gamma):
        raise dz.SizingError(f"{device.name}: the table holds no noise gamma at VGS {vgs:.3f} V")
    return 4 * BOLTZMANN * (corner.temp + KELVIN) * gamma * gm


def combination_figures(sizes, tables, card, combination):
    """Predicted operating point and figures of the OTA at one combination."""
    corner, vdd = combination.corner, combination.vdd
    vcm = sizes.design["vcm_v"]
    device = sizes.device
    branch = sizes.design["tail_ua"] * 1e-6 / 2

    # tail node and the M3 source reference
    tail = 0.22
    for _ in range(6):
        m1 = bias(tables, device("M1"), corner, branch, 0.15, tail)
        tail = vcm - m1.vgs
    follower = device("MXF")
    vref3 = 0.35
    for _ in range(6):
        mx = bias(tables, follower, corner, follower.current_ua * 1e-6, vdd - vref3, vref3)
        vref3 = vcm - mx.vgs

    # Ap reference: vdd less a dense diode's VSG plus a sparse follower's VSG
    diode, shifter = device("MRA"), device("MRB")
    ra = bias(tables, diode, corner, diode.current_ua * 1e-6, 0.5)
    ra = bias(tables, diode, corner, diode.current_ua * 1e-6, ra.vgs)
    vsd7 = 0.18
    for _ in range(6):
        rb = bias(tables, shifter, corner, shifter.current_ua * 1e-6, vdd - ra.vgs, vsd7)
        vsd7 = ra.vgs - rb.vgs
    s5 = vdd - vsd7

    # main stack at its estimated nodes
    m1 = bias(tables, device("M1"), corner, branch, vref3 - tail, tail)
    m3 = bias(tables, device("M3"), corner, branch, vcm - vref3, vref3)
    m5 = bias(tables, device("M5"), corner, branch, s5 - vcm, vdd - s5)
    load = dz.Device("M7", "p", "s5n", "vbpl", "vdd", device("M7F").fingers + device("M7C").fingers,
                     device("M7F").finger_um, device("M7F").length_um, branch * 1e6, "load")
    m7 = bias(tables, load, corner, branch, vsd7)

    # booster gains at their own bias: input gm into the output source in parallel with the folded cascode,
    # whose fold node sits at the cascode's gate bias less (or plus) its own VGS
    gate3 = vref3 + m3.vgs
    kc_diode = device("MKCD")
    vkc = bias(tables, kc_diode, corner, kc_diode.current_ua * 1e-6, 0.6).vgs
    an_cascode = device("MKCP")
    fold_n = 0.2
    for _ in range(6):
        point = bias(tables, an_cascode, corner, an_cascode.current_ua * 1e-6, gate3 - fold_n, fold_n)
        fold_n = max(vkc - point.vgs, 0.05)
    an_cascode = point
    an_in = bias(tables, device("MAP"), corner, device("MAP").current_ua * 1e-6, 0.5, 0.35)
    an_source = bias(tables, device("MASP"), corner, device("MASP").current_ua * 1e-6, vdd - gate3)
    an_sink = bias(tables, device("MKP"), corner, device("MKP").current_ua * 1e-6, fold_n)
    an_fold = (an_cascode.gm / an_cascode.gds + 1) / (an_sink.gds + an_in.gds)
    an_gain = an_in.gm / (an_source.gds + 1 / an_fold)

    gate5 = vdd - vsd7 - m5.vgs
    pc_diode = device("MPCD")
    vbpc = vdd - bias(tables, pc_diode, corner, pc_diode.current_ua * 1e-6, 0.6).vgs
    ap_cascode = device("MBCAp")
    source_vsd = 0.25
    for _ in range(6):
        point = bias(tables, ap_cascode, corner, ap_cascode.current_ua * 1e-6, vdd - source_vsd - gate5, source_vsd)
        source_vsd = max(vdd - vbpc - point.vgs, 0.05)
    ap_cascode = point
    ap_in = bias(tables, device("MBAp"), corner, device("MBAp").current_ua * 1e-6, 0.5, 0.6)
    ap_mirror = bias(tables, device("MBMAp"), corner, device("MBMAp").current_ua * 1e-6, gate5)
    ap_source = bias(tables, device("MBSAp"), corner, device("MBSAp").current_ua * 1e-6, source_vsd)
    ap_fold = (ap_cascode.gm / ap_cascode.gds + 1) / (ap_source.gds + ap_in.gds)
    ap_gain = ap_in.gm / (ap_mirror.gds + 1 / ap_fold)

    # output resistance and gain, with the sense resistor at its corner and temperature
    sense = device_sense(sizes, card, corner)
    rn = (m3.gm / m3.gds) * (1 + an_gain) / m1.gds
    rp = (m5.gm / m5.gds) * (1 + ap_gain) / m7.gds
    rout = 1 / (1 / rn + 1 / rp + 1 / sense)
    gain_db = 20 * math.log10(m1.gm * rout)

    # output node: load, drains, sense bypass and wiring
    cap_side = next(cap for cap in sizes.capacitors if cap.name == "CSP").side_um
    sense_cap = card_mim(corner, cap_side)
    own = (m3.cdd + m5.cdd + junction(tables, device("M3"), corner, vcm)
           + junction(tables, device("M5"), corner, vdd - vcm) + sense_cap)
    single_pole = m1.gm / (2 * math.pi * (LOAD_F + own + WIRING_F))

    # the M3 sources hold a pole that the slow An booster can't lift near GBW, so it lowers the crossing
    source_cap = (m3.cgs + m1.cdd + junction(tables, device("M1"), corner, vref3)
                  + junction(tables, device("M3"), corner, vref3) + an_in.cgg)
    pole = (m3.gm + m3.gmbs) / (2 * math.pi * source_cap)
    gbw_mhz = crossing(single_pole, pole) / 1e6

    # noise: pair, loads, and each booster's input noise through the ro it regulates
    pair = thermal(tables, device("M1"), corner, m1.gm, m1.vgs)
    loads = thermal(tables, load, corner, m7.gm, m7.vgs)
    ap_noise = booster_noise(tables, corner, device, ("MBAp", "MBBp"), ("MBSAp", "MBSBp"), ("MBMAp", "MBMBp"),
                             ap_in)
    an_noise = booster_noise(tables, corner, device, ("MAP", "MAN"), ("MASP", "MASN"), ("MKP", "MKN"), an_in) / 2
    side = pair + loads + ap_noise * m7.gds ** 2 + an_noise * m1.gds ** 2
    noise_nv = math.sqrt(2 * side) / m1.gm * 1e9

    # output range: each side from the M3 source plus VDSAT3 to the M5 source less VDSAT5
    low, high = vref3 + m3.vdsat, s5 - m5.vdsat
    swing = 4 * min(vcm - low, high - vcm)

    # sense network: its time constant and the overshoot that the midpoint's own capacitance leaves
    error_input = bias(tables, device("MEA"), corner, device("MEA").current_ua * 1e-6, 0.5, 0.2)
    clamp = junction(tables, device("MCLM"), corner, vcm)
    resistor = next(item for item in sizes.resistors if item.name == "RSP")
    end_cap = 2 * 0.5 * P2PS_F_PER_UM2 * (resistor.width_um - 0.056) * (resistor.length_um + 2.08)
    midpoint = error_input.cgg + clamp + end_cap

    # branch currents: each mirror copy at its estimated VDS against its reference
    iref_density = dz.IREF / device("M0R").width_um
    sink_nodes = {"M0": tail, "MB1": vdd - bias_vgs(tables, device("MP0"), corner),
                  "MAB": vdd - bias_vgs(tables, device("MAD"), corner), "MXS": vref3,
                  "MBTp": vdd - vsd7 - ap_in.vgs, "MBTn": vdd - vsd7 - ap_in.vgs,
                  "MRAS": vdd - ra.vgs, "MPCS": vbpc, "MET": vcm - error_input.vgs}
    branches = {"M0R": dz.IREF}
    for name, node in sink_nodes.items():
        branches[name] = copy_current(tables, corner, "n", 0.5, iref_density, tail, max(node, 0.05),
                                      device(name).width_um)
    source_drops = {"MAT": vdd - (vref3 + an_in.vgs), "MASP": vdd - gate3, "MASN": vdd - gate3,
                    "MCT": vdd - (vref3 + 0.5), "MKCB": vdd - vkc, "MBSAp": source_vsd, "MBSBp": source_vsd,
                    "MBSAn": source_vsd, "MBSBn": source_vsd, "MRBS": vsd7}
    for name, drop in source_drops.items():
        part = device(name)
        reference = device("MAD") if part.gate == "vbpa" else device("MP0")
        density = reference.current_ua * 1e-6 / reference.width_um
        vsg = bias_vgs(tables, reference, corner)
        branches[name] = copy_current(tables, corner, "p", part.length_um, density, vsg, max(drop, 0.05),
                                      part.width_um)
    idd = sum(branches[name] for name in dz.SUPPLY_BRANCHES)
    return {"combination": combination.name, "gm1_ms": m1.gm * 1e3, "pole_mhz": pole / 1e6, "rout_kohm": rout / 1e3,
            "cout_ff": (own + WIRING_F) * 1e15, "gain_db": gain_db, "gbw_mhz": gbw_mhz, "noise_nv": noise_nv,
            "noise_ap_pct": 100 * ap_noise * m7.gds ** 2 / side, "swing_vpp": swing, "idd_ma": idd * 1e3,
            "branches_ua": {name: current * 1e6 for name, current in branches.items()},
            "tail_v": tail, "vref3_v": vref3, "vsd7_v": vsd7, "an_gain_db": 20 * math.log10(an_gain),
            "ap_gain_db": 20 * math.log10(ap_gain), "sense_mohm": sense / 1e6,
            "rs_cs_ns": sense * sense_cap * 1e9, "cmid_ratio": midpoint / (2 * sense_cap),
            "ap_fold_vsd_v": source_vsd, "an_fold_vds_v": fold_n,
            "margins": {point.name: point.margin for point in (m1, m3, m5, m7, ap_source, an_sink)}}


def bias_vgs(tables, device, corner):
    """VGS of a diode-connected device at its design current."""
    vgs = 0.5
    for _ in range(20):
        vgs = bias(tables, device, corner, device.current_ua * 1e-6, min(max(vgs, tables.vds[0]), tables.vds[-1])).vgs
    return vgs


def copy_current(tables, corner, kind, length, density, reference_vds, vds, width):
    """Current of a mirror copy of the given width at vds, whose reference runs at density and reference_vds."""
    reference_vds = min(max(reference_vds, tables.vds[0]), tables.vds[-1])
    try:
        vgs = tables.at_current(kind, length, corner, density, reference_vds, 0.0)["vgs"]
        return tables.point(kind, length, corner, vgs, clip(vds, tables), 0.0)["id"] * width
    except TableError as error:
        raise dz.SizingError(f"mirror copy at {corner.name}: {error}") from None


def crossing(single_pole, pole):
    """Unity-gain frequency of an integrator of unity gain at single_pole with one more pole."""
    # the root of y^2 / pole^2 + y = single_pole^2 for y = f^2, in the form that does not cancel
    return math.sqrt(2 * single_pole ** 2 / (1 + math.sqrt(1 + 4 * (single_pole / pole) ** 2)))


def booster_noise(tables, corner, device, inputs, sources, mirrors, input_point):
    """Input-referred noise density (V^2/Hz) of a booster: its pair, and its fold sources and mirror referred
    through their transconductance against the pair's."""
    total = 0.0
    for name in inputs:
        total += thermal(tables, device(name), corner, input_point.gm, input_point.vgs)
    for name in (*sources, *mirrors):
        part = device(name)
        point = bias(tables, part, corner, part.current_ua * 1e-6, 0.3)
        total += thermal(tables, part, corner, point.gm, point.vgs)
    return total / input_point.gm ** 2


def device_sense(sizes, card, corner):
    resistor = next(item for item in sizes.resistors if item.name == "RSP")
    return resistor.segments * card.segment(resistor.width_um, resistor.length_um, corner.res, corner.temp)


def card_mim(corner, side):
    _, mim = dz.kit_cards()
    return mim.unit(side, corner.cap)


def predict_all(sizes, tables, combinations=COMBINATIONS):
    card, _ = dz.kit_cards()
    return {combination.name: combination_figures(sizes, tables, card, combination)
            for combination in combinations}


def worst(predictions, figure, lowest=True):
    """The combination with the lowest (or highest) value of a figure, and the value."""
    if not predictions:
        raise dz.SizingError("no predictions to pick a worst combination from")
    pick = min if lowest else max
    name = pick(predictions, key=lambda key: predictions[key][figure])
    return name, predictions[name][figure]
