"""OTA testbenches on the sizing netlist"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from veralo import spice
from veralo.sizing import netlist

LOAD_F = 1e-12
WIRING_F = 25e-15
CMSTEP_V = 0.05
NOISE_HZ = 5e6
SWING_STEP_V = 0.025
SWING_EDGE_V = 0.3
SWING_GAIN_DB = 54.0

# Operating-point strategies, tried in order. The sense midpoint reaches the outputs only through res_xhigh_po,
# whose voltage-dependent body lets ngspice's gmin stepping land on points with the outputs tens of volts
# outside the rails; another stepping path finds the real point.
STRATEGIES = ("gminsteps=50", "gminsteps=1", "noopiter gminsteps=0", "gmin=1e-15")

# an operating point is the OTA's own when its common modes lie this near vcm and its supply current inside
NEAR_VCM_V = 0.15
SUPPLY_RANGE_A = (0.2e-3, 0.8e-3)


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Combination:
    process: str
    temp: float
    vdd: float

    @property
    def corner(self):
        res, cap = spice.PROCESSES[self.process]
        return spice.Corner(self.process, res, cap, float(self.temp))

    @property
    def name(self):
        return f"{self.process}_{self.temp:g}_{self.vdd:g}"

    @property
    def label(self):
        return f"{self.process}, {self.temp:g} C, {self.vdd:g} V"


COMBINATIONS = tuple(Combination(process, temp, vdd) for process in ("tt", "ss", "ff")
                     for temp in (-40.0, 27.0, 125.0) for vdd in (1.26, 1.4, 1.54))


# node guesses: (anchor, volts), where anchor vdd means vdd less the volts
GUESS = {"vmid": ("vss", 0.78), "tail": ("vss", 0.22), "s3p": ("vss", 0.38), "s3n": ("vss", 0.38),
         "g3p": ("vdd", 0.37), "g3n": ("vdd", 0.37), "s5p": ("vdd", 0.18), "s5n": ("vdd", 0.18),
         "g5p": ("vdd", 0.65), "g5n": ("vdd", 0.65), "vcmfb": ("vdd", 0.48), "vbpl": ("vdd", 0.48),
         "vrefp": ("vdd", 0.18), "vbp": ("vdd", 0.55), "vref3": ("vss", 0.36)}


def nodeset(vdd, vcm):
    near = {f"xota.{node}": (vdd - volts if anchor == "vdd" else volts) for node, (anchor, volts) in GUESS.items()}
    near["xota.vmid"] = vcm
    near.update({"outp": vcm, "outn": vcm})
    return ".nodeset " + " ".join(f"v({node})={value:.3f}" for node, value in near.items())


def full_nodeset(nodes):
    return ".nodeset " + " ".join(f"v({node})={value:.6g}" for node, value in sorted(nodes.items()))


def header(sizes, combination, models, strategy, vcm, title, nodes=None):
    """Title, models, the OTA, supplies and the 1 pF loads; models is the folder of the corrected resistor.
    nodes, when given, holds every OTA net's voltage from a settled start-up, and becomes the nodeset."""
    corrected = Path(models) / f"{netlist.CORRECTED_RESISTOR}.spice"
    if not corrected.is_file():
        raise BenchError(f"{corrected} is missing; make models writes it")
    return [title] + spice.header(combination.corner) + [
        f".include {corrected.resolve()}",
        f".option rshunt=1e12 {strategy}",
        netlist.subckt(sizes, resistor=netlist.CORRECTED_RESISTOR),
        nodeset(combination.vdd, vcm) if nodes is None else full_nodeset(nodes),
        f"Vdd vdd 0 {combination.vdd:g}", "Vss vss 0 0", f"Vcm vcm 0 {vcm:g}",
        # the reference is drawn from vdd, so the supply current counts it
        "Iref vdd iref 10u",
        "Xota inp inn outp outn vcm iref vdd vss ota",
        f"Cloadp outp 0 {LOAD_F:g}", f"Cloadn outn 0 {LOAD_F:g}"]


