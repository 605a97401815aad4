# generates doc/gm_cell_layout.png from build/gds/gm_cell.gds
import os
import pya

PDK = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout", "tech")
SHOWN = {"Activ", "GatPoly", "Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "NWell", "MIM", "PolyRes"}

view = pya.LayoutView()
view.load_layout("build/gds/gm_cell.gds", True)
view.load_layer_props(os.path.join(PDK, "sg13g2.lyp"))
view.max_hier()

# texts and marker layers only clutter a picture of this size
layer = view.begin_layers()
while not layer.at_end():
    props = layer.current()
    props.visible = props.source_name.split(".")[0] in SHOWN or props.name.split(".")[0] in SHOWN
    view.set_layer_properties(layer, props)
    layer.next()

view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.zoom_fit()
os.makedirs("doc", exist_ok=True)
view.save_image("doc/gm_cell_layout.png", 900, 940)
print("wrote doc/gm_cell_layout.png")
