"""OTA sizing command"""

import argparse
import sys
from pathlib import Path

from veralo.sizing import design as dz
from veralo.sizing import netlist, tables
from veralo.sizing.benches import BenchError


def load_tables(folder):
    try:
        return tables.load(folder)
    except tables.TableError as error:
        raise dz.SizingError(f"gm/ID tables: {error}") from None


def generate(folder):
    return dz.dumps(dz.plan(load_tables(folder)))


def write(args):
    text = generate(args.tables)
    Path(args.sizes).parent.mkdir(parents=True, exist_ok=True)
    Path(args.sizes).write_text(text)
    sizes = dz.loads(text)
    print(f"wrote {args.sizes}: {len(sizes.devices)} devices, {len(sizes.capacitors)} capacitors, "
          f"{len(sizes.resistors)} resistors, {dz.budget(sizes) * 1e6:.1f} uA by design")
    if args.netlist:
        Path(args.netlist).parent.mkdir(parents=True, exist_ok=True)
        Path(args.netlist).write_text(f"* OTA from {args.sizes}, written by python -m veralo.sizing\n"
                                      + netlist.subckt(sizes) + "\n")
        print(f"wrote {args.netlist}")
    return 0


def compare(committed, fresh):
    """Lines where the committed sizes differ from freshly generated ones; empty when equal."""
    old, new = committed.splitlines(), fresh.splitlines()
    changed = [f"line {number + 1}: committed {a!r}, generated {b!r}"
               for number, (a, b) in enumerate(zip(old, new)) if a != b]
    if len(old) != len(new):
        changed.append(f"committed file has {len(old)} lines, generated {len(new)}")
    return changed


def check(args):
    path = Path(args.sizes)
    if not path.is_file():
        print(f"FAIL {path} is missing; run python -m veralo.sizing write", file=sys.stderr)
        return 1
    changed = compare(path.read_text(), generate(args.tables))
    if changed:
        print(f"FAIL {path} differs from what veralo/sizing/design.py generates:", file=sys.stderr)
        for line in changed[:20]:
            print(f"  {line}", file=sys.stderr)
        return 1
    print(f"ok {path} equals the generated sizes")
    return 0


def predict(args):
    from veralo.sizing import predict as pr
    sizes = dz.read(args.sizes)
    results = pr.predict_all(sizes, load_tables(args.tables))
    columns = ("gm1_ms", "cout_ff", "rout_kohm", "gain_db", "gbw_mhz", "noise_nv", "noise_ap_pct", "swing_vpp",
               "idd_ma", "tail_v", "vref3_v", "vsd7_v", "rs_cs_ns", "cmid_ratio")
    print("combination      " + " ".join(f"{column:>12s}" for column in columns))
    for name, figures in results.items():
        print(f"{name:16s} " + " ".join(f"{figures[column]:12.4g}" for column in columns))
    print("branch currents, uA")
    names = list(next(iter(results.values()))["branches_ua"])
    print("combination      " + " ".join(f"{name:>7s}" for name in names))
    for name, figures in results.items():
        print(f"{name:16s} " + " ".join(f"{figures['branches_ua'][branch]:7.2f}" for branch in names))
    print("saturation margins, V")
    margins = list(next(iter(results.values()))["margins"])
    print("combination      " + " ".join(f"{name:>7s}" for name in margins))
    for name, figures in results.items():
        print(f"{name:16s} " + " ".join(f"{figures['margins'][device]:+7.3f}" for device in margins))
    for figure, lowest in (("gbw_mhz", True), ("gain_db", True), ("noise_nv", False), ("swing_vpp", True),
                           ("idd_ma", False)):
        where, value = pr.worst(results, figure, lowest)
        print(f"worst {figure}: {value:.4g} at {where}")
    return 0


def run(args):
    from veralo.sizing import runs
    sizes = dz.read(args.sizes)
    combinations = runs.COMBINATIONS
    if args.only:
        combinations = [item for item in combinations if item.name in args.only.split(",")]
        if not combinations:
            raise dz.SizingError(f"--only {args.only} names no combination")
    results = runs.run_all(sizes, args.models, args.out, args.jobs, combinations)
    runs.write(results, Path(args.out) / "results.json")
    print(f"wrote {Path(args.out) / 'results.json'}")
    return 0


def mismatch(args):
    from veralo.sizing import runs
    results = runs.mismatch(dz.read(args.sizes), args.models, args.out, args.jobs)
    runs.write(results, Path(args.out) / "results.json")
    print(f"wrote {Path(args.out) / 'results.json'}")
    return 0


def cut(args):
    from veralo.sizing import runs
    results = runs.cut_all(dz.read(args.sizes), args.models, args.out, args.jobs)
    runs.write(results, Path(args.out) / "results.json")
    worst = max(results, key=lambda name: results[name]["gain_db"])
    print(f"highest gain with the An bias cut: {results[worst]['gain_db']:.1f} dB at {worst}")
    print(f"wrote {Path(args.out) / 'results.json'}")
    return 0


def doc(args):
    from veralo.sizing import predict as pr
    from veralo.sizing import report
    sizes = dz.read(args.sizes)
    predictions = pr.predict_all(sizes, load_tables(args.tables))
    report.write(Path(args.runs) / "results.json", predictions, Path(args.cut) / "results.json",
                 Path(args.mismatch) / "results.json", args.out, args.run_name, args.sizes)
    print(f"wrote {args.out}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m veralo.sizing", description="size the OTA and check it")
    parser.add_argument("--tables", default="build/gmid", help="gm/ID table folder")
    parser.add_argument("--sizes", default="design/ota_sizes.toml")
    commands = parser.add_subparsers(dest="command", required=True)
    writer = commands.add_parser("write", help="generate the sizes file (and a netlist)")
    writer.add_argument("--netlist", default="")
    commands.add_parser("check", help="fail when the sizes file differs from the generated sizes")
    commands.add_parser("predict", help="print the predicted figures at the 27 combinations")
    runner = commands.add_parser("run", help="run every bench at the 27 combinations")
    runner.add_argument("--out", default="build/ota_runs")
    runner.add_argument("--models", default="build/models")
    runner.add_argument("--jobs", type=int, default=4)
    runner.add_argument("--only", default="")
    for name, text, out in (("mismatch", "40 mismatch samples of the booster branches", "build/ota_mismatch"),
                            ("cut", "gain with the An booster's bias cut, at the 27 combinations", "build/ota_cut")):
        study = commands.add_parser(name, help=text)
        study.add_argument("--out", default=out)
        study.add_argument("--models", default="build/models")
        study.add_argument("--jobs", type=int, default=4)
    writer = commands.add_parser("doc", help="write the results tables from the runs")
    writer.add_argument("--runs", default="build/ota_runs")
    writer.add_argument("--cut", default="build/ota_cut")
    writer.add_argument("--mismatch", default="build/ota_mismatch")
    writer.add_argument("--out", default="doc/ota_results.rst")
    writer.add_argument("--run-name", required=True, help="the run that made the figures, named in the file")
    args = parser.parse_args(argv)
    try:
        return {"write": write, "check": check, "predict": predict, "run": run, "mismatch": mismatch,
                "cut": cut, "doc": doc}[args.command](args)
    except (dz.SizingError, BenchError) as error:
        print(f"FAIL {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
