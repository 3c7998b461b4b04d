# docs/NAME.png from build/gds/NAME.gds (make layout-png sets GDS and PNG): the drawn leaf in the
# kit's layer colours, with the layers that show the placement (Activ, GatPoly, ThickGateOx, pSD,
# Metal1..Metal4); contacts, vias and markers are left out so that the picture stays small.
import os
import pya

GDS = os.environ.get("GDS", "build/gds/ladder_core.gds")
PNG = os.environ.get("PNG", "docs/ladder_core.png")
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
SHOWN = {(1, 0), (5, 0), (44, 0), (14, 0), (8, 0), (10, 0), (30, 0), (50, 0)}

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
it = view.begin_layers()
while not it.at_end():
    lp = it.current()
    lp.visible = (lp.source_layer, lp.source_datatype) in SHOWN
    view.set_layer_properties(it, lp)
    it.next()
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image_with_options(PNG, 1000, 660, 1, 1, 0, pya.DBox(), False)
print("wrote %s (%d bytes)" % (PNG, os.path.getsize(PNG)))
