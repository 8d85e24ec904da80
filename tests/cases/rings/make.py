# Synthetic layouts for tests/rings.test, made at test time (no GDS is committed). Every case
# but the passing ones (good, fcota, the *_inside and *_limit cases) is a DELIBERATE TEST
# FAULT: a copy of a good layout's description with one thing broken, so that the
# ring-and-dummy check (lib/noble/rings.py) must fail it; the *_inside and *_limit cases are
# copies moved just inside or onto a limit, which must pass. Nothing here is product code.
# Run as: klayout -zz -r make.py -rd out=DIR   (KLAYOUT_PATH must name the kit's klayout
# folder, for the SG13_dev library). Writes DIR/CASE.gds for every case and DIR/cases.txt,
# one line a case: "CASE what was done". Any failure exits non-zero with a line "error ...".
#
# The good layout (top cell TOP) follows the project's layout conventions:
#   - an nmos pair (A gate INP drain FN, B gate INN drain FP, sources NT) in 2-D common
#     centroid, rows "D A B D" and "D B A D", units nmosHV w=2u l=1u ng=2, dummies nmosHV
#     w=1u l=1u ng=1 (the same finger width and L) with gate, source and drain on VSS; inside
#     a p ring of its own on VSS ("pair"), inside an outer substrate ring on VSS ("sub");
#   - a pmos pair interdigitated in one row "D A B B A D" (A gate VBP drain FN, B gate VBP
#     drain FP, sources VDD), units pmosHV w=2u l=1u ng=2, dummies pmosHV w=1u l=1u ng=1 on
#     VDD, in one NWell with an n ring on VDD ("well") beside the substrate ring.
# The fcota cases (top cell fcota) hold the OTA's matched devices as blocks/fcota/fcota.spec
# names them, with the same pair and rings, the other groups in rows "D A B B A D", and two
# bias devices that share a gate net with a group.
# Every unit is a kit PCell converted to a static cell, placed once; its nets are texts on
# Metal1 (8/0 for internal nets, 8/25 for the rings' supply pins) on the source and drain
# strips and on a Metal1 pad over a contact on each gate's poly extension (nets with the same
# name need not be wired: the check compares nets by name). Rings are plain shapes: Activ
# (with pSD for p, inside NWell without pSD for n), contacts every 0.5 um along the centre
# line, Metal1 over the whole ring.
import copy
import os
import sys
import pya


def fail(msg):
    print("error " + msg)
    sys.stdout.flush()
    sys.exit(1)


try:
    outdir = out
except NameError:
    fail("make.py needs -rd out=DIR")

lib = pya.Library.library_by_name("SG13_dev")
if lib is None:
    fail("library SG13_dev not found (KLAYOUT_PATH must name the kit's klayout folder)")

LAYERS = {"activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "m1": (8, 0), "m1pin": (8, 25),
          "psd": (14, 0), "nwell": (31, 0)}
RING_W = 0.6        # ring width, um
CONT = 0.16         # contact side
PITCH = 0.5         # contact pitch along a ring
PSD_OVER = 0.2      # pSD over a p ring's Activ, each side


def nm(v):
    return int(round(v * 1000))


def box(x1, y1, x2, y2):
    return pya.Box(nm(x1), nm(y1), nm(x2), nm(y2))


# ---------------------------------------------------------------- the good description

def unit(kind, w, l, ng, x, y, g, s, d, tag):
    return {"kind": kind, "w": w, "l": l, "ng": ng, "x": x, "y": y, "g": g, "s": s, "d": d,
            "tag": tag}


