# GDS to PNG snapshot
import os
import pya

# read the layout with the kit's layer colours
view = pya.LayoutView()
view.load_layout(gds, True)
properties = os.path.join(os.environ.get("KLAYOUT_PATH", ""), "tech", "sg13g2.lyp")
if os.path.exists(properties):
    view.load_layer_props(properties)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()
view.zoom_fit()

# hide markers that only clutter the picture
for layer in view.each_layer():
    if layer.source_layer in (44, 51, 63) or layer.source_datatype in (2,):
        layer.visible = False

# save at the layout's aspect ratio, 900 px on the longer side unless -rd size=N
size = int(globals().get("size", 900))
box = view.active_cellview().cell.dbbox()
scale = size / max(box.width(), box.height())
width, height = max(100, round(box.width() * scale)), max(100, round(box.height() * scale))
view.save_image(png, width, height)
print(f"png: {png} {width} x {height} px, {os.path.getsize(png)} bytes")
