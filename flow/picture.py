#!/usr/bin/env python3
"""Picture of the routed controller"""
import os
import sys

from klayout import lay

GDS = "build/flow/results/ihp-sg13g2/codmon_ctrl/base/6_final.gds"
PNG = "doc/codmon_ctrl_flow.png"
LAYERS = os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "sg13g2.lyp")

if not os.path.isfile(GDS):
    sys.exit(f"flow picture: no {GDS}; run the flow first")

# Cells flattened, texts hidden
view = lay.LayoutView()
view.set_config("text-visible", "false")
view.load_layout(GDS, False)
view.load_layer_props(LAYERS)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, 520, 520)
print(f"flow picture: wrote {PNG}")
