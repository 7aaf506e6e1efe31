# run as: klayout -zz -r layout/plot_layout.py -rd gds=GDS -rd png=PNG
import os

import pya

view = pya.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)  # noqa: F821, given with -rd
view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# metals and devices only, so the picture stays small
wanted = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20), (89, 44)}
node = view.begin_layers()
while not node.at_end():
    props = node.current()
    props.visible = (props.source_layer, props.source_datatype) in wanted
    node.next()
view.zoom_fit()
view.save_image(png, 900, 1100)  # noqa: F821
