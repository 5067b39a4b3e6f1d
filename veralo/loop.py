"""Sigma-delta loop model"""

import math
from dataclasses import dataclass, field, replace

import numpy as np
from scipy import linalg, signal

FS_HZ = 125e6
OSR = 25
POINTS = 16384
SIGNAL_BIN = 81

# Reconfigurable sigma delta ADC paper, section 2 and Table 1
PAPER_A = (1.0, 4.6, 14.7, 21.1)
PAPER_D = 23.2
# the same paper, section 4 and Table 4 (5 MHz mode, post-layout); a comparison, never a pass mark
PUBLISHED_PEAK_SNR_DB = 72.89

# a state that grows this much from the second to the last quarter of a run, or passes the
# ceiling, diverges; a bounded run with more in-band noise than the floor is a limit cycle
BOUND_GROWTH = 4.0
BOUND_CEILING = 1e6
NOISE_FLOOR_DBFS = -40.0

# a record whose in-band noise lies this far below its tone holds only rounding, not noise
NOISELESS_DB = 200.0


class LoopError(ValueError):
    """A loop model input that is missing, garbled or outside what the model accepts."""


def _finite(name, values):
    array = np.asarray(values, dtype=float)
    if array.size == 0:
        raise LoopError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise LoopError(f"{name} holds a value that is not finite: {values!r}")
    return array


def check_coefficients(a, d):
    """Return the paper's loop coefficients as floats, or raise on a wrong length or value."""
    try:
        a = _finite("a1..a4", a)
        d = float(_finite("D", [d])[0])
    except (TypeError, ValueError) as error:
        if isinstance(error, LoopError):
            raise
        raise LoopError(f"coefficients are not numbers: a = {a!r}, D = {d!r}") from None
    if a.shape != (4,):
        raise LoopError(f"a1..a4 must hold exactly 4 values, got {a.size}")
    if np.any(a <= 0) or d < 0:
        raise LoopError(f"a1..a4 must be positive and D not negative, got a = {list(a)}, D = {d}")
    return a, d


def check_osr(osr):
    if not isinstance(osr, (int, float)) or not math.isfinite(osr) or osr < 2:
        raise LoopError(f"OSR must be a finite number of 2 or more, got {osr!r}")
    return osr


def band_edge_bin(points=POINTS, osr=OSR):
    """Last FFT bin inside the signal band, DC to Fs/(2 OSR)."""
    check_osr(osr)
    return int(math.floor(points / (2 * osr)))


@dataclass
class Loop:
    """A CT loop filter in state space, with time counted in clock periods.

    The comparator reads y = c.x + sum(d_j v_j) just before each clock edge. DAC path j
    drives b_dac[:, j] with the NRZ output delayed by delays[j] clock periods.
    """
    a: np.ndarray
    b_in: np.ndarray
    b_dac: np.ndarray
    delays: tuple
    c: np.ndarray
    d_dac: np.ndarray
    name: str = "loop"
    states: tuple = ()
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        self.a = np.atleast_2d(np.asarray(self.a, dtype=float))
        size = self.a.shape[0]
        if self.a.shape != (size, size):
            raise LoopError(f"{self.name}: A must be square, got {self.a.shape}")
        try:
            self.b_in = np.asarray(self.b_in, dtype=float).reshape(size)
            self.b_dac = np.asarray(self.b_dac, dtype=float).reshape(size, -1)
            self.c = np.asarray(self.c, dtype=float).reshape(size)
            self.d_dac = np.asarray(self.d_dac, dtype=float).reshape(-1)
        except ValueError as error:
            raise LoopError(f"{self.name}: b_in, b_dac and c must match the {size} states of A ({error})") from None
        self.delays = tuple(float(t) for t in self.delays)
        if len(self.delays) != self.b_dac.shape[1] or self.d_dac.size != len(self.delays):
            raise LoopError(f"{self.name}: one delay and one feedthrough are needed per DAC path")
        for name, values in (("A", self.a), ("b_in", self.b_in), ("b_dac", self.b_dac),
                             ("c", self.c), ("d_dac", self.d_dac), ("delays", self.delays)):
            _finite(f"{self.name}: {name}", values)
        if any(t < 0 for t in self.delays):
            raise LoopError(f"{self.name}: a DAC delay is negative: {self.delays}")
        if not self.states:
            self.states = tuple(f"x{i + 1}" for i in range(size))

    @property
    def size(self):
        return self.a.shape[0]


def _integral(a, b, span):
    """expm(A span) and the integral of expm(A t) b over 0..span, by one augmented exponential."""
    size = a.shape[0]
    width = b.shape[1]
    block = np.zeros((size + width, size + width))
    block[:size, :size] = a * span
    block[:size, size:] = b * span
    full = linalg.expm(block)
    return full[:size, :size], full[:size, size:]


@dataclass
class Sampled:
    """One clock period of a loop: x[n+1] = phi x[n] + sum_o gain[:, o] v[n-o] + forcing."""
    phi: np.ndarray
    gain: np.ndarray
    feed: list
    depth: int


