"""PNG of the drawn core for the documents."""

import sys

import klayout.db as db
import klayout.lay as lay


def main(gds, png, width=1200):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = sys.argv[3] if len(sys.argv) > 3 else None
    if properties:
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, int(width * 0.8))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
