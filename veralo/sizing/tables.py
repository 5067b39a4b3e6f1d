"""gm/ID tables"""

import argparse
import json
import re
import subprocess
import sys
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from veralo import spice, tech
from veralo.chain import KELVIN
from veralo.loop import BOLTZMANN


class TableError(RuntimeError):
    pass


FINGER_WIDTH = 5.0
SHORTEST = 0.35
LENGTHS = (0.35, 0.5, 0.75, 1.0, 2.0)
VGS = tuple(step / 100 for step in range(141))
VDS = (0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.4, 0.5, 0.7, 0.9, 1.2)
VSB = (0.0, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9)
NOISE_VDS = 0.3
NOISE_VSB = 0.0
NOISE_FREQUENCY = 5e6
JUNCTION_VOLTS = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2)
JUNCTION_AREA = 10.0
JUNCTION_SIDEWALL = 10.0
TIMEOUT = 300
TOLERANCE = 1e-9

# The gm/ID sweep has no junction capacitance. Every device is swept with ad=as=pd=ps=0, and cdd is the
# intrinsic drain capacitance of BSIM4 without capbd. The drain junction is measured apart (see JUNCTION).
# id is the channel current of BSIM4, not the drain terminal current. At VGS 0 with the body reverse biased
# the drain junction's gate-edge leakage exceeds the channel current and would spoil gm/ID.
SCALED = {"id": "A/um", "gm": "S/um", "gds": "S/um", "gmbs": "S/um", "cgg": "F/um", "cgs": "F/um", "cgd": "F/um",
          "cdd": "F/um"}
PLAIN = {"vth": "V", "vdsat": "V"}
FIGURES = (*SCALED, *PLAIN)

# sid is the channel's thermal noise alone (the id generator of BSIM4). Flicker noise is still a large part of
# the drain noise at 5 MHz in short devices at high current, so it goes into sid_total only, together with
# the noise of the drain, source and body resistors.
NOISE = {"sid": "A^2/Hz/um", "sid_total": "A^2/Hz/um", "gamma": "1"}

# The kit's FETs use permod 1, so pd includes the gate edge and BSIM4 charges the first W of it at cjswg.
# That gate edge stays when ad=pd=0, and only pd beyond W adds sidewall at cjsw. The drain junction is
# therefore kept as three figures: per um2 of ad, per um of pd beyond the gate edge, per um of gate edge.
JUNCTION = {"cj_area": "F/um^2", "cj_perimeter": "F/um", "cj_gate_edge": "F/um"}
JUNCTION_DEVICES = {"bare": (0.0, 0.0), "area": (JUNCTION_AREA, 0.0),
                    "sidewall": (0.0, FINGER_WIDTH + JUNCTION_SIDEWALL)}
UNITS = {**SCALED, **PLAIN, **NOISE, **JUNCTION}

# BSIM4 reports cgs and cgd as -dQg/dVs and -dQg/dVd
FLIPPED = ("cgs", "cgd")


def table_name(kind, corner):
    return f"{kind}_{corner.process}_{corner.temp:g}"


def to_corner(corner):
    """A corner of spice.CORNERS, from a spice.Corner or a (process, temp) pair."""
    if isinstance(corner, spice.Corner):
        if corner not in spice.CORNERS:
            raise TableError(f"corner {corner} is not one of tt, ss and ff with their tied res and cap corners "
                             f"at -40, 27 and 125 C")
        return corner
    try:
        process, temp = corner
        temp = float(temp)
    except (TypeError, ValueError):
        raise TableError(f"a corner is a spice.Corner or a (process, temp) pair, got {corner!r}") from None
    for known in spice.CORNERS:
        if known.process == process and known.temp == temp:
            return known
    raise TableError(f"corner {process} {temp:g} C is not one of tt, ss and ff at -40, 27 and 125 C")


def check_length(length):
    try:
        length = float(length)
    except (TypeError, ValueError):
        raise TableError(f"L must be a length in um, got {length!r}") from None
    if not length >= SHORTEST - TOLERANCE:
        raise TableError(f"L {length:g} um is under the shortest table length, {SHORTEST:g} um")
    return length


# deck

