"""Integrator chain from the loop model"""

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from veralo import loop, restc
from veralo.loop import BOLTZMANN, FS_HZ, OSR, LoopError

TS = 1.0 / FS_HZ
BAND_HZ = FS_HZ / (2 * OSR)
KELVIN = 273.15
PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (-40.0, 27.0, 125.0)
RES_CORNER = {"tt": "nom", "ss": "high", "ff": "low"}
NOMINAL = ("tt", 27.0)


class ChainError(LoopError):
    pass


def positive(label, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise ChainError(f"{label} must be a positive number, got {value!r}")
    return float(value)


def corners():
    return [(process, temp) for process in PROCESSES for temp in TEMPERATURES]


# kit cards

def _corner_value(text, name, path):
    match = re.search(rf"^\.param\s+{name}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}", text, re.M)
    if not match:
        raise ChainError(f"{path}: no parameter {name} of the form {{nominal+corner_factor*step}}")
    return float(match.group(1)) + float(match.group(2))


@dataclass
class ResistorCard:
    """res_xhigh_po from the model card: sheet and head factor per corner, body card, head coefficients."""
    sheet: dict
    head: dict
    body: restc.BodyCard
    head_tc1: float
    head_tc2: float

    @property
    def tnom(self):
        return self.body.tnom

    def tc1(self, res):
        return self.body.tc1(self.sheet[res])

    def body_factor(self, res, temp):
        return self.body.factor(temp, self.sheet[res])

    def segment(self, width, length, res, temp):
        """Ohms of one segment: two heads and the body, each with its own coefficient."""
        if res not in self.sheet:
            raise ChainError(f"no resistor corner {res!r}; the card has {sorted(self.sheet)}")
        weff = width - 0.056
        narrow = 0.0672 * max(0.69 - width, 0.0)
        delta = temp - self.tnom
        body = self.sheet[res] * (length - 0.0592) / (weff - narrow) * self.body_factor(res, temp)
        head = 188.2 / (weff - narrow + 1.41) * self.head[res] \
            * (1 + self.head_tc1 * delta + self.head_tc2 * delta ** 2)
        return body + 2 * head

    def coefficient(self, res, temp):
        """Relative slope of the body, (dR/dT)/R per kelvin."""
        delta = temp - self.tnom
        return (self.tc1(res) + 2 * self.body.tc2 * delta) / self.body_factor(res, temp)


@dataclass
class MimCard:
    """cap_mim_m3_1: C = Ca (w + dw)(l + dw) with Ca and dw per corner."""
    area: dict
    grow: dict

    def unit(self, side, cap):
        if cap not in self.area:
            raise ChainError(f"no capacitor corner {cap!r}; the card has {sorted(self.area)}")
        side = positive("unit side", side)
        return self.area[cap] * (side + self.grow[cap]) ** 2


def read_cards(combined):
    """Resistor and MIM cards from the kit's combined model folder."""
    combined = Path(combined)
    files = {corner: combined / "continuous" / f"parameters_res_{corner}.spice" for corner in ("nom", "high", "low")}
    caps = {corner: combined / "continuous" / f"parameters_cap_{corner}.spice" for corner in ("nom", "high", "low")}
    models = combined / "continuous" / "models_resistors.spice"
    for path in [*files.values(), *caps.values(), models]:
        if not path.is_file():
            raise ChainError(f"{path} is missing")
    sheet, head, area, grow = {}, {}, {}, {}
    for corner, path in files.items():
        text = path.read_text()
        sheet[corner] = _corner_value(text, "sw_sky130_fd_pr__res_xhigh_po_rs", path)
        head[corner] = _corner_value(text, "sw_poly_head_res", path)
    for corner, path in caps.items():
        text = path.read_text()
        area[corner] = _corner_value(text, "sw_cap_mim_ca", path)
        grow[corner] = _corner_value(text, "sw_cap_mim_dw", path) * 1e6

    # read the body card as the corrected model does, and the head coefficients beside it
    try:
        block = restc.subckt_block(models.read_text(), restc.DEVICE, models)
        body = restc.body_card(block, models)
    except restc.ResistorModelError as error:
        raise ChainError(str(error)) from None
    heads = re.search(r"\.model\s+reshead\s+r\s+tc1\s*=\s*([-+0-9.eE]+)\s+tc2\s*=\s*([-+0-9.eE]+)",
                      "\n".join(block))
    if not heads:
        raise ChainError(f"{models}: the reshead coefficients are not in the expected form")
    return (ResistorCard(sheet=sheet, head=head, body=body, head_tc1=float(heads.group(1)),
                         head_tc2=float(heads.group(2))),
            MimCard(area=area, grow=grow))


# integrator with a single-stage OTA, node by node

@dataclass
class Stage:
    """One active-RC integrator: input resistors, C, and the OTA as gm into rout and cout."""
    inputs: tuple
    c: float
    gm: float
    rout: float
    cout: float = 0.0
    cvg: float = 0.0
    loads: tuple = ()

    def __post_init__(self):
        if not self.inputs:
            raise ChainError("a stage needs at least one input resistor")
        self.inputs = tuple(positive("input resistance", r) for r in self.inputs)
        self.loads = tuple(positive("load resistance", r) for r in self.loads)
        for label in ("c", "gm", "rout"):
            positive(label, getattr(self, label))
        for label in ("cout", "cvg"):
            value = getattr(self, label)
            if not math.isfinite(value) or value < 0:
                raise ChainError(f"{label} must be zero or positive, got {value!r}")

    @property
    def load_conductance(self):
        return 1 / self.rout + sum(1 / r for r in self.loads)

    @property
    def in_circuit_gain(self):
        """A = gm (loads || rout)."""
        return self.gm / self.load_conductance

    @property
    def gm_error(self):
        """Sum of the input conductances over gm, the 1/(gm R) term."""
        return sum(1 / r for r in self.inputs) / self.gm


def response(stage, frequency):
    """Output over the first input's voltage at one frequency, from the two node equations."""
    s = 2j * math.pi * positive("frequency", frequency)
    g_in = sum(1 / r for r in stage.inputs)
    y_c = s * stage.c
    # rows: virtual ground x, output y; the OTA sinks gm v(x) from y
    matrix = np.array([[g_in + y_c + s * stage.cvg, -y_c],
                       [stage.gm - y_c, y_c + stage.load_conductance + s * stage.cout]])
    drive = np.array([1 / stage.inputs[0], 0.0])
    return complex(np.linalg.solve(matrix, drive)[1])


def transfer_error(stage, coefficient, frequency=BAND_HZ):
    """Gain error (dB) and phase error (deg) against the ideal -k/(s Ts) of the loop model."""
    ideal = -coefficient / (2j * math.pi * frequency * TS)
    ratio = response(stage, frequency) / ideal
    return 20 * math.log10(abs(ratio)), math.degrees(math.atan2(ratio.imag, ratio.real))


def low_frequency_error(stage):
    """Effective C multiplier 1 + 1/(gm R) + 1/A and the leak pole (Hz) of the node model."""
    multiplier = 1 + stage.gm_error + 1 / stage.in_circuit_gain
    g_in = sum(1 / r for r in stage.inputs)
    pole = g_in / (stage.in_circuit_gain * stage.c * multiplier) / (2 * math.pi)
    return multiplier, pole


# noise referred to the input

@dataclass
class NoiseRow:
    name: str
    power: float


def band_average(*terms):
    """Mean over the band of a polynomial in w, given as (coefficient, power of w) terms."""
    return sum(value * (2 * math.pi * BAND_HZ) ** power / (power + 1) for value, power in terms)


def noise_budget(r1, vfs, tau1, tau2, temp, ota_density, dac_density, ota2_density, r2, dac2_density,
                 resonator, reference):
    """Differential in-band noise (V^2) referred to the input, one row per source.

    Densities are differential V^2/Hz (OTAs) or summed A^2/Hz of the sources on both sides (DACs),
    tau1 and tau2 are the first two integrators' time constants, and reference is the in-band
    power of the filtered reference current, already weighted by the signal, in A^2."""
    for label, value in (("R1", r1), ("VFS", vfs), ("tau1", tau1), ("tau2", tau2), ("R2", r2),
                         ("resonator", resonator)):
        positive(label, value)
    for label, value in (("OTA density", ota_density), ("DAC density", dac_density),
                         ("second OTA density", ota2_density), ("second DAC density", dac2_density),
                         ("reference", reference)):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise ChainError(f"{label} must be zero or positive, got {value!r}")
    kt = BOLTZMANN * (temp + KELVIN)

    # stage 1 sees currents at its virtual ground as R1 times them, and the OTA through 1 + s tau1
    first_ota = band_average(((1 + r1 / resonator) ** 2, 0), (tau1 ** 2, 2))
    # stage 2 inputs reach the modulator input through 1/|H1| = w tau1
    second = band_average((tau1 ** 2, 2))
    second_ota = band_average((tau1 ** 2, 2), (tau1 ** 2 * tau2 ** 2, 4))
    rows = [
        NoiseRow("R1, both sides", 8 * kt * r1 * BAND_HZ),
        NoiseRow("first OTA", ota_density * first_ota * BAND_HZ),
        NoiseRow("first DAC cell", dac_density * r1 ** 2 * BAND_HZ),
        NoiseRow("DAC reference, filtered", reference * r1 ** 2),
        NoiseRow("resonator resistor into stage 1", 8 * kt / resonator * r1 ** 2 * BAND_HZ),
        NoiseRow("R2, both sides", 8 * kt * r2 * second * BAND_HZ),
        NoiseRow("second DAC cell", dac2_density * r2 ** 2 * second * BAND_HZ),
        NoiseRow("second OTA", ota2_density * second_ota * BAND_HZ),
    ]
    return rows


def signal_power(vfs, amplitude):
    return (amplitude * vfs / 2) ** 2 / 2


# corner figures

@dataclass
class Corners:
    """gm1 and input capacitance of the OTA's input device at each process and temperature."""
    gm: dict
    cin: dict

    def __post_init__(self):
        for key in corners():
            for label, table in (("gm1", self.gm), ("input capacitance", self.cin)):
                if key not in table:
                    raise ChainError(f"{label} is missing at {key[0]}, {key[1]:g} C")
                positive(f"{label} at {key[0]}, {key[1]:g} C", table[key])

    def least_gm(self):
        return min(self.gm.values())

    def largest_cin(self):
        return max(self.cin.values())


def ratio_to_nominal(card, width, length, process, temp):
    res = RES_CORNER[process]
    return card.segment(width, length, res, temp) / card.segment(width, length, "nom", NOMINAL[1])


def r2_for_gain(corner_figures, card, width, length, segment_ohm, least_gain=100.0, ota_gain_db=60.0):
    """Fewest unit segments of R2 for which gm1 (R2 || Rout) reaches least_gain at every corner,
    with Rout at the OTA's own gain floor, and the lowest in-circuit gain found."""
    positive("least in-circuit gain", least_gain)
    ota_gain = 10 ** (ota_gain_db / 20)
    if ota_gain <= least_gain:
        raise ChainError(f"an OTA of {ota_gain_db} dB cannot give an in-circuit gain of {least_gain}")
    for segments in range(1, 1000):
        gains = {}
        for process, temp in corners():
            gm = corner_figures.gm[(process, temp)]
            r2 = segments * segment_ohm * ratio_to_nominal(card, width, length, process, temp)
            gains[(process, temp)] = gm / (1 / r2 + gm / ota_gain)
        lowest = min(gains, key=gains.get)
        if gains[lowest] >= least_gain:
            return segments, lowest, gains[lowest]
    raise ChainError("no R2 of fewer than 1000 segments reaches the in-circuit gain")


# shared trim

@dataclass
class Trim:
    """Binary trim: C = LSB (base + code) units, with base fixed units, spanning about low to high."""
    bits: int
    low: float = loop.TRIM_LOW
    high: float = loop.TRIM_HIGH

    def __post_init__(self):
        if not isinstance(self.bits, int) or isinstance(self.bits, bool) or not 1 <= self.bits <= 12:
            raise ChainError(f"trim bits must be a whole number from 1 to 12, got {self.bits!r}")
        if not 0 < self.low < 1 < self.high:
            raise ChainError(f"the trim range ({self.low}, {self.high}) must hold the nominal C")

    @property
    def codes(self):
        return 2 ** self.bits

    @property
    def units_per_lsb(self):
        """Nominal C in LSBs."""
        return (self.codes - 1) / (self.high - self.low)

    @property
    def base(self):
        """Fixed LSBs that are always switched in."""
        return round(self.low * self.units_per_lsb)

    @property
    def step(self):
        return 1 / self.units_per_lsb

    def factors(self):
        return (self.base + np.arange(self.codes)) / self.units_per_lsb

    @property
    def bottom_half_step(self):
        return self.step / (2 * self.factors()[0])

    def code(self, tau):
        """Code whose factor brings the time constant tau (of nominal) closest to 1, and the residual."""
        positive("time constant", tau)
        factors = self.factors()
        code = int(np.argmin(np.abs(tau * factors - 1)))
        residual = tau * factors[code] - 1
        if abs(residual) > self.step / (2 * factors[code]) + 1e-12:
            raise ChainError(f"a time constant of {tau:.4f} of nominal is outside what the trim "
                             f"from {self.low} to {self.high} corrects")
        return code, residual


def drift_allowance(trim, card, snr_window, gain_row_db, in_circuit_slope, res, temps=TEMPERATURES):
    """Kelvin the die may move with the code held: the smaller of the SNR window and the gain row's
    share less the systematic in-circuit drift, with half the bottom-code step taken off, over the
    resistor's steepest coefficient."""
    low, high = snr_window
    if not low < 1 < high:
        raise ChainError(f"the SNR window ({low}, {high}) must hold the nominal RC")
    positive("gain row", gain_row_db)
    gain_share = 10 ** (gain_row_db / 20) - 1
    window = min(1 - low, high - 1)
    steepest = max(abs(card.coefficient(r, t)) for r in res for t in np.linspace(min(temps), max(temps), 34))
    if not math.isfinite(in_circuit_slope) or in_circuit_slope < 0:
        raise ChainError(f"the in-circuit slope must be zero or positive, got {in_circuit_slope!r}")

    # the in-circuit term grows with the drift itself, so solve for the drift
    drift = 0.0
    for _ in range(50):
        systematic = in_circuit_slope * drift
        allowed = min(window, gain_share - systematic) - trim.bottom_half_step
        if allowed <= 0:
            return 0.0, steepest, systematic
        drift = allowed / steepest
    return drift, steepest, in_circuit_slope * drift


# the chain that can be drawn

UNIT_WIDTH = 0.69
UNIT_LENGTH = 0.6
UNIT_GRID = 0.005


@dataclass
class Options:
    """Design choices of the chain, each stated with its reason in the loop model document."""
    vfs: float = 1.0
    ota_gain_db: float = 60.0
    least_gain: float = 100.0
    cin_ratio: float = 5.0
    least_gm_r: float = 40.0
    phase_limit_deg: float = 5.0
    phase_margin_deg: float = 0.5
    gain_row_db: float = 0.5
    least_drift_k: float = 10.0
    noise_margin_db: float = 6.0
    noise_temp: float = 125.0
    cout: float = 0.25e-12
    r1_segments: int = 0


@dataclass
class NoiseInputs:
    """Densities the budget needs: the OTA's (differential V^2/Hz) and the DAC sources' per ampere."""
    ota: float
    dac_per_ampere: float
    reference_amplifier: float = (20e-9) ** 2
    reference_ratio: int = 4
    reference_corner_hz: float = 10e3

    def __post_init__(self):
        for label in ("ota", "dac_per_ampere", "reference_amplifier", "reference_corner_hz"):
            positive(label, getattr(self, label))
        if not isinstance(self.reference_ratio, int) or self.reference_ratio < 1:
            raise ChainError(f"the reference ratio must be a whole number of at least 1, got {self.reference_ratio!r}")


@dataclass
class StageDesign:
    name: str
    coefficient: float
    r: float
    c: float
    lsb_units: int
    units: float
    inputs: tuple
    loads: tuple
    multiplier: float
    gm_error: float
    least_gain: float
    gain_corner: tuple
    dac_current: float
    drawable: bool
    why: str = ""


@dataclass
class Design:
    chain: object
    options: object
    r1_segments: int
    r2_segments: int
    segment_ohm: float
    unit_side: float
    unit: float
    trim: Trim
    calibration: float
    drift: float
    steepest: float
    systematic: float
    stages: list
    resonators: tuple
    scale: list
    budget: list
    allowance: float
    quantisation: float
    signal: float
    taus: dict
    dac_reference: dict
    bits_candidates: list
    notes: dict = field(default_factory=dict)

    @property
    def thermal(self):
        return sum(row.power for row in self.budget)

    def snr_db(self, peak_snr_db):
        return peak_snr_db - 10 * math.log10(1 + self.thermal / self.quantisation)

    @property
    def front(self):
        return sum(row.power for row in self.budget[:FRONT_ROWS])


FRONT_ROWS = 5


def resistor_at(card, ohm, process, temp):
    return ohm * ratio_to_nominal(card, UNIT_WIDTH, UNIT_LENGTH, process, temp)


def stage_at(card, figures, inputs, c, loads, options, process, temp):
    """The node model of a stage with its resistors at one corner."""
    gm = figures.gm[(process, temp)]
    rout = 10 ** (options.ota_gain_db / 20) / gm
    return Stage(inputs=tuple(resistor_at(card, r, process, temp) for r in inputs), c=c, gm=gm, rout=rout,
                 loads=tuple(resistor_at(card, r, process, temp) for r in loads))


def least_gain_of(card, figures, inputs, c, loads, options):
    """Lowest in-circuit gain over the corners, and where."""
    gains = {key: stage_at(card, figures, inputs, c, loads, options, *key).in_circuit_gain for key in corners()}
    lowest = min(gains, key=gains.get)
    return gains[lowest], lowest


def unit_side_for(mim, capacitance, grid=UNIT_GRID):
    """Smallest square unit side (um, on the grid) of at least the given nominal capacitance."""
    positive("unit capacitance", capacitance)
    side = math.sqrt(capacitance / mim.area["nom"]) - mim.grow["nom"]
    return round(max(grid, math.ceil(side / grid - 1e-9) * grid), 3)


def drawing_faults(c, lsb_units, unit, r, segment, cin, options):
    """Why a stage cannot be drawn: C under cin_ratio input capacitances, a trim step under one
    unit, or R under one unit segment."""
    reasons = []
    if c < options.cin_ratio * cin * (1 - 1e-9):
        reasons.append(f"C under {options.cin_ratio:g} OTA input capacitances")
    if not lsb_units >= 1 - 1e-9:
        reasons.append("trim step under one unit")
    if r < segment * (1 - 1e-9):
        reasons.append("R under one unit segment")
    return reasons


def trim_covers(trim, taus):
    try:
        for tau in taus:
            trim.code(tau)
    except ChainError:
        return False
    return True


def in_circuit_slope(card, figures, inputs, c, loads, options):
    """Steepest relative change per kelvin of a stage's 1 + 1/(gm R) + 1/A multiplier."""
    slope = 0.0
    for process in PROCESSES:
        values = [low_frequency_error(stage_at(card, figures, inputs, c, loads, options, process, t))[0]
                  for t in TEMPERATURES]
        for index in range(len(TEMPERATURES) - 1):
            span = TEMPERATURES[index + 1] - TEMPERATURES[index]
            slope = max(slope, abs(math.log(values[index + 1] / values[index])) / span)
    return slope


def _stages(chain, card, mim, figures, options, trim, least_unit, r1, r2, r_min, cin):
    """Every stage's R and C from the floors, in three passes so each stage sees its final loads.

    The unit is grown from least_unit, on the drawing grid, until C1 is as near a whole number of
    LSBs as the grid allows. The code at nominal then scales every C by target/C1, so every R and
    DAC current is sized for that effective C."""
    multipliers = [1.0] * 4
    for _ in range(3):
        working = chain
        scale = [1.0] * 4
        target = TS / (working.b * r1 * multipliers[0])
        lsb_counts = [max(1, math.floor(target / (trim.units_per_lsb * least_unit)))]
        exact = side_of(mim, target / (lsb_counts[0] * trim.units_per_lsb))
        side = round(max(round(exact / UNIT_GRID) * UNIT_GRID, side_of(mim, least_unit) - 1e-9), 3)
        unit = mim.unit(side, "nom")
        c1 = lsb_counts[0] * trim.units_per_lsb * unit
        rounding = c1 / target
        floor = max(options.cin_ratio * cin, trim.units_per_lsb * unit)
        capacitors, resistors = [c1], [r1]
        for stage in (1, 2, 3):
            k_in = working.inputs(stage)[0][1]
            fixed = r2 if stage == 1 else None
            c = max(floor, TS / (k_in * (fixed or r_min) * multipliers[stage]))
            count = math.ceil(c / (trim.units_per_lsb * unit) - 1e-9)
            c = count * trim.units_per_lsb * unit
            r = fixed or TS / (k_in * c / rounding * multipliers[stage])
            if fixed or r < r_min:
                r = fixed or r_min
            k_new = TS / (r * c / rounding * multipliers[stage])
            factors = [1.0] * 4
            factors[stage] = k_new / k_in
            working = working.scaled(factors)
            scale[stage] = k_new / k_in
            lsb_counts.append(count)
            capacitors.append(c)
            resistors.append(r)
        resonators = (TS / (working.g[0] * capacitors[0] / rounding * multipliers[0]),
                      TS / (working.g[1] * capacitors[2] / rounding * multipliers[2]))
        inputs = [(resistors[0], resonators[0]), (resistors[1],), (resistors[2], resonators[1]), (resistors[3],)]
        loads = [(resistors[1],), (resistors[2], resonators[0]), (resistors[3],), (resonators[1],)]
        multipliers = [low_frequency_error(stage_at(card, figures, inputs[i], capacitors[i], loads[i], options,
                                                    *NOMINAL))[0] for i in range(4)]
    return dict(chain=working, scale=scale, lsb_counts=lsb_counts, capacitors=capacitors, resistors=resistors,
                resonators=resonators, inputs=inputs, loads=loads, multipliers=multipliers, unit=unit, side=side,
                floor=floor, rounding=rounding)


def _taus(card, mim, figures, options, unit_side, built):
    """First integrator's time constant against nominal at each corner, C and in-circuit terms included."""
    found = {}
    for process, temp in corners():
        c_ratio = mim.unit(unit_side, RES_CORNER[process]) / mim.unit(unit_side, "nom")
        stage = stage_at(card, figures, built["inputs"][0], built["capacitors"][0], built["loads"][0], options,
                         process, temp)
        r_ratio = ratio_to_nominal(card, UNIT_WIDTH, UNIT_LENGTH, process, temp)
        found[(process, temp)] = r_ratio * c_ratio * low_frequency_error(stage)[0] / built["multipliers"][0] \
            * built["rounding"]
    return found


def side_of(mim, unit):
    return math.sqrt(unit / mim.area["nom"]) - mim.grow["nom"]


def design_for(chain, card, mim, figures, noise, peak_amplitude, peak_snr_db, snr_window, study_bits, r1_segments,
               options=None):
    """The chain with R1 of the given number of unit segments."""
    options = options or Options()
    vfs = positive("VFS", options.vfs)
    if not isinstance(r1_segments, int) or r1_segments < 1:
        raise ChainError(f"R1 needs a whole number of unit segments, got {r1_segments!r}")
    kt = BOLTZMANN * (options.noise_temp + KELVIN)
    segment = card.segment(UNIT_WIDTH, UNIT_LENGTH, "nom", NOMINAL[1])
    signal = signal_power(vfs, positive("peak amplitude", peak_amplitude))
    quantisation = signal / 10 ** (peak_snr_db / 10)
    cin = figures.largest_cin()
    r1 = r1_segments * segment

    # R2 from the in-circuit gain, and the least R of the later stages from their own gm R
    r2_segments, _, _ = r2_for_gain(figures, card, UNIT_WIDTH, UNIT_LENGTH, segment, options.least_gain,
                                    options.ota_gain_db)
    r2 = r2_segments * segment
    r_lowest = min(ratio_to_nominal(card, UNIT_WIDTH, UNIT_LENGTH, p, t) for p, t in corners())
    r_min = options.least_gm_r / (figures.least_gm() * r_lowest)

    # trim: fewest bits from the SNR study up that give the drift; unit from the C floor
    bits_candidates = []
    chosen = None
    for bits in range(study_bits, 11):
        trim = Trim(bits)
        least_unit = mim.unit(unit_side_for(mim, options.cin_ratio * cin / trim.units_per_lsb), "nom")
        built = _stages(chain, card, mim, figures, options, trim, least_unit, r1, r2, r_min, cin)
        side = built["side"]
        taus = _taus(card, mim, figures, options, side, built)
        if not trim_covers(trim, taus.values()):
            bits_candidates.append((bits, side, None, "the trim range does not cover every corner"))
            continue
        slope = in_circuit_slope(card, figures, built["inputs"][0], built["capacitors"][0], built["loads"][0],
                                 options)
        drift, steepest, systematic = drift_allowance(trim, card, snr_window, options.gain_row_db, slope,
                                                      ("nom", "high", "low"))
        bits_candidates.append((bits, side, drift, ""))
        if drift >= options.least_drift_k:
            chosen = (trim, side, built, taus, drift, steepest, systematic)
            break
    if chosen is None:
        raise ChainError(f"no trim of {study_bits} to 10 bits covers the corners with a drift of "
                         f"{options.least_drift_k} K")
    trim, side, built, taus, drift, steepest, systematic = chosen
    working = built["chain"]

    # stages
    stages = []
    for index, name in enumerate(("first", "second", "third", "fourth")):
        c, r = built["capacitors"][index], built["resistors"][index]
        least, corner = least_gain_of(card, figures, built["inputs"][index], c, built["loads"][index], options)
        nominal = stage_at(card, figures, built["inputs"][index], c, built["loads"][index], options, *NOMINAL)
        reasons = drawing_faults(c, built["lsb_counts"][index], built["unit"], r, segment, cin, options)
        current = working.a[index] * c / built["rounding"] * built["multipliers"][index] * vfs / 2 / TS
        stages.append(StageDesign(
            name=name, coefficient=working.inputs(index)[0][1], r=r, c=c, lsb_units=built["lsb_counts"][index],
            units=c / built["unit"], inputs=built["inputs"][index], loads=built["loads"][index],
            multiplier=built["multipliers"][index], gm_error=nominal.gm_error, least_gain=least,
            gain_corner=corner, dac_current=current, drawable=not reasons, why=", ".join(reasons)))

    # noise budget at the noise temperature
    tau = [TS / working.inputs(index)[0][1] for index in range(4)]
    r_dac = noise.reference_ratio * r1
    reference_density = noise.reference_ratio ** 2 * (4 * kt / r_dac + noise.reference_amplifier / r_dac ** 2) \
        + noise.reference_ratio * noise.dac_per_ampere * stages[0].dac_current
    reference = peak_amplitude ** 2 / 2 * reference_density * math.pi / 2 * noise.reference_corner_hz
    budget = noise_budget(r1, vfs, tau[0], tau[1], options.noise_temp, noise.ota,
                          noise.dac_per_ampere * stages[0].dac_current, noise.ota, built["resistors"][1],
                          noise.dac_per_ampere * stages[1].dac_current, built["resonators"][0], reference)
    budget.append(NoiseRow("R3, both sides", 8 * kt * built["resistors"][2]
                           * band_average((tau[0] ** 2 * tau[1] ** 2, 4)) * BAND_HZ))
    budget.append(NoiseRow("R4, both sides", 8 * kt * built["resistors"][3]
                           * band_average((tau[0] ** 2 * tau[1] ** 2 * tau[2] ** 2, 6)) * BAND_HZ))

    # DAC full-scale current from V_REF across R_DAC, per corner
    v_ref = vfs / 2
    dac = dict(r_dac=r_dac, v_ref=v_ref, ratio=noise.reference_ratio, reference_density=reference_density,
               current={key: noise.reference_ratio * v_ref / resistor_at(card, r_dac, *key) for key in corners()},
               full_scale={key: 2 * noise.reference_ratio * v_ref / resistor_at(card, r_dac, *key)
                           * resistor_at(card, r1, *key) for key in corners()})
    return Design(chain=working, options=options, r1_segments=r1_segments, r2_segments=r2_segments,
                  segment_ohm=segment, unit_side=side, unit=built["unit"], trim=trim,
                  calibration=built["rounding"], drift=drift,
                  steepest=steepest, systematic=systematic, stages=stages, resonators=built["resonators"],
                  scale=built["scale"], budget=budget,
                  allowance=quantisation / 10 ** (options.noise_margin_db / 10), quantisation=quantisation,
                  signal=signal, taus=taus, dac_reference=dac, bits_candidates=bits_candidates,
                  notes=dict(floor=built["floor"], r_min=r_min, tau=tau, cin=cin))


def worst_transfer(design_, card, mim, figures):
    """Gain and phase error of the first integrator at 2.5 MHz with the calibrated code, worst over
    the corners by magnitude, each with its corner."""
    results = {key: transfer_at(design_, card, mim, figures, *key, cout=design_.options.cout) for key in corners()}
    gain = max(results, key=lambda key: abs(results[key][0]))
    phase = max(results, key=lambda key: abs(results[key][1]))
    return (results[gain][0], gain), (results[phase][1], phase), results


def design(chain, card, mim, figures, noise, peak_amplitude, peak_snr_db, snr_window, study_bits, options=None,
           most_segments=20):
    """R1 of the fewest unit segments that hold the phase row at every corner with its margin, and
    the chain around it; returns the design and one study row per R1 tried."""
    options = options or Options()
    target = positive("phase limit", options.phase_limit_deg) - options.phase_margin_deg
    if target <= 0:
        raise ChainError(f"a phase margin of {options.phase_margin_deg} deg leaves nothing of the limit")
    study = []
    chosen = None
    counts = [options.r1_segments] if options.r1_segments else range(1, most_segments + 1)
    for count in counts:
        try:
            found = design_for(chain, card, mim, figures, noise, peak_amplitude, peak_snr_db, snr_window,
                               study_bits, count, options)
        except ChainError as error:
            study.append(dict(segments=count, error=str(error)))
            continue
        (gain, _), (phase, corner), _ = worst_transfer(found, card, mim, figures)
        study.append(dict(segments=count, r1=count * found.segment_ohm, front=found.front, thermal=found.thermal,
                          snr_db=found.snr_db(peak_snr_db), gain_db=gain, phase_deg=phase, phase_corner=corner,
                          bits=found.trim.bits, drift=found.drift, c1=found.stages[0].c,
                          current=found.stages[0].dac_current))
        if chosen is None and abs(phase) <= target:
            chosen = found
            if not options.r1_segments:
                break
    if chosen is None:
        raise ChainError(f"no R1 of up to {most_segments} segments holds the phase error within {target} deg")
    return chosen, study


# the loop with every stage's in-circuit errors

def loop_errors(design_, card, mim, figures, process, temp):
    """Per-stage RC factor, in-circuit gain and 1/(gm R) term at one corner, with the shared code
    that the first integrator's replica finds there."""
    options = design_.options
    rc = ratio_to_nominal(card, UNIT_WIDTH, UNIT_LENGTH, process, temp) \
        * mim.unit(design_.unit_side, RES_CORNER[process]) / mim.unit(design_.unit_side, "nom")
    code = calibrated_code(design_, card, mim, figures, process, temp)
    factor = float(design_.trim.factors()[code])
    rcs, gains, errors = [], [], []
    for stage in design_.stages:
        model = stage_at(card, figures, stage.inputs, stage.c, stage.loads, options, process, temp)
        rcs.append(rc * factor * design_.calibration / stage.multiplier)
        gains.append(model.in_circuit_gain)
        errors.append(model.gm_error)
    return dict(rc=rcs, gain=gains, gm_error=errors, code=code, factor=factor)


# first integrator at any temperature, with a code found or held

def gm_at(figures, process, temp):
    """gm1 between the three temperatures, linear in temperature."""
    return float(np.interp(temp, TEMPERATURES, [figures.gm[(process, t)] for t in TEMPERATURES]))


def first_stage_at(design_, card, mim, figures, process, temp, factor=1.0, cout=0.0):
    """Node model of the first integrator at one corner, with the trim factor applied to C1."""
    stage = design_.stages[0]
    gm = gm_at(figures, process, temp)
    c_ratio = mim.unit(design_.unit_side, RES_CORNER[process]) / mim.unit(design_.unit_side, "nom")
    cvg = float(np.interp(temp, TEMPERATURES, [figures.cin[(process, t)] for t in TEMPERATURES]))
    return Stage(inputs=tuple(resistor_at(card, r, process, temp) for r in stage.inputs),
                 c=stage.c * c_ratio * factor, gm=gm, rout=10 ** (design_.options.ota_gain_db / 20) / gm,
                 cout=cout, cvg=cvg, loads=tuple(resistor_at(card, r, process, temp) for r in stage.loads))


def calibrated_code(design_, card, mim, figures, process, temp):
    """Code a replica of the first integrator finds: its low-frequency time constant closest to nominal."""
    stage = first_stage_at(design_, card, mim, figures, process, temp)
    tau = stage.c * stage.inputs[0] * low_frequency_error(stage)[0]
    code, _ = design_.trim.code(tau * design_.chain.b / TS)
    return code


def transfer_at(design_, card, mim, figures, process, temp, code=None, cout=0.0):
    """Gain (dB) and phase (deg) error of the first integrator at 2.5 MHz with a code, found here by default."""
    if code is None:
        code = calibrated_code(design_, card, mim, figures, process, temp)
    factor = float(design_.trim.factors()[code])
    stage = first_stage_at(design_, card, mim, figures, process, temp, factor, cout)
    return transfer_error(stage, design_.chain.b)


def held_code_errors(design_, card, mim, figures):
    """Worst gain error with the code held over the stated drift, from each calibration temperature."""
    worst = (0.0, None)
    for process in PROCESSES:
        for t_cal in TEMPERATURES:
            code = calibrated_code(design_, card, mim, figures, process, t_cal)
            for sign in (-1, 1):
                temp = float(min(max(t_cal + sign * design_.drift, TEMPERATURES[0]), TEMPERATURES[-1]))
                gain, _ = transfer_at(design_, card, mim, figures, process, temp, code, design_.options.cout)
                if abs(gain) > abs(worst[0]):
                    worst = (gain, (process, t_cal, temp))
    return worst


def node_loop(design_, card, mim, figures, process, temp, code=None, ideal_ota=False):
    """The modulator loop with each integrator as its two nodes (virtual ground and output) at one
    corner: R, C, the OTA's gm, Rout, own output capacitance and the virtual-ground capacitance,
    the shared code from the replica, and DAC currents that follow R through the reference.

    Voltages are in units of VFS/2 and time in clock periods. Each stage's logical output is minus
    its physical output, because a differential integrator inverts for free by crossing wires."""
    options = design_.options
    chain = design_.chain
    if code is None:
        code = calibrated_code(design_, card, mim, figures, process, temp)
    factor = float(design_.trim.factors()[code])
    c_ratio = mim.unit(design_.unit_side, RES_CORNER[process]) / mim.unit(design_.unit_side, "nom")
    r_ratio = ratio_to_nominal(card, UNIT_WIDTH, UNIT_LENGTH, process, temp)
    # an ideal OTA keeps a femtofarad on each node, so the mass matrix stays regular
    boost = 1e4 if ideal_ota else 1.0
    gm = figures.gm[(process, temp)] * boost
    rout = 10 ** (options.ota_gain_db / 20) / figures.gm[(process, temp)] * boost
    cvg = 1e-15 if ideal_ota else figures.cin[(process, temp)]
    cout = 1e-15 if ideal_ota else options.cout
    size = 8
    mass = np.zeros((size, size))
    stiffness = np.zeros((size, size))
    b_in = np.zeros(size)
    b_dac = np.zeros((size, 1))
    for index, stage in enumerate(design_.stages):
        x, y = 2 * index, 2 * index + 1
        c = stage.c * c_ratio * factor
        mass[x, x], mass[x, y], mass[y, x], mass[y, y] = cvg + c, -c, -c, cout + c

        # resistive inputs: the logical source, signed, through each resistor into the virtual ground
        for (source, coefficient), ohm in zip(chain.inputs(index), stage.inputs):
            conductance = 1 / (ohm * r_ratio)
            stiffness[x, x] -= conductance
            if source < 0:
                b_in[x] += math.copysign(conductance, coefficient)
            else:
                stiffness[x, 2 * source + 1] -= math.copysign(conductance, coefficient)

        # OTA and loads on the output
        stiffness[y, x] -= gm
        stiffness[y, y] -= 1 / rout + sum(1 / (ohm * r_ratio) for ohm in stage.loads)

        # DAC current, set by the reference against R_DAC
        b_dac[x, 0] = -chain.a[index] * stage.c / design_.calibration * stage.multiplier / TS / r_ratio
    a = TS * np.linalg.solve(mass, stiffness)
    b_in = TS * np.linalg.solve(mass, b_in)
    b_dac = TS * np.linalg.solve(mass, b_dac)
    out = np.zeros(size)
    out[7] = -1.0
    # the logical outputs are minus the physical ones, so every source above reads -y
    flip = np.eye(size)
    for index in range(4):
        flip[2 * index + 1, 2 * index + 1] = -1.0
    a = flip @ a @ flip
    b_in = flip @ b_in
    b_dac = flip @ b_dac
    out = out @ flip
    return loop.Loop(a=a, b_in=b_in, b_dac=b_dac, delays=(chain.delay,), c=out, d_dac=[-chain.k0],
                     name=f"nodes at {process} {temp:g} C", states=tuple(
                         name for index in range(4) for name in (f"vx{index + 1}", f"x{index + 1}")),
                     notes=dict(outputs=[1, 3, 5, 7], code=code))


def loop_outcome(model, label="", value=float("nan"), dbfs=loop.STUDY_DBFS):
    runs = loop.sweep(model, loop.amplitudes(dbfs))
    try:
        best = loop.peak(runs).snr_db
    except LoopError:
        best = float("nan")
    return loop.Outcome(label=label, value=value, peak_snr_db=best, limit=loop.stable_limit(runs))
