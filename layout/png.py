# Layout picture

import pya

view = pya.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Show the layers that tell the drawing apart
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}
iterator = view.begin_layers()
while not iterator.at_end():
    layer = iterator.current()
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
    iterator.next()

# Size the picture to the block's outline
box = view.cellview(0).layout().top_cell().dbbox()
pixels = int(width)
view.zoom_fit()
view.save_image(png, pixels, int(pixels * box.height() / box.width()) + 20)
print(f"wrote {png}")
