# The ring-and-dummy check of a layout (run by ::noble::rings::check, lib/noble/rings.tcl):
#   $PYTHON_EXE rings.py LAYOUT.gds TOP CHECKS.txt
# with the klayout Python module. It extracts the MOS devices and the nets itself and judges
# the guard rings and matched groups that CHECKS.txt declares (written from the block's spec
# by rings.tcl; its form is below). It prints what it looked at, one line "reason: ..." for
# every miss, and a last line "verdict pass" or "verdict FAIL N" (N reasons). An unreadable
# layout or check file, a missing top cell or a line of the check file that does not parse
# prints "error ..." and exits 2; the check then has not run.
#
# Why a file of its own (and not a script embedded in the Tcl file, as the short readers in
# layout.tcl and drc.tcl are): it is several hundred lines; as a file it can be read, run
# on a layout directly and kept under the project's tests like any other source.
#
# Extraction (klayout.db LayoutToNetlist on a flattened copy of TOP):
#   layers  Activ 1/0, GatPoly 5/0, Cont 6/0, Metal1 8/0, Via1 19/0, Metal2 10/0, Via2 29/0,
#           Metal3 30/0, Via3 49/0, Metal4 50/0, Via4 66/0, Metal5 67/0, TopVia1 125/0,
#           TopMetal1 126/0, MIM 36/0, Vmim 129/0, pSD 14/0, NWell 31/0 (nSD 7/0 and
#           ThickGateOx 44/0 are not read: thin and thick oxide devices are not told apart);
#   derived as the kit's LVS deck derives them: n diffusion = Activ not pSD, p diffusion =
#           Activ and pSD; nmos gate = GatPoly over n diffusion, pmos gate = GatPoly over p
#           diffusion; nmos source/drain = n diffusion outside NWell beside an nmos gate, pmos
#           source/drain = p diffusion inside NWell beside a pmos gate; p tie = p diffusion
#           outside NWell, n tie = n diffusion inside NWell (both without GatPoly);
#   devices DeviceExtractorMOS4Transistor, one device a finger: nmos body the substrate (the
#           extent outside NWell, connected to nothing, so that a p tie's net is the net its
#           own contacts and metal give it), pmos body the NWell, connected to the n ties in it;
#   nets    diffusions, ties and GatPoly through Cont to Metal1 and up the via stack to
#           TopMetal1 (Vmim from MIM to TopMetal1); names from texts on the metal layers'
#           datatype 25 (pins) and 0 (internal nets). Nets are compared by name.
# A unit is the fingers that sit on one connected Activ island of one cell instance (a kit
# PCell converted to a static cell, as the layout places them); a unit's place is the
# gate-area weighted centre of its fingers, its box the box of its gates.
#
# Rings (one "ring" line each): the spec's ring is matched to a drawn tie polygon of its
# type (merged p tie or n tie): the spec rings that must hold the fewest units first, each
# takes the unused tie polygon whose box holds the most of its units, the smallest of those.
# It is then judged:
#   net        the tie polygon's net has the declared name;
#   closed     the tie polygon has a hole;
#   contacts   contacts inside the tie polygon, each under Metal1; every point of the ring
#              within half of contact_gap (in x and in y) of a contact: on a straight side no
#              stretch longer than contact_gap without a contact (around a corner each leg may
#              be as long); each side (beside the hole's box: left, right, bottom, top) with a
#              contact;
#   holds      every unit the ring holds (nmos, pmos, all, or the units with a gate on one of
#              the named nets) lies inside the hole; with "others dummies", every other unit
#              inside the hole is a dummy: gate, source and drain on the ring's declared net.
# Matched groups (one "group" line and its "device" lines each): a device's units are the
# units whose every finger has the declared terminal nets (g gate, b body; s and d each name
# a diffusion net: the layout's source and drain are not told apart; s and d together name
# both). Judged:
#   units      every device has units; each unit matches one device only; all units of the
#              group of one type, equal in W, L, fingers and finger width;
#   rows       units whose gate boxes overlap in y make a row; form row: one row; form 2d:
#              every device in two rows or more and two columns or more (columns: units whose
#              gate boxes overlap in x);
#   dummies    at each end of every row, the nearest unit beyond the end in that row (gate
#              boxes overlapping the row in y) is a dummy: same type, same L, same finger
#              width as the units, gate, source and drain on the group's tie net (a pmos
#              dummy's NWell too; an nmos dummy's body is the substrate, tied by the p rings),
#              no farther from the row's end unit than the widest space between neighbouring
#              units of the group's rows plus the widest unit (no room for a unit between);
#   centroids  the gate-area weighted centroid of every device within centroid_grid of the
#              first device's, in x and in y (a difference equal to the grid passes).
# Before anything, the layers every check needs must hold shapes: Activ, GatPoly, Cont,
# Metal1, and pSD (a p ring) or NWell (an n ring) when a ring of that tie is declared.
#
# CHECKS.txt, one item a line, words separated by blanks (# comments):
#   contact_gap UM
#   centroid_grid UM
#   ring NAME tie p|n net NET others any|dummies holds nmos|pmos|all|gate NET...
#   group NAME tie NET form 2d|row
#   device GROUP NAME TERMINAL NET ...      (TERMINAL g, s, d or b)
import sys

