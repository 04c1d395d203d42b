"""Renders a built GDS to PNG with the kit's layer colours: python3 layout/picture.py CELL [WIDTH]."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
COLOURS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


def render(cell, width=1400):
    source = ROOT / "build" / "gds" / f"{cell}.gds"
    if not source.is_file():
        raise SystemExit(f"{source} is missing; run make layout first")
    if not COLOURS.is_file():
        raise SystemExit(f"no layer colours at {COLOURS}")
    view = lay.LayoutView()
    for key, value in (("grid-visible", "false"), ("text-visible", "false"), ("background-color", "#ffffff")):
        view.set_config(key, value)
    view.load_layout(str(source), True)
    view.load_layer_props(str(COLOURS))
    view.max_hier()
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(5, 5)
    height = round(width * box.height() / box.width())
    target = ROOT / "doc" / f"layout_{cell}.png"
    view.save_image_with_options(str(target), width, height, 0, 0, 0, box, False)
    return target


if __name__ == "__main__":
    width = int(sys.argv[2]) if len(sys.argv) > 2 else 1400
    print(render(sys.argv[1], width))
