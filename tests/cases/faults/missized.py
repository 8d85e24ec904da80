# DELIBERATE TEST FAULT: a planted mis-sized key device for the must-fail LVS and
# post-layout cases. It edits a copy of a layout, never the product's layout.
# Run as: klayout -zz -r missized.py -rd in=IN.gds -rd out=OUT.gds [-rd inst=M2] [-rd halve=fingers]
# (KLAYOUT_PATH must name the kit's klayout folder, for the SG13_dev library.)
# Measures the device cell TOP_INST (default M2, one of the spine's input pair): fingers,
# finger width and length from its GatPoly over Activ; regenerates the same PCell
# (nmosHV, or pmosHV when the cell draws NWell) with half the total width, same L and
# fingers; replaces the cell's shapes by the new ones. The placement is unchanged: the
# active keeps its lower edge, so the routing still lands on the shorter strips.
import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya
from faultio import fail, paths, read_top, write

src, dst = paths(globals())
target = globals().get("inst", "M2")
lib = pya.Library.library_by_name("SG13_dev")
if lib is None:
    fail("library SG13_dev not found (KLAYOUT_PATH)")
ly, top = read_top(src, "sg13g2")
cell = ly.cell("%s_%s" % (top.name, target))
if cell is None:
    fail("no cell %s_%s" % (top.name, target))
dbu = ly.dbu
act, poly, nw = ly.find_layer(1, 0), ly.find_layer(5, 0), ly.find_layer(31, 0)
gates = (pya.Region(cell.shapes(poly)) & pya.Region(cell.shapes(act))).merged()
fingers = [p.bbox() for p in gates.each()]
if not fingers:
    fail("cell %s draws no gate" % cell.name)
ng = len(fingers)
wf = set(b.height() for b in fingers)
lg = set(b.width() for b in fingers)
if len(wf) != 1 or len(lg) != 1:
    fail("cell %s has unequal fingers" % cell.name)
wf, lg = wf.pop(), lg.pop()
pcell = "pmosHV" if (nw is not None and not cell.shapes(nw).is_empty()) else "nmosHV"
w_old = wf * ng * dbu
w_new = w_old / 2.0
if (w_new / ng / 0.005) % 1 > 1e-6 and (w_new / ng / 0.005) % 1 < 1 - 1e-6:
    fail("half width %.4g um over %d fingers is off the 5 nm grid" % (w_new, ng))
params = {"w": "%.6gu" % w_new, "l": "%.6gu" % (lg * dbu), "ng": ng}
if globals().get("halve") == "fingers":
    # half the fingers at the same finger width: the diffusion keeps both its edges in y,
    # the remaining fingers and strips keep their places; W halves
    if ng % 2:
        fail("cell %s has %d fingers: not halved" % (cell.name, ng))
    params = {"w": "%.6gu" % w_new, "l": "%.6gu" % (lg * dbu), "ng": ng // 2}
var = ly.create_cell(pcell, "SG13_dev", params)
if var is None:
    fail("PCell %s did not build with %s" % (pcell, params))
new = ly.cell(ly.convert_cell_to_static(var.cell_index()))
cell.clear_shapes()
for li in ly.layer_indexes():
    cell.shapes(li).insert(new.shapes(li))
ly.delete_cell(new.cell_index())
ly.delete_cell(var.cell_index())
for c in list(ly.each_cell()):
    if c.is_proxy() or (c.is_top() and c.cell_index() != top.cell_index()):
        ly.delete_cell(c.cell_index())
write(ly, dst)
print("damaged missized: %s (%s) W %.4g um -> %.4g um, L %.4g um, %d -> %d fingers" %
      (target, pcell, w_old, w_new, lg * dbu, ng, params["ng"]))
