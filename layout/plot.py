# ---------------------------------------------------------------------------
# plot.py   Picture of a drawn GDS for the datasheet
# ---------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

WIDTH = 800


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)

    # the kit's colours and stipples
    lyp = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
