# Picture of the drawn slice: klayout -zz -r layout/render.py (after make layout)
import os
import pya

layers = {"Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "MIM"}

view = pya.LayoutView()
view.load_layout("build/layout/slice.gds", 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = props.name.split(".")[0].split(" ")[0] in layers and "drawing" in props.name
    view.set_layer_properties(layer, props)
    layer.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image("doc/slice_layout.png", 700, 720)
