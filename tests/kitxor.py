# KLayout (pya) batch: XOR of diff, poly, li1 and met1 between each hp12t cell and every
# cell of sky130_fd_sc_hd, both at their origin. ratio = area(XOR) / area(union), summed
# over the four layers; a ratio below LIMIT would mean the cell equals a kit cell. A run that
# compared against no kit cell at all proves nothing and fails.
#   klayout -b -r tests/kitxor.py -rd kit=KIT.gds -rd gds=build/gds -rd cells="a b"
import pya, os

LIMIT = 0.10
LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]

def regions(layout, cell):
    return [pya.Region(cell.begin_shapes_rec(layout.layer(l, d))) for l, d in LAYERS]

kl = pya.Layout(); kl.read(kit)
kit_cells = [(c.name, regions(kl, c)) for c in kl.each_cell() if c.name.startswith("sky130_fd_sc_hd__")]
for name in cells.split():
    ly = pya.Layout(); ly.read(os.path.join(gds, name + ".gds"))
    ours = regions(ly, ly.top_cell())
    best = (2.0, "")
    for kname, theirs in kit_cells:
        x = u = 0
        for a, b in zip(ours, theirs):
            x += (a ^ b).area(); u += (a | b).area()
        r = x / u if u else 1.0
        if r < best[0]:
            best = (r, kname)
    verdict = "PASS" if best[0] >= LIMIT and kit_cells else "FAIL"
    print("%s kitxor %s min_ratio=%.3f nearest=%s (limit %.2f, %d kit cells)" % (verdict, name, best[0], best[1], LIMIT, len(kit_cells)))
