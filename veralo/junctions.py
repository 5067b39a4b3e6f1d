"""Drawn junctions into the schematics"""

import argparse
import re
import sys
import tempfile
from pathlib import Path

import klayout.db as kdb

from veralo import cells
from veralo import layout as lay
from veralo import netlist

NOTE = "ad, as, pd and ps are written by python -m veralo.junctions from the drawn layout"
LVS_FORMAT = ('lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf '
              'ad=@ad as=@as pd=@pd ps=@ps m=@mult"')
WRITTEN = ("ad", "as", "pd", "ps", "lvs_format")
MOS_SYMBOL = r"sky130_fd_pr/[np]fet_01v8_lvt\.sym"

# Magic prints junctions to four or five digits, so totals may differ by this fraction (of 1 um2 or um at least)
JUNCTION_TOLERANCE = 1e-3


class JunctionError(RuntimeError):
    """A schematic that the junction writer cannot read, or whose devices differ from the drawn fingers."""


def drawn_devices(cell):
    """The fingers of a test cell as it is drawn, in its schematic's net names."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    return cells.CELLS[cell](layout).devices


def junction_cells():
    """The drawn fingers of each test cell that holds transistors, in the order of veralo.cells.CELLS."""
    found = {cell: drawn_devices(cell) for cell in cells.CELLS}
    return {cell: devices for cell, devices in found.items() if devices}


def read_instances(text, cell):
    """MOS instances of a schematic netlist: name, kind, d, g, s, W, L and m of each."""
    instances = []
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) < 6 or not re.fullmatch(r"sky130_fd_pr__[np]fet_01v8_lvt", tokens[5]):
            continue
        fields = dict(token.split("=", 1) for token in tokens[6:] if "=" in token)
        try:
            if float(fields.get("nf", 1)) != 1:
                raise JunctionError(f"{cell}: {tokens[0]} has nf={fields['nf']}; draw one finger per instance "
                                    f"and count fingers with mult")
            instances.append({"name": tokens[0][1:], "kind": tokens[5][len("sky130_fd_pr__")], "d": tokens[1],
                              "g": tokens[2], "s": tokens[3], "W": float(fields["W"]), "L": float(fields["L"]),
                              "m": int(fields.get("m", 1))})
        except KeyError as error:
            raise JunctionError(f"{cell}: {tokens[0]} has no {error.args[0]}") from None
        except ValueError:
            raise JunctionError(f"{cell}: a size of {tokens[0]} is not a number: {line}") from None
    if not instances:
        raise JunctionError(f"{cell}: the schematic holds no MOS instance")
    return instances


def device_key(kind, gate, nets, width, length):
    return kind, gate, frozenset(nets), round(width, 3), round(length, 3)


def describe(key):
    kind, gate, nets, width, length = key
    return f"{kind}fet gate {gate} between {' and '.join(sorted(nets))} W={width} L={length}"


def values(cell, instances, devices):
    """Per-finger ad, as, pd and ps of each schematic instance, from the drawn fingers.

    Instances and fingers are matched by kind, gate net, source and drain nets and size. The fingers of one
    match share their diffusion evenly among the instances' mult, so each net's totals equal the drawing's.
    """
    fingers = {}
    for finger in devices:
        key = device_key(finger.kind, finger.gate, (finger.left, finger.right), finger.width, finger.length)
        fingers.setdefault(key, []).append(finger)
    groups = {}
    for instance in instances:
        key = device_key(instance["kind"], instance["g"], (instance["d"], instance["s"]), instance["W"],
                         instance["L"])
        groups.setdefault(key, []).append(instance)

    # the schematic must hold every drawn finger exactly once
    problems = []
    for key in sorted(set(fingers) | set(groups), key=describe):
        drawn = len(fingers.get(key, []))
        counted = sum(instance["m"] for instance in groups.get(key, []))
        if drawn != counted:
            problems.append(f"{describe(key)}: {drawn} drawn, {counted} in the schematic")
    if problems:
        raise JunctionError(f"{cell}: the schematic's devices differ from the drawn fingers: {'; '.join(problems)}")

    figures = {}
    for key, members in groups.items():
        # sum each net's share of the diffusion; a finger with both sides on one net gives its left side as drain
        on_net = {}
        for finger in fingers[key]:
            for side, net, area, perimeter in (("d", finger.left, finger.left_area, finger.left_perimeter),
                                               ("s", finger.right, finger.right_area, finger.right_perimeter)):
                slot = side if finger.left == finger.right else net
                entry = on_net.setdefault(slot, [0.0, 0.0])
                entry[0] += area
                entry[1] += perimeter
        count = sum(instance["m"] for instance in members)
        for instance in members:
            same = instance["d"] == instance["s"]
            drain = on_net.get("d" if same else instance["d"], [0.0, 0.0])
            source = on_net.get("s" if same else instance["s"], [0.0, 0.0])
            figures[instance["name"]] = {"ad": round(drain[0] / count, 6), "as": round(source[0] / count, 6),
                                         "pd": round(drain[1] / count, 6), "ps": round(source[1] / count, 6)}
    return figures


def rewrite(text, cell, figures):
    """The schematic text with each MOS instance's junction attributes and the note set."""
    blocks = list(re.finditer(r"^C \{" + MOS_SYMBOL + r"\}[^{]*\{name=(\S+)\n(.*?)\n\}", text, re.M | re.S))
    names = [block.group(1) for block in blocks]
    if sorted(names) != sorted(figures):
        raise JunctionError(f"{cell}: MOS instances {sorted(names)} in the schematic text, {sorted(figures)} "
                            f"in its netlist")

    # replace the written attributes, keep every other line
    for block in reversed(blocks):
        lines = block.group(2).split("\n")
        kept = [line for line in lines if line.split("=", 1)[0].strip() not in WRITTEN]
        figure = figures[block.group(1)]
        written = [f"{key}={figure[key]}" for key in ("ad", "as", "pd", "ps")] + [LVS_FORMAT]
        text = text[:block.start(2)] + "\n".join(written + kept) + text[block.end(2):]

    # state once that the attributes are generated
    note = f"T {{{NOTE}}} -160 -160 0 0 0.2 0.2 {{}}"
    text = re.sub(r"^T \{" + re.escape(NOTE) + r"\}.*\n", "", text, flags=re.M)
    return text.rstrip("\n") + "\n" + note + "\n"


