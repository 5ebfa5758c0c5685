import os
import sys

import klayout.lay as lay

SOURCE = "build/layout/aaf_int1.gds"
TARGET = "doc/int1_layout.png"
LAYERS = "$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"


# makes doc/int1_layout.png from the GDS that `make layout` builds
def main(source=SOURCE, target=TARGET):
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(os.path.expandvars(LAYERS))
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 1400, 400)


if __name__ == "__main__":
    main(*sys.argv[1:])
