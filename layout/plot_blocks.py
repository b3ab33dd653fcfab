# itadeg block layout plots

import os

import pya

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ["itadeg_core", "itadeg_transfer", "itadeg_cmfb", "itadeg_output", "itadeg_bias"]
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH = 1000
# cut layers and markers only clutter a picture of the whole cell
HIDDEN = {(6, 0), (19, 0), (29, 0), (49, 0), (66, 0), (125, 0), (129, 0), (51, 0), (52, 0), (63, 0), (40, 0)}

for block in BLOCKS:
    gds = os.path.join(ROOT, "build", "layout", f"{block}.gds")
    png = os.path.join(ROOT, "doc", f"{block}_layout.png")
    print(f"plotting {os.path.relpath(gds, ROOT)}")
    view = pya.LayoutView()
    view.load_layout(gds, True)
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

    # keep the picture's aspect that of the cell
    box = layout.top_cell().dbbox()
    height = max(200, int(WIDTH * box.height() / box.width()))
    view.zoom_fit()
    view.save_image(png, WIDTH, height)
    print(f"wrote {os.path.relpath(png, ROOT)}, {os.path.getsize(png) // 1024} kB")
