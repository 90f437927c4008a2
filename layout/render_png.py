import os
import sys

import klayout.lay as lay


def render(gds, png, width=640):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view.load_layer_props(properties)
    view.max_hier()
    outline = view.active_cellview().cell.dbbox()
    height = round(width * outline.height() / outline.width())
    view.resize(width, height)
    view.zoom_box(outline.enlarged(2.0, 2.0))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3 or not os.path.exists(sys.argv[1]):
        sys.exit("usage: render_png.py LAYOUT.gds OUT.png")
    render(sys.argv[1], sys.argv[2])
