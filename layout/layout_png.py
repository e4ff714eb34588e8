import os
import pya

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.expandvars("$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("text-visible", "false")
view.set_config("cell-box-visible", "false")
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
image = view.get_pixels_with_options(int(width), int(height), 1, 1, 0.0, pya.DBox()).to_qimage()
image.setText("Software", "layout/layout_png.py from " + gds + " (" + target + ")")
image.save(png, "PNG")
