# Layout of fcota, the gain-of-4 amplifier's folded-cascode OTA with its bias network and SC
# CMFB, in KLayout Python. Run by ::noble::layout::build as
#   klayout -zz -r fcota.py -rd devices=DEVICES.txt -rd gds=OUT.gds -rd report=REPORT.txt
# with KLAYOUT_PATH set to the kit's klayout folder (library SG13_dev registered).
#
# DEVICES.txt (written from the schematic by ::noble::layout): one line a device,
#   INST nmos|pmos w=W l=L ng=NG d=NET g=NET s=NET      (W total width, metres as 1.5e-05)
#   INST cmim w=W l=L top=NET bottom=NET
#   pins P1 P2 ...                                        (the declared pin order)
# Every MOS unit is a kit PCell (nmosHV / pmosHV, SG13_dev) made static; every MIM a cmim
# PCell. All else (gate bars and contacts, via pads, tracks, risers, tie rings, wells, the
# thick-oxide region, labels) is drawn here.
#
# Floorplan (BANDS below, bottom to top): each band is one row of MOS units with the band's
# routing over it. Every unit has its gate bar below its diffusion, its gate contact left of
# it, and brings each terminal (gate and every source/drain strip) up to a via pad at the
# top of its diffusion; from there a vertical Metal2 stub runs to the net's horizontal
# Metal3 track, which lies over the row itself. Nets in several bands (or on a MIM) are
# joined by vertical Metal4 risers. Every connection has two cuts a via: Via1 stacked along
# the strip or the gate riser (a source/drain strip on a diffusion lower than 0.77 um holds
# one: the CMFB's smallest switches), Via2, Via3, Via4 and TopVia1 side by side.
#   substrate ring (VSS) around every nmos band, and inside it a ring of its own (VSS)
#   around the input pair's two bands; n-well ring (VDD) in one NWell around every pmos band;
#   the four MIMs in a column right of the rings.
# Matched devices are split into equal units (the sizing makes their fingers a multiple of
# the units: ::noble::fcamp::layout_units):
#   input pair M1/M2: common centroid over two rows,  D A B D / D B A D
#   folding sources M3/M4: four units each, two rows, D A B B A D / D B A A B D
#   M5/M6, M7/M8, M9/M10, M11/M12: one row each,       D A B B A D
# D is a dummy: a unit of one of the schematic's dummy devices MDI, MDF, MDC, MDO, MDS, MDM
# (one finger each, of the flanked devices' finger width and length, gate, source and drain
# on the tie net of its type: VSS for nmos, VDD for pmos; the sizing writes them, so LVS
# compares them like every other device).
# Units of one row are spaced equally, so that each group's centroids coincide by
# construction; the ring-and-dummy check (::noble::rings) measures them on the GDS.
#
# REPORT.txt: lines "bbox X1 Y1 X2 Y2" (um), "unit CELL INST X Y", "ring NAME NET X1 Y1 X2
# Y2" (the ring's outer box), "netlabel NET", "done". Unit cells are named BLOCK_INST_uK (a
# device of several units) or BLOCK_INST. Any failure exits non-zero with a line
# starting "error".
import sys
import pya

def fail(msg):
    print("error " + msg)
    sys.stdout.flush()
    sys.exit(1)

try:
    devices_path, gds_path, report_path = devices, gds, report
except NameError:
    fail("fcota.py needs -rd devices=... -rd gds=... -rd report=...")

BLOCK = "fcota"

# Units per device of a matched group (and of the dummies), and the rows, bottom to top. A
# token INST takes the next unit of INST; "|" is a wider gap between groups.
UNITS = {"M1": 2, "M2": 2, "M3": 4, "M4": 4, "M5": 2, "M6": 2, "M7": 2, "M8": 2,
         "M9": 2, "M10": 2, "M11": 2, "M12": 2,
         "MDI": 4, "MDF": 4, "MDC": 2, "MDO": 2, "MDS": 2, "MDM": 2}
