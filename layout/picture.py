# Layout picture

import os
import sys

import klayout.lay as lay

SIZE = 800


def main(gds, png):
    # load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()

    # render a small PNG
    print(f"rendering {gds}")
    view.save_image(png, SIZE, SIZE)
    print(f"wrote {png}, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main(*sys.argv[1:3])
