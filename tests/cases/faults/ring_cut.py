# DELIBERATE TEST FAULT: a tie ring cut open, for the must-fail case of the ring-and-dummy
# check. It edits a copy of a layout, never the product's layout.
# Run as: klayout -zz -r ring_cut.py -rd in=IN.gds -rd out=OUT.gds -rd ring=X1,Y1,X2,Y2
#            [-rd side=left|right] [-rd stretch=2|whole]
# RING: the outer box (um) of the ring to cut, as the layout's report gives it. Removes,
# over a 2 um stretch in the middle of the ring's left (or right) side, or over the whole
# side, every shape of the top cell on Activ (1/0), Cont (6/0), Metal1 (8/0) and pSD (14/0)
# that lies within the ring's width there: the ring is open on that side, its net still
# joined through the other sides and the routing's via stacks (which stay).
import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya
from faultio import fail, paths, read_top, write

src, dst = paths(globals())
try:
    x1, y1, x2, y2 = [float(v) for v in globals()["ring"].split(",")]
except (KeyError, ValueError):
    fail("needs -rd ring=X1,Y1,X2,Y2 (um)")
side = globals().get("side", "left")
stretch = globals().get("stretch", "2")
if side not in ("left", "right") or stretch not in ("2", "whole"):
    fail("side must be left or right, stretch 2 or whole")
ly, top = read_top(src)
dbu = ly.dbu
ym = (y1 + y2) / 2.0
# the ring's side: from its outer edge to 0.8 um inside (the ring is 0.64 um wide); a 2 um
# stretch around the middle, clear of the routing's via stacks (those sit on tracks), or the
# side between the top and bottom sides' inner edges (0.64 um in from the outer box)
xa, xb = (x1 - 0.3, x1 + 0.8) if side == "left" else (x2 - 0.8, x2 + 0.3)
ya, yb = (ym - 1.0, ym + 1.0) if stretch == "2" else (y1 + 0.64, y2 - 0.64)
cut = pya.Box(int(round(xa / dbu)), int(round(ya / dbu)), int(round(xb / dbu)), int(round(yb / dbu)))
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
print("damaged ring_cut: the ring (%g %g %g %g) opened over %s um on its %s side" % (x1, y1, x2, y2, cut.to_dtype(dbu), side))
