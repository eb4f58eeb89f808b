import os

import klayout.lay as lay

gds = gds  # noqa: F821 (set with -rd)
png = png  # noqa: F821
layer_properties = os.path.join(os.environ["FLOW_HOME"], "platforms/ihp-sg13g2/sg13g2.lyp")

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(layer_properties)
view.max_hier()
view.zoom_fit()
view.save_image(png, 560, 560)
print(f"wrote {png}")
