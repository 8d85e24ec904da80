# DELIBERATE TEST FAULT: a tie ring cut open, for the must-fail case of the ring-and-dummy
# check. It edits a copy of a layout, never the product's layout.
# Run as: klayout -zz -r ring_cut.py -rd in=IN.gds -rd out=OUT.gds -rd ring=X1,Y1,X2,Y2
# RING: the outer box (um) of the ring to cut, as the layout's report gives it. Removes,
# over a 2 um stretch in the middle of the ring's left side, every shape of the top cell on
# Activ (1/0), Cont (6/0), Metal1 (8/0) and pSD (14/0) that lies within the ring's width
# there: the ring is open on that side, its net still joined through the other three sides
# and the routing's via stacks (which stay).
import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya
from faultio import fail, paths, read_top, write

src, dst = paths(globals())
try:
    x1, y1, x2, y2 = [float(v) for v in globals()["ring"].split(",")]
except (KeyError, ValueError):
    fail("needs -rd ring=X1,Y1,X2,Y2 (um)")
ly, top = read_top(src)
dbu = ly.dbu
ym = (y1 + y2) / 2.0
# the ring's left side: from its outer edge to 0.8 um inside (the ring is 0.64 um wide); a
# 2 um stretch around the middle, clear of the routing's via stacks (those sit on tracks)
cut = pya.Box(int(round((x1 - 0.3) / dbu)), int(round((ym - 1.0) / dbu)),
              int(round((x1 + 0.8) / dbu)), int(round((ym + 1.0) / dbu)))
removed = 0
for (l, d) in ((1, 0), (6, 0), (8, 0), (14, 0)):
    li = ly.find_layer(l, d)
    if li is None:
        fail("layer %d/%d missing" % (l, d))
    r = pya.Region(top.shapes(li))
    cutr = pya.Region(cut)
    inside = r & cutr
    if inside.is_empty():
        continue
    removed += 1
    top.shapes(li).clear()
    top.shapes(li).insert(r - cutr)
if removed < 3:
    fail("the stretch %s um holds no ring (Activ, Cont and Metal1)" % cut.to_dtype(dbu))
write(ly, dst)
print("damaged ring_cut: the ring (%g %g %g %g) opened over %s um on its left side" % (x1, y1, x2, y2, cut.to_dtype(dbu)))
