import sys
import klayout.db as db
import klayout.lay as lay

gds, out = sys.argv[1], sys.argv[2]
layout = db.Layout()
layout.read(gds)
top = layout.top_cell()

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.max_hier()
view.zoom_fit()

# mim, metals and diffusion on top of each other, the rest left out
shown = {(2, 20), (66, 20), (65, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (64, 20), (94, 20), (93, 44)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(layer, properties)
    layer.next()

width = 900
box = top.dbbox()
height = max(200, int(width * box.height() / box.width()))
view.save_image(out, width, height)
