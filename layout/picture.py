"""PNG of a GDS with the kit's layer colours."""

import sys

import klayout.lay as lay


def main(gds, png, properties, width=800):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, int(width * 0.85))


if __name__ == "__main__":
    main(*sys.argv[1:4])