def servo(noise=False, target=False, proportional=False):
    """A slow differential servo that only the bench holds: it sets the inputs so the outputs balance at DC and
    opens above a fraction of a hertz; its drive is limited to 25 mV so an odd solver step can't rail the inputs.
    A transient takes the proportional form instead, half the output difference back to the inputs, because
    the slow servo is frozen over a few microseconds and the open loop would drift to a rail."""
    lines = ["Esense xd 0 outp outn 1"]
    if proportional:
        return lines + ["Bp inp 0 v = v(vcm) - 0.025*tanh(v(xd)/0.05)",
                        "Bn inn 0 v = v(vcm) + 0.025*tanh(v(xd)/0.05)"]
    if target:
        lines += ["Vtarget vt 0 0", "Bsense xe 0 v = v(xd) - v(vt)", "Rservo xe xs 1e6"]
    else:
        lines += ["Rservo xd xs 1e9"]
    lines += ["Cservo xs 0 1"]
    if noise:
        lines += ["Vdiff vdiff 0 dc 0 ac 1",
                  "Bp inp 0 v = v(vcm) - 0.025*tanh(v(xs)/0.05) + 0.5*v(vdiff)",
                  "Bn inn 0 v = v(vcm) + 0.025*tanh(v(xs)/0.05) - 0.5*v(vdiff)"]
    else:
        lines += ["Vacp inp ip 0 dc 0 ac 0.5", "Bp ip 0 v = v(vcm) - 0.025*tanh(v(xs)/0.05)",
                  "Vacn inn in 0 dc 0 ac -0.5", "Bn in 0 v = v(vcm) + 0.025*tanh(v(xs)/0.05)"]
    return lines


def checks():
    """Operating-point lines that tell a real point from a false one."""
    return ["op", "let check_vmid = v(xota.vmid)", "let check_idd = -i(Vdd)",
            "let check_cm = (v(outp) + v(outn))/2", "print check_vmid check_idd check_cm"]


def sane(figures, vcm):
    """True when the printed operating point is the OTA's own and not a false solver point."""
    try:
        vmid, idd, outcm = figures["check_vmid"], figures["check_idd"], figures["check_cm"]
    except KeyError:
        return False
    return own_point(outcm, idd, vcm) and abs(vmid - vcm) < NEAR_VCM_V


def own_point(common_mode, supply, vcm):
    return abs(common_mode - vcm) < NEAR_VCM_V and SUPPLY_RANGE_A[0] < supply < SUPPLY_RANGE_A[1]


# ac

def ac_deck(sizes, combination, models, strategy, vcm, devices=(), nodes=None):
    lines = header(sizes, combination, models, strategy, vcm, "OTA open-loop gain, GBW and phase margin", nodes)
    lines += servo() + [".control", "set num_threads=1"] + checks() + device_report(devices) + [
        "ac dec 40 1k 10G", "let vd = v(outp) - v(outn)",
        "meas ac gain_db find vdb(vd) at=1k",
        "meas ac gbw_hz when vdb(vd)=0",
        "let phase = 180/pi*cph(vd)",
        "meas ac phase_deg find phase when vdb(vd)=0",
        "let gbw_mhz = gbw_hz/1e6", "let pm_deg = 180 + phase_deg",
        "print gain_db gbw_mhz pm_deg",
        # the design's own target adds 25 fF of output wiring to each load
        f"alter Cloadp = {LOAD_F + WIRING_F:g}", f"alter Cloadn = {LOAD_F + WIRING_F:g}", "ac dec 40 1k 10G",
        "let vw = v(outp) - v(outn)", "meas ac wired_hz when vdb(vw)=0", "let phase_wired = 180/pi*cph(vw)",
        "meas ac wired_phase find phase_wired when vdb(vw)=0",
        "let gbw_wired_mhz = wired_hz/1e6", "let pm_wired_deg = 180 + wired_phase",
        "print gbw_wired_mhz pm_wired_deg", ".endc", ".end", ""]
    return "\n".join(lines)


def gain_deck(sizes, combination, models, strategy, vcm, body=None, nodes=None):
    """DC gain at 1 kHz and the M3 gate voltage only; body replaces the OTA subcircuit (a patched copy)."""
    lines = header(sizes, combination, models, strategy, vcm, "OTA DC gain and M3 gate", nodes)
    if body is not None:
        original = netlist.subckt(sizes, resistor=netlist.CORRECTED_RESISTOR)
        lines = [body if line == original else line for line in lines]
    lines += servo() + [".control", "set num_threads=1"] + checks() + [
        "let m3_gate = v(xota.g3p)", "print m3_gate", "ac lin 1 1k 1k", "let gain_db = db(v(outp) - v(outn))",
        "print gain_db", ".endc", ".end", ""]
    return "\n".join(lines)


