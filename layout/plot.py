# ==============================================================================
# plot.py    PNG of a drawn layout in the kit's colours
# ==============================================================================
import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout",
                                "tech", "sg13g2.lyp")
WIDTH = 1200


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # keep the block's aspect ratio
    box = view.active_cellview().layout().top_cell().dbbox()
    height = max(200, int(round(WIDTH * box.height() / box.width())))
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, db.DBox(), False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py LAYOUT.gds IMAGE.png")
    main(sys.argv[1], sys.argv[2])
