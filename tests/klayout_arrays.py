# KLayout (pya) batch: build the DRC test arrays of one cell from its GDS, the same arrays
# as tcl/arrays.tcl builds in Magic (the GDS keeps the implant bands), written as one top cell
# both_<cell> that holds the two arrays 20 um apart (the kit deck then runs once a cell).
#   klayout -b -r tests/klayout_arrays.py -rd gds=build/gds -rd cell=NAME -rd out=build/drc
# With cell=mix and -rd mix="a b ...": the one array "mix" of tcl/arrays.tcl build_mix_array.
import pya, os

H = 4.08
lay = pya.Layout()
lay.dbu = 0.001
names = mix.split() if cell == "mix" else [cell]
for name in ["hp12t__tap_1"] + names:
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
def mix_row(names, swap):
    items = [(tap, 0)]
    for i in range(0, len(names), 2):
        pair = names[i:i + 2]
        if swap:
            pair.reverse()
        items += [(pair[0], 0)] + ([(pair[1], 1)] if len(pair) == 2 else []) + [(tap, 0)]
    return items

if cell == "mix":
    arrays = [("mix", [(0, mix_row(names, False)), (1, mix_row(names, True))])]
else:
    row = lambda f: [(cell, f), (tap, 0), (cell, 0), (cell, 1), (tap, 0), (cell, 1 - f)]
    arrays = [("tb_" + cell, [(0, [(tap, 0), (cell, 0), (tap, 0)])]),
              ("ab_" + cell, [(0, row(0)), (1, row(1))])]
tops = [build(top, rows) for top, rows in arrays]
if cell != "mix":
    # both arrays in one top cell, 20 um apart, so that the deck starts once per cell
    both = lay.create_cell("both_" + cell)
    for i, t in enumerate(tops):
        both.insert(pya.DCellInstArray(t.cell_index(), pya.DTrans(0, i * (3 * H + 20.0))))
    tops = [both]
for t in tops:
    opt = pya.SaveLayoutOptions()
    opt.select_cell(t.cell_index())
    lay.write(os.path.join(out, t.name + ".gds"), opt)