def schematic_figures(path, cell, devices):
    """Netlist one schematic and return its instances' junction figures from the drawn fingers."""
    with tempfile.TemporaryDirectory(prefix="junctions-") as folder:
        try:
            text = netlist.netlist(path, folder).read_text()
        except netlist.NetlistError as error:
            raise JunctionError(f"{cell}: {error}") from None
    return values(cell, read_instances(text, cell), devices)


def read_devices(path, extracted):
    """Drain net, source net and the ad, as, pd, ps totals (times m) of each MOS device in a netlist.

    An extracted netlist names a piece of a port net PORT__LABEL..., which counts on PORT.
    """
    path = Path(path)
    if not path.is_file():
        raise JunctionError(f"{path} is missing")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices = []
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0][0].upper() not in "XM":
            continue
        models = [index for index, token in enumerate(tokens) if re.fullmatch(r"sky130_fd_pr__[np]fet\w*", token)]
        if not models:
            continue
        if models[0] != 5:
            raise JunctionError(f"{path}: a MOS needs four terminals before its model: {line}")
        drain, _, source, _ = (node.split("__")[0] if extracted else node for node in tokens[1:5])
        fields = dict(token.split("=", 1) for token in tokens[6:] if "=" in token)
        try:
            count = float(fields.get("m", 1))
            figures = {key: float(fields[key]) * count for key in ("ad", "as", "pd", "ps")}
        except KeyError as error:
            raise JunctionError(f"{path}: the MOS has no {error.args[0]}: {line}") from None
        except ValueError:
            raise JunctionError(f"{path}: a junction of the MOS is not a number: {line}") from None
        devices.append((drain, source, figures))
    if not devices:
        raise JunctionError(f"{path} holds no MOS device")
    return devices


def read_totals(path, extracted, shorted=False):
    """Source and drain area (um2) and perimeter (um) of the MOS devices in a netlist, summed on each net.

    Magic may swap a device's drain and source, so each terminal adds its own area and perimeter to its own net.
    Devices whose drain and source are one net (shorted dummies) are left out, or with shorted taken alone.
    """
    totals = {}
    for drain, source, figures in read_devices(path, extracted):
        if (drain == source) != shorted:
            continue
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            entry = totals.setdefault(net, {"area": 0.0, "perimeter": 0.0})
            entry["area"] += figures[area]
            entry["perimeter"] += figures[perimeter]
    return totals


