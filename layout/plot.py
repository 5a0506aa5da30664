import os

import pya

HIDDEN = {(63, 0), (51, 0), (40, 0), (32, 0)}  # text, heat and substrate markers, buried layer under the well ties
SIZE = 900

# Run as klayout -zz -r layout/plot.py [-rd cell=NAME] after make layout, with KLAYOUT_PATH on the PDK's klayout folder.
for name in (globals().get("cell") or "pixel_switches,amplifier,conveyor,sampler,level_shifter").split(","):
    view = pya.LayoutView()
    view.load_layout(f"build/gds/{name}.gds", True)
    view.load_layer_props(os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
    scale = SIZE / max(box.width(), box.height())
    view.zoom_box(box)
    view.save_image(f"doc/layout_{name}.png", round(box.width() * scale), round(box.height() * scale))
