#--------------------------------------------------------------------------------------------------
# layout_png.py: small PNG of a drawn block
#--------------------------------------------------------------------------------------------------
# gds and png come from klayout's -rd options (make plots)
import os
import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 860)
