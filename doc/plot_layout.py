# ============================================================================
# plot_layout.py                Datasheet figure of a drawn block
# ============================================================================
# Generator of doc/figures/BLOCK_layout.png from build/layout/BLOCK.gds, with
# the PDK's KLayout layer colours. Runs under $PYTHON_EXE, which has klayout.

import os
import sys

import klayout.db as db
import klayout.lay as lay

PIXELS_PER_UM = 6
LARGEST = 1000
MARGIN = 4.0


def main(gds: str, png: str) -> None:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("plot_layout: PDK_ROOT is not set; it must name the folder that holds sky130A")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.join(pdk_root, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()

    # Labels and pin shapes clutter a figure of this scale.
    for layer in view.each_layer():
        if layer.source_datatype in (5, 16, 59):
            layer.visible = False

    box = view.active_cellview().cell.dbbox().enlarged(MARGIN, MARGIN)
    view.zoom_box(box)
    scale = min(PIXELS_PER_UM, LARGEST / max(box.width(), box.height()))
    view.save_image(png, round(scale * box.width()), round(scale * box.height()))
    name = os.path.basename(gds).removesuffix(".gds")
    print(f"{png}: {name} {box.width() - 2 * MARGIN:.1f} x {box.height() - 2 * MARGIN:.1f} um")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
