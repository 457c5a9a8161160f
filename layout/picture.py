# Drawn cell as a PNG
# KLayout is scripted in Python or Ruby, not Tcl, so this one script is Python.
import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(lyp)
view.max_hier()
view.zoom_fit()

# fit the longer side into 720 pixels
box = view.active_cellview().cell.dbbox()
scale = 720 / max(box.width(), box.height())
width = round(box.width() * scale)
height = round(box.height() * scale)
view.save_image(png, width, height)
print(f"layout: {png}, {box.width():.2f} x {box.height():.2f} um")
