#!/usr/bin/env python3
import os
import sys

import klayout.lay as lay

LAYERS = "/sky130A/libs.tech/klayout/tech/sky130A.lyp"


def render(gds, png, window=None):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.environ.get("PDK_ROOT", "/opt/pdk") + LAYERS)
    view.max_hier()
    if window:
        view.zoom_box(window)
    else:
        view.zoom_fit()
    view.save_image(png, 640, 640)


if __name__ == "__main__":
    import klayout.db as db

    gds, whole, detail = sys.argv[1:4]
    render(gds, whole)

    # Four units at the lower left of the core, ring dummies beside them
    render(gds, detail, db.DBox(-1, -1.5, 18.5, 22.0))