def good():
    units = []
    # nmos 2-D common-centroid pair: two rows 3.5 um apart, units 4.5 um apart; each row's
    # left dummy 3.0 um left of its first unit, its right dummy 1.32 um right of the last
    # unit's active (both 2.0 um from the units' gates).
    rows = {"r1": (0.0, ["A", "B"]), "r2": (3.5, ["B", "A"])}
    net = {"A": ("INP", "NT", "FN"), "B": ("INN", "NT", "FP")}
    for rname, (y, seq) in rows.items():
        units.append(unit("nmosHV", 1.0, 1.0, 1, -3.0, y, "VSS", "VSS", "VSS", rname + ".dl"))
        for i, dev in enumerate(seq):
            g, s, d = net[dev]
            units.append(unit("nmosHV", 2.0, 1.0, 2, 4.5 * i, y, g, s, d, "%s.%s" % (rname, dev)))
        units.append(unit("nmosHV", 1.0, 1.0, 1, 4.5 + 3.06 + 1.32, y, "VSS", "VSS", "VSS", rname + ".dr"))
    # pmos interdigitated row D A B B A D at x0 = 30
    x0 = 30.0
    pnet = {"A": ("VBP", "VDD", "FN"), "B": ("VBP", "VDD", "FP")}
    units.append(unit("pmosHV", 1.0, 1.0, 1, x0 - 3.0, 0.0, "VDD", "VDD", "VDD", "p.dl"))
    for i, dev in enumerate(["A", "B", "B", "A"]):
        g, s, d = pnet[dev]
        units.append(unit("pmosHV", 2.0, 1.0, 2, x0 + 4.5 * i, 0.0, g, s, d, "p.%s%d" % (dev, i)))
    units.append(unit("pmosHV", 1.0, 1.0, 1, x0 + 13.5 + 3.06 + 1.32, 0.0, "VDD", "VDD", "VDD", "p.dr"))
    rings = [
        # name, tie, hole box (inner edge), net
        {"name": "pair", "tie": "p", "hole": (-5.0, -2.5, 15.0, 8.0), "net": "VSS"},
        {"name": "sub", "tie": "p", "hole": (-8.0, -5.5, 18.0, 11.0), "net": "VSS"},
        {"name": "well", "tie": "n", "hole": (x0 - 5.0, -2.5, x0 + 21.0, 5.0), "net": "VDD"},
    ]
    wells = [(x0 - 5.0 - RING_W - 1.0, -2.5 - RING_W - 1.0, x0 + 21.0 + RING_W + 1.0, 5.0 + RING_W + 1.0)]
    return {"units": units, "rings": rings, "wells": wells}


def row(units, kind, x0, y, seq, nets, tie, tag):
    """A row "D seq D" from x0: dummies w=1u ng=1, units w=2u ng=2, L 1 um, pitch 4.5 um."""
    units.append(unit(kind, 1.0, 1.0, 1, x0, y, tie, tie, tie, tag + ".dl"))
    x = x0 + 3.0
    for i, dev in enumerate(seq):
        g, s_, d = nets[dev]
        units.append(unit(kind, 2.0, 1.0, 2, x + 4.5 * i, y, g, s_, d, "%s.%s%d" % (tag, dev, i)))
    units.append(unit(kind, 1.0, 1.0, 1, x + 4.5 * (len(seq) - 1) + 3.06 + 1.32, y, tie, tie, tie, tag + ".dr"))


