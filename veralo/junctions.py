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


def main(argv=None):
    parser = argparse.ArgumentParser(description="write each MOS test cell's drawn junctions into its schematic")
    parser.add_argument("--schematics", default="xschem")
    parser.add_argument("--check", action="store_true", help="report schematics that differ, write nothing")
    args = parser.parse_args(argv)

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
