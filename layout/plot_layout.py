# ------------------------------------------------------------------------------
# plot_layout.py: renders the core GDS to a PNG
# ------------------------------------------------------------------------------
import sys

import klayout.lay as lay

WIDTH = 420


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.zoom_fit()
    box = view.cellview(0).layout().top_cell().dbbox()
    view.save_image(png, WIDTH, int(WIDTH * box.height() / box.width()))


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
