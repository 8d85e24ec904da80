# DELIBERATE TEST FAULT: a planted open for the must-fail LVS and post-layout cases. It
# edits a copy of a layout, never the product's layout.
# Run as: klayout -zz -r open.py -rd in=IN.gds -rd out=OUT.gds [-rd which=N]
# Removes the one TopVia1 (125/0) of the top cell: in the spine it is the only link from
# net X down to the hold capacitor's top plate (TopMetal1), so the capacitor is left with
# a floating top plate. Fails unless the top cell holds exactly one TopVia1 shape. With
# which=N (a layout with several MIMs, each top plate reached through one connection of one
# or more TopVia1 cuts): every cut of the N-th connection counted from the bottom, then from
# the left.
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
    what = "net X to the top plate of CH"
    b = shapes[0].bbox().to_dtype(ly.dbu)
    top.shapes(li).erase(shapes[0])
    write(ly, dst)
    print("damaged open: TopVia1 at %s um removed (%s)" % (b, what))
else:
    # several MIMs, each reached through one connection of one or more TopVia1 cuts (cuts less
    # than 1 um apart are one connection): every cut of the WHICH-th connection counted from the
    # bottom (then from the left)
    groups = []
    for s in sorted(shapes, key=lambda s: (s.bbox().bottom, s.bbox().left)):
        for g in groups:
            if any(s.bbox().enlarged(int(round(1.0 / ly.dbu)), int(round(1.0 / ly.dbu))).overlaps(o.bbox()) for o in g):
                g.append(s)
                break
        else:
            groups.append([s])
    k = int(which)
    if k < 0 or k >= len(groups):
        fail("no TopVia1 connection number %d in the top cell (it holds %d)" % (k, len(groups)))
    b = pya.Box()
    for s in groups[k]:
        b += s.bbox()
        top.shapes(li).erase(s)
    write(ly, dst)
    print("damaged open: the %d TopVia1 cut(s) at %s um removed (connection %d of %d from the bottom: a MIM's top plate left floating)"
          % (len(groups[k]), b.to_dtype(ly.dbu), k, len(groups)))