try:
    import klayout.db as db
except ImportError as e:  # the caller's Python lacks the module: the check cannot run
    print("error the klayout Python module does not load: %s" % e)
    sys.exit(2)

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
    "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
    "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "MIM": (36, 0), "Vmim": (129, 0), "pSD": (14, 0), "NWell": (31, 0),
}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
         "TopVia1", "TopMetal1"]
TEXT_METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
SIDES = ("left", "right", "bottom", "top")


class Fatal(Exception):
    pass


# ---------------------------------------------------------------- the check file

def read_checks(path):
    try:
        with open(path) as f:
            text = f.read()
    except OSError as e:
        raise Fatal("cannot read the check file %s: %s" % (path, e))
    c = {"contact_gap": None, "centroid_grid": None, "rings": [], "groups": []}
    groups = {}
    for n, line in enumerate(text.splitlines(), 1):
        w = line.split()
        if not w or w[0].startswith("#"):
            continue
        where = "check file line %d (%s)" % (n, line.strip())

        def bad(why):
            raise Fatal("%s: %s" % (where, why))
        if w[0] in ("contact_gap", "centroid_grid"):
            if len(w) != 2:
                bad("needs one number")
            try:
                v = float(w[1])
            except ValueError:
                bad("not a number")
            if not v > 0:
                bad("must be positive")
            c[w[0]] = v
        elif w[0] == "ring":
            if len(w) < 10 or w[2] != "tie" or w[4] != "net" or w[6] != "others" or w[8] != "holds":
                bad("needs: ring NAME tie p|n net NET others any|dummies holds WHAT")
            if w[3] not in ("p", "n"):
                bad("tie must be p or n")
            if w[7] not in ("any", "dummies"):
                bad("others must be any or dummies")
            holds = w[9:]
            if holds[0] == "gate":
                if len(holds) < 2:
                    bad("holds gate names no net")
            elif len(holds) != 1 or holds[0] not in ("nmos", "pmos", "all"):
                bad("holds must be nmos, pmos, all or gate NET...")
            c["rings"].append({"name": w[1], "tie": w[3], "net": w[5], "others": w[7],
                               "holds": holds})
        elif w[0] == "group":
            if len(w) != 6 or w[2] != "tie" or w[4] != "form":
                bad("needs: group NAME tie NET form 2d|row")
            if w[5] not in ("2d", "row"):
                bad("form must be 2d or row")
            if w[1] in groups:
                bad("group %s given twice" % w[1])
            g = {"name": w[1], "tie": w[3], "form": w[5], "devices": []}
            groups[w[1]] = g
            c["groups"].append(g)
        elif w[0] == "device":
            if len(w) < 5 or len(w) % 2 != 1:
                bad("needs: device GROUP NAME TERMINAL NET ...")
            if w[1] not in groups:
                bad("group %s not declared before its devices" % w[1])
            terms = {}
            for k, v in zip(w[3::2], w[4::2]):
                if k not in ("g", "s", "d", "b") or k in terms:
                    bad("terminal %s is not g, s, d or b, or is given twice" % k)
                terms[k] = v
            g = groups[w[1]]
            if any(d["name"] == w[2] for d in g["devices"]):
                bad("device %s given twice" % w[2])
            g["devices"].append({"name": w[2], "terms": terms})
        else:
            bad("unknown item %s" % w[0])
    if c["rings"] and c["contact_gap"] is None:
        raise Fatal("the check file declares rings and no contact_gap")
    if c["groups"] and c["centroid_grid"] is None:
        raise Fatal("the check file declares matched groups and no centroid_grid")
    if not c["rings"] and not c["groups"]:
        raise Fatal("the check file declares no ring and no matched group")
    for g in c["groups"]:
        if len(g["devices"]) < 2:
            raise Fatal("group %s declares %d device(s); a matched group needs two or more"
                        % (g["name"], len(g["devices"])))
    return c


# ---------------------------------------------------------------- extraction

