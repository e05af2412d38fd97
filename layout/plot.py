import os

import pya

PROPERTIES = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
WIDTH_PX = 1200

view = pya.LayoutView()
view.load_layout(gds, False)
view.load_layer_props(PROPERTIES)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")

# implants and marker layers hide the devices at this scale
hidden = {"pSD", "nSD", "NWell", "ThickGateOx", "EXTBlock", "SalBlock", "TRANS", "HeatTrans",
          "HeatRes", "PolyRes", "Substrate", "nBuLay", "EmWind", "TEXT", "Activ.mask", "nSD.block"}
layer = view.begin_layers()
while not layer.at_end():
    node = layer.current()
    if node.name.split(".")[0] in hidden or node.name in hidden:
        node.visible = False
    layer.next()

# room around the cell for the port labels
box = view.active_cellview().cell.dbbox()
box = pya.DBox(box.left - 8, box.bottom - 2, box.right + 14, box.top + 6)
height_px = int(WIDTH_PX * box.height() / box.width())
os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
view.save_image_with_options(png, WIDTH_PX, height_px, 0, 0, 0, box, False)
