#!/usr/bin/env python3
# Runs under the kit's Python ($PYTHON_EXE), which carries the klayout module.
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# LAYERS SHOWN
# diffusion, poly, local interconnect and metals up to the MIM's top plate; implants and wells are hidden
# because they cover the devices and hide the wiring.
SHOWN = {(65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (64, 20)}


def main():
    if len(sys.argv) != 4:
        print("usage: plot_layout.py LAYOUT.gds CELL OUT.png", file=sys.stderr)
        return 2
    gds, cell, out = Path(sys.argv[1]), sys.argv[2], Path(sys.argv[3])
    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not gds.is_file():
        print(f"plot_layout: no layout {gds}", file=sys.stderr)
        return 1
    if not properties.is_file():
        print(f"plot_layout: no layer properties {properties}", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    layout = view.cellview(0).layout()
    top = layout.cell(cell)
    if top is None:
        print(f"plot_layout: no cell {cell} in {gds}", file=sys.stderr)
        return 1
    view.select_cell(top.cell_index(), 0)
    view.max_hier()

    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    bounds = top.dbbox()
    width = 900
    height = max(200, int(width * bounds.height() / bounds.width())) if bounds.width() > 0 else width
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), width, height)
    print(f"plot_layout: {cell} {bounds.width():.1f} x {bounds.height():.1f} um -> {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
