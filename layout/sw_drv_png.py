"""Render build/gds/sw_drv.gds to doc/sw_drv.png with the kit's layer colours."""
import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/sw_drv.gds"
PNG = "doc/sw_drv.png"
WIDTH = 600

# Drawing layers shown; implants, markers and cut layers would only grey the picture.
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (66, 44), (68, 44), (69, 44),
         (67, 5), (68, 5), (69, 5), (70, 5)}


def main():
    if not os.path.isfile(GDS):
        sys.exit(f"{GDS} is missing: run make layout first")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(GDS, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    layout = view.cellview(0).layout()
    for layer in view.each_layer():
        info = layout.get_info(layer.layer_index()) if layer.layer_index() >= 0 else None
        layer.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(WIDTH * box.height() / box.width())
    view.save_image(PNG, WIDTH, height)
    print(f"wrote {PNG}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