# the dummies (schematic instances MD*, one finger a unit) and the devices they flank
DUMMIES = {"MDI": "M1", "MDF": "M3", "MDC": "M5", "MDO": "M7", "MDS": "M9", "MDM": "M11"}
BANDS = [
    ("sub", "S", "MDM M11 M12 M12 M11 MDM | MDS M9 M10 M10 M9 MDS"),
    ("sub", "B", "M0 MB1 MB2 MB4 MB7"),
    ("sub", "C", "MDO M7 M8 M8 M7 MDO | MSB1 MSD1 MSA1N MSC1N MSB2 MSD2 MSA2N MSC2N"),
    ("pair", "P1", "MDI M1 M2 MDI"),
    ("pair", "P2", "MDI M2 M1 MDI"),
    ("well", "Q", "MDC M5 M6 M6 M5 MDC | MSA1P MSC1P MSA2P MSC2P"),
    ("well", "R", "MB3 MB5 MB6"),
    ("well", "F1", "MDF M3 M4 M4 M3 MDF"),
    ("well", "F2", "MDF M4 M3 M3 M4 MDF"),
]
CAPS = ["CC1", "CS1", "CC2", "CS2"]
# The MIM nets' riser lanes, left to right in groups (2.5 um between groups): the sense caps'
# output, CMFB and output symmetric about CMFB; each refresh cap's two plates side by side.
LANES = [["OUTP", "CMFB", "OUTN"], ["CS1T", "CS1B"], ["CS2T", "CS2B"]]
# Clock nets: in a band, their tracks lie above the others beyond a shield track of the
# band's tie net, so that no clock track runs beside a signal track (the CMFB's top plates
# CS1T, CS2T float between their switches' phases: a clock edge coupled onto one moves the
# output common mode).
CLOCKS = ["PHI1", "PHI1B", "PHI2", "PHI2B"]
# Signal tracks of a band in a given order, bottom to top (the band's other nets follow in
# the order found). In band C the switches' diffusions are low, so their via pads sit near
# the band's bottom: the nets that hold charge between clock edges (the refresh caps' top
# plates CS1T, CS2T, the CMFB node between them) and the bias node IBIAS that SD samples take
# the lowest tracks, so that their stubs are short beside the switches' gate stubs, which rise
# to the clock tracks at the top (the clock edges coupled onto them moved the output common
# mode); the outputs lie far from CMFB, placed alike about the cascodes' VBNC.
TRACK_ORDER = {"C": ["CS1T", "CMFB", "CS2T", "IBIAS", "CS1B", "CS2B", "VCM", "OUTP", "SP", "VBNC", "SN", "OUTN"]}
NETLABELS = ["FN", "FP", "SN", "SP", "NT", "VBP", "VBPC", "VBNC", "CMFB", "CS1T", "CS1B", "CS2T", "CS2B"]

# ---------------------------------------------------------------- dimensions (nm)
# Rules named as in the kit's DRC deck.
G = 5                 # grid
VIA = 190             # Via1..Via4 cut (V1.a); pads 300 square (enclosure 55 >= V1.c, V1.c1)
PAD = 300
VIA_P = 410           # two cuts' pitch: 190 + 220 (V1.b)
PAD2 = VIA_P + PAD    # a two-cut pad's long side (710)
STUB = 300            # Metal2 stub width
TRK = 300             # Metal3 track width
TRK_P = 600           # track pitch
RSR = 300             # Metal4 riser width
RSR_P = 1000          # riser pitch (two-cut pads 710 wide, 210 apart and more)
CNT = 160             # Cont (Cnt.a); 180 apart (Cnt.b)
GAP = 1400            # between units of a row (gate contact left of each unit)
GROUP_GAP = 2400      # between groups of a row
BAR = 400             # gate poly bar height, below the diffusion
BAR_OFF = 170         # bar top below the diffusion (fingers reach 180 below it)
GC_X = -700           # gate riser centre relative to the unit's diffusion left edge
RING_ACT = 640        # tie ring diffusion width
RING_M1 = 500         # its Metal1 width
RING_CLR = 1000       # ring's inner edge from the band contents
BAND_GAP = 800        # between a band's top and the next band's gate bar
NW_ENC = 620          # NWell beyond the n-well ring (NW.c1 style margin)
TGO_ENC = 400         # ThickGateOx beyond the rings
PSD_ENC = 180         # pSD beyond the substrate rings' diffusion
REGION_GAP = 2500     # substrate ring to n-well ring
CAP_GAP = 3000        # between MIMs (TopMetal1 1.64 apart and more)
TM1 = 1640            # TopMetal1 pad
TV1 = 420             # TopVia1
M5I = 1000            # Metal5 island under TopVia1

def snap(v):
    return int(round(v / float(G))) * G

lib = pya.Library.library_by_name("SG13_dev")
if lib is None:
    fail("library SG13_dev not found (KLAYOUT_PATH must name the kit's klayout folder)")
ly = pya.Layout()
ly.technology_name = "sg13g2"
if abs(ly.dbu - 0.001) > 1e-12:
    fail("expected a 1 nm database unit, got %g" % ly.dbu)