def device_report(devices):
    lines = []
    for device in devices:
        probe = f"@m.xota.x{device.name.lower()}.m{spice.DEVICES[device.kind]}"
        for figure in ("vds", "vdsat", "id", "gm", "gds"):
            lines.append(f"let op_{device.name.lower()}_{figure} = {probe}[{figure}]")
        lines.append(" ".join(["print"] + [f"op_{device.name.lower()}_{figure}"
                                           for figure in ("vds", "vdsat", "id", "gm", "gds")]))
    return lines


def operating_points(figures, devices):
    """Per device: vds, vdsat, id, gm, gds and the saturation margin |vds| - |vdsat|."""
    table = {}
    for device in devices:
        key = device.name.lower()
        values = {figure: figures.get(f"op_{key}_{figure}") for figure in ("vds", "vdsat", "id", "gm", "gds")}
        if None in values.values():
            raise BenchError(f"ngspice printed no operating point for {device.name}")
        values["margin"] = abs(values["vds"]) - abs(values["vdsat"])
        table[device.name] = values
    return table


# noise

def noise_deck(sizes, combination, models, strategy, vcm, nodes=None):
    """Differential input noise at 5 MHz. ngspice gives the body of res_xhigh_po no thermal noise, so each
    resistor's noise current is added by a noiseless copy: a plain resistor of the same value whose noise
    voltage drives a transconductance of 1/R across the real one."""
    lines = header(sizes, combination, models, strategy, vcm, "OTA input-referred noise at 5 MHz", nodes)
    lines += servo(noise=True)
    card = resistor_card()
    for item in sizes.resistors:
        ohms = item.segments * card.segment(item.width_um, item.length_um, combination.corner.res,
                                            combination.temp)
        a = "outp" if item.a == "outp" else "outn" if item.a == "outn" else f"xota.{item.a}"
        b = f"xota.{item.b}"
        lines += [f"Rnoise_{item.name} nz_{item.name} 0 {ohms:.6g}",
                  f"Gnoise_{item.name} {a} {b} nz_{item.name} 0 {1 / ohms:.6g}"]
    lines += [".control", "set num_threads=1"] + checks() + [
        f"noise v(outp,outn) Vdiff lin 1 {NOISE_HZ:g} {NOISE_HZ:g}",
        "let vn_nv = inoise_spectrum*1e9", "print vn_nv", ".endc", ".end", ""]
    return "\n".join(lines)


def resistor_card():
    from veralo.sizing.design import kit_cards
    return kit_cards()[0]


# common-mode loop

def cmloop_deck(sizes, combination, models, strategy, vcm, nodes=None):
    """Common-mode loop gain by Tian's method: a voltage and a current injection between the CMFB diode
    (vcmfa, low impedance) and the load gates it drives (vcmfb)."""
    text = "\n".join(header(sizes, combination, models, strategy, vcm, "OTA common-mode loop phase margin", nodes))
    body = netlist.subckt(sizes, resistor=netlist.CORRECTED_RESISTOR)
    broken = inject(body)
    lines = [text.replace(body, broken)] + servo() + [
        ".param vinj=0 iinj=0", ".control", "set num_threads=1"] + checks() + tian("xota.vcmfa", "xota.vcmfb",
                                                                                   "v.xota.vinj")
    lines += ["let pm_deg = 180 + loop_phase", "print pm_deg loop_ugf_hz loop_dc_db", ".endc", ".end", ""]
    return "\n".join(lines)


def inject(body):
    """Split the CMFB output net: the diode and the amplifier keep vcmfa, the loads keep vcmfb."""
    out = []
    for line in body.splitlines():
        words = line.split()
        if words and words[0] in ("XMEDB", "XMEB"):
            line = " ".join(word if word != "vcmfb" else "vcmfa" for word in words)
        out.append(line)
    out.insert(len(out) - 1, "Vinj vcmfb vcmfa dc 0 ac {vinj}")
    out.insert(len(out) - 1, "Iinj 0 vcmfb dc 0 ac {iinj}")
    return "\n".join(out)


