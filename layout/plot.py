"""Draws layout/mixer_core.png from build/layout/mixer_core.gds: python3 layout/plot.py [GDS [PNG]]"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {1, 5, 8, 10, 30, 50, 67, 126, 128, 134}  # Activ, GatPoly, Metal1 to Metal5, TopMetal1, PolyRes, TopMetal2
OUTLINED = {126: "#a05a00", 134: "#ff4000"}  # top metals as outlines, TopMetal1 darker than the kit's pale tone
TOP = "mixer_core"


def main(gds="build/layout/mixer_core.gds", png="layout/mixer_core.png"):
    layout = db.Layout()
    layout.read(gds)
    # port labels of the top cell only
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
        if node.source_layer in OUTLINED:
            node.dither_pattern = 1
            node.width = 2
            node.frame_color = node.fill_color = int(OUTLINED[node.source_layer][1:], 16)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 1500, 900)
    print(f"{png}: {os.path.getsize(png)} bytes")


if __name__ == "__main__":
    main(*sys.argv[1:3])
