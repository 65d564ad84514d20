# KLayout (pya) batch: build the two DRC test arrays of one cell from its GDS, the same
# arrays as tcl/drc_arrays.tcl builds in Magic (the GDS keeps the implant bands).
#   klayout -b -r tests/klayout_arrays.py -rd gds=build/gds -rd cell=NAME -rd out=build/drc
import pya, os

H = 4.08
lay = pya.Layout()
lay.dbu = 0.001
for name in ("hp12t__tap_1", cell):
    lay.read(os.path.join(gds, name + ".gds"))

def width(name):
    return lay.cell(name).dbbox_per_layer(lay.layer(235, 4)).width()

def build(top, rows):
    t = lay.create_cell(top)
    for r, (flipy, items) in enumerate(rows):
        x = 0.0
        for name, flipx in items:
            w = width(name)
            y0 = (r + 1) * H if flipy else r * H
            rot = {(0, 0): pya.DTrans.R0, (1, 0): pya.DTrans.M90,
                   (0, 1): pya.DTrans.M0, (1, 1): pya.DTrans.R180}[(flipx, flipy)]
            t.insert(pya.DCellInstArray(lay.cell(name).cell_index(),
                                        pya.DTrans(rot, x + (w if flipx else 0), y0)))
            x += w
    return t

tap = "hp12t__tap_1"
row = [(tap, 0), (cell, 0), (cell, 1), (tap, 0)]
for top, rows in (("tb_" + cell, [(0, [(tap, 0), (cell, 0), (tap, 0)])]),
                  ("ab_" + cell, [(0, row), (1, row)])):
    t = build(top, rows)
    opt = pya.SaveLayoutOptions()
    opt.select_cell(t.cell_index())
    lay.write(os.path.join(out, top + ".gds"), opt)