def sweep_range(grid, sign):
    """start, stop and step of an evenly spaced grid as a dc sweep, with the sign applied."""
    step = grid[1] - grid[0]
    if not np.allclose(np.diff(grid), step, rtol=0, atol=TOLERANCE):
        raise TableError(f"grid {grid} is not evenly spaced, so dc can't sweep it")
    return f"{sign * grid[0]:.6g} {sign * grid[-1]:.6g} {sign * step:.6g}"


def deck(kind, corner, lengths, kit):
    """One ngspice run for one kind and corner: the noise points first, then a dc sweep per VDS.

    The source sits at ground and every other terminal takes the kind's sign, so the grid holds magnitudes
    for either kind. All lengths share the bias nodes, one instance each."""
    sign = 1 if kind == "n" else -1
    device = spice.DEVICES[kind]
    try:
        header = spice.header(corner, kit)
    except spice.SpiceError as error:
        raise TableError(str(error)) from None
    lines = [f"gm/ID sweep of {device} at {corner.name}"] + header
    for index, length in enumerate(lengths, 1):
        lines += [f"X{index} d{index} g 0 b {device} w={FINGER_WIDTH:g} l={length:g} nf=1 ad=0 as=0 pd=0 ps=0",
                  f"Vsense{index} d d{index} 0"]

    # place the junction devices off, with gate, source and body grounded and the drain on its own source
    for name, (area, perimeter) in JUNCTION_DEVICES.items():
        lines.append(f"Xj{name} j 0 0 0 {device} w={FINGER_WIDTH:g} l={SHORTEST:g} nf=1 "
                     f"ad={area:g} as=0 pd={perimeter:g} ps=0")
    lines.append("Vj j 0 0")
    lines += [f"Vd d 0 {sign * NOISE_VDS:g}", "Vg g 0 dc 0 ac 1", f"Vb b 0 {-sign * NOISE_VSB:g}",
              # read the drain currents as a voltage across a noiseless one ohm transresistance
              "Hsense out 0 Vd 1",
              ".control", "set num_threads=1", "set filetype=binary", "set appendwrite"]

    # run the noise points before dc, because a save list would also drop the noise contributions
    for vgs in VGS:
        lines += [f"alter Vg dc = {sign * vgs:.6g}",
                  f"noise v(out) Vg lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g} 1",
                  "write noise.raw noise1.all", "destroy all"]

    # sweep VGS inside VSB, once per VDS
    probes = [f"@m.x{index}.m{device}[{figure}]" for index in range(1, len(lengths) + 1) for figure in FIGURES]
    lines.append("save v(g) v(b) " + " ".join(probes))
    sweep = f"dc Vg {sweep_range(VGS, sign)} Vb {sweep_range(VSB, -sign)}"
    for vds in VDS:
        lines += [f"alter Vd dc = {sign * vds:.6g}", sweep, "write dc.raw", "destroy all"]

    # sweep the reverse drain junction voltage
    # Read capbd, because cdd and cbd of BSIM4 are intrinsic charges and do not change with ad and pd.
    junctions = [f"@m.xj{name}.m{device}[capbd]" for name in JUNCTION_DEVICES]
    lines += ["save v(j) " + " ".join(junctions), f"dc Vj {sweep_range(JUNCTION_VOLTS, sign)}",
              "write junction.raw", "destroy all"]
    return "\n".join(lines + [".endc", ".end", ""])


def simulate(text, folder):
    folder.mkdir(parents=True, exist_ok=True)

    # remove old results, because every plot is appended
    for stale in ("noise.raw", "dc.raw", "junction.raw"):
        (folder / stale).unlink(missing_ok=True)
    try:
        spice.run_text(text, folder, TIMEOUT)
    except spice.SpiceError as error:
        raise TableError(f"{error} (see {folder / 'run.log'})") from None


def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, timeout=60)
    except FileNotFoundError:
        raise TableError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise TableError("ngspice -v did not return within 60 s") from None
    match = re.search(r"ngspice-\S+[^\n]*", result.stdout)
    if not match:
        raise TableError(f"ngspice -v printed no version:\n{result.stdout[-1000:]}")
    return match[0].strip()


# raw files

def bare(name):
    name = name.lower()
    match = re.fullmatch(r"[vi]\((.*)\)", name)
    return match[1] if match else name


