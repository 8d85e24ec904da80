# DELIBERATE TEST FAULT: a dummy removed, for the must-fail case of the ring-and-dummy check.
# It edits a copy of a layout, never the product's layout.
# Run as: klayout -zz -r dummy_gone.py -rd in=IN.gds -rd out=OUT.gds -rd cell=NAME
# Deletes the one placement of cell NAME (a dummy unit, e.g. fcota_MDI_u1) from the top cell;
# the routing drawn for it stays (its gate bar, pads and stubs on the tie net).
import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya
from faultio import fail, paths, read_top, write

src, dst = paths(globals())
name = globals().get("cell")
if not name:
    fail("needs -rd cell=NAME")
ly, top = read_top(src)
c = ly.cell(name)
if c is None:
    fail("no cell %s" % name)
insts = [i for i in top.each_inst() if i.cell_index == c.cell_index()]
if len(insts) != 1:
    fail("cell %s is placed %d times in the top cell, not once" % (name, len(insts)))
d = insts[0].trans.disp
insts[0].delete()
write(ly, dst)
print("damaged dummy_gone: %s at (%.3f, %.3f) um removed" % (name, d.x * ly.dbu, d.y * ly.dbu))
