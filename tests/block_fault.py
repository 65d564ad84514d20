# Planted faults in a copy of a merged block GDS (KLayout, batch):
#   klayout -b -r tests/block_fault.py -rd gds=IN.gds -rd top=TOP -rd mode=cut|spacing -rd out=OUT.gds
# cut:     the longest met2 wire of the top cell is removed (a routed net opens: block LVS)
# spacing: a met1 bar is drawn 0.07 um from a routed met1 wire, half the 0.14 um rule (block DRC)
import klayout.db as db
ly = db.Layout()
ly.read(gds)
t = ly.cell(top)
m1, m2 = ly.layer(68, 20), ly.layer(69, 20)
if mode == "cut":
    s = max(t.shapes(m2).each(), key=lambda s: max(s.bbox().width(), s.bbox().height()))
    print("cut met2 %s" % s.bbox())
    t.shapes(m2).erase(s)
elif mode == "spacing":
    s = max(t.shapes(m1).each(), key=lambda s: s.bbox().width())
    b = s.bbox()
    gap = int(round(0.07 / ly.dbu)); w = int(round(0.14 / ly.dbu))
    bar = db.Box(b.left, b.top + gap, b.right, b.top + gap + w)
    print("met1 bar %s beside %s" % (bar, b))
    t.shapes(m1).insert(bar)
else:
    raise SystemExit("unknown mode " + mode)
ly.write(out)
