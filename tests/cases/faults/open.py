# DELIBERATE TEST FAULT: a planted open for the must-fail LVS and post-layout cases. It
# edits a copy of a layout, never the product's layout.
# Run as: klayout -zz -r open.py -rd in=IN.gds -rd out=OUT.gds [-rd which=N]
# Removes the one TopVia1 (125/0) of the top cell: in the spine it is the only link from
# net X down to the hold capacitor's top plate (TopMetal1), so the capacitor is left with
# a floating top plate. Fails unless the top cell holds exactly one TopVia1 shape. With
# which=N (a layout with several MIMs, each reached through one TopVia1): the N-th TopVia1
# counted from the bottom, then from the left.
import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya
from faultio import fail, paths, read_top, write

src, dst = paths(globals())
ly, top = read_top(src)
li = ly.find_layer(125, 0)
shapes = [] if li is None else list(top.shapes(li).each())
which = globals().get("which")
if which is None:
    if len(shapes) != 1:
        fail("expected one TopVia1 shape in the top cell, found %d" % len(shapes))
    k = 0
    what = "net X to the top plate of CH"
else:
    # several MIMs: the WHICH-th TopVia1 counted from the bottom (then from the left)
    shapes.sort(key=lambda s: (s.bbox().bottom, s.bbox().left))
    k = int(which)
    if k < 0 or k >= len(shapes):
        fail("no TopVia1 number %d in the top cell (it holds %d)" % (k, len(shapes)))
    what = "TopVia1 %d of %d from the bottom: a MIM's top plate left floating" % (k, len(shapes))
b = shapes[k].bbox().to_dtype(ly.dbu)
top.shapes(li).erase(shapes[k])
write(ly, dst)
print("damaged open: TopVia1 at %s um removed (%s)" % (b, what))
