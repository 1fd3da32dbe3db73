"""Draws the core's layout (build/layout/core.gds, from layout/core.tcl) into a small PNG for the
documentation, in the kit's KLayout layer colours, north up, with its blocks named beside it.

    $PYTHON_EXE layout/plot_layout.py build/layout/core.gds doc/plots/core_layout.png
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
# Layers shown (GDS layer/datatype): Activ, GatPoly, Metal1..5, TopMetal1, TopMetal2, MIM, NWell
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (126, 0), (134, 0), (36, 0), (31, 0)}


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    it = view.begin_layers()
    while not it.at_end():
        lp = it.current()
        lp.visible = (lp.source_layer, lp.source_datatype) in SHOWN
        view.set_layer_properties(it, lp)
        it.next()
    top = view.active_cellview().layout().top_cell()
    box = top.dbbox()
    view.zoom_box(box.enlarged(2.0, 2.0))
    width = 260
    height = int(width * (box.height() + 4.0) / (box.width() + 4.0))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image(png, width, height)
    print(f"{png}: {width} x {height} px, core {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