class Unit:
    """The fingers on one Activ island of one cell instance."""

    def __init__(self, key):
        self.key = key
        self.fingers = []

    def finish(self, dbu):
        f0 = self.fingers[0]
        self.kind = f0["kind"]
        self.kinds = set(f["kind"] for f in self.fingers)
        self.gates = db.Region()
        for f in self.fingers:
            self.gates.insert(f["gate"])
        self.box = self.gates.bbox()
        area = sum(f["area"] for f in self.fingers)
        self.area = area
        self.cx = sum(f["area"] * f["cx"] for f in self.fingers) / area
        self.cy = sum(f["area"] * f["cy"] for f in self.fingers) / area
        self.w = sum(f["w"] for f in self.fingers)
        self.ls = sorted(set(round(f["l"], 6) for f in self.fingers))
        self.wfs = sorted(set(round(f["w"], 6) for f in self.fingers))
        self.ng = len(self.fingers)
        self.g = set(f["G"] for f in self.fingers)
        self.sd = set()
        for f in self.fingers:
            self.sd |= {f["S"], f["D"]}
        self.b = set(f["B"] for f in self.fingers)
        self.dbu = dbu

    def where(self):
        return "%s at (%.3f, %.3f)" % (self.kind, self.cx * self.dbu, self.cy * self.dbu)

    def nets(self):
        return "g %s s/d %s" % ("/".join(sorted(map(show, self.g))),
                                "/".join(sorted(map(show, self.sd))))

    def size(self):
        return "W %s L %s, %d finger%s of %s" % (um(self.w), "/".join(um(x) for x in self.ls),
                                                 self.ng, "" if self.ng == 1 else "s",
                                                 "/".join(um(x) for x in self.wfs))

    def is_tied(self, net, body=True):
        on = self.g == {net} and self.sd == {net}
        if body and self.kind == "pmos":
            on = on and self.b == {net}
        return on


def show(name):
    """A net name for the report: an unnamed net by its id; a net that carries several names
    (KLayout joins them with commas) says so."""
    if name.startswith("$"):
        return "unnamed net %s" % name
    if "," in name:
        return "%s (one net with several names)" % name
    return name


def um(v):
    s = "%.4f" % v
    s = s.rstrip("0").rstrip(".")
    return s if s not in ("", "-0") else "0"


def netname(net):
    if net is None:
        return "$none"
    n = net.name
    if n:
        return n
    return "$%d" % net.cluster_id


