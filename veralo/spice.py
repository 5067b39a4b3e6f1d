"""Small ngspice runs on kit devices"""

import re
import subprocess
import tempfile
from dataclasses import dataclass
from pathlib import Path

from veralo import tech


class SpiceError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    """A process corner with its tied resistor and capacitor corners, at one temperature."""
    process: str
    res: str
    cap: str
    temp: float

    @property
    def name(self):
        return f"{self.process} {self.temp:g} C"


PROCESSES = {"tt": ("nom", "nom"), "ss": ("high", "high"), "ff": ("low", "low")}
TEMPERATURES = (-40.0, 27.0, 125.0)
CORNERS = tuple(Corner(process, res, cap, temp) for process, (res, cap) in PROCESSES.items()
                for temp in TEMPERATURES)
RESCAP = {"nom": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}

# every kit file a deck loads, in signoff's order, after the switches
MODEL_FILES = ("continuous/parameters_fet_{process}.spice", "continuous/parameters_res_{res}.spice",
               "continuous/parameters_cap_{cap}.spice", "continuous/models_global.spice",
               "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
               "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
               "corners/{process}.spice", "corners/{process}/specialized_cells.spice",
               "rescap/{rescap}.spice", "rescap/{rescap}__lin.spice")
SWITCHES = (".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
            ".param process_mc_factor=1", ".param mismatch_factor=1")


def combined(kit="sky130A"):
    return tech.kit_root(kit) / "libs.tech" / "combined"


def header(corner, kit="sky130A"):
    """Model lines for one corner, with the model files included directly (no .lib)."""
    if corner.process not in PROCESSES or PROCESSES[corner.process] != (corner.res, corner.cap):
        raise SpiceError(f"corner {corner} is not one of tt, ss and ff with their tied res and cap")
    root = combined(kit)
    lines = list(SWITCHES)
    for pattern in MODEL_FILES:
        path = root / pattern.format(process=corner.process, res=corner.res, cap=corner.cap,
                                     rescap=RESCAP[corner.res])
        if not path.is_file():
            raise SpiceError(f"{path} is missing")
        lines.append(f".include {path}")
    lines.append(f".temp {corner.temp:g}")
    return lines


def run(deck, folder=None, timeout=300):
    """Run a deck in batch with one thread; return the figures it prints as name = value."""
    return run_text(deck, folder, timeout)[1]


def run_text(deck, folder=None, timeout=300, strict=True):
    """Run a deck in batch with one thread; return its stdout and its name = value figures. In a given folder
    the deck stays as run.sp and its output as run.log. Unless strict, a deck whose analyses report errors
    still returns what it printed, with failed = 1 among the figures."""
    with tempfile.TemporaryDirectory() as scratch:
        where = Path(folder or scratch)
        where.mkdir(parents=True, exist_ok=True)
        path = where / "run.sp"
        path.write_text(deck)
        try:
            result = subprocess.run(["ngspice", "-b", str(path.name)], capture_output=True, text=True,
                                    timeout=timeout, cwd=where)
        except FileNotFoundError:
            raise SpiceError("ngspice is not on PATH") from None
        except subprocess.TimeoutExpired:
            raise SpiceError(f"ngspice ran past {timeout} s on {path}") from None
        text = result.stdout + result.stderr
        if folder:
            (where / "run.log").write_text(text)
    failed = result.returncode != 0 or re.search(r"^\s*Error|fatal error|aborted", text, re.M | re.I)
    if failed and strict:
        raise SpiceError(f"ngspice failed on {path}:\n{text[-3000:]}")
    figures = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$", result.stdout, re.M):
        figures[name.lower()] = float(value)
    if failed:
        figures["failed"] = 1.0
    return result.stdout, figures


def need(figures, names, what):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SpiceError(f"{what}: ngspice printed no {', '.join(missing)}")
    return [figures[name] for name in names]


# one transistor

DEVICES = {"n": "sky130_fd_pr__nfet_01v8_lvt", "p": "sky130_fd_pr__pfet_01v8_lvt"}


def _transistor(kind, width, length, fingers):
    if kind not in DEVICES:
        raise SpiceError(f"transistor kind must be n or p, got {kind!r}")
    for label, value in (("width", width), ("length", length)):
        if not value > 0:
            raise SpiceError(f"{label} must be positive, got {value}")
    if not isinstance(fingers, int) or fingers < 1:
        raise SpiceError(f"fingers must be a whole number of at least 1, got {fingers!r}")
    finger = width / fingers
    return f"Xm d g s b {DEVICES[kind]} w={finger:.6g} l={length:.6g} nf=1 m={fingers}"


