import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, pixels=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    width = int(pixels * box.width() / max(box.width(), box.height()))
    height = int(pixels * box.height() / max(box.width(), box.height()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *map(int, sys.argv[3:]))
