import os
import sys

import pya

SIZE = 900


def main(gds, png):
    view = pya.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, SIZE, SIZE)


if __name__ == "__main__":
    main(*sys.argv[1:3])
