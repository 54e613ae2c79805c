# LMPC core picture

import os

import pya

root = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
gds = os.path.join(root, "build", "lmpc_core.gds")
png = os.path.join(root, "doc", "lmpc_core.png")
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# Load the layout with the kit's layer colours
print(f"reading {gds}")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# Hide the marker and text layers that only clutter the picture
hidden = {"TEXT", "HeatTrans", "HeatRes", "EXTBlock", "Substrate", "RES", "SalBlock", "nBuLay"}
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    if any(props.source.startswith(name) or props.name.startswith(name) for name in hidden):
        props.visible = False
        view.set_layer_properties(node, props)
    node.next()

# Write a picture of the whole cell
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 600
view.save_image(png, width, int(width * box.height() / box.width()))
print(f"wrote {png} ({os.path.getsize(png) // 1024} kB)")