def _stack(kind, width, length, fingers, degeneration, rail, drain):
    """A transistor whose source reaches the rail through a degeneration resistor (ohm, 0 for none).

    The resistor is a plain one, because ngspice 45 gives the body of the kit's res_xhigh_po no
    thermal noise (it is a voltage-dependent resistor), and a noise run would lose its noise."""
    if not (degeneration >= 0):
        raise SpiceError(f"degeneration must be zero or a positive resistance, got {degeneration!r}")
    lines = [_transistor(kind, width, length, fingers), f"Vrail rail 0 {rail:.6g}", f"Vb b 0 {rail:.6g}",
             f"Vd dd 0 {drain:.6g}", "Vsense dd d 0"]
    lines.append(f"Rdeg s rail {degeneration:.6g}" if degeneration > 0 else "Vshort s rail 0")
    return lines


def operating_point(kind, width, length, fingers, current, vds, vsb, corner, degeneration=0.0, kit="sky130A"):
    """gm, gds, cgg, vth and vgs of one transistor carrying current; the drain sits vds beyond
    the source rail, which lies vsb from the body, and a resistor may degenerate the source.

    A servo on the gate finds the bias; voltages are magnitudes for either kind."""
    sign = 1 if kind == "n" else -1
    supply = 1.8
    rail = vsb if kind == "n" else supply - vsb
    probe = f"@m.xm.m{DEVICES[kind]}"
    deck = "\n".join(["one transistor at a forced current"] + header(corner, kit)
                     + _stack(kind, width, length, fingers, degeneration, rail, rail + sign * vds) + [
        # servo: the gate moves until the drain current matches the target
        f"Bservo g 0 V = v(s) + {sign} * (0.5 + 1e8 * ({current:.6g} - {sign} * i(Vsense)))",
        ".control", "set num_threads=1", "op",
        f"let gm = abs({probe}[gm])", f"let gds = abs({probe}[gds])", f"let cgg = abs({probe}[cgg])",
        f"let vth = abs({probe}[vth])", "let vgs = abs(v(g) - v(s))", "let vg = v(g)",
        "let vr = abs(v(s) - v(rail))", f"let id = {sign} * i(Vsense)",
        "print gm gds cgg vth vgs vg vr id", ".endc", ".end", ""])
    figures = run(deck)
    values = need(figures, ("gm", "gds", "cgg", "vth", "vgs", "vg", "vr", "id"),
                  f"{kind}fet operating point at {corner.name}")
    point = dict(zip(("gm", "gds", "cgg", "vth", "vgs", "vg", "vr", "id"), values))
    if abs(point["id"] - current) > 0.01 * current:
        raise SpiceError(f"the gate servo settled at {point['id']:.4g} A against {current:.4g} A")
    return point


def source_noise(kind, width, length, fingers, current, vds, corner, frequencies, band=None, degeneration=0.0,
                 kit="sky130A"):
    """Drain noise current density (A/rtHz) of a current source at a forced current, with its gate
    held at the bias the servo found, and its noise current over band (A rms)."""
    point = operating_point(kind, width, length, fingers, current, vds, 0.0, corner, degeneration, kit)
    sign = 1 if kind == "n" else -1
    rail = 0.0 if kind == "n" else 1.8
    lines = ["drain noise of one current source"] + header(corner, kit) + _stack(
        kind, width, length, fingers, degeneration, rail, rail + sign * vds) + [
        f"Vg g 0 dc {point['vg']:.9g} ac 1",
        # read the drain current as a voltage across a noiseless one ohm transresistance
        "Hsense out 0 Vsense 1", ".control", "set num_threads=1"]
    for index, frequency in enumerate(frequencies):
        lines += [f"noise v(out) Vg lin 1 {frequency:.6g} {frequency:.6g}",
                  f"let density{index} = onoise_spectrum", f"print density{index}"]
    if band:
        lines += [f"noise v(out) Vg dec 40 {band[0]:.6g} {band[1]:.6g} 1",
                  "let total = onoise_total", "print total"]
    lines += ["op", f"let id = {sign} * i(Vsense)", "print id", ".endc", ".end", ""]
    figures = run("\n".join(lines))
    names = [f"density{index}" for index in range(len(frequencies))] + (["total"] if band else [])
    values = need(figures, names + ["id"], f"{kind}fet noise at {corner.name}")
    if abs(values[-1] - current) > 0.01 * current:
        raise SpiceError(f"the held gate gives {values[-1]:.4g} A against {current:.4g} A")
    point["density"] = values[:len(frequencies)]
    if band:
        point["total"] = values[len(frequencies)]
    return point


def width_for_overdrive(kind, length, fingers, current, overdrive, vds, corner, degeneration=0.0, steps=4,
                        kit="sky130A"):
    """Width at which the transistor carries current at the given overdrive (vgs - vth), by square law steps."""
    width = fingers * 5.0
    for _ in range(steps):
        point = operating_point(kind, width, length, fingers, current, vds, 0.0, corner, degeneration, kit)
        actual = point["vgs"] - point["vth"]
        if actual <= 0.02:
            raise SpiceError(f"{kind}fet of {width:.3g} um is below threshold at {current:.3g} A")
        width = min(max(width * (actual / overdrive) ** 2, 0.42 * fingers), 100.0 * fingers)
    return width