def discretise(loop):
    """Advance the loop exactly over one clock period, split where the DAC pulses switch."""
    whole = [int(math.floor(t + 1e-12)) for t in loop.delays]
    fraction = [t - k if t - k > 1e-12 else 0.0 for t, k in zip(loop.delays, whole)]
    cuts = sorted({0.0, 1.0, *[f for f in fraction if f > 0]})
    depth = max(k + (1 if f > 0 else 0) for k, f in zip(whole, fraction))
    gain = np.zeros((loop.size, depth + 1))
    for start, stop in zip(cuts[:-1], cuts[1:]):
        rest, _ = _integral(loop.a, loop.b_dac, 1.0 - stop)
        _, pulse = _integral(loop.a, loop.b_dac, stop - start)
        for path, (k, f) in enumerate(zip(whole, fraction)):
            offset = k + 1 if start < f else k
            gain[:, offset] += rest @ pulse[:, path]
    phi, _ = _integral(loop.a, loop.b_dac, 1.0)
    feed = [(path, k + 1, loop.d_dac[path]) for path, k in enumerate(whole) if loop.d_dac[path] != 0]
    depth = max([depth] + [offset for _, offset, _ in feed])
    if gain.shape[1] < depth + 1:
        gain = np.hstack([gain, np.zeros((loop.size, depth + 1 - gain.shape[1]))])
    return Sampled(phi=phi, gain=gain, feed=feed, depth=depth)


def tone_forcing(loop, amplitude, signal_bin, points):
    """State increment over each period from the input amplitude*sin(2 pi bin n / points)."""
    omega = 2 * math.pi * signal_bin / points
    size = loop.size
    block = np.zeros((size + 2, size + 2))
    block[:size, :size] = loop.a
    block[:size, size] = loop.b_in
    block[size, size + 1] = omega
    block[size + 1, size] = -omega
    carry = linalg.expm(block)[:size, size:]
    steps = np.arange(points)
    phase = np.vstack([np.sin(omega * steps), np.cos(omega * steps)]) * amplitude
    return (carry @ phase).T


def grows(envelope):
    """True when a state peaks in the last quarter at more than BOUND_GROWTH times its peak in
    the second quarter: it has not settled into a bounded orbit."""
    envelope = np.asarray(envelope, dtype=float)
    if envelope.ndim != 2 or envelope.shape[0] != 4 or not np.all(np.isfinite(envelope)):
        raise LoopError("the state envelope must hold four finite quarters")
    return bool(np.any(envelope[3] > BOUND_GROWTH * np.maximum(envelope[1], 1e-30)))


@dataclass
class Run:
    """One single-bit run: output bits, comparator input and the state envelope."""
    amplitude: float
    v: np.ndarray
    y: np.ndarray
    peak: np.ndarray
    quarters: np.ndarray
    bounded: bool
    snr_db: float = float("nan")
    noise_dbfs: float = float("nan")

    @property
    def stable(self):
        return self.bounded and self.noise_dbfs < NOISE_FLOOR_DBFS


