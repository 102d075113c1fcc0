"""Generates layout/mixer_core.png, the picture of the drawn core, from build/layout/mixer_core.gds.

Usage, after make layout:  python3 layout/plot.py [GDS [PNG]]
Shown: Activ, GatPoly, PolyRes, Metal1 to Metal5 in the kit's colours, and the top cell's port labels
(the unit's own labels are left out).
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {1, 5, 8, 10, 30, 50, 67, 128}  # Activ, GatPoly, Metal1, Metal2, Metal3, Metal4, Metal5, PolyRes
TOP = "mixer_core"


def main(gds="build/layout/mixer_core.gds", png="layout/mixer_core.png"):
    layout = db.Layout()
    layout.read(gds)
    for cell in layout.each_cell():
        if cell.name != TOP:
            for index in layout.layer_indexes():
                cell.shapes(index).clear(db.Shapes.STexts)
    view = lay.LayoutView()
    for key, value in {"background-color": "#ffffff", "grid-visible": "false", "text-visible": "true",
                       "default-text-size": "1.2", "text-font": "1"}.items():
        view.set_config(key, value)
    view.show_layout(layout, False)
    view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.active_cellview().cell = layout.cell(TOP)
    for node in view.each_layer():
        node.visible = node.source_layer in SHOWN and node.source_datatype in (0, 25)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1500, 900)
    print(f"{png}: {os.path.getsize(png)} bytes")


if __name__ == "__main__":
    main(*sys.argv[1:3])
