"""Layout picture"""
import os

import klayout.lay as lay

LAYERS = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")


def save(gds, png, width, height, name):
    """A PNG of a GDS in the kit's layer colours, cells flattened and texts hidden."""
    view = lay.LayoutView()
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.load_layer_props(LAYERS)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"{name}: wrote {png}")