def read_raw(path):
    """Every plot of an ngspice binary raw file, each as name -> values."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise TableError(f"{path} can't be read: {error}") from None
    plots, position = [], 0
    while position < len(data):
        marker = data.find(b"Binary:\n", position)
        if marker < 0:
            raise TableError(f"{path} has a plot header without data")
        header = data[position:marker].decode(errors="replace")
        counts = re.search(r"No\. Variables:\s*(\d+)\s*\nNo\. Points:\s*(\d+)", header)
        names = re.findall(r"^\t\d+\t(\S+)\t", header, re.M)
        if "Flags: real" not in header or not counts or len(names) != int(counts[1]):
            raise TableError(f"{path} has a plot header that can't be read")
        start = marker + len(b"Binary:\n")
        end = start + 8 * int(counts[1]) * int(counts[2])
        if end > len(data):
            raise TableError(f"{path} ends inside a plot")
        values = np.frombuffer(data[start:end], dtype="<f8").reshape(int(counts[2]), int(counts[1]))
        plots.append({bare(name): values[:, column].copy() for column, name in enumerate(names)})
        position = end
    return plots


def vector(plot, name, size, path):
    if name not in plot or plot[name].size != size:
        raise TableError(f"{path} has no {name} of {size} points")
    return plot[name]


def collect(kind, corner, lengths, folder):
    """Arrays of one kind and corner from its run folder, per um of width where a figure scales with it."""
    sign = 1 if kind == "n" else -1
    device = spice.DEVICES[kind]
    gate, body = np.tile(VGS, len(VSB)), np.repeat(VSB, len(VGS))

    # read the operating point, one plot per VDS
    path = folder / "dc.raw"
    sweeps = read_raw(path)
    if len(sweeps) != len(VDS):
        raise TableError(f"{path} holds {len(sweeps)} sweeps, expected {len(VDS)}")
    shape = (len(lengths), len(VSB), len(VDS), len(VGS))
    arrays = {figure: np.empty(shape) for figure in FIGURES}
    for column, plot in enumerate(sweeps):
        for node, expected in (("g", sign * gate), ("b", -sign * body)):
            if not np.allclose(vector(plot, node, gate.size, path), expected, rtol=0, atol=1e-6):
                raise TableError(f"{path}: sweep {column} did not run over the grid at node {node}")
        for row in range(len(lengths)):
            for figure in FIGURES:
                values = vector(plot, f"@m.x{row + 1}.m{device}[{figure}]", gate.size, path)
                if figure in FLIPPED:
                    values = -values
                arrays[figure][row, :, column, :] = values.reshape(len(VSB), len(VGS))
    for figure in SCALED:
        arrays[figure] /= FINGER_WIDTH

    # read the channel noise at its bias, one plot per VGS
    path = folder / "noise.raw"
    points = read_raw(path)
    if len(points) != len(VGS):
        raise TableError(f"{path} holds {len(points)} noise points, expected {len(VGS)}")
    thermal, total = np.empty((len(lengths), len(VGS))), np.empty((len(lengths), len(VGS)))
    for step, plot in enumerate(points):
        if vector(plot, "frequency", 1, path)[0] != NOISE_FREQUENCY:
            raise TableError(f"{path}: noise point {step} is not at {NOISE_FREQUENCY:g} Hz")
        for row in range(len(lengths)):
            instance = f"onoise.m.x{row + 1}.m{device}"
            thermal[row, step] = vector(plot, f"{instance}.id", 1, path)[0] ** 2 / FINGER_WIDTH
            total[row, step] = vector(plot, instance, 1, path)[0] ** 2 / FINGER_WIDTH
    gm = arrays["gm"][:, VSB.index(NOISE_VSB), VDS.index(NOISE_VDS), :]
    arrays["sid"], arrays["sid_total"] = thermal, total
    arrays["gamma"] = thermal / (4 * BOLTZMANN * (corner.temp + KELVIN) * gm)

    # read the drain junction, one plot over the reverse voltage
    path = folder / "junction.raw"
    plots = read_raw(path)
    if len(plots) != 1:
        raise TableError(f"{path} holds {len(plots)} sweeps, expected 1")
    count = len(JUNCTION_VOLTS)
    if not np.allclose(vector(plots[0], "j", count, path), sign * np.array(JUNCTION_VOLTS), rtol=0, atol=1e-6):
        raise TableError(f"{path}: the junction sweep did not run over the grid")
    capbd = {name: vector(plots[0], f"@m.xj{name}.m{device}[capbd]", count, path) for name in JUNCTION_DEVICES}
    arrays["cj_area"] = (capbd["area"] - capbd["bare"]) / JUNCTION_AREA
    arrays["cj_perimeter"] = (capbd["sidewall"] - capbd["bare"]) / JUNCTION_SIDEWALL
    arrays["cj_gate_edge"] = capbd["bare"] / FINGER_WIDTH

    arrays.update(lengths=np.array(lengths, dtype=float), vgs=np.array(VGS), vds=np.array(VDS),
                  vsb=np.array(VSB), finger_width=np.array(FINGER_WIDTH), kind=np.array(kind),
                  process=np.array(corner.process), temp=np.array(corner.temp))
    return arrays


def write_npz(path, arrays):
    partial = path.with_name(path.name + ".partial")
    with zipfile.ZipFile(partial, "w", zipfile.ZIP_STORED) as archive:
        for name in sorted(arrays):
            # give every member a fixed date, so that equal tables are equal files
            info = zipfile.ZipInfo(f"{name}.npy", date_time=(1980, 1, 1, 0, 0, 0))
            with archive.open(info, "w", force_zip64=True) as stream:
                np.lib.format.write_array(stream, np.asarray(arrays[name]), allow_pickle=False)
    partial.replace(path)


# build

def build(out, kit="sky130A", jobs=4, kinds=tuple(spice.DEVICES), lengths=LENGTHS, corners=spice.CORNERS, log=None):
    """Write one npz per kind and corner and an index.json under out; return the index."""
    out = Path(out)
    try:
        tech.kit_root(kit)
    except tech.KitError as error:
        raise TableError(str(error)) from None
    unknown = [kind for kind in kinds if kind not in spice.DEVICES]
    if unknown or not kinds:
        raise TableError(f"kinds must be among n and p, got {list(kinds)}")
    lengths = tuple(check_length(length) for length in lengths)
    extra = [length for length in lengths if not np.isclose(LENGTHS, length, rtol=0, atol=TOLERANCE).any()]
    if extra or not lengths or len(set(lengths)) != len(lengths):
        raise TableError(f"L must be distinct values among {', '.join(f'{length:g}' for length in LENGTHS)} um, "
                         f"got {', '.join(f'{length:g}' for length in lengths)}")
    corners = tuple(to_corner(corner) for corner in corners)
    if not corners:
        raise TableError("no corner to build")
    if not isinstance(jobs, int) or jobs < 1:
        raise TableError(f"jobs must be a whole number of at least 1, got {jobs!r}")

    runs = {table_name(kind, corner): (kind, corner, deck(kind, corner, lengths, kit))
            for kind in kinds for corner in corners}
    version = ngspice_version()
    out.mkdir(parents=True, exist_ok=True)
    (out / "index.json").unlink(missing_ok=True)
    for stale in out.glob("[np]_*.npz"):
        if stale.stem not in runs:
            stale.unlink()

    def one(name):
        kind, corner, text = runs[name]
        started = time.monotonic()
        folder = out / "run" / name
        simulate(text, folder)
        write_npz(out / f"{name}.npz", collect(kind, corner, lengths, folder))
        if log:
            log(f"{kind}fet at {corner.name}: {time.monotonic() - started:.1f} s")

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(one, name) for name in runs]
        try:
            for future in futures:
                future.result()
        except BaseException:
            pool.shutdown(cancel_futures=True)
            raise

    index = {"kit": kit, "ngspice": version, "finger_width_um": FINGER_WIDTH, "fingers": 1,
             "devices": {kind: spice.DEVICES[kind] for kind in kinds},
             "lengths_um": list(lengths), "vgs_v": list(VGS), "vds_v": list(VDS), "vsb_v": list(VSB),
             "noise": {"vds_v": NOISE_VDS, "vsb_v": NOISE_VSB, "frequency_hz": NOISE_FREQUENCY},
             "junction_volts": list(JUNCTION_VOLTS),
             "units": UNITS,
             "tables": {name: {"file": f"{name}.npz", "kind": kind, "process": corner.process, "res": corner.res,
                               "cap": corner.cap, "temp_c": corner.temp}
                        for name, (kind, corner, _) in runs.items()}}
    (out / "index.json").write_text(json.dumps(index, indent=1, sort_keys=True) + "\n")
    return index


# reader

def bracket(grid, value, label):
    """Lower grid index and weight of the next one for a value inside the grid."""
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise TableError(f"{label} must be a voltage, got {value!r}") from None
    if not grid[0] - TOLERANCE <= value <= grid[-1] + TOLERANCE:
        raise TableError(f"{label} {value:g} V is outside the swept {grid[0]:g} to {grid[-1]:g} V")
    lower = int(np.clip(np.searchsorted(grid, value, side="right") - 1, 0, len(grid) - 2))
    weight = (value - grid[lower]) / (grid[lower + 1] - grid[lower])
    return lower, min(max(weight, 0.0), 1.0)


def blend(array, lower, weight):
    """Linear interpolation along the first axis; a weight of 0 or 1 returns the stored values."""
    if weight == 0:
        return array[lower]
    if weight == 1:
        return array[lower + 1]
    return array[lower] * (1 - weight) + array[lower + 1] * weight


class Tables:
    """gm/ID tables of one folder. Lengths are in um, voltages are magnitudes in V and figures are per um of
    width as index.json lists them. The noise figures are given only at their own bias (VDS 0.3 V, VSB 0).
    The drain junction figures depend on the reverse junction voltage alone."""

    def __init__(self, folder, index, grid, tables):
        self.folder = folder
        self.index = index
        self.lengths, self.vgs, self.vds, self.vsb = (grid[key] for key in ("lengths", "vgs", "vds", "vsb"))
        self.junction_volts = grid.get("junction")
        self.noise_bias = (index["noise"]["vds_v"], index["noise"]["vsb_v"])
        self.tables = tables

    def table(self, kind, corner):
        if kind not in spice.DEVICES:
            raise TableError(f"kind must be n or p, got {kind!r}")
        corner = to_corner(corner)
        if (kind, corner) not in self.tables:
            raise TableError(f"the {kind}fet at {corner.name} is not in the tables in {self.folder}")
        return self.tables[kind, corner], corner

    def select(self, kind, length, corner):
        if kind not in spice.DEVICES:
            raise TableError(f"kind must be n or p, got {kind!r}")
        length = check_length(length)
        rows = np.flatnonzero(np.isclose(self.lengths, length, rtol=0, atol=TOLERANCE))
        if not rows.size:
            raise TableError(f"L {length:g} um is not in the tables, which hold L "
                             f"{', '.join(f'{value:g}' for value in self.lengths)} um")
        table, corner = self.table(kind, corner)
        return table, int(rows[0]), corner

    def curves(self, table, row, vds, vsb):
        """Every figure over the VGS grid, interpolated in VDS and VSB."""
        across, depth = bracket(self.vds, vds, "VDS"), bracket(self.vsb, vsb, "VSB")
        curves = {figure: blend(blend(table[figure][row], *depth), *across) for figure in FIGURES}
        if np.isclose((vds, vsb), self.noise_bias, rtol=0, atol=TOLERANCE).all():
            curves.update({figure: table[figure][row] for figure in NOISE})
        return curves

    def point(self, kind, length, corner, vgs, vds, vsb):
        table, row, _ = self.select(kind, length, corner)
        curves = self.curves(table, row, vds, vsb)
        lower, weight = bracket(self.vgs, vgs, "VGS")
        figures = {figure: float(blend(curve, lower, weight)) for figure, curve in curves.items()}
        figures["gm_id"] = figures["gm"] / figures["id"]
        return figures

    def at_current(self, kind, length, corner, id_per_um, vds, vsb):
        table, row, corner = self.select(kind, length, corner)
        current = self.curves(table, row, vds, vsb)["id"]
        where = f"{kind}fet L {length:g} um at {corner.name}, VDS {vds:g} V, VSB {vsb:g} V"
        if not (np.diff(current) > 0).all():
            raise TableError(f"the current of the {where} does not rise with VGS, so it can't be searched")
        if not current[0] <= id_per_um <= current[-1]:
            raise TableError(f"current density {id_per_um:.4g} A/um is outside the {current[0]:.4g} to "
                             f"{current[-1]:.4g} A/um of the {where}")

        # find the VGS step that holds the current, then the point inside it
        lower = int(np.clip(np.searchsorted(current, id_per_um) - 1, 0, len(current) - 2))
        weight = (id_per_um - current[lower]) / (current[lower + 1] - current[lower])
        vgs = float(self.vgs[lower] + weight * (self.vgs[lower + 1] - self.vgs[lower]))
        return {**self.point(kind, length, corner, vgs, vds, vsb), "vgs": vgs}

    def at_gmid(self, kind, length, corner, gm_id, vds, vsb):
        table, row, corner = self.select(kind, length, corner)
        curves = self.curves(table, row, vds, vsb)
        gm, current = curves["gm"], curves["id"]
        ratio = gm / current
        where = f"{kind}fet L {length:g} um at {corner.name}, VDS {vds:g} V, VSB {vsb:g} V"
        if not ratio.min() <= gm_id <= ratio.max():
            raise TableError(f"gm/ID {gm_id:g} /V is outside the {ratio.min():.4g} to {ratio.max():.4g} /V "
                             f"of the {where}")

        # take the crossing nearest strong inversion
        lower = max(step for step in range(len(ratio) - 1)
                    if min(ratio[step], ratio[step + 1]) <= gm_id <= max(ratio[step], ratio[step + 1]))

        # gm and id are both linear inside a step, so the ratio meets the target at one weight
        slope = (gm[lower + 1] - gm[lower]) - gm_id * (current[lower + 1] - current[lower])
        weight = 0.0 if slope == 0 else (gm_id * current[lower] - gm[lower]) / slope
        weight = min(max(weight, 0.0), 1.0)
        vgs = float(self.vgs[lower] + weight * (self.vgs[lower + 1] - self.vgs[lower]))
        return {**self.point(kind, length, corner, vgs, vds, vsb), "vgs": vgs}

    def junction(self, kind, corner, volts):
        """Drain junction per um2 of ad (F/um2), per um of pd beyond the gate edge (F/um) and per um of gate
        edge (F/um) at a reverse voltage in V, interpolated linearly."""
        table, corner = self.table(kind, corner)
        file = self.folder / f"{table_name(kind, corner)}.npz"
        if self.junction_volts is None:
            raise TableError(f"{self.folder / 'index.json'} has no junction_volts, so the tables predate the "
                             f"junction figures; rebuild them")
        missing = [figure for figure in JUNCTION if figure not in table]
        if missing:
            raise TableError(f"{file} has no {' or '.join(missing)}, so it predates the junction figures; "
                             f"rebuild the tables")
        lower, weight = bracket(self.junction_volts, volts, "reverse voltage")
        return tuple(float(blend(table[figure], lower, weight)) for figure in JUNCTION)

    def drain_capacitance(self, kind, corner, volts, ad, pd, width):
        """Drain junction capacitance in F at a reverse voltage in V. ad (um2) and pd (um) are the drain's area
        and perimeter as the kit's instance parameters take them, gate edges included (mos_junctions gives
        them), and width (um) is the gate edge along the drain, the finger width times the fingers.

        A pd shorter than the width adds no sidewall, as in BSIM4 with permod 1."""
        sizes = {}
        for label, value in (("ad", ad), ("pd", pd), ("width", width)):
            try:
                sizes[label] = float(value)
            except (TypeError, ValueError):
                raise TableError(f"{label} must be a number, got {value!r}") from None
            if not sizes[label] >= 0:
                raise TableError(f"{label} must be zero or positive, got {value!r}")
        area, perimeter, gate_edge = self.junction(kind, corner, volts)
        return (sizes["ad"] * area + max(sizes["pd"] - sizes["width"], 0.0) * perimeter
                + sizes["width"] * gate_edge)


def read_grid(index, path):
    try:
        grid = {key: np.array(index[name], dtype=float) for key, name in
                (("lengths", "lengths_um"), ("vgs", "vgs_v"), ("vds", "vds_v"), ("vsb", "vsb_v"))}
        noise = (float(index["noise"]["vds_v"]), float(index["noise"]["vsb_v"]))
        width = float(index["finger_width_um"])
        entries = dict(index["tables"])
    except (KeyError, TypeError, ValueError) as error:
        raise TableError(f"{path} is garbled: {type(error).__name__} {error}") from None

    # tables built before the junction figures have no junction_volts
    if "junction_volts" in index:
        try:
            grid["junction"] = np.array(index["junction_volts"], dtype=float)
        except (TypeError, ValueError) as error:
            raise TableError(f"{path} is garbled: junction_volts {error}") from None
    for key, values in grid.items():
        if values.ndim != 1 or values.size < (1 if key == "lengths" else 2) or not (np.diff(values) > 0).all():
            raise TableError(f"{path} is garbled: its {key} grid is not a rising list")
    if not (np.isclose(grid["vds"], noise[0]).any() and np.isclose(grid["vsb"], noise[1]).any()):
        raise TableError(f"{path} is garbled: the noise bias is not on the grid")
    if width != FINGER_WIDTH:
        raise TableError(f"{path} is for {width:g} um fingers, the reader knows {FINGER_WIDTH:g} um")
    return grid, entries


def read_table(path, entry, grid, index_path):
    if not path.is_file():
        raise TableError(f"{path} is missing")
    try:
        with np.load(path, allow_pickle=False) as archive:
            arrays = {name: archive[name] for name in archive.files}
    except (OSError, ValueError, EOFError, KeyError, zipfile.BadZipFile) as error:
        raise TableError(f"{path} is garbled: {error}") from None

    # compare the file with its index entry
    expected = {key: value for key, value in grid.items() if key != "junction"}
    expected.update(finger_width=FINGER_WIDTH, kind=entry["kind"], process=entry["process"], temp=entry["temp_c"])
    for key, value in expected.items():
        if key not in arrays:
            raise TableError(f"{path} is garbled: it has no {key}")
        stored = arrays[key]
        same = (stored.shape == np.shape(value) and np.array_equal(stored, value)) if stored.dtype.kind == "f" \
            else stored.shape == () and str(stored) == str(value)
        if not same:
            raise TableError(f"{path} does not match {index_path}: its {key} is {stored.tolist()}, "
                             f"the index has {np.asarray(value).tolist()}")

    shapes = {figure: (len(grid["lengths"]), len(grid["vsb"]), len(grid["vds"]), len(grid["vgs"]))
              for figure in FIGURES}
    shapes.update({figure: (len(grid["lengths"]), len(grid["vgs"])) for figure in NOISE})
    if "junction" in grid:
        shapes.update({figure: (len(grid["junction"]),) for figure in JUNCTION if figure in arrays})
    for figure, shape in shapes.items():
        if figure not in arrays:
            raise TableError(f"{path} is garbled: it has no {figure}")
        if arrays[figure].shape != shape or arrays[figure].dtype.kind != "f":
            raise TableError(f"{path} is garbled: {figure} has shape {arrays[figure].shape}, expected {shape}")
        if not np.isfinite(arrays[figure]).all():
            raise TableError(f"{path} is garbled: {figure} holds NaN or infinite values")
    return arrays


def load(folder):
    folder = Path(folder)
    if not folder.is_dir():
        raise TableError(f"table folder {folder} does not exist")
    index_path = folder / "index.json"
    if not index_path.is_file():
        raise TableError(f"{index_path} is missing")
    try:
        index = json.loads(index_path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise TableError(f"{index_path} is garbled: {error}") from None
    if not isinstance(index, dict):
        raise TableError(f"{index_path} is garbled: it is not a JSON object")

    grid, entries = read_grid(index, index_path)
    tables = {}
    for name, entry in entries.items():
        try:
            kind, corner, file = entry["kind"], to_corner((entry["process"], entry["temp_c"])), entry["file"]
        except (KeyError, TypeError) as error:
            raise TableError(f"{index_path} is garbled: table {name} lacks {error}") from None
        if kind not in spice.DEVICES or file != f"{table_name(kind, corner)}.npz":
            raise TableError(f"{index_path} is garbled: table {name} names {kind!r} and {file!r}")
        tables[kind, corner] = read_table(folder / file, entry, grid, index_path)
    if not tables:
        raise TableError(f"{index_path} lists no table")
    return Tables(folder, index, grid, tables)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the gm/ID tables of nfet_01v8_lvt and pfet_01v8_lvt")
    parser.add_argument("--out", default="build/gmid")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--kit", default="sky130A")
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        index = build(args.out, args.kit, args.jobs, log=lambda line: print(line, flush=True))
    except TableError as error:
        print(f"gm/ID tables FAILED: {error}", file=sys.stderr)
        return 1
    print(f"wrote {len(index['tables'])} tables to {args.out} in {time.monotonic() - started:.1f} s "
          f"with {args.jobs} jobs")
    return 0


if __name__ == "__main__":
    sys.exit(main())