def tian(driver, load, source):
    """Control lines of Tian's two-injection loop gain at a break with a series source between driver and load
    and a current injected into the load side. Prints loop_ugf_hz, loop_phase (deg) and loop_dc_db."""
    return ["alterparam vinj=1", "alterparam iinj=0", "reset", "ac dec 40 1k 10G",
            "alterparam vinj=0", "alterparam iinj=1", "reset", "ac dec 40 1k 10G",
            # voltage and current loop gains of Middlebrook, combined as Tian does
            f"let tv = -ac1.v({driver})/ac1.v({load})",
            f"let ti = ac2.i({source})/(1 - ac2.i({source}))",
            "let loop = (tv*ti - 1)/(tv + ti + 2)",
            "let loop_db = db(loop)", "let loop_deg = 180/pi*cph(loop)",
            "meas ac loop_ugf_hz when loop_db=0", "meas ac loop_phase find loop_deg when loop_db=0",
            "meas ac loop_dc_db find loop_db at=1k"]


# swing

def swing_targets():
    steps = round(1.0 / SWING_STEP_V)
    return [round(-0.5 + SWING_STEP_V * step, 6) for step in range(steps + 1)]


def swing_deck(sizes, combination, models, strategy, vcm, targets=None, nodes=None):
    """Each target differential output, held by the servo, with the incremental gain at 1 kHz. Each point
    prints its own operating-point checks, so a false solver point can be run again."""
    lines = header(sizes, combination, models, strategy, vcm, "OTA incremental gain against differential output", nodes)
    lines += servo(target=True) + [".control", "set num_threads=1"]
    for target in targets if targets is not None else swing_targets():
        lines += [f"alter Vtarget dc = {target:g}", "op",
                  "let out = v(outp) - v(outn)", "set outv = \"$&out\"",
                  "let vmid = v(xota.vmid)", "set vmidv = \"$&vmid\"",
                  "let idd = -i(Vdd)", "set iddv = \"$&idd\"",
                  "ac lin 1 1k 1k", "let gain = db(v(outp) - v(outn))",
                  f"echo \"swing_point {target:g} $outv $&gain $vmidv $iddv\""]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def swing_records(text):
    """Per target: (output V, gain dB, vmid V, supply A), from the swing_point lines."""
    records = {}
    for target, out, gain, vmid, idd in re.findall(r"^swing_point (\S+) (\S+) (\S+) (\S+) (\S+)\s*$", text, re.M):
        try:
            records[float(target)] = tuple(float(value) for value in (out, gain, vmid, idd))
        except ValueError:
            raise BenchError(f"unreadable swing_point line for target {target}") from None
    if not records:
        raise BenchError("the swing bench printed no swing_point line")
    return records


def point_sane(record, vcm):
    out, gain, vmid, idd = record
    return own_point(vmid, idd, vcm)


def swing_figures(points, least_db=SWING_GAIN_DB, edge=SWING_EDGE_V, unsolved=()):
    """swing_vpp: twice the widest symmetric output range around zero over which every step keeps the gain;
    gain_edge_db: the lower of the gains at +edge and -edge. Points are (differential output V, gain dB).
    Each unsolved target stands in the sweep as a point without the gain, so the range ends before it."""
    if len(points) < 3:
        raise BenchError(f"the swing sweep has {len(points)} points, too few to judge")
    for out, gain in points:
        if not (math.isfinite(out) and math.isfinite(gain)):
            raise BenchError(f"the swing sweep holds a point that is not a number: {out}, {gain}")
    ordered = sorted(list(points) + [(target, -math.inf) for target in unsolved])
    center = min(range(len(ordered)), key=lambda index: abs(ordered[index][0]))
    if abs(ordered[center][0]) > SWING_STEP_V or ordered[center][1] < least_db:
        return {"swing_vpp": 0.0, "gain_edge_db": edge_gain(ordered, edge)}
    low = high = center
    while low > 0 and ordered[low - 1][1] >= least_db:
        low -= 1
    while high < len(ordered) - 1 and ordered[high + 1][1] >= least_db:
        high += 1
    reach = min(-ordered[low][0], ordered[high][0])
    return {"swing_vpp": 2 * reach, "gain_edge_db": edge_gain(ordered, edge)}


