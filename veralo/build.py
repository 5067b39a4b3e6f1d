"""Write the test cells' GDS"""

import argparse
import sys
from pathlib import Path

from veralo import cells


def main(argv=None):
    parser = argparse.ArgumentParser(description="write build/gds/CELL.gds for each test cell")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("names", nargs="*", help="cells to build (default: all)")
    args = parser.parse_args(argv)

    names = args.names or list(cells.CELLS)
    unknown = [n for n in names if n not in cells.CELLS]
    if unknown:
        print(f"unknown cells: {', '.join(unknown)}", file=sys.stderr)
        return 2
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for name in names:
        path = out / f"{name}.gds"
        print(f"layout {name} -> {path}")
        cells.build(name, path)
    return 0


if __name__ == "__main__":
    sys.exit(main())
