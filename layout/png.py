#!/usr/bin/env python3
"""Write a small PNG of each drawn cell with KLayout, in the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
from core import CELLS  # noqa: E402

LAYER_PROPERTIES = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
WIDTH_PX = 900


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds))
    if LAYER_PROPERTIES.exists():
        view.load_layer_props(str(LAYER_PROPERTIES))
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(120, min(WIDTH_PX, round(WIDTH_PX * box.height() / max(box.width(), 1e-3))))
    view.save_image(str(png), WIDTH_PX, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cells", nargs="*", metavar="CELL")
    parser.add_argument("--gds", type=Path, default=HERE.parent / "build/gds")
    parser.add_argument("--out", type=Path, default=HERE.parent / "doc/layout")
    args = parser.parse_args()

    args.out.mkdir(parents=True, exist_ok=True)
    for name in args.cells or CELLS:
        gds = args.gds / f"{name}.gds"
        if not gds.exists():
            sys.exit(f"{gds} is missing: run python3 layout/core.py {name}")
        png = args.out / f"{name}.png"
        render(gds, png)
        print(f"{png}: {png.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
