"""Layout plot"""

import os
import sys

import klayout.db as db
import klayout.lay as lay


def render(gds, png, width=900):
    # Load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(properties):
        raise SystemExit(f"render: no layer properties at {properties}")
    view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    # Keep the aspect ratio of the cell
    box = view.cellview(0).cell.dbbox()
    height = max(200, int(width * box.height() / max(box.width(), 1e-3)))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.save_image(png, width, height)
    print(f"render: {gds} -> {png} ({width} x {height})")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: render.py LAYOUT.gds PLOT.png")
    render(sys.argv[1], sys.argv[2])
