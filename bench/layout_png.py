# KLayout batch: render one cell's GDS to a PNG with the kit's layer colours (datasheets).
#   klayout -b -r bench/layout_png.py -rd gds=CELL.gds -rd lyp=sky130A.lyp -rd out=CELL.png
import pya
lv = pya.LayoutView()
lv.load_layout(gds, 0)
lv.load_layer_props(lyp)
lv.max_hier()
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "true")
box = lv.active_cellview().cell.dbbox()
# 40 px per micron, about 2 pixels per 5 nm grid step at most: a few tens of KiB
w = int(box.width() * 40) + 20
h = int(box.height() * 40) + 20
lv.zoom_box(box.enlarged(0.25, 0.25))
lv.save_image(out, w, h)