def compare(cell, schematic, extracted):
    """Differences between the schematic's and the extracted junction totals of one cell, one line each, and the
    schematic's totals.

    Magic 8.3 gives a device whose drain and source are one node the area and perimeter of one side only, so
    shorted dummies are compared apart: their extracted total may not exceed the schematic's.
    """
    drawn = read_totals(schematic, extracted=False)
    found = read_totals(extracted, extracted=True)
    problems = []
    for net in sorted(set(drawn) | set(found)):
        if net not in found or net not in drawn:
            side = "extracted" if net not in found else "schematic"
            problems.append(f"{cell}: net {net} has source or drain junctions in only one netlist (none {side})")
            continue
        for key, unit in (("area", "um2"), ("perimeter", "um")):
            want, got = drawn[net][key], found[net][key]
            if abs(got - want) > JUNCTION_TOLERANCE * max(1.0, abs(want)):
                problems.append(f"{cell}: net {net} {key} {got:.4f} {unit} extracted, "
                                f"{want:.4f} {unit} in the schematic")

    # shorted dummies: the same nets on both sides, and no more extracted than drawn
    drawn_shorted = read_totals(schematic, extracted=False, shorted=True)
    found_shorted = read_totals(extracted, extracted=True, shorted=True)
    if set(drawn_shorted) != set(found_shorted):
        problems.append(f"{cell}: shorted devices sit on {sorted(drawn_shorted)} in the schematic and on "
                        f"{sorted(found_shorted)} extracted")
    for net in sorted(set(drawn_shorted) & set(found_shorted)):
        for key, unit in (("area", "um2"), ("perimeter", "um")):
            want, got = drawn_shorted[net][key], found_shorted[net][key]
            if got > want + JUNCTION_TOLERANCE * max(1.0, want):
                problems.append(f"{cell}: shorted devices on {net} have {key} {got:.4f} {unit} extracted, more than "
                                f"the {want:.4f} {unit} in the schematic")
    return problems, drawn, drawn_shorted, found_shorted


def check_extracted(netlists, extracted):
    """Compare every transistor test cell's schematic junctions with signoff's extracted netlist; returns the exit
    code."""
    failed = False
    for cell in junction_cells():
        try:
            problems, totals, drawn_shorted, found_shorted = compare(cell, Path(netlists) / f"{cell}.spice",
                                                                     Path(extracted) / f"{cell}.spice")
        except JunctionError as error:
            problems = [str(error)]
        for problem in problems:
            print(f"junctions FAILED: {problem}")
        if not problems:
            shown = ", ".join(f"{net} {t['area']:.4f} um2 {t['perimeter']:.4f} um" for net, t in sorted(totals.items()))
            print(f"junctions {cell}: extracted totals equal the schematic's ({shown})")
            for net in sorted(drawn_shorted):
                print(f"junctions {cell}: shorted dummies on {net}: {drawn_shorted[net]['area']:.4f} um2 drawn, "
                      f"{found_shorted[net]['area']:.4f} um2 extracted (Magic counts one side)")
        failed = failed or bool(problems)
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="write each transistor test cell's drawn junctions into its "
                                                 "schematic")
    parser.add_argument("--schematics", default="xschem")
    parser.add_argument("--check", action="store_true", help="report schematics that differ, write nothing")
    parser.add_argument("--extracted", help="folder of extracted netlists to compare with the schematic netlists")
    parser.add_argument("--netlists", default="build/netlist", help="folder of the schematic netlists")
    args = parser.parse_args(argv)
    if args.extracted:
        return check_extracted(args.netlists, args.extracted)

    stale = []
    for cell, devices in junction_cells().items():
        path = Path(args.schematics) / f"{cell}.sch"
        if not path.is_file():
            print(f"junctions FAILED: {path} is missing", file=sys.stderr)
            return 1
        text = path.read_text()
        try:
            figures = schematic_figures(path, cell, devices)
            new = rewrite(text, cell, figures)
        except JunctionError as error:
            print(f"junctions FAILED: {error}", file=sys.stderr)
            return 1
        if new == text:
            print(f"junctions {cell}: up to date {figures}", flush=True)
            continue
        stale.append(cell)
        if args.check:
            print(f"junctions {cell}: differs from the drawn layout {figures}", flush=True)
        else:
            path.write_text(new)
            print(f"junctions {cell}: written {figures}", flush=True)
    return 1 if args.check and stale else 0


if __name__ == "__main__":
    sys.exit(main())
