import os
import pya

# layout and colours
view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# image at the layout's aspect
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 800
height = round(width * box.height() / box.width())
view.save_image(png, width, height)
