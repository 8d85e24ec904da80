# DELIBERATE TEST FAULT: a planted change of a MIM capacitor's drawn shape for the
# must-fail (and must-pass) cases of the extraction's MIM shape check. It edits a copy of
# a layout, never the product's layout.
# Run as: klayout -zz -r mim.py -rd in=IN.gds -rd out=OUT.gds [-rd shape=l|side|none]
#         [-rd keep=0.59] [-rd factor=0.99]
# Works on the one cell of the copy whose own shapes draw the MIM layer (36/0) as a single
# rectangle (the spine's spine_CH); fails when no cell or more than one does.
#   shape=l     (default) the MIM cut to an L shape: the square corner at its upper right
#               removed so that KEEP (default 0.59) of its area is left (the corner's side
#               on the 5 nm grid); the MIM vias (Vmim 129/0) not inside the L removed
#   shape=side  one side (the width, x) scaled by FACTOR (default 0.99), the lower left
#               corner kept, on the 5 nm grid; the MIM vias outside it removed: a smaller
#               rectangle that Magic extracts as drawn
#   shape=none  every MIM shape of the layout removed and the MIM layer deleted (the
#               vias stay): a layout without the MIM layer
import math
import os, sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pya
from faultio import fail, paths, read_top, write

src, dst = paths(globals())
shape = globals().get("shape", "l")
if shape not in ("l", "side", "none"):
    fail("unknown shape %s (l, side or none)" % shape)
ly, top = read_top(src)
grid = int(round(0.005 / ly.dbu))
mim, vmim = ly.find_layer(36, 0), ly.find_layer(129, 0)
if mim is None:
    fail("no MIM layer 36/0")
cells = [c for c in ly.each_cell() if not c.shapes(mim).is_empty()]
if len(cells) != 1:
    fail("expected one cell drawing the MIM layer, found %d" % len(cells))
cell = cells[0]
shapes = list(cell.shapes(mim).each())
if len(shapes) != 1 or not shapes[0].is_box():
    fail("cell %s: expected one MIM rectangle, found %d shapes" % (cell.name, len(shapes)))
b = shapes[0].box
um = ly.dbu


def snap(v):
    return int(round(v / grid)) * grid


def drop_vias(poly):
    """Remove the Vmim shapes of CELL not inside POLY; returns how many."""
    if vmim is None:
        return 0
    keep = pya.Region(poly)
    n = 0
    for s in list(cell.shapes(vmim).each()):
        if not (pya.Region(s.bbox()) - keep).is_empty():
            cell.shapes(vmim).erase(s)
            n += 1
    return n


if shape == "l":
    keep = float(globals().get("keep", "0.59"))
    if not 0.0 < keep < 1.0:
        fail("keep must lie between 0 and 1")
    a = snap(math.sqrt((1.0 - keep) * b.width() * b.height()))
    if a <= 0 or a >= min(b.width(), b.height()):
        fail("the corner's side %d dbu does not fit the MIM" % a)
    poly = pya.Polygon([pya.Point(b.left, b.bottom), pya.Point(b.right, b.bottom),
                        pya.Point(b.right, b.top - a), pya.Point(b.right - a, b.top - a),
                        pya.Point(b.right - a, b.top), pya.Point(b.left, b.top)])
    cell.shapes(mim).erase(shapes[0])
    cell.shapes(mim).insert(poly)
    nv = drop_vias(poly)
    print("damaged mim: the MIM of cell %s cut to an L shape, the %.3f um corner of %.3f x %.3f um removed: %.1f %% of its area left; %d MIM vias removed"
          % (cell.name, a * um, b.width() * um, b.height() * um, 100.0 * poly.area() / b.area(), nv))
elif shape == "side":
    factor = float(globals().get("factor", "0.99"))
    w = snap(b.width() * factor)
    if w <= 0 or w == b.width():
        fail("factor %g leaves the width at %d dbu" % (factor, w))
    nb = pya.Box(b.left, b.bottom, b.left + w, b.top)
    cell.shapes(mim).erase(shapes[0])
    cell.shapes(mim).insert(nb)
    nv = drop_vias(pya.Polygon(nb))
    print("damaged mim: the MIM of cell %s %.3f x %.3f um -> %.3f x %.3f um (width x %.4f); %d MIM vias removed"
          % (cell.name, b.width() * um, b.height() * um, nb.width() * um, nb.height() * um, nb.width() / b.width(), nv))
else:
    for c in ly.each_cell():
        c.shapes(mim).clear()
    ly.delete_layer(mim)
    print("damaged mim: the MIM layer 36/0 deleted (its one rectangle was in cell %s)" % cell.name)
write(ly, dst)
