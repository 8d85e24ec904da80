# DELIBERATE TEST FAULT: damaged copies of a layout for the must-fail LVS and extraction
# cases (tests/lvs.test, tests/extract.test). It writes a copy, never the product's layout.
# Run as: PYTHON copies.py KIND IN OUT TOPCELL WHICH, with a Python that has the klayout
# module (::damage::layout in tests/damage.tcl runs it). KIND:
#   empty      the top cell TOPCELL kept, every shape and instance removed
#   labels     only the top cell's texts kept (pins present, no devices)
#   drop       one device removed: the first instance (by cell name, then position) of a
#              cell that draws a MOS gate (GatPoly over Activ) or, with WHICH cap, a MIM;
#              in a flat layout, the GatPoly (or MIM) shapes of one device
#   unlabel    every text WHICH of the top cell removed (a pin or net label lost)
#   halve_mim  the MIM layer of the first cell (by name) that draws one cut to the left half
#              of its box, the MIM vias outside it removed: the hold cap at half its area
#              (the planted fault "C1 halved in the layout", on the spine's CH)
# Prints "done ..." on success, "error ..." and exits 1 otherwise.
import sys
import klayout.db as db
kind, src, dst, topname, which = sys.argv[1:6]
ly = db.Layout()
ly.read(src)
tops = [c for c in ly.top_cells() if c.name == topname]
if len(tops) != 1:
    print("error no top cell " + topname); sys.exit(1)
top = tops[0]
def li(l, d):
    return ly.find_layer(l, d)
if kind in ("empty", "labels"):
    texts = []
    if kind == "labels":
        for i in ly.layer_indexes():
            for s in top.shapes(i).each(db.Shapes.STexts):
                texts.append((i, s.text.dup()))
    top.clear_insts()
    top.clear_shapes()
    for i, t in texts:
        top.shapes(i).insert(t)
    top.prune_subcells()
    print("done", kind, len(texts), "texts kept")
elif kind == "halve_mim":
    mim, vmim = li(36, 0), li(129, 0)
    if mim is None:
        print("error no MIM layer"); sys.exit(1)
    cells = [ly.cell(i) for i in ly.each_cell_bottom_up() if not ly.cell(i).shapes(mim).is_empty()]
    if not cells:
        print("error no cell draws a MIM"); sys.exit(1)
    cell = sorted(cells, key=lambda c: c.name)[0]
    shapes = list(cell.shapes(mim).each())
    b = shapes[0].bbox()
    for s in shapes:
        b = b + s.bbox()
    half = db.Box(b.left, b.bottom, b.left + b.width() // 2, b.top)
    for s in shapes:
        s.delete()
    cell.shapes(mim).insert(half)
    nv = 0
    if vmim is not None:
        for s in list(cell.shapes(vmim).each()):
            if not half.contains(s.bbox().p1) or not half.contains(s.bbox().p2):
                s.delete(); nv += 1
    print("done halve_mim in cell", cell.name, "MIM", b.width(), "x", b.height(), "dbu to", half.width(), "x", half.height(), ";", nv, "MIM vias removed")
elif kind == "unlabel":
    n = 0
    for i in ly.layer_indexes():
        for s in list(top.shapes(i).each(db.Shapes.STexts)):
            if s.text.string == which:
                s.delete(); n += 1
    if n == 0:
        print("error no text " + which); sys.exit(1)
    print("done unlabel", which, n, "texts removed")
else:
    act, poly, mim = li(1, 0), li(5, 0), li(36, 0)
    def draws(cell):
        if which == "cap":
            return mim is not None and not db.Region(cell.begin_shapes_rec(mim)).is_empty()
        if act is None or poly is None:
            return False
        return not (db.Region(cell.begin_shapes_rec(act)) & db.Region(cell.begin_shapes_rec(poly))).is_empty()
    cands = []
    for inst in top.each_inst():
        c = ly.cell(inst.cell_index)
        if draws(c):
            cands.append((c.name, inst.bbox().left, inst.bbox().bottom, inst))
    if cands:
        cands.sort(key=lambda x: (x[0], x[1], x[2]))
        name, x, y, inst = cands[0]
        inst.delete()
        print("done drop instance of", name, "at", x, y)
    else:
        # flat: remove the layer shapes of one device in the top cell
        if which == "cap":
            layer = mim
            target = db.Region(top.shapes(mim)) if mim is not None else db.Region()
        else:
            layer = poly
            target = (db.Region(top.shapes(act)) & db.Region(top.shapes(poly))) if act is not None and poly is not None else db.Region()
        if target.is_empty():
            print("error no device to drop"); sys.exit(1)
        first = sorted(list(target.merged().each()), key=lambda p: (p.bbox().left, p.bbox().bottom))[0]
        removed = 0
        for s in list(top.shapes(layer).each()):
            if s.polygon is not None and db.Region(s.polygon).interacting(db.Region(first)).count() > 0:
                s.delete(); removed += 1
        print("done drop", removed, "shapes of the device at", first.bbox().left, first.bbox().bottom)
ly.write(dst)