def ota():
    """The matched devices of the OTA fcota as its spec names them (blocks/fcota/fcota.spec),
    laid out by the conventions, with two bias devices that share a gate net with a group:
    top cell fcota."""
    d = good()
    units = [u for u in d["units"] if not u["tag"].startswith("p.")]
    ab = "ABBA"
    row(units, "nmosHV", -3.0, 10.5, ab, {"A": ("VBNC", "SN", "OUTN"), "B": ("VBNC", "SP", "OUTP")}, "VSS", "ncasc")
    row(units, "nmosHV", -3.0, 13.5, ab, {"A": ("IBIAS", "VSS", "SN"), "B": ("IBIAS", "VSS", "SP")}, "VSS", "nsink")
    row(units, "nmosHV", -3.0, 16.5, ab, {"A": ("CMFB", "VSS", "SN"), "B": ("CMFB", "VSS", "SP")}, "VSS", "ncmfb")
    units.append(unit("nmosHV", 2.0, 1.0, 2, 0.0, 19.5, "VBNC", "VSS", "VBNC", "MB7"))
    x0 = 35.0
    # the pmos sources over two rows (A B B A / B A A B), as the layout draws them
    psrc = {"A": ("VBP", "VDD", "FN"), "B": ("VBP", "VDD", "FP")}
    row(units, "pmosHV", x0, 0.0, ab, psrc, "VDD", "psrc")
    row(units, "pmosHV", x0, 3.5, "BAAB", psrc, "VDD", "psrc2")
    row(units, "pmosHV", x0, 7.0, ab, {"A": ("VBPC", "FN", "OUTN"), "B": ("VBPC", "FP", "OUTP")}, "VDD", "pcasc")
    units.append(unit("pmosHV", 2.0, 1.0, 2, x0 + 3.0, 10.5, "VBP", "VDD", "VBP", "MB3"))
    rings = [
        {"name": "pair", "tie": "p", "hole": (-5.0, -2.5, 15.0, 8.0), "net": "VSS"},
        {"name": "sub", "tie": "p", "hole": (-8.0, -5.5, 24.0, 23.0), "net": "VSS"},
        {"name": "well", "tie": "n", "hole": (x0 - 2.0, -2.5, x0 + 25.0, 13.5), "net": "VDD"},
    ]
    wells = [(x0 - 2.0 - RING_W - 1.0, -2.5 - RING_W - 1.0, x0 + 25.0 + RING_W + 1.0, 13.5 + RING_W + 1.0)]
    return {"units": units, "rings": rings, "wells": wells, "top": "fcota"}


def find(desc, tag):
    for u in desc["units"]:
        if u["tag"] == tag:
            return u
    fail("no unit " + tag)


def ring(desc, name):
    for r in desc["rings"]:
        if r["name"] == name:
            return r
    fail("no ring " + name)


# ---------------------------------------------------------------- the cases
# Each returns (description, what was done). All but good and the *_inside cases are
# deliberate test faults.

def c_good(d):
    return "the good layout"


def c_dummy_removed(d):
    d["units"].remove(find(d, "r1.dr"))
    return "DELIBERATE TEST FAULT: the pair's row 1 right dummy removed"


def c_ring_open(d):
    ring(d, "pair")["cut"] = "right"
    return "DELIBERATE TEST FAULT: the pair ring's right side removed with its contacts, pSD and Metal1"


def c_pattern_broken(d):
    # rows A A / B B: row 1's B unit takes A's nets and row 2's A unit takes B's
    find(d, "r1.B").update(g="INP", d="FN")
    find(d, "r2.A").update(g="INN", d="FP")
    return "DELIBERATE TEST FAULT: the pair's units in rows A A / B B"


def c_wrong_net(d):
    ring(d, "pair")["net"] = "VDD"
    return "DELIBERATE TEST FAULT: the pair ring labelled VDD"


def c_dummy_gate(d):
    find(d, "r2.dl")["g"] = None
    return "DELIBERATE TEST FAULT: the pair's row 2 left dummy with its gate not tied off (no net on it)"


def c_dummy_l(d):
    find(d, "r1.dl")["l"] = 0.8
    return "DELIBERATE TEST FAULT: the pair's row 1 left dummy drawn with L 0.8 um (units 1 um)"


def c_dummy_wf(d):
    u = find(d, "p.dr")
    u["w"] = 0.8
    return "DELIBERATE TEST FAULT: the pmos row's right dummy drawn with finger width 0.8 um (units 1 um)"


def c_dummy_sd(d):
    find(d, "p.dl")["d"] = "FN"
    return "DELIBERATE TEST FAULT: the pmos row's left dummy with its drain on FN (not tied off)"


def c_side_uncontacted(d):
    ring(d, "sub")["nocont"] = "left"
    return "DELIBERATE TEST FAULT: the substrate ring's left side without contacts (Activ, pSD, Metal1 kept)"


