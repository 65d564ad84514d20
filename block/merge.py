# Merge a routed DEF with the hp12t cells' GDS into one GDS (KLayout, batch):
#   klayout -b -r block/merge.py -rd def=X.def -rd top=TOP -rd gdsdir=build/gds -rd out=X.gds
# The DEF is read with the sky130hd tech LEF and the hp12t LEFs (routing, vias and pin
# labels come from there), the cell abstracts that the reader makes are emptied, and the
# cells' own GDS fills them. A placed cell without a GDS is an error, not an empty cell.
import glob, os, sys
import klayout.db as db

flow = os.environ["FLOW_HOME"]
tech = db.Technology()
tech.load(flow + "/platforms/sky130hd/sky130hd.lyt")
opt = tech.load_layout_options
cfg = opt.lefdef_config
cfg.read_lef_with_def = False
cfg.lef_files = [flow + "/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef", os.path.abspath("views/hp12t_site.lef")] \
    + sorted(os.path.abspath(f) for f in glob.glob("views/lef/hp12t__*.lef"))

ly = db.Layout()
ly.read(globals()["def"], opt)   # "def" is a Python keyword: -rd def=... lands in globals()
topc = ly.cell(top)
for c in ly.each_cell():
    if c.cell_index() != topc.cell_index() and not c.name.startswith("VIA_"):
        c.clear()
used = {c.name for c in ly.each_cell() if c.cell_index() != topc.cell_index() and not c.name.startswith("VIA_")}
for name in sorted(used):
    g = os.path.join(gdsdir, name + ".gds")
    if not os.path.exists(g):
        sys.exit("merge: no GDS for placed cell %s (%s)" % (name, g))
    ly.read(g)
out_ly = db.Layout()
out_ly.dbu = ly.dbu
out_ly.create_cell(top).copy_tree(ly.cell(top))
for c in out_ly.each_cell():
    if c.is_empty() and c.name != top:
        sys.exit("merge: cell %s is empty after the merge" % c.name)
out_ly.write(out)
print("merged %s: %d cells -> %s" % (top, len(used), out))