def simulate(loop, amplitude, signal_bin=SIGNAL_BIN, points=POINTS, sampled=None):
    """Run the single-bit loop for points clock periods, starting from rest."""
    if not math.isfinite(amplitude) or amplitude < 0:
        raise LoopError(f"input amplitude must be finite and not negative, got {amplitude}")
    sampled = sampled or discretise(loop)
    force = tone_forcing(loop, amplitude, signal_bin, points)
    phi, gain, depth = sampled.phi, sampled.gain, sampled.depth
    history = np.zeros(depth + 1)
    x = np.zeros(loop.size)
    c = loop.c
    feed = sampled.feed
    v = np.empty(points)
    y = np.empty(points)
    envelope = np.zeros((4, loop.size))
    quarter = max(points // 4, 1)
    bounded = True
    for n in range(points):
        level = c @ x
        for path, offset, weight in feed:
            level += weight * history[offset - 1]
        bit = 1.0 if level >= 0 else -1.0
        v[n] = bit
        y[n] = level
        history[1:] = history[:-1]
        history[0] = bit
        x = phi @ x + gain @ history + force[n]
        slot = min(n // quarter, 3)
        np.maximum(envelope[slot], np.abs(x), out=envelope[slot])
        if not np.all(np.abs(x) < BOUND_CEILING):
            bounded = False
            v[n + 1:] = np.nan
            y[n + 1:] = np.nan
            break
    bounded = bounded and not grows(envelope)
    return Run(amplitude=amplitude, v=v, y=y, peak=envelope.max(axis=0), quarters=envelope,
               bounded=bounded)


def pulse_response(loop, count, sampled=None):
    """Comparator input at the clock edges 0..count-1 after one DAC pulse of +1 at edge 0."""
    sampled = sampled or discretise(loop)
    history = np.zeros(sampled.depth + 1)
    x = np.zeros(loop.size)
    out = np.zeros(count)
    for n in range(count):
        level = loop.c @ x
        for path, offset, weight in sampled.feed:
            level += weight * history[offset - 1]
        out[n] = level
        history[1:] = history[:-1]
        history[0] = 1.0 if n == 0 else 0.0
        x = sampled.phi @ x + sampled.gain @ history
    return out


def closed_loop(loop, gain=1.0, sampled=None):
    """The sampled loop closed through a comparator of linear gain K, from its error e to v.

    The state is x[n] followed by v[n-1] .. v[n-depth], and v[n] = out.w[n] + e[n].
    """
    sampled = sampled or discretise(loop)
    size, depth = loop.size, sampled.depth
    total = size + depth
    out = np.zeros(total)
    out[:size] = gain * loop.c
    for path, offset, weight in sampled.feed:
        out[size + offset - 1] += gain * weight
    step = np.zeros((total, total))
    step[:size, :size] = sampled.phi
    for offset in range(1, depth + 1):
        step[:size, size + offset - 1] += sampled.gain[:, offset]
    drive = np.zeros(total)
    drive[:size] = sampled.gain[:, 0]
    if depth:
        drive[size] = 1.0
        for offset in range(1, depth):
            step[size + offset, size + offset - 1] = 1.0
    step += np.outer(drive, out)
    return step, drive, out


def closed_loop_poles(loop, gain=1.0, sampled=None):
    """Poles of the sampled NTF for a comparator of linear gain K."""
    step, _, _ = closed_loop(loop, gain, sampled)
    return np.linalg.eigvals(step)


def ntf(loop, omega, gain=1.0, sampled=None):
    """Sampled NTF at normalised angular frequencies (pi is Fs/2)."""
    step, drive, out = closed_loop(loop, gain, sampled)
    omega = np.atleast_1d(np.asarray(omega, dtype=float))
    eye = np.eye(step.shape[0])
    return np.array([1.0 + out @ np.linalg.solve(np.exp(1j * w) * eye - step, drive) for w in omega])


def out_of_band_gain(loop, gain=1.0, sampled=None, points=2048):
    omega = np.linspace(0, math.pi, points)
    return float(np.max(np.abs(ntf(loop, omega, gain, sampled))))


# spectrum and SNR

def hann(points):
    return 0.5 - 0.5 * np.cos(2 * math.pi * np.arange(points) / points)


def spectrum(record):
    """One-sided power of a Hann-windowed record, scaled so a bin sum is a signal power."""
    record = np.asarray(record, dtype=float)
    window = hann(record.size)
    power = np.abs(np.fft.rfft(record * window)) ** 2
    return power * 2.0 / (record.size * np.sum(window ** 2))


def snr_db(record, signal_bin, osr=OSR):
    """SNR over DC to Fs/(2 OSR), leaving out the DC bins and the signal bins of the Hann window."""
    record = _finite("output record", record)
    points = record.size
    if points < 64 or points & (points - 1):
        raise LoopError(f"the record must hold a power of two of 64 or more samples, got {points}")
    edge = band_edge_bin(points, osr)
    if not 2 < signal_bin < edge - 1:
        raise LoopError(f"signal bin {signal_bin} is not inside the band (bins 3 to {edge - 2})")
    power = spectrum(record)
    noise = float(np.sum(power[noise_bins(points, signal_bin, osr)]))
    tone = float(np.sum(power[signal_bin - 1:signal_bin + 2]))
    if noise <= 0 or noise <= tone * 10 ** (-NOISELESS_DB / 10):
        raise LoopError(f"the record has no in-band noise above rounding (SNR over {NOISELESS_DB:g} dB); "
                        f"SNR is undefined")
    return 10 * math.log10(tone / noise)


def noise_bins(points, signal_bin, osr=OSR):
    edge = band_edge_bin(points, osr)
    return [k for k in range(2, edge + 1) if abs(k - signal_bin) > 1]


def inband_noise_db(record, signal_bin, osr=OSR):
    power = spectrum(record)
    return 10 * math.log10(float(np.sum(power[noise_bins(len(record), signal_bin, osr)])))


def predicted_noise_db(loop, run, signal_bin, osr=OSR):
    """In-band noise from |NTF|^2 with the comparator gain and error power of the run itself."""
    v, y = run.v, run.y
    gain = float(np.dot(v, y) / np.dot(y, y))
    error = v - gain * y
    variance = float(np.mean(error ** 2))
    points = len(v)
    bins = np.array(noise_bins(points, signal_bin, osr))
    shaped = np.abs(ntf(loop, 2 * math.pi * bins / points, gain)) ** 2
    return 10 * math.log10(variance * float(np.sum(shaped)) * 2.0 / points), gain


# amplitude sweeps

def sweep(loop, amplitudes, signal_bin=SIGNAL_BIN, points=POINTS, osr=OSR):
    sampled = discretise(loop)
    runs = []
    for amplitude in amplitudes:
        run = simulate(loop, amplitude, signal_bin, points, sampled)
        if run.bounded:
            measure(run, signal_bin, osr)
        runs.append(run)
    return runs


def measure(run, signal_bin=SIGNAL_BIN, osr=OSR):
    """Fill in the SNR and the in-band noise of a bounded run, relative to a full-scale sine."""
    run.snr_db = snr_db(run.v, signal_bin, osr)
    run.noise_dbfs = inband_noise_db(run.v, signal_bin, osr) - 10 * math.log10(0.5)
    return run


def peak(runs):
    """The stable run of greatest SNR."""
    good = [run for run in runs if run.stable and math.isfinite(run.snr_db)]
    if not good:
        raise LoopError("no stable run to take a peak SNR from")
    return max(good, key=lambda run: run.snr_db)


def stable_limit(runs):
    """Greatest amplitude up to which every run of the sweep was stable; 0 if the first was not."""
    limit = 0.0
    for run in sorted(runs, key=lambda run: run.amplitude):
        if not run.stable:
            break
        limit = run.amplitude
    return limit


# the paper's loop

def paper_loop(alpha=1.0, wp=0.0, dt1=0.0, dt2=0.0, a=PAPER_A, d=PAPER_D):
    """Equation (3) as a CIFB chain; alpha is Ts over the coefficients' time unit, wp in that unit."""
    a, d = check_coefficients(a, d)
    for name, value in (("time unit ratio alpha", alpha), ("wp", wp), ("dt1", dt1), ("dt2", dt2)):
        if not math.isfinite(value) or value < 0 or (name.startswith("time") and value == 0):
            raise LoopError(f"{name} must be finite and {'positive' if name.startswith('time') else 'not negative'}, got {value}")
    matrix = np.zeros((5, 5))
    for stage in range(1, 5):
        matrix[stage, stage - 1] = 1.0
    matrix[4, 4] = -wp
    b_dac = np.zeros((5, 2))
    b_dac[4, 0] = -d
    b_dac[:4, 1] = -a
    b_in = np.zeros(5)
    b_in[0] = a[0]
    return Loop(a=alpha * matrix, b_in=alpha * b_in, b_dac=alpha * b_dac, delays=(dt1, dt1 + dt2),
                c=np.eye(5)[4], d_dac=np.zeros(2), name="paper",
                states=("x1", "x2", "x3", "x4", "y"),
                notes=dict(alpha=alpha, wp=wp, dt1=dt1, dt2=dt2))


def paper_ntf_ct(frequency, alpha=1.0, wp=0.0, dt1=0.0, dt2=0.0, a=PAPER_A, d=PAPER_D, gain=1.0):
    """Linearised NTF of equation (3) at frequencies given as fractions of Fs."""
    a, d = check_coefficients(a, d)
    s = 2j * math.pi * np.asarray(frequency, dtype=float) / alpha
    head = s ** 4 * (s + wp)
    poly = a[0] + a[1] * s + a[2] * s ** 2 + a[3] * s ** 3
    delay1 = np.exp(-s * alpha * dt1)
    delay2 = np.exp(-s * alpha * (dt1 + dt2))
    return head / (head + gain * (delay1 * d * s ** 4 + delay2 * poly))


def paper_ct_poles(wp=0.0, a=PAPER_A, d=PAPER_D):
    """Poles of equation (3) without the delays, in the coefficients' own time unit."""
    a, d = check_coefficients(a, d)
    return np.roots([1.0, wp + d, a[3], a[2], a[1], a[0]])


# the CIFB chain of four active-RC integrators

@dataclass
class Chain:
    """CIFB chain: b into integrator 1, DAC a1..a4, c1..c3 between stages, resonators g1 (x2 to x1)
    and g2 (x4 to x3), and a direct path k0 at the comparator; every DAC path is delayed by delay."""
    b: float
    a: tuple
    c: tuple
    g: tuple
    k0: float
    delay: float
    name: str = "chain"

    def __post_init__(self):
        self.a = tuple(float(v) for v in _finite(f"{self.name}: a1..a4", self.a))
        self.c = tuple(float(v) for v in _finite(f"{self.name}: c1..c3", self.c))
        self.g = tuple(float(v) for v in _finite(f"{self.name}: g1, g2", self.g))
        self.b, self.k0, self.delay = (float(_finite(f"{self.name}: {n}", [v])[0])
                                       for n, v in (("b", self.b), ("k0", self.k0), ("delay", self.delay)))
        if len(self.a) != 4 or len(self.c) != 3 or len(self.g) != 2:
            raise LoopError(f"{self.name}: a chain needs 4 DAC, 3 interstage and 2 resonator coefficients")
        if self.delay < 0 or self.delay > 1:
            raise LoopError(f"{self.name}: the DAC delay must lie within one clock period, got {self.delay}")

    def inputs(self, stage):
        """Resistive inputs of a stage as (source, coefficient); source -1 is the modulator input."""
        return [[(-1, self.b), (1, -self.g[0])], [(0, self.c[0])],
                [(1, self.c[1]), (3, -self.g[1])], [(2, self.c[2])]][stage]

    def unity_gain(self):
        """Each integrator's unity-gain frequency from its signal input, as a multiple of Fs."""
        return [abs(self.inputs(stage)[0][1]) / (2 * math.pi) for stage in range(4)]

    def conductance(self, stage):
        """Sum of the resistive input coefficients at the stage's virtual ground, in 1/Ts."""
        return sum(abs(value) for _, value in self.inputs(stage))

    def scaled(self, factors):
        """The chain with integrator i's output multiplied by factors[i]."""
        s = _finite(f"{self.name}: scale factors", factors)
        if s.shape != (4,) or np.any(s <= 0):
            raise LoopError(f"{self.name}: need 4 positive scale factors")
        return replace(self, b=self.b * s[0], a=tuple(np.array(self.a) * s),
                       c=(self.c[0] * s[1] / s[0], self.c[1] * s[2] / s[1], self.c[2] * s[3] / s[2]),
                       g=(self.g[0] * s[0] / s[1], self.g[1] * s[2] / s[3]), k0=self.k0 * s[3])

    def perturbed(self, name, factor):
        """The chain with one named coefficient (b, a1..a4, c1..c3, g1, g2, k0) times factor."""
        fields = {"b": ("b", None), "k0": ("k0", None)}
        fields.update({f"a{i + 1}": ("a", i) for i in range(4)})
        fields.update({f"c{i + 1}": ("c", i) for i in range(3)})
        fields.update({f"g{i + 1}": ("g", i) for i in range(2)})
        if name not in fields:
            raise LoopError(f"{self.name}: no coefficient named {name!r}")
        attribute, index = fields[name]
        if index is None:
            return replace(self, **{attribute: getattr(self, attribute) * factor})
        values = list(getattr(self, attribute))
        values[index] *= factor
        return replace(self, **{attribute: tuple(values)})

    def coefficient_names(self):
        names = ["b", "a1", "a2", "a3", "a4", "c1", "c2", "c3", "k0"]
        return names + [f"g{i + 1}" for i in range(2) if self.g[i] != 0]


def _per_stage(label, value, empty):
    """A scalar or four values, one per integrator; None gives empty for all four."""
    if value is None:
        return [empty] * 4
    values = list(value) if isinstance(value, (list, tuple, np.ndarray)) else [value] * 4
    if len(values) != 4:
        raise LoopError(f"{label} needs one value or four, got {len(values)}")
    return values


def chain_loop(chain, gain=None, gbw=None, rc=1.0, gm_error=None):
    """State space of a chain, with an optional OTA DC gain, OTA GBW (multiple of Fs) and RC factor,
    each one value or one per integrator, and the single-stage OTA's 1/(gm R) term per integrator.

    Each integrator sees its OTA as A(s) = gain/(1 + s gain/wu). Without a GBW a stage has one
    state, its output; with one it has two, its output and the output's slope. A gm_error e
    divides the stage's inputs by 1 + 1/A + e, as a transconductor of finite gm does.
    """
    gains = _per_stage("OTA gain", gain, None)
    rcs = _per_stage("RC factor", rc, 1.0)
    errors = _per_stage("gm error", gm_error, 0.0)
    for label, value in [("OTA GBW", gbw)] + [("OTA gain", g) for g in gains]:
        if value is not None and (not math.isfinite(value) or value <= 0):
            raise LoopError(f"{label} must be positive and finite, got {value}")
    for value in rcs:
        if not math.isfinite(value) or value <= 0:
            raise LoopError(f"RC factor must be positive and finite, got {value}")
    for value in errors:
        if not math.isfinite(value) or value < 0:
            raise LoopError(f"gm error must be zero or positive and finite, got {value}")
    if gbw is not None and any(errors):
        raise LoopError("the gm error of a single-stage OTA is modelled without a GBW")
    order = 2 if gbw is not None else 1
    size = 4 * order
    a = np.zeros((size, size))
    b_in = np.zeros(size)
    b_dac = np.zeros((size, 1))
    for stage in range(4):
        rc_stage = rcs[stage]
        inverse_gain = 0.0 if gains[stage] is None else 1.0 / gains[stage]

        # drive: resistive inputs and the DAC current, all over RC
        drive = np.zeros(size)
        drive_in = 0.0
        for source, value in chain.inputs(stage):
            if source < 0:
                drive_in += value / rc_stage
            else:
                drive[order * source] += value / rc_stage
        drive_dac = -chain.a[stage] / rc_stage
        conductance = chain.conductance(stage) / rc_stage
        row = order * stage
        if gbw is None:
            norm = 1.0 + inverse_gain + errors[stage]
            a[row] = drive / norm
            a[row, row] -= conductance * inverse_gain / norm
            b_in[row] = drive_in / norm
            b_dac[row, 0] = drive_dac / norm
        else:
            omega = 2 * math.pi * gbw
            a[row, row + 1] = 1.0
            a[row + 1] = omega * drive
            a[row + 1, row + 1] -= omega * (1.0 + inverse_gain + conductance / omega)
            a[row + 1, row] -= omega * conductance * inverse_gain
            b_in[row + 1] = omega * drive_in
            b_dac[row + 1, 0] = omega * drive_dac
    c = np.zeros(size)
    c[order * 3] = 1.0
    states = tuple(f"x{i + 1}" for i in range(4)) if order == 1 else \
        tuple(name for i in range(4) for name in (f"x{i + 1}", f"dx{i + 1}"))
    return Loop(a=a, b_in=b_in, b_dac=b_dac, delays=(chain.delay,), c=c, d_dac=[-chain.k0],
                name=chain.name, states=states,
                notes=dict(gain=gain, gbw=gbw, rc=rc, gm_error=gm_error, outputs=list(range(0, size, order))))


def target_ntf(order=4, osr=OSR, obg=1.5, optimise=True):
    """Zeros and poles of the DT target NTF from the delta-sigma toolbox (pydsm)."""
    from pydsm.delsig import synthesizeNTF
    check_osr(osr)
    if order != 4:
        raise LoopError(f"the chain is fourth order, got order {order}")
    if not math.isfinite(obg) or not 1.0 < obg < 4.0:
        raise LoopError(f"out-of-band gain must lie between 1 and 4, got {obg}")
    zeros, poles, _ = synthesizeNTF(order, osr, 1 if optimise else 0, obg, 0.0)
    return np.asarray(zeros, dtype=complex), np.asarray(poles, dtype=complex)


def ntf_response(zeros, poles, omega):
    z = np.exp(1j * np.asarray(omega, dtype=float))
    return np.prod([z - q for q in zeros], axis=0) / np.prod([z - p for p in poles], axis=0)


def dt_loop_response(zeros, poles, count):
    """Impulse response of L(z) = 1/NTF(z) - 1, the loop filter that the NTF implies."""
    numerator = np.real(np.poly(poles)) - np.real(np.poly(zeros))
    denominator = np.real(np.poly(zeros))
    impulse = np.zeros(count)
    impulse[0] = 1.0
    return signal.lfilter(numerator, denominator, impulse)


def realise_ct(zeros, poles, delay=0.5, name="cifb", fit=40):
    """CIFB chain with NRZ DACs delayed by delay, whose sampled pulse response matches L(z)."""
    if not 0 < delay <= 1:
        raise LoopError(f"the excess loop delay must lie in (0, 1] clock period, got {delay}")
    zeros, poles = np.atleast_1d(zeros), np.atleast_1d(poles)
    if zeros.size != poles.size:
        raise LoopError(f"the NTF needs as many poles as zeros, got {poles.size} poles and {zeros.size} zeros")
    for name, roots in (("zeros", zeros), ("poles", poles)):
        if not np.all(np.isfinite(roots)) or np.max(np.abs(np.imag(np.poly(roots)))) > 1e-9:
            raise LoopError(f"the NTF {name} must be finite and come in conjugate pairs, got {roots}")
    if np.any(np.abs(poles) >= 1):
        raise LoopError(f"the NTF poles must lie inside the unit circle, got {poles}")
    angles = sorted({round(abs(float(np.angle(q))), 12) for q in zeros})
    if len(angles) > 2 or any(abs(abs(q) - 1) > 1e-9 for q in zeros):
        raise LoopError("the NTF zeros must be two pairs (or fewer) on the unit circle")
    angles += [0.0] * (2 - len(angles))
    g = (angles[0] ** 2, angles[1] ** 2)
    basis = []
    for stage in range(4):
        unit = Chain(b=1.0, a=tuple(-1.0 if i == stage else 0.0 for i in range(4)), c=(1, 1, 1), g=g,
                     k0=0.0, delay=delay)
        basis.append(pulse_response(chain_loop(unit), fit))
    direct = np.zeros(fit)
    direct[1] = 1.0
    basis.append(direct)
    target = dt_loop_response(zeros, poles, fit)
    matrix = np.array(basis).T
    solution, *_ = np.linalg.lstsq(matrix, target, rcond=None)
    residual = float(np.max(np.abs(matrix @ solution - target)))
    if residual > 1e-6 * float(np.max(np.abs(target))):
        raise LoopError(f"no CIFB chain matches the NTF (pulse response residual {residual:.3g})")
    a = tuple(float(v) for v in solution[:4])
    return Chain(b=a[0], a=a, c=(1.0, 1.0, 1.0), g=g, k0=float(solution[4]), delay=delay, name=name)


# interpretation search for the paper's coefficients

@dataclass
class Candidate:
    """One reading of equation (3) and how its single-bit loop behaved."""
    alpha: float
    wp: float
    dt1: float
    dt2: float
    verdict: str = ""
    snr_db: tuple = ()
    comparator_gain: float = float("nan")
    obg_effective: float = float("nan")
    obg_unit: float = float("nan")
    limit: float = float("nan")
    peak_snr_db: float = float("nan")

    @property
    def key(self):
        return (self.alpha, self.wp, self.dt1, self.dt2)


def comparator_gain(run):
    """Effective linear gain of the comparator over a run, E[v y]/E[y^2]."""
    y, v = np.asarray(run.y, dtype=float), np.asarray(run.v, dtype=float)
    if y.shape != v.shape:
        raise LoopError(f"the run holds {y.size} comparator inputs for {v.size} output bits")
    kept = np.isfinite(y) & np.isfinite(v)
    y, v = y[kept], v[kept]
    if y.size == 0 or not np.any(y):
        raise LoopError("the run has no comparator input to take a gain from")
    return float(np.dot(v, y) / np.dot(y, y))


def screen(alpha, wp, dt1, dt2, amplitudes=(0.1, 0.5), points=4096, signal_bin=21):
    """Short runs of one reading: diverged, limit cycle, or stable at every amplitude."""
    loop = paper_loop(alpha, wp, dt1, dt2)
    sampled = discretise(loop)
    found = Candidate(alpha, wp, dt1, dt2)
    verdicts = []
    snrs = []
    first = None
    for amplitude in amplitudes:
        run = simulate(loop, amplitude, signal_bin, points, sampled)
        if not run.bounded:
            verdicts.append("diverged")
            snrs.append(float("nan"))
            continue
        measure(run, signal_bin)
        snrs.append(run.snr_db)
        verdicts.append("stable" if run.stable else "limit cycle")
        if first is None and run.stable:
            first = run
    found.snr_db = tuple(snrs)
    found.verdict = "stable" if all(v == "stable" for v in verdicts) else \
        ("diverged" if "diverged" in verdicts else "limit cycle")
    found.obg_unit = out_of_band_gain(loop, 1.0, sampled, points=512)
    if first is not None:
        found.comparator_gain = comparator_gain(first)
        found.obg_effective = out_of_band_gain(loop, found.comparator_gain, sampled, points=512)
    return found


def confirm(candidate, amplitudes, points=POINTS, signal_bin=SIGNAL_BIN):
    """Full-length sweep of a screened reading: its stable limit and peak SNR."""
    loop = paper_loop(candidate.alpha, candidate.wp, candidate.dt1, candidate.dt2)
    runs = sweep(loop, amplitudes, signal_bin, points)
    candidate.limit = stable_limit(runs)
    try:
        best = peak(runs)
        candidate.peak_snr_db = best.snr_db
        candidate.comparator_gain = comparator_gain(runs[0]) if runs[0].stable else candidate.comparator_gain
        candidate.obg_effective = out_of_band_gain(loop, candidate.comparator_gain, points=512)
    except LoopError:
        candidate.peak_snr_db = float("nan")
    return candidate, runs


def acceptable(candidate, obg=1.5, obg_tolerance=0.2, least_limit=0.5):
    """A reading the model can build on: NTF gain near obg at the loop's own comparator gain,
    and stable up to least_limit of full scale."""
    return (candidate.verdict == "stable" and abs(candidate.obg_effective - obg) <= obg_tolerance
            and candidate.limit >= least_limit)


def closest(candidates, obg=1.5):
    """The stable reading whose effective out-of-band gain is nearest obg."""
    stable = [c for c in candidates if c.verdict == "stable" and math.isfinite(c.obg_effective)]
    if not stable:
        raise LoopError("no stable reading to choose from")
    return min(stable, key=lambda c: (abs(c.obg_effective - obg), -np.nan_to_num(c.snr_db[0])))


def best_reading(candidates):
    """The confirmed reading of the highest peak SNR."""
    measured = [c for c in candidates if math.isfinite(c.peak_snr_db)]
    if not measured:
        raise LoopError("no reading has a peak SNR to choose by")
    return max(measured, key=lambda c: c.peak_snr_db)


def least_stable_obg(candidates):
    """The least effective out-of-band gain of any stable reading."""
    gains = [c.obg_effective for c in candidates if c.verdict == "stable" and math.isfinite(c.obg_effective)]
    if not gains:
        raise LoopError("no stable reading has an out-of-band gain")
    return min(gains)


# sweeps and studies on a chain

SWEEP_DBFS = (-80, -70, -60, -50, -40, -30, -20, -15, -10, -8, -6, -5, -4, -3, -2.5, -2, -1.5, -1, -0.5)
STUDY_DBFS = (-12, -8, -6, -4, -3, -2.5, -2, -1.5)


def amplitudes(dbfs):
    return [10 ** (level / 20.0) for level in dbfs]


@dataclass
class Outcome:
    """Peak SNR and stable limit of one chain under one non-ideality."""
    label: str
    value: float
    peak_snr_db: float
    limit: float


def chain_outcome(chain, label="", value=float("nan"), dbfs=STUDY_DBFS, **options):
    runs = sweep(chain_loop(chain, **options), amplitudes(dbfs))
    try:
        best = peak(runs).snr_db
    except LoopError:
        best = float("nan")
    return Outcome(label=label, value=value, peak_snr_db=best, limit=stable_limit(runs))


def worst(outcomes):
    """The outcome of least peak SNR; an unstable one (NaN) counts as the worst."""
    if not outcomes:
        raise LoopError("no outcome to take the worst of")
    return min(outcomes, key=lambda o: (not math.isnan(o.peak_snr_db), np.nan_to_num(o.peak_snr_db, nan=-1e9)))


def window(values, snrs, reference, loss=1.0):
    """Range of values around 1 over which the SNR stays within loss dB of reference,
    with each edge interpolated between the last point inside and the first outside."""
    values = _finite("study values", values)
    snrs = np.asarray(snrs, dtype=float)
    if values.shape != snrs.shape:
        raise LoopError("one SNR is needed per study value")
    order = np.argsort(values)
    values, snrs = values[order], np.nan_to_num(snrs[order], nan=-1e9)
    inside = snrs >= reference - loss
    centre = int(np.argmin(np.abs(values - 1.0)))
    if abs(values[centre] - 1.0) > 1e-9 or not inside[centre]:
        raise LoopError("the study must hold the nominal value 1 inside the window")
    edges = []
    for direction in (-1, 1):
        index = centre
        while 0 <= index + direction < len(values) and inside[index + direction]:
            index += direction
        outer = index + direction
        if not 0 <= outer < len(values):
            edges.append(values[index])
            continue
        drop_in = reference - loss - snrs[index]
        drop_out = reference - loss - snrs[outer]
        share = drop_in / (drop_in - drop_out) if drop_out != drop_in else 0.0
        edges.append(values[index] + share * (values[outer] - values[index]))
    return float(edges[0]), float(edges[1])


def threshold(values, snrs, reference, loss=1.0):
    """Least value above which the SNR stays within loss dB of reference (gain or GBW studies)."""
    values = _finite("study values", values)
    snrs = np.asarray(snrs, dtype=float)
    if values.shape != snrs.shape or values.size < 2:
        raise LoopError("two or more study values, each with one SNR, are needed")
    order = np.argsort(values)[::-1]
    values, snrs = values[order], np.nan_to_num(snrs[order], nan=-1e9)
    if snrs[0] < reference - loss:
        raise LoopError("even the largest study value loses more than the allowed SNR")
    for index in range(1, len(values)):
        if snrs[index] < reference - loss:
            above, below = snrs[index - 1], snrs[index]
            share = (above - (reference - loss)) / (above - below)
            return float(values[index - 1] + share * (values[index] - values[index - 1]))
    return float(values[-1])


# shared capacitor trim

TRIM_LOW = 0.64
TRIM_HIGH = 1.69


def trim_factors(bits, low=TRIM_LOW, high=TRIM_HIGH):
    if not isinstance(bits, int) or not 1 <= bits <= 12:
        raise LoopError(f"trim bits must be a whole number from 1 to 12, got {bits!r}")
    return low + np.arange(2 ** bits) * (high - low) / (2 ** bits - 1)


def trim_code(rc, bits, low=TRIM_LOW, high=TRIM_HIGH):
    """Code whose capacitor factor brings rc closest to 1, and the RC that results."""
    if not math.isfinite(rc) or rc <= 0:
        raise LoopError(f"RC factor must be positive and finite, got {rc}")
    factors = trim_factors(bits, low, high)
    code = int(np.argmin(np.abs(rc * factors - 1.0)))
    half_step = (factors[1] - factors[0]) / (2 * factors[code])
    if abs(rc * factors[code] - 1.0) > half_step + 1e-12:
        raise LoopError(f"RC factor {rc:.3f} is outside what the trim from {low} to {high} corrects")
    return code, float(rc * factors[code])


def trim_bits(window_low, window_high, low=TRIM_LOW, high=TRIM_HIGH):
    """Fewest bits whose half step at the bottom code, step/(2 low), fits inside the SNR window."""
    if not window_low < 1.0 < window_high:
        raise LoopError(f"the SNR window ({window_low}, {window_high}) must hold the nominal RC")
    allowed = min(1.0 - window_low, window_high - 1.0)
    for bits in range(1, 13):
        step = (high - low) / (2 ** bits - 1)
        if step / (2 * low) <= allowed:
            return bits
    raise LoopError("no trim of 12 bits or fewer fits the SNR window")


# derived figures

BOLTZMANN = 1.380649e-23


def dbm_to_vpp(dbm, ohms=50.0):
    """Peak-to-peak voltage of a sine of the given power into the given resistance."""
    return 2 * math.sqrt(2) * math.sqrt(1e-3 * 10 ** (dbm / 10.0) * ohms)


def vpp_to_dbm(vpp, ohms=50.0):
    """Power of a sine of the given peak-to-peak voltage into the given resistance."""
    if not math.isfinite(vpp) or vpp <= 0:
        raise LoopError(f"peak-to-peak voltage must be positive, got {vpp}")
    return 10 * math.log10((vpp / (2 * math.sqrt(2))) ** 2 / ohms / 1e-3)


def dc_gain_bound_db(vfs, bits):
    """Equations (6) and (7): 1/Av <= q/2 with q = VFS/2^N, VFS in volts read as a number."""
    if not math.isfinite(vfs) or vfs <= 0:
        raise LoopError(f"full scale must be positive, got {vfs}")
    if not math.isfinite(bits) or bits <= 0:
        raise LoopError(f"resolution must be positive, got {bits}")
    quantum = vfs / 2 ** bits
    return 20 * math.log10(2.0 / quantum)


def state_peaks(chain, levels, **options):
    """Largest magnitude of each integrator output over stable runs at the given amplitudes."""
    loop = chain_loop(chain, **options)
    runs = sweep(loop, levels)
    stable = [run for run in runs if run.stable]
    if not stable:
        raise LoopError(f"{chain.name}: no stable run to scale the states from")
    outputs = loop.notes["outputs"]
    return np.max([run.peak[outputs] for run in stable], axis=0)


def scale_states(chain, levels, target):
    """Chain whose integrator outputs peak at target over the given amplitudes."""
    if not math.isfinite(target) or target <= 0:
        raise LoopError(f"target swing must be positive, got {target}")
    peaks = state_peaks(chain, levels)
    return chain.scaled(target / peaks)


def check_swing(peaks_v, limit_vpp=0.6):
    """Raise if any integrator output's peak-to-peak differential swing passes limit_vpp."""
    peaks_v = _finite("integrator peaks", peaks_v)
    worst_index = int(np.argmax(peaks_v))
    if 2 * peaks_v[worst_index] > limit_vpp:
        raise LoopError(f"integrator {worst_index + 1} swings {2 * peaks_v[worst_index]:.3f} Vpp, "
                        f"over the {limit_vpp} Vpp output range")
    return 2 * float(peaks_v[worst_index])


# design/loop.toml

DESIGN_KEYS = {
    "loop": ("obg", "excess_delay_ts", "peak_snr_db", "peak_dbfs", "stable_limit"),
    "chain": ("b", "a", "c", "g", "k0", "unity_gain_fs", "peak_snr_db"),
    "derived": ("vfs_vpp", "ota_dc_gain_bound_db", "ota_gbw_min_hz"),
    "studies": ("rc_window", "trim_range", "trim_bits", "trim_step", "gain_for_1db_db", "gbw_for_1db_fs"),
    "integrator": ("vfs_vpp", "r1_ohm", "r1_segments", "c1_f", "r2_ohm", "r2_segments", "unit_side_um", "unit_f",
                   "trim_bits", "trim_step", "drift_k", "dac_current_a", "v_ref_v", "r_dac_ohm"),
    "stages": ("coefficient", "r_ohm", "c_f", "units", "lsb_units", "dac_current_a", "resonators_ohm"),
    "kit": ("gm1_s", "cin_f", "ota_noise_v2_hz", "dac_per_ampere_a_hz"),
}
POSITIVE_KEYS = {"obg", "peak_snr_db", "stable_limit", "b", "vfs_vpp", "ota_gbw_min_hz", "r1_ohm", "c1_f",
                 "dac_current_a", "trim_bits", "trim_step", "r1_segments", "r2_ohm", "r2_segments", "unit_side_um",
                 "unit_f", "drift_k", "v_ref_v", "r_dac_ohm", "r_ohm", "c_f", "units", "lsb_units",
                 "resonators_ohm", "gm1_s", "cin_f", "ota_noise_v2_hz", "dac_per_ampere_a_hz"}


def read_design(path):
    """Read design/loop.toml, refusing a missing file, section or entry, or a value that is not
    a finite number (or a negative one where only a positive one makes sense)."""
    import tomllib
    from pathlib import Path
    path = Path(path)
    if not path.is_file():
        raise LoopError(f"{path} is missing; run make doc")
    try:
        data = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise LoopError(f"{path} is not valid TOML: {error}") from None
    for section, keys in DESIGN_KEYS.items():
        if section not in data:
            raise LoopError(f"{path} has no [{section}] section")
        for key in keys:
            if key not in data[section]:
                raise LoopError(f"{path}: [{section}] has no entry {key}")
            value = data[section][key]
            values = value if isinstance(value, list) else [value]
            if not values or not all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in values):
                raise LoopError(f"{path}: [{section}] {key} = {value!r} is not a number")
            if not all(math.isfinite(v) for v in values):
                raise LoopError(f"{path}: [{section}] {key} = {value!r} is not finite")
            if key in POSITIVE_KEYS and not all(v > 0 for v in values):
                raise LoopError(f"{path}: [{section}] {key} = {value!r} must be positive")
    return data


def design_chain(data):
    """The scaled chain that design/loop.toml holds."""
    chain = data["chain"]
    return Chain(b=chain["b"], a=tuple(chain["a"]), c=tuple(chain["c"]), g=tuple(chain["g"]), k0=chain["k0"],
                 delay=data["loop"]["excess_delay_ts"], name="design")
