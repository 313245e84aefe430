#!/usr/bin/env python3
"""Draw the drawn cells of the LNA core into build/gds/CELL.gds."""

import argparse
import importlib
import sys
from pathlib import Path

import gdstk

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))

CELLS = [
    "lna_match",
    "lna_cascode",
    "trim_dac",
    "trim_replica",
    "lna_stage2",
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", metavar="CELL", help=f"default: {' '.join(CELLS)}")
    parser.add_argument("--out", type=Path, default=HERE.parent / "build/gds")
    args = parser.parse_args()

    unknown = sorted(set(args.cells) - set(CELLS))
    if unknown:
        sys.exit(f"not a drawn cell: {' '.join(unknown)}")
    args.out.mkdir(parents=True, exist_ok=True)
    for name in args.cells or CELLS:
        library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        top = importlib.import_module(name).draw(library)
        if top.name != name:
            sys.exit(f"layout/{name}.py drew a top cell named {top.name}")
        path = args.out / f"{name}.gds"
        library.write_gds(path)
        (x0, y0), (x1, y1) = top.bounding_box()
        print(f"{path}: {x1 - x0:.2f} x {y1 - y0:.2f} um")


if __name__ == "__main__":
    main()