class Extraction:
    def __init__(self, path, top):
        ly = db.Layout()
        try:
            ly.read(path)
        except Exception as e:
            raise Fatal("cannot read the layout %s: %s" % (path, str(e).splitlines()[0] if str(e) else e))
        cell = ly.cell(top)
        if cell is None:
            raise Fatal("the layout %s has no cell %s (top cells: %s)"
                        % (path, top, " ".join(c.name for c in ly.top_cells()) or "none"))
        self.ly, self.top, self.dbu = ly, cell, ly.dbu
        self.li = {k: ly.find_layer(*v) for k, v in LAYERS.items()}
        self.count = {k: self.drawn(li) for k, li in self.li.items()}
        self.islands()
        self.extract()

    def drawn(self, li):
        """1 when layer LI holds a polygon, box or path under the top cell, else 0."""
        if li is None:
            return 0
        it = db.RecursiveShapeIterator(self.ly, self.top, li)
        it.shape_flags = db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths
        return 0 if it.at_end() else 1

    def islands(self):
        """Activ islands per cell instance, before the copy is flattened."""
        li = self.li["Activ"]
        per = {}
        if li is not None:
            it = db.RecursiveShapeIterator(self.ly, self.top, li)
            it.shape_flags = db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths
            while not it.at_end():
                key = tuple((e.cell_inst().cell_index, str(e.specific_cplx_trans())) for e in it.path())
                per.setdefault(key, db.Region()).insert(it.shape().polygon.transformed(it.trans()))
                it.next()
        self.activ_islands = []
        for key, r in per.items():
            for i, p in enumerate(r.merged().each()):
                self.activ_islands.append(((key, i), p.bbox(), db.Region(p)))

    def extract(self):
        ly, top = self.ly, self.top
        top.flatten(True)
        ext = ly.insert_layer(db.LayerInfo("noble_rings_extent"))
        top.shapes(ext).insert(top.bbox().enlarged(1000, 1000))
        l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(ly, top, []))
        self.l2n = l2n
        R = {}
        for k, li in self.li.items():
            R[k] = l2n.make_layer(li, k) if li is not None else l2n.make_layer(k)
        chip = l2n.make_layer(ext, "chip")
        activ, poly, psd, nwell = R["Activ"], R["GatPoly"], R["pSD"], R["NWell"]
        pact = activ & psd
        nact = activ - psd
        tgate = poly & activ
        ngate = nact & tgate
        pgate = pact & tgate
        nsd = (nact - nwell).interacting(ngate) - ngate
        psdf = (pact & nwell).interacting(pgate) - pgate
        pwell = chip - nwell
        ptap = pact - nwell - poly
        ntap = (nact & nwell) - poly
        for name, r in (("ngate", ngate), ("pgate", pgate), ("nsd", nsd), ("psdf", psdf),
                        ("pwell", pwell), ("ptap", ptap), ("ntap", ntap)):
            l2n.register(r, name)
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor("nmos"),
                            {"SD": nsd, "G": ngate, "tG": poly, "W": pwell})
        l2n.extract_devices(db.DeviceExtractorMOS4Transistor("pmos"),
                            {"SD": psdf, "G": pgate, "tG": poly, "W": nwell})
        cont = R["Cont"]
        for r in (nsd, psdf, ptap, ntap, poly, cont, nwell, pwell, R["MIM"], R["Vmim"]):
            l2n.connect(r)
        for r in (nsd, psdf, ptap, ntap, poly):
            l2n.connect(r, cont)
        l2n.connect(cont, R["Metal1"])
        for a, b in zip(STACK, STACK[1:]):
            l2n.connect(R[a]), l2n.connect(R[b]), l2n.connect(R[a], R[b])
        l2n.connect(R["MIM"], R["Vmim"])
        l2n.connect(R["Vmim"], R["TopMetal1"])
        l2n.connect(nwell, ntap)
        for m in TEXT_METALS:
            lay, _ = LAYERS[m]
            for dt in (0, 25):
                li = ly.find_layer(lay, dt)
                if li is not None:
                    l2n.connect(R[m], l2n.make_text_layer(li, "%s_text_%d" % (m, dt)))
        l2n.extract_netlist()
        self.R = R
        self.ptap, self.ntap = ptap, ntap
        self.tgate = (self.flat("GatPoly") & self.flat("Activ")).merged()
        circ = l2n.netlist().circuit_by_name(top.name)
        self.fingers = []
        if circ is not None:
            for dev in circ.each_device():
                self.fingers.append(self.finger(dev))
        self.units = self.group_units()

    def finger(self, dev):
        dc = dev.device_class()
        f = {"kind": dc.name, "w": dev.parameter("W"), "l": dev.parameter("L")}
        nets = {}
        for t in ("S", "G", "D", "B"):
            nets[t] = dev.net_for_terminal(dc.terminal_id(t))
            f[t] = netname(nets[t])
        # the finger's gate: the polygon of GatPoly over Activ at the device's place (the
        # extractor puts a device at the centre of its gate's box)
        d = dev.trans.disp
        x, y = int(round(d.x / self.dbu)), int(round(d.y / self.dbu))
        gate = db.Region() + self.tgate.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1)))
        if gate.count() != 1:
            raise Fatal("the %s finger at (%s, %s) has %d gate polygons at its place"
                        % (dc.name, um(d.x), um(d.y), gate.count()))
        gate.merge()
        area = gate.area()
        c = gate.bbox().center()
        cx = cy = 0.0
        if area:
            # area-weighted centre of the gate polygons (trapezoids: exact for rectilinear gates)
            sx = sy = 0.0
            for p in gate.each():
                for t in p.decompose_trapezoids():
                    a = t.area()
                    b = t.bbox()
                    sx += a * (b.left + b.right) / 2.0
                    sy += a * (b.bottom + b.top) / 2.0
            cx, cy = sx / area, sy / area
        else:
            cx, cy = float(c.x), float(c.y)
        f.update(gate=gate, area=float(area) or 1.0, cx=cx, cy=cy)
        return f

    def group_units(self):
        units = {}
        order = []
        for f in self.fingers:
            key = None
            gb = f["gate"].bbox()
            for k, box, r in self.activ_islands:
                if box.overlaps(gb) and not r.interacting(f["gate"]).is_empty():
                    key = k
                    break
            if key is None:
                key = ("no island", len(order))
            if key not in units:
                units[key] = Unit(key)
                order.append(key)
            units[key].fingers.append(f)
        out = []
        for k in order:
            units[k].finish(self.dbu)
            out.append(units[k])
        out.sort(key=lambda u: (u.kind, u.cy, u.cx))
        return out

    def tie_polygons(self):
        out = []
        for tie, r in (("p", self.ptap), ("n", self.ntap)):
            for p in (db.Region() + r).merged().each():
                out.append({"tie": tie, "poly": p, "region": db.Region(p), "box": p.bbox(),
                            "holes": p.holes(), "net": self.tie_net(r, p)})
        return out

    def tie_net(self, layer, poly):
        t = poly.decompose_trapezoids()[0].bbox().center()
        net = self.l2n.probe_net(layer, db.DPoint(t.x * self.dbu, t.y * self.dbu))
        return netname(net) if net is not None else "$none"

    def flat(self, name):
        return db.Region() + self.R[name]