def c_no_metal(d):
    ring(d, "well")["nometal"] = "top"
    return "DELIBERATE TEST FAULT: the n-well ring's top side without Metal1 over its contacts"


def shift(d, tags, dx, dy):
    for t in tags:
        u = find(d, t)
        u["x"] += dx
        u["y"] += dy


def c_centroid_x_past(d):
    shift(d, ["r1.A", "r2.A"], 0.006, 0.0)
    return "DELIBERATE TEST FAULT: both A units of the pair moved +0.006 um in x (centroids 0.006 um apart, grid 0.005)"


def c_centroid_x_past_neg(d):
    shift(d, ["r1.A", "r2.A"], -0.006, 0.0)
    return "DELIBERATE TEST FAULT: both A units of the pair moved -0.006 um in x (centroids 0.006 um apart, grid 0.005)"


def c_centroid_y_past(d):
    shift(d, ["r1.A", "r2.A"], 0.0, -0.006)
    return "DELIBERATE TEST FAULT: both A units of the pair moved -0.006 um in y (centroids 0.006 um apart, grid 0.005)"


def c_centroid_x_inside(d):
    shift(d, ["r1.A", "r2.A"], -0.004, 0.0)
    return "both A units of the pair moved -0.004 um in x (centroids 0.004 um apart, inside the grid 0.005)"


def c_centroid_y_inside(d):
    shift(d, ["r1.A", "r2.A"], 0.0, 0.005)
    return "both A units of the pair moved +0.005 um in y (centroids 0.005 um apart, at the grid 0.005)"


def c_outside(d):
    d["units"].append(unit("nmosHV", 2.0, 1.0, 2, -20.0, 0.0, "X", "VSS", "Y", "stray"))
    return "DELIBERATE TEST FAULT: an nmos device (gate X) placed outside every ring"


def c_stranger(d):
    d["units"].append(unit("nmosHV", 1.0, 1.0, 1, 4.5, 5.6, "X", "VSS", "Y", "stranger"))
    return "DELIBERATE TEST FAULT: an nmos device (gate X) inside the pair's ring, above row 2"


def c_unit_w(d):
    find(d, "p.B2")["w"] = 2.2
    return "DELIBERATE TEST FAULT: one pmos B unit drawn with W 2.2 um (the others 2 um)"


def c_gap_past(d):
    # the dummy's space to the row may be the widest space between neighbouring units plus
    # one unit's gate extent: row 1's right dummy moved out to 0.01 um past that.
    u = find(d, "r1.dr")
    u["x"] += LIMIT_EXTRA + 0.01
    return "DELIBERATE TEST FAULT: the pair's row 1 right dummy moved 0.01 um past the largest space to its row"


def c_gap_inside(d):
    u = find(d, "r1.dr")
    u["x"] += LIMIT_EXTRA - 0.01
    return "the pair's row 1 right dummy moved out to 0.01 um inside the largest space to its row"


def c_gap_limit(d):
    u = find(d, "r1.dr")
    u["x"] += LIMIT_EXTRA
    return "the pair's row 1 right dummy moved out to exactly the largest space to its row"


def c_contact_gap(which):
    def f(d):
        ring(d, "pair")["gap"] = ("bottom", which)
        return ("DELIBERATE TEST FAULT: " if which > 2.0 else "") + \
            "a stretch of %.3f um without a contact on the pair ring's bottom side (limit 2 um)" % which
    return f


def c_ota(d):
    d.clear()
    d.update(ota())
    return "the OTA's matched devices and rings as blocks/fcota/fcota.spec names them (top cell fcota)"


def c_ota_dummy_removed(d):
    c_ota(d)
    d["units"].remove(find(d, "psrc.dl"))
    return "DELIBERATE TEST FAULT: the OTA's M3/M4 row without its left dummy (top cell fcota)"


