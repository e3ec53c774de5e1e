import os
import pya

gds = os.environ["LAYOUT_GDS"]
png = os.environ["LAYOUT_PNG"]
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(layers)
view.max_hier()

# diffusion, poly, the drain tracks (met2) and the cascode feeds (met4), since
# the met3 source plane would cover the rest
shown = {(65, 20), (66, 20), (69, 20), (71, 20)}
item = view.begin_layers()
while not item.at_end():
    node = item.current()
    info = view.cellview(0).layout().get_info(node.layer_index()) if node.layer_index() >= 0 else None
    node.visible = info is not None and (info.layer, info.datatype) in shown
    item.next()

view.zoom_fit()
view.save_image(png, 900, 900)
