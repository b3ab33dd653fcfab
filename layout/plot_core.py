# itadeg core layout plot

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "layout", "itadeg_core.gds")
PNG = os.path.join(ROOT, "doc", "itadeg_core_layout.png")
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH, HEIGHT = 1400, 1040
# cut layers and markers only clutter a picture of the whole cell
HIDDEN = {(6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (129, 0), (51, 0), (52, 0), (63, 0), (40, 0)}

print(f"plotting {os.path.relpath(GDS, ROOT)}")
view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LAYER_PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.max_hier()

# hide the cuts and markers, keep the pins
layout = view.cellview(0).layout()
for layer in view.each_layer():
    info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
    if info is not None and (info.layer, info.datatype) in HIDDEN:
        layer.visible = False

view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
print(f"wrote {os.path.relpath(PNG, ROOT)}, {os.path.getsize(PNG) // 1024} kB")
