"""Draws doc/int1_layout.png from the GDS that layout/elerin_int1.tcl writes."""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/layout/elerin_int1.gds"
PNG = ROOT / "doc/int1_layout.png"
LAYERS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# drawn layers only: active, poly and the poly resistors, metal1 to TopMetal1, MIM
SHOWN = {(1, 0), (5, 0), (128, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (36, 0), (31, 0)}


def main():
    if not GDS.exists():
        sys.exit(f"{GDS} is missing; run 'make layout' first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(GDS), True)
    view.load_layer_props(str(LAYERS))
    iterator = view.begin_layers()
    while not iterator.at_end():
        props = iterator.current()
        props.visible = (props.source_layer, props.source_datatype) in SHOWN
        iterator.next()
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PNG), 1200, 440)
    print(f"generated {PNG.relative_to(ROOT)} from {GDS.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