def c_two_rows(d):
    # the pmos row's last A unit and its right dummy moved up into a second row
    shift(d, ["p.A3", "p.dr"], -13.5, 2.0)
    return "DELIBERATE TEST FAULT: the pmos group (form row) split into two rows"


# Gate space of the good pair rows: units' gates 2.12 um apart (0.34..2.72 and 4.84..7.22),
# a unit's gates span 2.38 um; the right dummy's gate starts 2.0 um from the last unit's.
LIMIT_EXTRA = 2.12 + 2.38 - 2.0

CASES = [
    ("good", c_good), ("dummy_removed", c_dummy_removed), ("ring_open", c_ring_open),
    ("pattern_broken", c_pattern_broken), ("wrong_net", c_wrong_net),
    ("dummy_gate", c_dummy_gate), ("dummy_l", c_dummy_l), ("dummy_wf", c_dummy_wf), ("dummy_sd", c_dummy_sd),
    ("side_uncontacted", c_side_uncontacted), ("no_metal", c_no_metal),
    ("centroid_x_past", c_centroid_x_past), ("centroid_x_past_neg", c_centroid_x_past_neg),
    ("centroid_y_past", c_centroid_y_past),
    ("centroid_x_inside", c_centroid_x_inside), ("centroid_y_inside", c_centroid_y_inside),
    ("outside", c_outside), ("stranger", c_stranger), ("unit_w", c_unit_w),
    ("gap_past", c_gap_past), ("gap_inside", c_gap_inside), ("gap_limit", c_gap_limit),
    ("contact_gap_past", c_contact_gap(2.001)), ("contact_gap_limit", c_contact_gap(2.0)),
    ("two_rows", c_two_rows), ("fcota", c_ota), ("fcota_dummy_removed", c_ota_dummy_removed),
]

# ---------------------------------------------------------------- drawing