def edge_gain(ordered, edge):
    gains = []
    for target in (-edge, edge):
        near = min(ordered, key=lambda point: abs(point[0] - target))
        if abs(near[0] - target) > SWING_STEP_V / 2:
            raise BenchError(f"the swing sweep has no point within {SWING_STEP_V / 2:g} V of {target:+g} V")
        gains.append(near[1])
    return min(gains)


# common-mode step and start-up

def cmstep_deck(sizes, combination, models, strategy, vcm, nodes=None):
    """A 50 mV step of vcm at 0.2 us, run to 2.5 us, with the output common mode recorded."""
    lines = header(sizes, combination, models, strategy, vcm, "OTA output common mode after a step of vcm", nodes)
    lines = [line if not line.startswith("Vcm ") else
             f"Vcm vcm 0 dc {vcm:g} pulse({vcm:g} {vcm + CMSTEP_V:g} 0.2u 1n 1n 10 20)" for line in lines]
    lines += servo(proportional=True) + [".control", "set num_threads=1"] + checks() + [
        "tran 1n 2.5u", "let outcm = (v(outp) + v(outn))/2",
        "meas tran cm_start find outcm at=0.19u", "meas tran cm_end find outcm at=2.5u",
        "meas tran cm_peak max outcm from=0.2u to=2.5u",
        "wrdata cmstep.txt outcm", ".endc", ".end", ""]
    return "\n".join(lines)


def startup_deck(sizes, combination, models, strategy, vcm):
    """Supply, reference and vcm ramped from zero over 1 us, run to 20 us."""
    lines = header(sizes, combination, models, strategy, vcm, "OTA start-up from zero")
    replace = {"Vdd ": f"Vdd vdd 0 pwl(0 0 1u {combination.vdd:g})",
               "Vcm ": f"Vcm vcm 0 pwl(0 0 1u {vcm:g})",
               "Iref ": "Iref vdd iref pwl(0 0 1u 10u)"}
    lines = [next((text for head, text in replace.items() if line.startswith(head)), line) for line in lines]
    lines = [line for line in lines if not line.startswith(".nodeset")]
    lines += servo(proportional=True) + [".control", "set num_threads=1", "tran 2n 20u uic",
                        "let outcm = (v(outp) + v(outn))/2", "let supply = -i(Vdd)",
                        "meas tran start_cm find outcm at=20u", "meas tran start_idd find supply at=20u",
                        "let outdiff = v(outp) - v(outn)", "meas tran start_diff find outdiff at=20u"]
    # every net's settled voltage, which the operating-point benches take as their nodeset
    lines += [f"meas tran node_{net} find v(xota.{net}) at=20u" for net in netlist.nets(sizes)]
    lines += ["meas tran node_outp find v(outp) at=20u", "meas tran node_outn find v(outn) at=20u",
              "print start_cm start_idd start_diff", ".endc", ".end", ""]
    return "\n".join(lines)


def settled_nodes(figures, sizes):
    """The nodeset of a settled start-up: every OTA net as xota.NET, and the outputs."""
    nodes = {}
    for net in netlist.nets(sizes) + ["outp", "outn"]:
        value = figures.get(f"node_{net}")
        if value is None:
            raise BenchError(f"the start-up printed no settled voltage of {net}")
        nodes[net if net in ("outp", "outn") else f"xota.{net}"] = value
    return nodes


def settle_time(times, values, final, start, band):
    """Time after start at which the trace last leaves final +- band; inf when it ends outside the band."""
    if len(times) != len(values) or not times:
        raise BenchError("the transient record is empty or its columns differ in length")
    last_out = None
    for time, value in zip(times, values):
        if time >= start and abs(value - final) > band:
            last_out = time
    if last_out is None:
        return 0.0
    if abs(values[-1] - final) > band:
        return math.inf
    return last_out - start


def read_wrdata(path):
    times, values = [], []
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if len(words) < 2:
            continue
        try:
            times.append(float(words[0]))
            values.append(float(words[1]))
        except ValueError:
            raise BenchError(f"{path}: unreadable line {line!r}") from None
    if not times:
        raise BenchError(f"{path} holds no samples")
    return times, values