# ---------------------------------------------------------------- the checks

class Check:
    def __init__(self, ex, checks, gds):
        self.ex, self.c, self.dbu = ex, checks, ex.dbu
        self.lines, self.reasons = [], []
        self.gds = gds

    def say(self, s):
        self.lines.append(s)

    def miss(self, s):
        self.reasons.append(s)

    def box(self, b):
        d = self.dbu
        return "(%s %s %s %s)" % (um(b.left * d), um(b.bottom * d), um(b.right * d), um(b.top * d))

    def layers(self):
        need = ["Activ", "GatPoly", "Cont", "Metal1"]
        ties = set(r["tie"] for r in self.c["rings"])
        if "p" in ties:
            need.append("pSD")
        if "n" in ties:
            need.append("NWell")
        missing = [k for k in need if not self.ex.count[k]]
        self.say("layers needed: %s; %s" % (", ".join("%s %d/%d" % ((k,) + LAYERS[k]) for k in need),
                                             "all hold shapes" if not missing else "missing: " + ", ".join(missing)))
        for k in missing:
            self.miss("layer %s %d/%d missing from the layout (nothing drawn on it)" % ((k,) + LAYERS[k]))

    def devices(self):
        us = self.ex.units
        nn = sum(1 for u in us if u.kind == "nmos")
        self.say("devices: %d MOS fingers in %d units (%d nmos, %d pmos)"
                 % (len(self.ex.fingers), len(us), nn, len(us) - nn))
        for u in us:
            if len(u.kinds) > 1 or len(u.ls) > 1:
                self.miss("unit %s mixes %s" % (u.where(), "nmos and pmos" if len(u.kinds) > 1 else "gate lengths"))

    def selection(self, ring):
        h = ring["holds"]
        if h[0] == "gate":
            nets = set(h[1:])
            return [u for u in self.ex.units if u.g & nets], "the units with a gate on %s" % " or ".join(h[1:])
        if h[0] == "all":
            return list(self.ex.units), "every unit"
        return [u for u in self.ex.units if u.kind == h[0]], "every %s unit" % h[0]

    def rings(self):
        if not self.c["rings"]:
            return
        gap = self.c["contact_gap"]
        cand = self.ex.tie_polygons()
        self.say("")
        self.say("tie polygons drawn: %d p, %d n; contact_gap %s um (the longest stretch of a ring "
                 "without a contact)" % (sum(1 for t in cand if t["tie"] == "p"),
                                         sum(1 for t in cand if t["tie"] == "n"), um(gap)))
        # match: the spec rings that hold the fewest units first, each to the unused tie
        # polygon of its type whose box holds the most of its units, the smallest of those
        specs = []
        for r in self.c["rings"]:
            sel, what = self.selection(r)
            specs.append((len(sel), r["name"], r, sel, what))
        match = {}
        used = set()
        for _, name, r, sel, what in sorted(specs, key=lambda x: (x[0], x[1])):
            best = None
            for i, t in enumerate(cand):
                if t["tie"] != r["tie"] or i in used:
                    continue
                n = sum(1 for u in sel if t["box"].contains(u.box.p1) and t["box"].contains(u.box.p2))
                score = (n, -t["box"].area())
                if best is None or score > best[0]:
                    best = (score, i)
            if best is not None and not (sel and best[0][0] == 0):
                used.add(best[1])
                match[name] = cand[best[1]]
        # judge, in the spec's order
        for _, name, r, sel, what in specs:
            self.say("")
            self.say("ring %s: tie %s, net %s, holds %s%s" % (
                name, r["tie"], r["net"], what,
                ", no other unit but dummies (gate, source and drain on %s)" % r["net"] if r["others"] == "dummies" else ""))
            if not sel:
                self.miss("ring %s: the layout has none of the units it must hold (%s)" % (name, what))
            if name not in match:
                self.say("  drawn: none found")
                self.miss("ring %s: no %s tie is drawn around %s" % (name, r["tie"], what))
                continue
            self.judge_ring(name, r, match[name], sel, gap)
        for i, t in enumerate(cand):
            if i not in used:
                self.say("")
                self.say("%s tie polygon %s on net %s, %d hole(s): no ring of the spec; not judged"
                         % (t["tie"], self.box(t["box"]), show(t["net"]), t["holes"]))

    def judge_ring(self, name, r, t, sel, gap):
        ex = self.ex
        self.say("  drawn: %s tie polygon %s, %d hole(s), net %s"
                 % (r["tie"], self.box(t["box"]), t["holes"], show(t["net"])))
        if t["net"] != r["net"]:
            self.miss("ring %s: on net %s, the spec says %s" % (name, show(t["net"]), r["net"]))
        closed = t["holes"] > 0
        if not closed:
            self.miss("ring %s: not closed (its tie diffusion %s has no hole)" % (name, self.box(t["box"])))
        ring = t["region"]
        conts = ex.flat("Cont").inside(ring)
        m1 = ex.flat("Metal1")
        bare = conts.not_inside(m1)
        nc = conts.count()
        self.say("  contacts: %d, %d under Metal1" % (nc, nc - bare.count()))
        if nc == 0:
            self.miss("ring %s: no contact on it" % name)
        if bare.count():
            self.miss("ring %s: %d contact(s) without Metal1 over them, first at %s"
                      % (name, bare.count(), self.box(list(bare.each())[0].bbox())))
        # every point within gap/2 of a contact, in x and y: worked at twice the resolution
        # so that an odd number of database units is exact
        g2 = int(round(gap / self.dbu))
        mag = db.ICplxTrans(2.0)
        left = ring.transformed(mag) - conts.transformed(mag).sized(g2)
        if nc and not left.is_empty():
            pieces = sorted((p.bbox() for p in left.merged().each()), key=lambda b: (b.left, b.bottom))
            show_p = ", ".join(self.box(db.Box(b.left // 2, b.bottom // 2, (b.right + 1) // 2, (b.top + 1) // 2))
                               for b in pieces[:4])
            self.miss("ring %s: %d stretch(es) longer than %s um without a contact, at %s%s"
                      % (name, len(pieces), um(gap), show_p, " ..." if len(pieces) > 4 else ""))
        if closed:
            hull = db.Region(db.Polygon(list(t["poly"].each_point_hull())))
            inside = hull - ring
            hb = inside.bbox()
            rb = t["box"]
            sides = {
                "left": db.Box(rb.left, hb.bottom, hb.left, hb.top),
                "right": db.Box(hb.right, hb.bottom, rb.right, hb.top),
                "bottom": db.Box(hb.left, rb.bottom, hb.right, hb.bottom),
                "top": db.Box(hb.left, hb.top, hb.right, rb.top),
            }
            per = {}
            for s in SIDES:
                per[s] = conts.interacting(ring & db.Region(sides[s])).count()
            self.say("  contacts per side: " + ", ".join("%s %d" % (s, per[s]) for s in SIDES))
            for s in SIDES:
                if per[s] == 0:
                    self.miss("ring %s: its %s side has no contact" % (name, s))
            self.holds(name, r, sel, inside)
        else:
            self.say("  holds: not judged (the ring is not closed)")

    def holds(self, name, r, sel, inside):
        held = [u for u in self.ex.units if u.gates.not_inside(inside).is_empty()]
        ids = set(id(u) for u in held)
        self.say("  holds %d unit(s): %s" % (len(held), self.summary(held)))
        out = [u for u in sel if id(u) not in ids]
        for u in out[:8]:
            self.miss("ring %s: %s (%s) lies outside its hole" % (name, u.where(), u.nets()))
        if len(out) > 8:
            self.miss("ring %s: %d more units outside its hole" % (name, len(out) - 8))
        if r["others"] == "dummies":
            sids = set(id(u) for u in sel)
            for u in held:
                if id(u) not in sids and not u.is_tied(r["net"], body=False):
                    self.miss("ring %s: holds %s (%s), which is neither a unit it holds nor a dummy on %s"
                              % (name, u.where(), u.nets(), r["net"]))

    def summary(self, units):
        c = {}
        for u in units:
            k = "%s %s" % (u.kind, u.nets())
            c[k] = c.get(k, 0) + 1
        return "; ".join("%d %s" % (n, k) for k, n in sorted(c.items())) or "none"

    # ------------------------------------------------------------ matched groups

    def groups(self):
        for g in self.c["groups"]:
            self.say("")
            self.say("group %s: form %s, tie %s, centroid_grid %s um" % (g["name"], g["form"], g["tie"],
                                                                       um(self.c["centroid_grid"])))
            self.group(g)

    def matches(self, u, terms):
        part = 0
        for f in u.fingers:
            ok = True
            if "g" in terms and f["G"] != terms["g"]:
                ok = False
            if "b" in terms and f["B"] != terms["b"]:
                ok = False
            sd = [f["S"], f["D"]]
            if "s" in terms and "d" in terms:
                if sorted(sd) != sorted([terms["s"], terms["d"]]):
                    ok = False
            else:
                for k in ("s", "d"):
                    if k in terms and terms[k] not in sd:
                        ok = False
            part += ok
        return part

    def group(self, g):
        gn = g["name"]
        units = {}
        owner = {}
        for d in g["devices"]:
            units[d["name"]] = []
            for u in self.ex.units:
                n = self.matches(u, d["terms"])
                if n == len(u.fingers):
                    units[d["name"]].append(u)
                    owner.setdefault(id(u), []).append(d["name"])
                elif n:
                    self.miss("group %s: %s has %d of its %d fingers on %s's nets" % (
                        gn, u.where(), n, len(u.fingers), d["name"]))
        for d in g["devices"]:
            us = units[d["name"]]
            spec = " ".join("%s %s" % kv for kv in sorted(d["terms"].items()))
            self.say("  %s {%s}: %d unit(s)%s" % (d["name"], spec, len(us),
                                                  ": " + "; ".join("(%s, %s) %s" % (um(u.cx * self.dbu), um(u.cy * self.dbu), u.size()) for u in us) if us else ""))
            if not us:
                self.miss("group %s: device %s {%s}: no unit found" % (gn, d["name"], spec))
        for k, names in owner.items():
            if len(names) > 1:
                u = [x for x in self.ex.units if id(x) == k][0]
                self.miss("group %s: %s matches devices %s" % (gn, u.where(), " and ".join(names)))
        if any(not units[d["name"]] for d in g["devices"]):
            self.say("  rows, dummies, centroids: not judged (a device has no unit)")
            return
        allu = []
        name_of = {}
        for d in g["devices"]:
            for u in units[d["name"]]:
                if id(u) not in name_of:
                    allu.append(u)
                name_of[id(u)] = d["name"]
        self.equal(gn, allu)
        rows = self.cluster(allu, 1)
        cols = self.cluster(allu, 0)
        # form
        for d in g["devices"]:
            ids = set(id(u) for u in units[d["name"]])
            nr = sum(1 for r in rows if any(id(u) in ids for u in r))
            nc = sum(1 for c in cols if any(id(u) in ids for u in c))
            if g["form"] == "2d" and (nr < 2 or nc < 2):
                self.miss("group %s (form 2d): device %s sits in %d row(s) and %d column(s); "
                          "2-D common centroid needs two or more of each" % (gn, d["name"], nr, nc))
        if g["form"] == "row" and len(rows) != 1:
            self.miss("group %s (form row): its units sit in %d rows, not one" % (gn, len(rows)))
        self.say("  %d row(s), %d column(s)" % (len(rows), len(cols)))
        self.dummies(g, allu, rows, name_of)
        self.centroids(g, units)

    def equal(self, gn, allu):
        ref = allu[0]
        kinds = set(u.kind for u in allu)
        if len(kinds) > 1:
            self.miss("group %s: its units are not of one type (%s)" % (gn, " and ".join(sorted(kinds))))
        tol = 1e-6
        for u in allu[1:]:
            if (abs(u.w - ref.w) > tol or u.ng != ref.ng or u.ls != ref.ls or u.wfs != ref.wfs):
                self.miss("group %s: units not equal: %s has %s, %s has %s"
                          % (gn, u.where(), u.size(), ref.where(), ref.size()))

    def cluster(self, units, axis):
        """Units whose gate boxes overlap along the other axis (rows: in y; columns: in x)."""
        def span(u):
            b = u.box
            return (b.bottom, b.top) if axis == 1 else (b.left, b.right)
        groups = []
        for u in sorted(units, key=lambda u: span(u)):
            lo, hi = span(u)
            if groups and lo < groups[-1][1]:
                groups[-1][2].append(u)
                groups[-1][1] = max(groups[-1][1], hi)
            else:
                groups.append([lo, hi, [u]])
        return [sorted(gr[2], key=lambda u: (u.box.left, u.box.bottom)) for gr in groups]

    def dummies(self, g, allu, rows, name_of):
        gn, tie = g["name"], g["tie"]
        ids = set(id(u) for u in allu)
        space = 0
        for r in rows:
            for a, b in zip(r, r[1:]):
                space = max(space, b.box.left - a.box.right)
        width = max(u.box.width() for u in allu)
        limit = space + width
        ref = allu[0]
        self.say("  a dummy's space to its row: at most %s um (widest space between neighbouring units %s um"
                 " + widest unit %s um)" % (um(limit * self.dbu), um(space * self.dbu), um(width * self.dbu)))
        others = [u for u in self.ex.units if id(u) not in ids]
        for k, r in enumerate(rows, 1):
            lo = min(u.box.bottom for u in r)
            hi = max(u.box.top for u in r)
            x1, x2 = r[0].box.left, r[-1].box.right
            same = [u for u in others if u.box.bottom < hi and u.box.top > lo]
            left = [u for u in same if u.box.right <= x1]
            right = [u for u in same if u.box.left >= x2]
            ends = {"left": max(left, key=lambda u: u.box.right) if left else None,
                    "right": min(right, key=lambda u: u.box.left) if right else None}
            mark = {side: "D" if self.near(ends, side, x1, x2, limit) else "-" for side in ("left", "right")}
            seq = [mark["left"]] + [name_of[id(u)] for u in r] + [mark["right"]]
            self.say("  row %d (y %s to %s): %s" % (k, um(lo * self.dbu), um(hi * self.dbu), " ".join(seq)))
            for side in ("left", "right"):
                d = ends[side]
                what = "group %s row %d (y %s to %s) %s end" % (gn, k, um(lo * self.dbu), um(hi * self.dbu), side)
                if d is None:
                    self.say("    %s: no device beyond the row's end" % side)
                    self.miss("%s: no dummy (no device beyond it in the row)" % what)
                    continue
                sp = self.space(d, side, x1, x2)
                if sp > limit:
                    self.say("    %s: no dummy; the nearest device beyond, %s, sits %s um away"
                             % (side, d.where(), um(sp * self.dbu)))
                    self.miss("%s: no dummy: the nearest device beyond it, %s (%s), sits %s um away, more than %s um"
                              % (what, d.where(), d.nets(), um(sp * self.dbu), um(limit * self.dbu)))
                    continue
                self.say("    %s dummy %s, %s, %s, space %s um" % (side, d.where(), d.size(), d.nets(), um(sp * self.dbu)))
                why = []
                if d.kind != ref.kind:
                    why.append("it is %s, the units %s" % (d.kind, ref.kind))
                if d.ls != ref.ls:
                    why.append("its L is %s um, the units' %s um" % ("/".join(um(x) for x in d.ls), "/".join(um(x) for x in ref.ls)))
                if d.wfs != ref.wfs:
                    why.append("its finger width is %s um, the units' %s um" % ("/".join(um(x) for x in d.wfs), "/".join(um(x) for x in ref.wfs)))
                if d.g != {tie}:
                    why.append("its gate is on %s, not %s (not tied off)" % (", ".join(sorted(map(show, d.g))), tie))
                if d.sd != {tie}:
                    why.append("its source/drain on %s, not %s" % (", ".join(sorted(map(show, d.sd))), tie))
                if d.kind == "pmos" and d.b != {tie}:
                    why.append("its NWell is on %s, not %s" % (", ".join(sorted(map(show, d.b))), tie))
                for w in why:
                    self.miss("%s: the dummy %s: %s" % (what, d.where(), w))

    @staticmethod
    def space(d, side, x1, x2):
        return (x1 - d.box.right) if side == "left" else (d.box.left - x2)

    def near(self, ends, side, x1, x2, limit):
        d = ends[side]
        return d is not None and self.space(d, side, x1, x2) <= limit

    def centroids(self, g, units):
        grid = self.c["centroid_grid"]
        cs = []
        for d in g["devices"]:
            us = units[d["name"]]
            a = sum(u.area for u in us)
            cx = sum(u.area * u.cx for u in us) / a * self.dbu
            cy = sum(u.area * u.cy for u in us) / a * self.dbu
            cs.append((d["name"], cx, cy))
        n0, x0, y0 = cs[0]
        self.say("  centroids (gate-area weighted): " + ", ".join("%s (%.4f, %.4f)" % c for c in cs))
        for n, x, y in cs[1:]:
            dx, dy = x - x0, y - y0
            self.say("  %s - %s: dx %.4f um, dy %.4f um" % (n, n0, dx, dy))
            for axis, v in (("x", dx), ("y", dy)):
                if abs(v) > grid + 1e-9:
                    self.miss("group %s: centroids of %s and %s %.4f um apart in %s, more than the grid %s um"
                              % (g["name"], n, n0, abs(v), axis, um(grid)))


def main(argv):
    if len(argv) != 4:
        print("error usage: rings.py LAYOUT.gds TOP CHECKS.txt")
        return 2
    gds, top, path = argv[1:]
    try:
        checks = read_checks(path)
        ex = Extraction(gds, top)
        for k in ("contact_gap",):
            v = checks[k]
            if v is not None and abs(v / ex.dbu - round(v / ex.dbu)) > 1e-6:
                raise Fatal("%s %s um is not a whole number of the layout's database unit %s um" % (k, v, ex.dbu))
    except Fatal as e:
        print("error %s" % e)
        return 2
    ck = Check(ex, checks, gds)
    ck.say("# ring-and-dummy check of %s in %s (lib/noble/rings.py, klayout %s)" % (top, gds, db.__version__ if hasattr(db, "__version__") else "module"))
    ck.layers()
    ck.devices()
    ck.rings()
    ck.groups()
    for line in ck.lines:
        print(line)
    print("")
    for r in ck.reasons:
        print("reason: " + r)
    print("verdict pass" if not ck.reasons else "verdict FAIL %d" % len(ck.reasons))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
