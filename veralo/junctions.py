"""Drawn junctions into the MOS schematics"""

import argparse
import re
import sys
from pathlib import Path

from veralo import cells
from veralo import layout as lay

NOTE = "ad, as, pd and ps are written by python -m veralo.junctions from the drawn layout"
LVS_FORMAT = ('lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf '
              'ad=@ad as=@as pd=@pd ps=@ps m=@mult"')
WRITTEN = ("ad", "as", "pd", "ps", "lvs_format")

# Magic prints junctions to four or five digits, so totals may differ by this fraction (of 1 um2 or um at least)
JUNCTION_TOLERANCE = 1e-3


class JunctionError(RuntimeError):
    """A MOS schematic that the junction writer cannot read."""


def values(cell):
    """Per-finger ad, as, pd and ps of a test cell's MOS, as the schematic's mult = fingers instance takes them."""
    device = cells.MOS_DEVICES[cell]
    totals = lay.mos_junctions(device["width"], device["length"], device["fingers"], device["licon_columns"],
                               device["drain_columns"])
    return {key: round(total / device["fingers"], 6) for key, total in totals.items()}


def rewrite(text, cell):
    """The schematic text with the MOS instance's junction attributes and the note set."""
    device = cells.MOS_DEVICES[cell]
    symbol = f"sky130_fd_pr/{device['kind']}fet_01v8_lvt.sym"
    blocks = list(re.finditer(r"^C \{" + re.escape(symbol) + r"\}[^{]*\{(.*?)\n\}", text, re.M | re.S))
    if len(blocks) != 1:
        raise JunctionError(f"{cell}: {len(blocks)} instances of {symbol}, expected exactly one")
    block = blocks[0]
    lines = block.group(1).split("\n")
    if not any(re.fullmatch(rf"mult={device['fingers']}", line.strip()) for line in lines):
        raise JunctionError(f"{cell}: the instance lacks mult={device['fingers']}, one per drawn finger")

    # replace the written attributes, keep every other line
    kept = [line for line in lines if line.split("=", 1)[0].strip() not in WRITTEN]
    figures = values(cell)
    written = [f"{key}={figures[key]}" for key in ("ad", "as", "pd", "ps")] + [LVS_FORMAT]
    body = "\n".join(kept[:1] + written + kept[1:])
    text = text[:block.start(1)] + body + text[block.end(1):]

    # state once that the attributes are generated
    note = f"T {{{NOTE}}} -160 -160 0 0 0.2 0.2 {{}}"
    text = re.sub(r"^T \{" + re.escape(NOTE) + r"\}.*\n", "", text, flags=re.M)
    return text.rstrip("\n") + "\n" + note + "\n"


def read_totals(path, extracted):
    """Source and drain area (um2) and perimeter (um) of the MOS devices in a netlist, summed on each net.

    An extracted netlist names a piece of a port net PORT__LABEL..., which counts on PORT. Magic may swap a
    device's drain and source, so each terminal adds its own area and perimeter to its own net.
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
    totals = {}
    for line in lines:
        tokens = line.split()
        if not tokens or tokens[0][0].upper() not in "XM":
            continue
        models = [index for index, token in enumerate(tokens) if re.fullmatch(r"sky130_fd_pr__[np]fet\w*", token)]
        if not models:
            continue
        if models[0] != 5:
            raise JunctionError(f"{path}: a MOS needs four terminals before its model: {line}")
        drain, _, source, _ = tokens[1:5]
        fields = dict(token.split("=", 1) for token in tokens[6:] if "=" in token)
        try:
            count = float(fields.get("m", 1))
            figures = {key: float(fields[key]) * count for key in ("ad", "as", "pd", "ps")}
        except KeyError as error:
            raise JunctionError(f"{path}: the MOS has no {error.args[0]}: {line}") from None
        except ValueError:
            raise JunctionError(f"{path}: a junction of the MOS is not a number: {line}") from None
        for node, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            net = node.split("__")[0] if extracted else node
            entry = totals.setdefault(net, {"area": 0.0, "perimeter": 0.0})
            entry["area"] += figures[area]
            entry["perimeter"] += figures[perimeter]
    if not totals:
        raise JunctionError(f"{path} holds no MOS device")
    return totals


def compare(cell, schematic, extracted):
    """Differences between the schematic's and the extracted junction totals of one cell, one line each, and the
    schematic's totals."""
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
    return problems, drawn


def check_extracted(netlists, extracted):
    """Compare every MOS test cell's schematic junctions with signoff's extracted netlist; returns the exit code."""
    failed = False
    for cell in cells.MOS_DEVICES:
        try:
            problems, totals = compare(cell, Path(netlists) / f"{cell}.spice", Path(extracted) / f"{cell}.spice")
        except JunctionError as error:
            problems = [str(error)]
        for problem in problems:
            print(f"junctions FAILED: {problem}")
        if not problems:
            shown = ", ".join(f"{net} {t['area']:.4f} um2 {t['perimeter']:.4f} um" for net, t in sorted(totals.items()))
            print(f"junctions {cell}: extracted totals equal the schematic's ({shown})")
        failed = failed or bool(problems)
    return 1 if failed else 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="write each MOS test cell's drawn junctions into its schematic")
    parser.add_argument("--schematics", default="xschem")
    parser.add_argument("--check", action="store_true", help="report schematics that differ, write nothing")
    parser.add_argument("--extracted", help="folder of extracted netlists to compare with the schematic netlists")
    parser.add_argument("--netlists", default="build/netlist", help="folder of the schematic netlists")
    args = parser.parse_args(argv)
    if args.extracted:
        return check_extracted(args.netlists, args.extracted)

    stale = []
    for cell in cells.MOS_DEVICES:
        path = Path(args.schematics) / f"{cell}.sch"
        if not path.is_file():
            print(f"junctions FAILED: {path} is missing", file=sys.stderr)
            return 1
        text = path.read_text()
        try:
            new = rewrite(text, cell)
        except JunctionError as error:
            print(f"junctions FAILED: {error}", file=sys.stderr)
            return 1
        figures = values(cell)
        if new == text:
            print(f"junctions {cell}: up to date {figures}")
            continue
        stale.append(cell)
        if args.check:
            print(f"junctions {cell}: differs from the drawn layout {figures}")
        else:
            path.write_text(new)
            print(f"junctions {cell}: written {figures}")
    return 1 if args.check and stale else 0


if __name__ == "__main__":
    sys.exit(main())
