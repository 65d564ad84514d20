# KLayout (pya) batch: XOR of diff, poly, li1 and met1 between each hp12t cell and every
# cell of sky130_fd_sc_hd, both at their origin. ratio = area(XOR) / area(union), summed
# over the four layers; a ratio below LIMIT would mean the cell equals a kit cell. A run that
# compared against no kit cell at all proves nothing and fails. The table kitxor.tsv in OUT
# (default: the GDS folder) has a row per cell: the smallest ratio ('-' when nothing was
# compared: no kit cell, no GDS of the cell), LIMIT, the nearest kit cell and the kit cells
# compared; tests/judge.sh prints the verdicts (RULES; tests/kitxor.sh judges the same table
# when KLayout stops before).
#   klayout -b -r tests/kitxor.py -rd kit=KIT.gds -rd gds=build/gds -rd cells="a b" [-rd out=DIR]
import pya, os, subprocess

LIMIT = 0.10   # SPEC (CI): the XOR finds no cell equal to a kit cell; a ratio below this is one
RULES = ["min_ratio>=limit", "kit_cells>=1"]
LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]

def regions(layout, cell):
    return [pya.Region(cell.begin_shapes_rec(layout.layer(l, d))) for l, d in LAYERS]

out = globals().get("out") or gds
os.makedirs(out, exist_ok=True)
table = os.path.join(out, "kitxor.tsv")
kl = pya.Layout()
if os.path.isfile(kit):
    kl.read(kit)
kit_cells = [(c.name, regions(kl, c)) for c in kl.each_cell() if c.name.startswith("sky130_fd_sc_hd__")]
rows = ["cell\tmin_ratio\tlimit\tnearest\tkit_cells"]
for name in cells.split():
    best = ("-", "none")
    f = os.path.join(gds, name + ".gds")
    if os.path.isfile(f):
        ly = pya.Layout(); ly.read(f)
        ours = regions(ly, ly.top_cell())
        for kname, theirs in kit_cells:
            x = u = 0
            for a, b in zip(ours, theirs):
                x += (a ^ b).area(); u += (a | b).area()
            r = x / u if u else 1.0
            if best[0] == "-" or r < best[0]:
                best = (r, kname)
    else:
        best = ("-", "no GDS " + f)
    rows.append("%s\t%s\t%s\t%s\t%d" % (name, best[0], LIMIT, best[1], len(kit_cells)))
with open(table, "w") as t:
    t.write("\n".join(rows) + "\n")
print(subprocess.run(["bash", "tests/judge.sh", "kitxor", table, "-s", cells] + RULES, capture_output=True, text=True).stdout, end="")