class Drawer:
    def __init__(self, top):
        self.ly = pya.Layout()
        self.ly.technology_name = "sg13g2"
        self.top = self.ly.create_cell(top)
        self.li = {k: self.ly.layer(*v) for k, v in LAYERS.items()}
        self.cells = {}

    def device(self, kind, w, l, ng):
        key = (kind, w, l, ng)
        if key not in self.cells:
            params = {"w": "%.6gu" % w, "l": "%.6gu" % l, "ng": ng}
            var = self.ly.create_cell(kind, "SG13_dev", params)
            if var is None:
                fail("PCell %s did not build with %s" % (kind, params))
            st = self.ly.cell(self.ly.convert_cell_to_static(var.cell_index()))
            st.name = "%s_w%g_l%g_ng%d" % (kind, w, l, ng)
            self.ly.delete_cell(var.cell_index())
            self.cells[key] = st
        return self.cells[key]

    def shape(self, layer, b):
        self.top.shapes(self.li[layer]).insert(b)

    def text(self, layer, s, x, y):
        self.top.shapes(self.li[layer]).insert(pya.Text(s, pya.Trans(x, y)))

    def unit(self, u):
        c = self.device(u["kind"], u["w"], u["l"], u["ng"])
        t = pya.Trans(nm(u["x"]), nm(u["y"]))
        self.top.insert(pya.CellInstArray(c.cell_index(), t))
        act = pya.Region(c.shapes(self.ly.layer(1, 0))).bbox().transformed(t)
        gates = (pya.Region(c.shapes(self.ly.layer(5, 0))) & pya.Region(c.shapes(self.ly.layer(1, 0)))).merged()
        strips = sorted((p.bbox() for p in pya.Region(c.shapes(self.ly.layer(8, 0))).merged().each()),
                        key=lambda b: b.left)
        # gate: poly extension above the active, a contact and a Metal1 pad with the net
        for p in gates.each():
            g = p.bbox().transformed(t)
            top = act.top + nm(0.18)
            cx = g.center().x
            self.shape("gatpoly", pya.Box(g.left, top - nm(0.05), g.right, act.top + nm(0.68)))
            cb = pya.Box(cx - nm(CONT / 2), act.top + nm(0.36), cx + nm(CONT / 2), act.top + nm(0.52))
            self.shape("cont", cb)
            pad = cb.enlarged(nm(0.07), nm(0.07))
            self.shape("m1", pad)
            if u["g"] is not None:
                self.text("m1", u["g"], cx, pad.center().y)
        # source and drain strips alternate S D S ...
        for i, b in enumerate(strips):
            b = b.transformed(t)
            net = u["s"] if i % 2 == 0 else u["d"]
            if net is not None:
                self.text("m1", net, b.center().x, b.center().y)

    def ring(self, r):
        x1, y1, x2, y2 = r["hole"]
        w = RING_W
        sides = {
            "bottom": (x1 - w, y1 - w, x2 + w, y1),
            "top": (x1 - w, y2, x2 + w, y2 + w),
            "left": (x1 - w, y1, x1, y2),
            "right": (x2, y1, x2 + w, y2),
        }
        cut = r.get("cut")
        for name, b in sides.items():
            if name == cut:
                continue
            bb = box(*b)
            self.shape("activ", bb)
            if not (r.get("nometal") == name):
                self.shape("m1", bb)
            if r["tie"] == "p":
                self.shape("psd", bb.enlarged(nm(PSD_OVER), nm(PSD_OVER)))
        # contacts along the centre line of each side; the corners carry contacts of the
        # bottom and top sides.
        c = w / 2.0
        lines = {
            "bottom": ("h", y1 - c, x1 - c, x2 + c),
            "top": ("h", y2 + c, x1 - c, x2 + c),
            "left": ("v", x1 - c, y1 + 0.3, y2 - 0.3),
            "right": ("v", x2 + c, y1 + 0.3, y2 - 0.3),
        }
        for name, (o, k, a, b) in lines.items():
            if name == cut or name == r.get("nocont"):
                continue
            pos = []
            gap = r.get("gap")
            if gap and gap[0] == name:
                # contacts from a at PITCH up to the middle, then a stretch of gap[1] um
                # without a contact (edge to edge), then contacts at PITCH again.
                mid = (a + b) / 2.0
                p = a
                while p + CONT / 2 <= mid:
                    pos.append(p)
                    p += PITCH
                p = pos[-1] + CONT + gap[1]
                while p <= b + 1e-9:
                    pos.append(p)
                    p += PITCH
            else:
                n = int((b - a) / PITCH + 1e-9)
                pos = [a + i * PITCH for i in range(n + 1)]
            for p in pos:
                if o == "h":
                    self.shape("cont", box(p - CONT / 2, k - CONT / 2, p + CONT / 2, k + CONT / 2))
                else:
                    self.shape("cont", box(k - CONT / 2, p - CONT / 2, k + CONT / 2, p + CONT / 2))
        # the supply pin text on the bottom side's Metal1
        self.text("m1pin", r["net"], nm((x1 + x2) / 2.0), nm(y1 - c))

    def draw(self, desc):
        for wl in desc["wells"]:
            self.shape("nwell", box(*wl))
        for r in desc["rings"]:
            self.ring(r)
        for u in desc["units"]:
            self.unit(u)

    def write(self, path):
        for c in list(self.ly.each_cell()):
            if c.is_proxy():
                self.ly.delete_cell(c.cell_index())
        opt = pya.SaveLayoutOptions()
        opt.write_context_info = False
        self.ly.write(path, opt)


os.makedirs(outdir, exist_ok=True)
lines = []
base = good()
for name, f in CASES:
    d = copy.deepcopy(base)
    what = f(d)
    dr = Drawer(d.get("top", "TOP"))
    dr.draw(d)
    dr.write(os.path.join(outdir, name + ".gds"))
    lines.append("%s %s" % (name, what))
with open(os.path.join(outdir, "cases.txt"), "w") as fh:
    fh.write("\n".join(lines) + "\n")
print("done %d cases" % len(CASES))
