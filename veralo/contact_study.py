"""Source and drain contact study"""

import argparse
import csv
import datetime
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import klayout.db as kdb

from veralo import cells
from veralo import layout as lay

# name, source columns, drain columns, column gap (nm) where it differs from the drawn one
VARIANTS = (
    ("s1d1", 1, 1, None),
    ("s2d1", 2, 1, None),
    ("s3d1", 3, 1, None),
    ("s3d2", 3, 2, None),
    ("s3d3", 3, 3, None),
    ("s3d3_merged", 3, 3, 170),
)
STUDIED = ("nmos_f4", "pmos_f3", "nmos_l1_f8", "pmos_l05_f8")
BUILT = ("nmos_f4", "pmos_f3", "nmos_ring", "nmos_stacks", "nmos_l1_f8", "pmos_l05_f8")
CORNERS = ("tt", "ss", "ff")
CHECK_FF = 10.0


class StudyError(RuntimeError):
    """A study run that left no usable figures."""


def build(tag, sources, drains, gap, root):
    """Write the MOS test cells with the variant's contacts, and a signoff configuration for them."""
    out = root / tag / "gds"
    out.mkdir(parents=True, exist_ok=True)
    drawn_gap = lay.LICON_COLUMN_GAP_NM
    lay.LICON_COLUMN_GAP_NM = gap or drawn_gap
    try:
        for name in BUILT:
            layout = kdb.Layout()
            layout.dbu = 0.001
            cells.CELLS[name](layout, licon_columns=sources, drain_columns=drains)
            layout.write(str(out / f"{name}.gds"))
    finally:
        lay.LICON_COLUMN_GAP_NM = drawn_gap

    # rows only make signoff report the figures; this run's verdict gates nothing
    lines = ["# Contact study variant, written by python -m veralo.contact_study",
             'include = "signoff/primitives.limits.toml"', "", "[library]",
             "cells = [" + ", ".join(f'"{name}"' for name in BUILT) + "]",
             f'layout = "{out}/{{cell}}.gds"', 'schematic = "build/netlist/{cell}.spice"', 'parasitics = "rc"']
    for bench in ("mos_dc", "mos_cd"):
        lines += ["", "[[bench]]", f'name = "{bench}"', f'deck = "benches/primitives/{bench}.sp"']
    for name in STUDIED:
        lines += ["", "[[spec]]", f'name = "{name}_current"', f'figure = "mos_dc.{name}_ratio"',
                  "min = 0.98", "max = 1.02"]
        lines += ["", "[[spec]]", f'name = "{name}_cd"', f'figure = "mos_cd.{name}_cd_ff"', "min = 0", "max = 100"]
    lines += ["", "[[spec]]", 'name = "check_10f"', 'figure = "mos_cd.check_10f_ff"', "min = 9.99", "max = 10.01"]
    config = root / f"contact_{tag}.toml"
    config.write_text("\n".join(lines) + "\n")
    return config


def run(config):
    """Run signoff on one variant; returns its figures as {(row, corner): value}."""
    print(f"signoff run {config}", flush=True)
    result = subprocess.run(["signoff", "run", str(config)], capture_output=True, text=True)
    values = Path("build/signoff") / config.stem / "spec" / "values.csv"
    if not values.is_file():
        raise StudyError(f"{config.stem}: signoff left no {values} (exit {result.returncode}):\n{result.stdout}")
    figures = {}
    with values.open() as handle:
        for record in csv.DictReader(handle):
            figures[(record["row"], record["where"])] = float(record["value"])
    for check in ("drc", "lvs", "pex"):
        if not any(line.startswith(f"PASS  {check}") for line in result.stdout.splitlines()):
            raise StudyError(f"{config.stem}: {check} did not pass:\n{result.stdout}")
    area = {}
    for line in result.stdout.splitlines():
        if line.startswith("figures:"):
            for item in line.split()[1:]:
                key, value = item.split("=")
                area[key.split(".")[0]] = float(value)
    return figures, area


def check_capacitor(results):
    """Every variant's 10 fF check capacitor must read 10 fF within 0.01 fF at every corner."""
    for tag, (figures, _) in results.items():
        for corner in CORNERS:
            check = figures.get(("check_10f", corner))
            if check is None or not math.isfinite(check) or abs(check - CHECK_FF) > 0.01:
                raise StudyError(f"contact_{tag}: the 10 fF check capacitor reads {check} at {corner}")


def table(results):
    """The study as an RST table, one row per cell and variant."""
    head = ["cell", "contacts", "ratio tt", "ratio ss", "ratio ff", "Cd tt (fF)", "Cd ss (fF)", "Cd ff (fF)",
            "area (um2)"]
    rows = []
    for name in STUDIED:
        for tag, sources, drains, gap in VARIANTS:
            figures, area = results[tag]
            contacts = f"{sources} source, {drains} drain" + (", merged" if gap else "")
            row = [name, contacts]
            for corner in CORNERS:
                key = (f"{name}_current", corner)
                if key not in figures:
                    raise StudyError(f"contact_{tag}: no {name}_current at {corner}")
                row.append(f"{figures[key]:.4f}")
            for corner in CORNERS:
                key = (f"{name}_cd", corner)
                if key not in figures:
                    raise StudyError(f"contact_{tag}: no {name}_cd at {corner}")
                row.append(f"{figures[key]:.3f}")
            row.append(f"{area[name]:.2f}")
            rows.append(row)
    widths = [max(len(head[i]), *(len(row[i]) for row in rows)) for i in range(len(head))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(head, widths)), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the source and drain contact study and write its table")
    parser.add_argument("--root", default="build/contact_study")
    parser.add_argument("--doc", default="doc/contact_study.rst")
    parser.add_argument("--jobs", type=int, default=3)
    args = parser.parse_args(argv)
    root = Path(args.root)

    # build every variant, then run them a few at a time
    configs = {tag: build(tag, sources, drains, gap, root) for tag, sources, drains, gap in VARIANTS}
    try:
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            results = dict(zip(configs, pool.map(run, configs.values())))
        check_capacitor(results)
        text = table(results)
    except StudyError as error:
        print(f"contact study FAILED: {error}", file=sys.stderr)
        return 1

    today = datetime.date.today().isoformat()
    Path(args.doc).write_text(
        ".. Written by python -m veralo.contact_study (make contact-study); edit that, not this file.\n\n"
        f"Run: make contact-study, {today}, signoff run on each build/contact_study/contact_*.toml.\n\n"
        + text + "\n")
    print(f"contact study written to {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