LY = {n: ly.layer(l, d) for n, (l, d) in {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "m1": (8, 0), "via1": (19, 0), "m2": (10, 0),
    "via2": (29, 0), "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "tv1": (125, 0), "tm1": (126, 0), "psd": (14, 0), "nwell": (31, 0), "tgo": (44, 0),
    "mim": (36, 0), "m1pin": (8, 25), "m3pin": (30, 25), "m3lbl": (30, 0)}.items()}
top = ly.create_cell(BLOCK)

def rect(layer, x1, y1, x2, y2):
    a, b, c, d = snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))
    if c <= a or d <= b:
        fail("empty %s box %d %d %d %d" % (layer, x1, y1, x2, y2))
    top.shapes(LY[layer]).insert(pya.Box(a, b, c, d))

def sq(layer, x, y, s):
    rect(layer, x - s // 2, y - s // 2, x + s - s // 2, y + s - s // 2)

def cuts(kind, lo, hi, x, y, n, vertical):
    """n cuts of via KIND centred at x y (along y when vertical), pads on metals LO, HI."""
    span = VIA_P * (n - 1)
    for m in (lo, hi):
        if vertical:
            rect(m, x - PAD // 2, y - span // 2 - PAD // 2, x + PAD // 2, y + span - span // 2 + PAD // 2)
        else:
            rect(m, x - span // 2 - PAD // 2, y - PAD // 2, x + span - span // 2 + PAD // 2, y + PAD // 2)
    for k in range(n):
        o = -span // 2 + k * VIA_P
        if vertical:
            sq(kind, x, y + o, VIA)
        else:
            sq(kind, x + o, y, VIA)

def label(text, layer, x, y):
    top.shapes(LY[layer]).insert(pya.Text(text, pya.Trans(pya.Point(snap(x), snap(y)))))

# ---------------------------------------------------------------- devices
def parse_len(s):
    v = float(s)
    if v <= 0 or v > 1e-3:
        fail("length %s out of range" % s)
    return v

devs = {}
pins = None
try:
    with open(devices_path) as f:
        for ln in f:
            w = ln.split()
            if not w or w[0].startswith("#"):
                continue
            if w[0] == "pins":
                pins = w[1:]
                continue
            if len(w) < 3:
                fail("device line does not parse: " + ln.strip())
            d = {"type": w[1]}
            for kv in w[2:]:
                if "=" not in kv:
                    fail("parameter without '=' in line of " + w[0])
                k, v = kv.split("=", 1)
                d[k] = v
            devs[w[0]] = d
except OSError as e:
    fail("cannot read %s: %s" % (devices_path, e))
if pins is None:
    fail("no pins line in " + devices_path)
for inst, d in devs.items():
    need = ["w", "l", "top", "bottom"] if d["type"] == "cmim" else ["w", "l", "ng", "d", "g", "s"]
    for k in need:
        if k not in d:
            fail("device %s has no %s" % (inst, k))
    if d["type"] not in ("nmos", "pmos", "cmim"):
        fail("device %s of type %s is not one this layout places" % (inst, d["type"]))

placed_insts = set()
for _, _, toks in BANDS:
    for t in toks.split():
        if t != "|":
            placed_insts.add(t)
for inst, d in devs.items():
    if d["type"] != "cmim" and inst not in placed_insts:
        fail("the schematic's device %s has no place in the floorplan" % inst)
    if d["type"] == "cmim" and inst not in CAPS:
        fail("the schematic's MIM %s has no place in the floorplan" % inst)
for inst in placed_insts:
    if inst not in devs:
        fail("the floorplan places %s, which the schematic does not hold" % inst)
for inst in CAPS:
    if inst not in devs or devs[inst]["type"] != "cmim":
        fail("the floorplan's MIM %s is not a cap_cmim of the schematic" % inst)

def um_s(v):
    return "%.6gu" % (v * 1e6)

def unit_params(inst):
    d = devs[inst]
    ng = int(d["ng"])
    k = UNITS.get(inst, 1)
    if ng % k:
        fail("%s has ng=%d, not a multiple of its %d layout units" % (inst, ng, k))
    w = parse_len(d["w"])
    return {"w": um_s(w / k), "l": um_s(parse_len(d["l"])), "ng": ng // k}

cells = {}
variants = []
def pcell(name, ptype, params):
    pc = "nmosHV" if ptype == "nmos" else "pmosHV" if ptype == "pmos" else "cmim"
    p = dict(params)
    if pc == "cmim":
        p["Calculate"] = "w&l"
    v = ly.create_cell(pc, "SG13_dev", p)
    if v is None:
        fail("PCell %s did not build with %s" % (pc, p))
    variants.append(v.cell_index())
    st = ly.cell(ly.convert_cell_to_static(v.cell_index()))
    st.name = name
    cells[name] = st
    return st

def shapes_of(cell, layer):
    r = pya.Region(cell.begin_shapes_rec(LY[layer])).merged()
    return sorted([(b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in r.each())])

# ---------------------------------------------------------------- units of each band
uses = {}
def next_unit(inst):
    uses[inst] = uses.get(inst, 0) + 1
    if uses[inst] > UNITS.get(inst, 1):
        fail("the floorplan takes more units of %s than its %d" % (inst, UNITS.get(inst, 1)))
    return uses[inst]

tie = {"nmos": "VSS", "pmos": "VDD"}
for dn, ref in DUMMIES.items():
    if dn in devs:
        d = devs[dn]
        if set(d[x] for x in ("g", "d", "s")) != {tie[d["type"]]}:
            fail("dummy %s is not tied off: d=%s g=%s s=%s" % (dn, d["d"], d["g"], d["s"]))
        if ref in devs and abs(parse_len(d["l"]) - parse_len(devs[ref]["l"])) > 1e-12:
            fail("dummy %s has l=%s, the devices it flanks %s" % (dn, d["l"], devs[ref]["l"]))
bands = []
for region, bname, toks in BANDS:
    units = []
    gap_next = GAP
    for t in toks.split():
        if t == "|":
            gap_next = GROUP_GAP
            continue
        if t not in devs:
            fail("floorplan names unknown device " + t)
        k = next_unit(t)
        rp = unit_params(t)
        name = "%s_%s_u%d" % (BLOCK, t, k) if UNITS.get(t, 1) > 1 else "%s_%s" % (BLOCK, t)
        ty = devs[t]["type"]
        c = pcell(name, ty, rp)
        nets = {x: devs[t][x] for x in ("g", "d", "s")}
        units.append({"cell": c, "name": name, "inst": t, "type": ty, "nets": nets, "gap": gap_next})
        gap_next = GAP
    types = set(u["type"] for u in units)
    if len(types) != 1:
        fail("band %s mixes device types" % bname)
    bands.append({"region": region, "name": bname, "units": units, "type": types.pop()})
for inst, k in UNITS.items():
    if inst in devs and uses.get(inst, 0) != k:
        fail("the floorplan places %d of the %d units of %s" % (uses.get(inst, 0), k, inst))

# ---------------------------------------------------------------- placement
# Each band: units left to right from x = 0, diffusion bottoms on the band's y.
for b in bands:
    x = 0
    first = True
    h = 0
    for u in b["units"]:
        act = shapes_of(u["cell"], "activ")
        if len(act) != 1:
            fail("unit %s has %d diffusion regions" % (u["name"], len(act)))
        ax1, ay1, ax2, ay2 = act[0]
        if not first:
            x += u["gap"]
        first = False
        u["x"] = snap(x - ax1)
        u["act"] = act[0]
        x = u["x"] + ax2
        h = max(h, ay2 - ay1)
    b["width"] = x
    b["h"] = h

# Terminals of a unit (relative to its placement): gate riser at GC_X left of the diffusion,
# source/drain strips alternate s, d, s, ... from the left.
def unit_terms(u):
    ax1, ay1, ax2, ay2 = u["act"]
    strips = shapes_of(u["cell"], "m1")
    strips = [s for s in strips if s[1] >= ay1 - 1 and s[3] <= ay2 + 1]
    gates = shapes_of(u["cell"], "poly")
    nt = []
    for i, s in enumerate(strips):
        nt.append((u["nets"]["d" if i % 2 else "s"], (s[0] + s[2]) // 2, "sd", s))
    return strips, gates, nt

# Vertical plan: regions bottom to top; a band's y is its diffusion bottom.
def band_tracks(b):
    nets = []
    for u in b["units"]:
        for n in [u["nets"]["g"]] + [t[0] for t in unit_terms(u)[2]]:
            if n not in nets:
                nets.append(n)
    # the tie net first, then the signals, then (when the band has clocks) the shield and
    # the clocks
    sup = tie[b["type"]]
    sig = [n for n in nets if n != sup and n not in CLOCKS]
    pref = [n for n in TRACK_ORDER.get(b["name"], []) if n in sig]
    sig = pref + [n for n in sig if n not in pref]
    clk = [n for n in nets if n in CLOCKS]
    out = ([sup] if sup in nets else []) + sig
    if clk:
        out += [sup + SHIELD] + clk
    return out

SHIELD = "~shield"   # the track key suffix of a band's shield track (its net: the tie net)
for b in bands:
    b["nets"] = band_tracks(b)
    ntr = len(b["nets"])
    b["top_rel"] = max(b["h"] + 180, 300 + ntr * TRK_P)   # above the diffusion bottom
    b["bot_rel"] = -(BAR_OFF + BAR)                         # the gate bar's bottom

regions = {}
order = []
for b in bands:
    r = b["region"]
    if r not in regions:
        regions[r] = []
        order.append(r)
    regions[r].append(b)
if order != ["sub", "pair", "well"]:
    fail("regions must come in the order sub, pair, well")

# the substrate ring's inner box starts at y = 0
cur = RING_CLR
for b in regions["sub"]:
    b["y"] = snap(cur - b["bot_rel"])
    cur = b["y"] + b["top_rel"] + BAND_GAP
# the pair's ring: its outer edge BAND_GAP above the last sub band
pair_ring_y1 = cur - BAND_GAP + RING_CLR + RING_ACT      # inner bottom edge
cur = pair_ring_y1 + RING_CLR
for b in regions["pair"]:
    b["y"] = snap(cur - b["bot_rel"])
    cur = b["y"] + b["top_rel"] + BAND_GAP
pair_ring_y2 = cur - BAND_GAP + RING_CLR                  # inner top edge
sub_y2 = pair_ring_y2 + RING_ACT + RING_CLR               # substrate ring inner top
well_y1 = sub_y2 + RING_ACT + REGION_GAP + RING_ACT       # n-well ring inner bottom
cur = well_y1 + RING_CLR
for b in regions["well"]:
    b["y"] = snap(cur - b["bot_rel"])
    cur = b["y"] + b["top_rel"] + BAND_GAP
well_y2 = cur - BAND_GAP + RING_CLR

# x extents: every band starts its first unit's gate contact RING_CLR inside the ring
left_ext = -GC_X + 400     # the gate contact's poly and Metal1 reach left of the diffusion
x0 = RING_CLR + left_ext
for b in bands:
    for u in b["units"]:
        u["x"] += x0
def region_width(name):
    return max(b["width"] for b in regions[name]) + x0 + RING_CLR
pair_x1 = RING_CLR + RING_ACT + RING_CLR
# the pair's bands sit inside their own ring, which sits inside the substrate ring
for b in regions["pair"]:
    for u in b["units"]:
        u["x"] += pair_x1
pair_x2 = max(b["width"] for b in regions["pair"]) + x0 + pair_x1 + RING_CLR
sub_x2 = max(region_width("sub"), pair_x2 + RING_ACT + RING_CLR)
well_x2 = region_width("well")

# ---------------------------------------------------------------- draw units and terminals
terms = []   # (net, x, band) : via pad tops, one per terminal
for b in bands:
    yb = b["y"]
    for u in b["units"]:
        ax1, ay1, ax2, ay2 = u["act"]
        ux, uy = u["x"], yb - ay1
        top.insert(pya.CellInstArray(u["cell"].cell_index(), pya.Trans(pya.Point(ux, uy))))
        strips, gates, nt = unit_terms(u)
        h = ay2 - ay1
        ya1, ya2 = uy + ay1, uy + ay2
        xa1 = ux + ax1
        # gate bar and contacts (two), gate riser in Metal1 up to the via pads
        gx1 = ux + gates[0][0]
        gx2 = ux + gates[-1][2]
        gc = xa1 + GC_X
        rect("poly", gc - 320, ya1 - BAR_OFF - BAR, gx2, ya1 - BAR_OFF)
        yc = ya1 - BAR_OFF - BAR // 2
        for cx in (gc - 170, gc + 170):
            sq("cont", cx, yc, CNT)
        rect("m1", gc - 250 - 5, yc - 130, gc + 250 + 5, yc + 130)
        # via pads at the top of the diffusion: two Via1 along a strip where it is tall enough
        two = h >= PAD2 + 60
        ytop = ya2 - (PAD2 if two else PAD) // 2 if h >= PAD else (ya1 + ya2) // 2
        if h < PAD:
            fail("unit %s diffusion %d nm is lower than a via pad" % (u["name"], h))
        # the gate riser lies beside the diffusion: it reaches as high as two cuts need
        yg = ya1 + max(h, PAD2 + 60) - PAD2 // 2
        rect("m1", gc - PAD // 2, yc, gc + PAD // 2, yg + PAD2 // 2)
        cuts("via1", "m1", "m2", gc, yg, 2, True)
        terms.append((u["nets"]["g"], gc, yg, b["name"]))
        for net, sx, _, s in nt:
            x = ux + sx
            cuts("via1", "m1", "m2", x, ytop, 2 if two else 1, True)
            terms.append((net, x, ytop, b["name"]))
        u["abs"] = (ux, uy)

# ---------------------------------------------------------------- tracks, stubs, risers
track_y = {}
for b in bands:
    base = b["y"] + 300 + TRK_P // 2
    for i, n in enumerate(b["nets"]):
        track_y[(b["name"], n)] = base + i * TRK_P
ext = {}
def extend(key, x):
    lo, hi = ext.get(key, (x, x))
    ext[key] = (min(lo, x), max(hi, x))
junction = {}
for net, x, yv, bn in terms:
    yt = track_y[(bn, net)]
    if abs(yt - yv) > 0:
        rect("m2", x - STUB // 2, min(yt, yv), x + STUB // 2, max(yt, yv))
    cuts("via2", "m2", "m3", x, yt, 2, False)
    extend((bn, net), x)
    junction.setdefault((bn, net), []).append(x)
# Via2 pads of one net closer than Metal2's spacing on one track are joined into one pad
for key, xs in junction.items():
    xs = sorted(xs)
    yt = track_y[key]
    for a, c in zip(xs, xs[1:]):
        if c - a < PAD2 + 210:
            rect("m2", a, yt - PAD // 2, c, yt + PAD // 2)

# nets and the bands that hold them
where = {}
for (bn, n) in track_y:
    where.setdefault(n, []).append(bn)
band_of = {b["name"]: b for b in bands}

# supplies: each band's supply track runs left over the rings around it, with Via2 + Via1
# stacks onto each ring's Metal1
rings = {}
def ring(name, kind, net, x1, y1, x2, y2):
    """Tie ring around the inner box; KIND p (substrate, pSD) or n (n-well tie)."""
    w = RING_ACT
    for a, b_, c, d in ((x1 - w, y1 - w, x2 + w, y1), (x1 - w, y2, x2 + w, y2 + w),
                        (x1 - w, y1, x1, y2), (x2, y1, x2 + w, y2)):
        rect("activ", a, b_, c, d)
    e = (w - RING_M1) // 2
    for a, b_, c, d in ((x1 - w + e, y1 - w + e, x2 + w - e, y1 - e), (x1 - w + e, y2 + e, x2 + w - e, y2 + w - e),
                        (x1 - w + e, y1 - e, x1 - e, y2 + e), (x2 + e, y1 - e, x2 + w - e, y2 + e)):
        rect("m1", a, b_, c, d)
    # contacts along the centre line, 400 nm pitch, a contact at each corner
    cxl, cxr = x1 - w // 2, x2 + w // 2
    cyb, cyt = y1 - w // 2, y2 + w // 2
    def line(xa, ya, xb, yb):
        n = max(1, int(max(abs(xb - xa), abs(yb - ya)) // 400))
        for k in range(n + 1):
            sq("cont", xa + (xb - xa) * k // n, ya + (yb - ya) * k // n, CNT)
    line(cxl, cyb, cxr, cyb)
    line(cxl, cyt, cxr, cyt)
    line(cxl, cyb + 400, cxl, cyt - 400)
    line(cxr, cyb + 400, cxr, cyt - 400)
    rings[name] = {"net": net, "kind": kind, "inner": (x1, y1, x2, y2), "x_left": cxl,
                   "outer": (x1 - w, y1 - w, x2 + w, y2 + w)}

ring("sub", "p", "VSS", 0, 0, sub_x2, sub_y2)
ring("pair", "p", "VSS", pair_x1, pair_ring_y1, pair_x2, pair_ring_y2)
ring("well", "n", "VDD", 0, well_y1, well_x2, well_y2)
# pSD over the substrate rings' diffusion (an outline a ring; never over the nmos devices)
for rn in ("sub", "pair"):
    x1, y1, x2, y2 = rings[rn]["inner"]
    w = RING_ACT
    for a, b_, c, d in ((x1 - w, y1 - w, x2 + w, y1), (x1 - w, y2, x2 + w, y2 + w),
                        (x1 - w, y1, x1, y2), (x2, y1, x2 + w, y2)):
        rect("psd", a - PSD_ENC, b_ - PSD_ENC, c + PSD_ENC, d + PSD_ENC)
# pSD over each pmos band whole (the units' own pSD, their gate bars and contacts)
for b in bands:
    if b["type"] != "pmos":
        continue
    xs1 = min(u["abs"][0] + u["act"][0] for u in b["units"]) + GC_X - 320 - 300
    xs2 = max(u["abs"][0] + u["act"][2] for u in b["units"]) + 300
    # half the band gap beyond the band on both sides: the pSD of neighbouring bands abuts
    rect("psd", xs1, b["y"] + b["bot_rel"] - BAND_GAP // 2, xs2, b["y"] + b["top_rel"] + BAND_GAP // 2)

for b in bands:
    sup = tie[b["type"]]
    for key in ((b["name"], sup), (b["name"], sup + SHIELD)):
        if key not in track_y:
            continue
        yt = track_y[key]
        ring_names = {"sub": ["sub"], "pair": ["pair", "sub"], "well": ["well"]}[b["region"]]
        for rn in ring_names:
            xr = rings[rn]["x_left"]
            cuts("via1", "m1", "m2", xr, yt, 2, False)
            cuts("via2", "m2", "m3", xr, yt, 2, False)
            extend(key, xr)
        if key[1].endswith(SHIELD):
            # the shield runs the band's whole width
            extend(key, max(u["abs"][0] + u["act"][2] for u in b["units"]))

# the MIMs: a column right of the rings; every MIM net's riser in a lane beside them
xr_max = max(rings["sub"]["outer"][2], rings["well"]["outer"][2])
cap_nets = []
for c in CAPS:
    for k in ("top", "bottom"):
        n = devs[c][k]
        if n not in cap_nets:
            cap_nets.append(n)
if sorted(cap_nets) != sorted(n for g in LANES for n in g):
    fail("the MIM nets %s are not the lanes' %s" % (sorted(cap_nets), LANES))
lane_x = {}
xl = xr_max + 2000
for g in LANES:
    for n in g:
        lane_x[n] = xl
        xl += RSR_P
    xl += 2500 - RSR_P
cap_x = xl + 2500
risers = {}
for n in cap_nets:
    risers[n] = lane_x[n]
# other nets in more than one band: a riser near the mean x of their terminals
want = {}
for n, bl in where.items():
    if n in risers or n in ("VSS", "VDD") or n.endswith(SHIELD) or len(bl) < 2:
        continue
    xs = [x for (net, x, yv, bn) in terms if net == n]
    want[n] = sum(xs) / float(len(xs))
last = -10 ** 9
for n, x in sorted(want.items(), key=lambda kv: kv[1]):
    x = max(snap(x), last + RSR_P)
    risers[n] = x
    last = x
# no two risers closer than their pitch (the spread above and the lanes keep them apart)
for n, x in risers.items():
    for m, xm in risers.items():
        if m != n and abs(x - xm) < RSR_P - 1:
            fail("risers of %s and %s %d nm apart" % (n, m, abs(x - xm)))

cap_conn = {}   # net -> list of y where the riser meets a MIM plate connection
cy = rings["sub"]["outer"][1] + 1000
for c in CAPS:
    d = devs[c]
    st = pcell("%s_%s" % (BLOCK, c), "cmim", {"w": um_s(parse_len(d["w"])), "l": um_s(parse_len(d["l"]))})
    m5 = shapes_of(st, "m5")[0]
    mim = shapes_of(st, "mim")[0]
    tm = shapes_of(st, "tm1")[0]
    ox, oy = snap(cap_x - m5[0]), snap(cy - m5[1])
    top.insert(pya.CellInstArray(st.cell_index(), pya.Trans(pya.Point(ox, oy))))
    yt = oy + (mim[1] + mim[3]) // 2 + 3000
    yb = oy + (mim[1] + mim[3]) // 2 - 3000
    # top plate: Via3 track end is not needed; riser to yt, Via4 to a Metal5 island, TopVia1,
    # TopMetal1 strip into the plate
    nt, nb = d["top"], d["bottom"]
    xt, xb = lane_x[nt], lane_x[nb]
    cuts("via4", "m4", "m5", xt, yt, 2, False)
    # two TopVia1 cuts side by side (0.42 apart, TV1.b), Metal5 0.1 um around them (TV1.c),
    # TopMetal1 0.42 um around them (TV1.d) and 1.64 um wide (TM1.a)
    rect("m5", xt - TV1 - TV1 // 2 - 100 - 150, yt - M5I // 2, xt + TV1 + TV1 // 2 + 100 + 150, yt + M5I // 2)
    for dx in (-TV1, TV1):
        sq("tv1", xt + dx, yt, TV1)
    rect("tm1", xt - TV1 - TV1 // 2 - TV1, yt - TM1 // 2, ox + tm[0] + 1000, yt + TM1 // 2)
    # bottom plate: Via4 at the riser, Metal5 tab into the plate
    cuts("via4", "m4", "m5", xb, yb, 2, False)
    rect("m5", xb - PAD2 // 2, yb - PAD // 2 - 150, ox + m5[0] + 1000, yb + PAD // 2 + 150)
    cap_conn.setdefault(nt, []).append(yt)
    cap_conn.setdefault(nb, []).append(yb)
    cy = oy + m5[3] + CAP_GAP

for n, x in risers.items():
    ys = [track_y[(bn, n)] for bn in where.get(n, [])] + cap_conn.get(n, [])
    if not ys:
        fail("riser of %s reaches no track" % n)
    lo, hi = min(ys), max(ys)
    if hi > lo:
        rect("m4", x - RSR // 2, lo, x + RSR // 2, hi)
    for bn in where.get(n, []):
        yt = track_y[(bn, n)]
        cuts("via3", "m3", "m4", x, yt, 2, False)
        extend((bn, n), x - PAD2 // 2 + PAD // 2)
        extend((bn, n), x + PAD2 // 2 - PAD // 2)

# tracks
first = {}
for (bn, n), (lo, hi) in ext.items():
    yt = track_y[(bn, n)]
    x1 = lo - PAD2 // 2
    x2 = max(hi + PAD2 // 2, x1 + PAD2)
    rect("m3", x1, yt - TRK // 2, x2, yt + TRK // 2)
    if n not in first or x1 < first[n][0]:
        first[n] = (x1, yt)

# wells and thick oxide
wx1, wy1, wx2, wy2 = rings["well"]["outer"]
rect("nwell", wx1 - NW_ENC, wy1 - NW_ENC, wx2 + NW_ENC, wy2 + NW_ENC)
for rn in ("sub", "well"):
    x1, y1, x2, y2 = rings[rn]["outer"]
    e = NW_ENC if rn == "well" else TGO_ENC
    rect("tgo", x1 - e, y1 - e, x2 + e, y2 + e)

# labels: pins on the x/25 layers, internal nets on Metal3's drawing layer
for p in pins:
    if p == "VSS":
        x1, y1, x2, y2 = rings["sub"]["outer"]
        label(p, "m1pin", x1 + RING_ACT // 2, (y1 + y2) // 2)
    elif p == "VDD":
        x1, y1, x2, y2 = rings["well"]["outer"]
        label(p, "m1pin", x1 + RING_ACT // 2, (y1 + y2) // 2)
    else:
        if p not in first:
            fail("pin %s has no track" % p)
        x, yt = first[p]
        label(p, "m3pin", x + 150, yt)
for n in NETLABELS:
    if n not in first:
        fail("net %s has no track" % n)
    x, yt = first[n]
    label(n, "m3lbl", x + 150, yt)

# ---------------------------------------------------------------- write
bb = top.bbox()
opt = pya.SaveLayoutOptions()
opt.format = "GDS2"
opt.write_context_info = False
# drop the PCell variants and library proxies: keep the top and the named static cells
for ci in variants:
    if ly.is_valid_cell_index(ci):
        ly.delete_cell(ci)
keep = set([top.cell_index()] + [c.cell_index() for c in cells.values()])
for c in list(ly.each_cell()):
    if c.cell_index() not in keep:
        ly.delete_cell(c.cell_index())
ly.write(gds_path, opt)
with open(report_path, "w") as f:
    f.write("bbox %.3f %.3f %.3f %.3f\n" % (bb.left / 1000.0, bb.bottom / 1000.0, bb.right / 1000.0, bb.top / 1000.0))
    for b in bands:
        for u in b["units"]:
            ux, uy = u["abs"]
            f.write("unit %s %s %.3f %.3f\n" % (u["name"], u["inst"], ux / 1000.0, uy / 1000.0))
    for rn, r in rings.items():
        x1, y1, x2, y2 = r["outer"]
        f.write("ring %s %s %.3f %.3f %.3f %.3f\n" % (rn, r["net"], x1 / 1000.0, y1 / 1000.0, x2 / 1000.0, y2 / 1000.0))
    for n in NETLABELS:
        f.write("netlabel %s\n" % n)
    f.write("done\n")
print("done %d units" % sum(len(b["units"]) for b in bands))
