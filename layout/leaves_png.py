"""Render the drawn leaves into doc/layout.png, one picture with the kit's layer colours.

The core (build/gds/cs_array.gds) at the bottom, 19 copies of the driver (sw_drv.gds) abutted on the 21 um pitch
above its switch row, and the bias (bias_casc.gds) above them, its VBN and VBC pins over the core's; the
reference's three leaves (vi_ref, ota_fc, ota_bias) in a column beside them, on the VBN/VBC side. The picture
only places the leaves as the floor plan has them: the top level is not drawn, so no wire joins them here.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

LEAVES = ["cs_array", "sw_drv", "bias_casc", "vi_ref", "ota_fc", "ota_bias"]
REFERENCE = ["vi_ref", "ota_fc", "ota_bias"]   # bottom to top, right of the core
PNG = "doc/layout.png"
WIDTH = 1200
PITCH = 21.0     # driver pitch, the core's cell pitch
GAP = 4.0        # between rows in the picture, where the top level's tracks would run

# Drawing layers shown: poly, diffusion, local interconnect, metal 1 to 4, their contacts, the MIM plates and
# the n-well; implants and markers would only grey the picture.
SHOWN = {(66, 20), (65, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (66, 44), (68, 44), (69, 44),
         (67, 5), (68, 5), (69, 5), (70, 5), (89, 44), (64, 20)}


def main():
    top_layout = db.Layout()
    top_layout.dbu = 0.005
    top = top_layout.create_cell("idac8_leaves")
    cells = {}
    for name in LEAVES:
        path = os.path.join("build", "gds", name + ".gds")
        if not os.path.isfile(path):
            sys.exit(f"{path} is missing: run make layout first")
        leaf = db.Layout()
        leaf.read(path)
        if leaf.top_cell().name != name:
            sys.exit(f"{path}: top cell {leaf.top_cell().name}, not {name}")
        target = top_layout.create_cell(name)
        target.copy_tree(leaf.top_cell())
        cells[name] = target
    core = cells["cs_array"].dbbox()
    driver = cells["sw_drv"].dbbox()
    bias = cells["bias_casc"].dbbox()
    row_y = core.top + GAP - driver.bottom
    for k in range(19):
        top.insert(db.DCellInstArray(cells["sw_drv"].cell_index(), db.DTrans(k * PITCH - driver.left, row_y)))
    bias_y = row_y + driver.top + GAP - bias.bottom
    top.insert(db.DCellInstArray(cells["bias_casc"].cell_index(), db.DTrans(0, bias_y)))
    top.insert(db.DCellInstArray(cells["cs_array"].cell_index(), db.DTrans(0, 0)))
    column_x = max(core.right, bias.right, 18 * PITCH + driver.right) + 4 * GAP
    y = 0.0
    for name in REFERENCE:
        box = cells[name].dbbox()
        top.insert(db.DCellInstArray(cells[name].cell_index(), db.DTrans(column_x - box.left, y - box.bottom)))
        y += box.height() + GAP
    picture = os.path.join("build", "gds", "idac8_leaves.gds")
    top_layout.write(picture)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(picture, True)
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
    view.save_image(PNG, WIDTH, int(WIDTH * box.height() / box.width()))
    sizes = ", ".join(f"{name} {cells[name].dbbox().width():.1f} x {cells[name].dbbox().height():.1f}" for name in LEAVES)
    print(f"wrote {PNG}: {box.width():.1f} x {box.height():.1f} um; {sizes} um")


if __name__ == "__main__":
    main()
