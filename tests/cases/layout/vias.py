# Counts the via connections of a layout (the klayout Python module): run as
#   python vias.py LAYOUT.gds TOPCELL
# For each via layer, the cuts of the top cell and its subcells are grouped into connections
# (cuts closer than the layer's cut spacing plus 20 nm are one connection) and the line
#   NAME CUTS CONNECTIONS SINGLE SINGLE_ON_LOW
# is printed: SINGLE connections have one cut; SINGLE_ON_LOW of them sit on a diffusion
# (Activ) lower than 0.77 um, too low for two Via1 cuts along a strip. Then "end".
import sys
import klayout.db as db

ly = db.Layout()
ly.read(sys.argv[1])
t = ly.cell(sys.argv[2])
if t is None:
    print("error no top cell " + sys.argv[2])
    sys.exit(1)
um = int(round(1 / ly.dbu))
ai = ly.find_layer(1, 0)
activ = db.Region(t.begin_shapes_rec(ai)).merged() if ai is not None else db.Region()
for name, (l, d), space in (("Via1", (19, 0), 0.22), ("Via2", (29, 0), 0.22), ("Via3", (49, 0), 0.22),
                            ("Via4", (66, 0), 0.22), ("TopVia1", (125, 0), 0.42)):
    li = ly.find_layer(l, d)
    r = db.Region(t.begin_shapes_rec(li)) if li is not None else db.Region()
    groups = r.sized(int(round((space / 2 + 0.01) * um))).merged()
    single = 0
    low = 0
    for g in groups.each():
        cuts = r.interacting(db.Region(g))
        if cuts.count() != 1:
            continue
        single += 1
        under = activ.interacting(cuts)
        if under.count() == 1 and under.bbox().height() < int(round(0.77 * um)):
            low += 1
    print("%s %d %d %d %d" % (name, r.count(), groups.count(), single, low))
print("end")
