#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot.py  PNG of a drawn layout for the datasheet
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.lay as lay

WIDTH = 900
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds OUT.png")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    if not source.exists():
        sys.exit(f"{source} does not exist")
    view = lay.LayoutView()
    view.load_layout(str(source), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.box()
    height = max(1, round(WIDTH * box.height() / box.width()))
    view.save_image(str(target), WIDTH, height)
    print(f"wrote {target} ({WIDTH} x {height} px)")


if __name__ == "__main__":
    main()
