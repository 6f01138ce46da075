"""cint1 layout: the first complex integrator, I and Q cores with their cross-coupled copies.

Writes build/gds/cint1.gds (`make layout`).  The devices are the kit's PCells (KLayout,
library SG13_dev), one finger per instance, copied into plain cells; gdstk places them,
draws the wiring and writes the GDS with a fixed timestamp, so a rebuild is byte-identical.

Scheme (architecture, section 6 "Layout"):
- The I half lies left of the axis x = 0; the Q half is its mirror image, each I net renamed
  to its Q twin (net_q).  The cascode bias (cbiast, one for both cores) sits above, centred
  on the axis.
- A row holds one device kind.  A cascoded unit is a column: the memory or copy finger at
  the bottom, its cascode finger above it.  Each memory shares its rows with the copies
  that hang on its gate, in a two-dimensional common centroid: three P rows with the
  counts split a-b-a, and six N rows (the N unit, 10 um long, is 3.5 times the P
  unit's length) with each half of the fingers split a-b-a, the second half mirrored
  (a-b-a-a-b-a), so the N and P rows are about as wide.  Each row is symmetric about the
  common centre line; the upper row of each mirror pair (third of three, or fourth to
  sixth of six) has its odd devices' middle fingers in reverse order; one dummy column at
  each end.  The cmc's N inverters take four rows, its P inverters two.
- Above each row a channel of horizontal Metal2 lanes takes sources, drains and cascode
  gates; below it a channel takes the gates; under that a tap strip (ptap1, or ntap1 in the
  row's NWell) carries the supply rail.  A Metal1 strap runs from each terminal to its lane.
- The nodes (commutating nodes cp/cn, summing nodes, forward outputs) take lanes of their
  own on Metal4 and Metal5 in turn, each between Metal2 lanes of other nets and reached by a
  via stack, and their spines have an empty place beside them.  On Metal2 beside bn and the
  supplies at 0.6 um they carried 1.11-1.15 pF (cp/cn, 0.25 pF of it to bn) and 0.91 pF
  (summing nodes) in Magic's extraction; so drawn, 0.65-0.66 and 0.53 pF.  A Metal3 plate
  on each group row's rail covers its gate channel and unit fingers, so that the memory
  gates do not see the node lanes above (each gate 2.9 fF from its own node, 7 fF without
  the plate; the gates carry 0.64-0.65 pF against 0.51 pF before, most of it to the plate).
- A net that leaves its channel has a vertical Metal3 spine: nets between blocks between the
  rows and the axis, a device's own cascode node outside the rows.  The shared nets
  (supplies, clocks, cascode gates) and the summing nodes have a spine on each side, bridged
  on Metal2 above the cores, so no lane crosses the axis and the cross-coupling of I and Q
  is drawn alike.
- A memory gate holds its sample against every wire beside it, and a clock kicks every wire
  beside it on each edge.  So each gate's spine lies between two vss shield spines, and in
  the switch row's channel each gate's lane between two vss shield lanes: the four gates of
  a core see their nodes, and one another, alike.  The four clock spines lie together
  between two shields, in mirror order (p1e p1 p2 p2e), and their bridges between the
  supplies, so that no clock edge reaches the cascode gates or a node, and the two phases
  see the same wiring.
"""
import datetime
import os
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "build", "gds", "cint1.gds")
KIT = os.path.join(ROOT, "build", "gds", "cint1_kit.gds")   # PCell variants, intermediate

N, P = "n", "p"

# ---------------------------------------------------------------------------------------
# The table (cells/gmem.sp gmemc, gcopy.sp, cmc.sp, nsw.sp, icore.sp, cbias.sp, cint1.sp)
# ---------------------------------------------------------------------------------------
# unit finger (W, L) um of each part of a cascoded unit: every memory, copy and cmc cell
# (cells/gcopy.sp: N W/L 1/19.6 and P 1/3.3, cascodes 1/1 and 1.1/1 um; review R23)
UNIT = {"N": (0.51, 10.0), "NC": (1.0, 1.0), "P": (0.86, 2.83), "PC": (1.1, 1.0)}
MEMORY = 64                       # units in a memory (gmemc)
DAMP, CROSS, FORWARD = 6, 16, 8   # units in the damping, cross and forward copies (cint1.sp)
CMC = 8                           # units in each of the four cmc inverters (cmc.sp, icore ncm)
W_GATE_SW, L_SW = 3.0, 0.3        # nsw: memory gate switches (icore wsw)
# nsw: the commutating input switches, wk = 8 um (cint1.sp), drawn as two 4 um fingers so
# the switch row keeps the gate switches' height (LVS merges parallel fingers, W adds)
W_IN_SW, NF_IN_SW = 4.0, 2
W_INJ = 1.8                       # nsw: the gate switches' charge-injection dummies (icore wdum)
# cbiast (one, shared by both cores): name, kind, finger W, L, fingers, d, g, s.  The
# reference and its copies are 8 units of the memory fingers; bn is the stack of a 1/1 um
# diode (N1) over a 32/1 um diode (N1b, eight 4 um fingers, node bm, as cells/cbias.sp
# states them); bp a 1.5/3 um diode.  Review R23, attempt 3: eight 2 um fingers (16 um)
# set bn 39-47 mV above the schematic's one 16 um finger (narrow fingers, higher V_TH).
BIAS = [("RN", N, *UNIT["N"], 8, "br", "br", "vss"),
        ("N2", N, *UNIT["N"], 8, "bp", "br", "vss"),
        ("N1", N, 1.0, 1.0, 1, "bn", "bn", "bm"), ("N1b", N, 4.0, 1.0, 8, "bm", "bm", "vss"),
        ("RP", P, *UNIT["P"], 8, "br", "br", "vdda"), ("P1", P, *UNIT["P"], 8, "bn", "br", "vdda"),
        ("P2", P, 1.5, 3.0, 1, "bp", "bp", "vdda")]

PORTS = ["vdda", "vss", "p1", "p1e", "p2", "p2e", "inip", "inin", "inqp", "inqn",
         "fwip", "fwin", "fwqp", "fwqn"]
SHARED = ["vss", "vdda", "p1", "p1e", "p2", "p2e", "bn", "bp"]    # one net for both cores
# The summing nodes take copies from both cores: a spine on either side, bridged.
SUMMING = ["inip", "inin", "inqp", "inqn"]
BOTH = SHARED + SUMMING
BRIDGES = ["bn", "bp", "vss", "p1e", "p1", "p2", "p2e", "vdda"] + SUMMING   # bottom to top
assert sorted(BRIDGES) == sorted(BOTH)
# I net -> Q net.  Mirror image plus this renaming is the Q core: the I core's cross copies
# drive inqn/inqp, their mirror images (Q gates) drive inip/inin (-alpha0 from Q into I,
# +alpha0 from I into Q, cells/cint1.sp).
QNAME = {"inip": "inqp", "inin": "inqn", "inqn": "inip", "inqp": "inin",
         "fwip": "fwqp", "fwin": "fwqn",
         "giap": "gqap", "gian": "gqan", "gibp": "gqbp", "gibn": "gqbn",
         "icp": "qcp", "icn": "qcn"}


def net_q(n):
    if n in SHARED:
        return n
    if n in QNAME:
        return QNAME[n]
    return "q" + n[1:]        # a device's own node: i... -> q...


# ---------------------------------------------------------------------------------------
# Devices of the I half.  A stacked device is nf cascoded units: bottom finger (s, g, x)
# and cascode finger (x, tg, d); a plain device is nf fingers (s, g, d).
# ---------------------------------------------------------------------------------------
DEVICES = {}


def stacked(name, nf, gate, out):
    """One cascoded SI device (gmemc or gcopy): an N stack and a P stack."""
    DEVICES[name + "N"] = dict(kind=N, stack=("N", "NC"), nf=nf, s="vss", g=gate,
                               x=f"i{name}_xn", tg="bn", d=out)
    DEVICES[name + "P"] = dict(kind=P, stack=("P", "PC"), nf=nf, s="vdda", g=gate,
                               x=f"i{name}_xp", tg="bp", d=out)


def plain(name, kind, w, l, nf, d, g, s):
    DEVICES[name] = dict(kind=kind, w=w, l=l, nf=nf, d=d, g=g, s=s)


GROUPS = []       # (memory, its copies): one common-centroid block each
for gate, node, damp, cross, fw in [("giap", "icp", "inip", "inqn", "fwip"),
                                    ("gibn", "icn", "inip", "inqn", "fwip"),
                                    ("gian", "icn", "inin", "inqp", "fwin"),
                                    ("gibp", "icp", "inin", "inqp", "fwin")]:
    t = gate[2:]
    stacked("M" + t, MEMORY, gate, node)          # icore memory
    stacked("D" + t, DAMP, gate, damp)            # damping, straight (o+ into in+)
    stacked("X" + t, CROSS, gate, cross)          # cross, into Q
    stacked("F" + t, FORWARD, gate, fw)           # forward, to cint2
    GROUPS.append(["M" + t, "D" + t, "X" + t, "F" + t])
# cmc: four inverters of CMC units, diode and cross connected
for i, (g, d) in enumerate([("icp", "icp"), ("icn", "icp"), ("icn", "icn"), ("icp", "icn")]):
    stacked(f"C{i + 1}", CMC, g, d)
# switches
plain("SAp", N, W_GATE_SW, L_SW, 1, "giap", "p1e", "icp")
plain("SBp", N, W_GATE_SW, L_SW, 1, "gibp", "p2e", "icp")
plain("SAn", N, W_GATE_SW, L_SW, 1, "gian", "p1e", "icn")
plain("SBn", N, W_GATE_SW, L_SW, 1, "gibn", "p2e", "icn")
# injection dummies (icore): drain and source on the memory gate, on the other early phase
plain("DAp", N, W_INJ, L_SW, 1, "giap", "p2e", "giap")
plain("DBp", N, W_INJ, L_SW, 1, "gibp", "p1e", "gibp")
plain("DAn", N, W_INJ, L_SW, 1, "gian", "p2e", "gian")
plain("DBn", N, W_INJ, L_SW, 1, "gibn", "p1e", "gibn")
plain("K1", N, W_IN_SW, L_SW, NF_IN_SW, "inip", "p1", "icp")
plain("K2", N, W_IN_SW, L_SW, NF_IN_SW, "inin", "p1", "icn")
plain("K3", N, W_IN_SW, L_SW, NF_IN_SW, "inip", "p2", "icn")
plain("K4", N, W_IN_SW, L_SW, NF_IN_SW, "inin", "p2", "icp")


def split3(n):
    """Counts a-b-a over three rows: every device's centroid on the middle row."""
    a = round(n / 3)
    return [a, n - 2 * a, a]


def split(n, rows):
    """Counts a-b-a over three rows, or a-b-a-a-b-a over six (each half of the fingers a-b-a,
    the second half mirrored): every device's centroid on the middle of the rows."""
    if rows == 3:
        return split3(n)
    if n % 2:
        raise SystemExit(f"{n} fingers can't be split evenly over six rows")
    return split3(n // 2) + split3(n // 2)[::-1]


# Rows a group or a cmc spreads over, by kind.  The N unit (10 um long) is 3.5 times as
# long as the P unit (2.83 um): the N rows of a group take six rows, the P rows three, so the
# N and P rows come out about as wide (175-186 and 145-150 um) and the block is not an N
# band twice as wide as the P rows above it.
GROUP_ROWS = {N: 6, P: 3}
GROUP_BLOCKS = {grp[0] + kind for grp in GROUPS for kind in (N, P)}
CMC_ROWS = {N: 4, P: 2}

# Rows of the I half, bottom to top: (block, kind, [(device, fingers in this row)], order,
# flip).  The rows of one block share a centre line (common centroid in two dimensions); the
# rows r and last - r are a pair, the upper one flipped (odd devices' middle fingers in
# reverse order), so that the pair's centroids coincide.
ROWS = [("sw", N, [("SAp", 1), ("DAp", 1), ("K1", NF_IN_SW), ("K4", NF_IN_SW), ("DBp", 1),
                   ("SBp", 1), ("SBn", 1), ("DBn", 1), ("K3", NF_IN_SW), ("K2", NF_IN_SW),
                   ("DAn", 1), ("SAn", 1)],
         "as", False)]


def cmc_rows(kind):
    n = CMC_ROWS[kind]
    if CMC % n:
        raise SystemExit(f"cmc's {CMC} units don't split over {n} rows")
    return [("cmc" + kind.upper(), kind, [(f"C{i}{kind.upper()}", CMC // n) for i in (1, 2, 3, 4)],
             "cc", k > (n - 1) / 2) for k in range(n)]


ROWS += cmc_rows(N)
for kind in (N, P):
    nr = GROUP_ROWS[kind]
    for grp in GROUPS:
        for r in range(nr):
            ROWS.append((grp[0] + kind, kind,
                         [(d + kind.upper(), split(DEVICES[d + kind.upper()]["nf"], nr)[r])
                          for d in grp], "cc", r > (nr - 1) / 2))
ROWS += cmc_rows(P)
# the bias rows, centred on the axis (one cbiast for both cores)
for name, kind, w, l, nf, d, g, s in BIAS:
    plain("B" + name, kind, w, l, nf, d, g, s)
BIAS_SPINE = {"br": 0.0, "bm": -1.0}      # spines of the bias's own nets (SPINE pitch)
CENTRE_ROWS = [("bias", N, [("BRN", 8), ("BN2", 8), ("BN1b", 8), ("BN1", 1)], "cc", False),
               ("bias", P, [("BRP", 8), ("BP1", 8), ("BP2", 1)], "cc", False)]

# ---------------------------------------------------------------------------------------
# Layers (IHP SG13G2 layer map) and the rules they are drawn to (um)
# ---------------------------------------------------------------------------------------
L_ACTIV, L_GATPOLY, L_CONT, L_M1, L_VIA1, L_M2, L_VIA2, L_M3 = 1, 5, 6, 8, 19, 10, 29, 30
L_VIA3, L_M4, L_VIA4, L_M5 = 49, 50, 66, 67
L_NWELL, L_PSD = 31, 14
LABEL = 25                      # text purpose of the port labels
GRID = 0.005
FGAP = 0.62                     # Activ to Activ between columns (Act.b 0.21; pads clear)
TGAP = 0.70                     # unit finger to its cascode (poly ends 0.34 apart, Gat.b)
LANE = 0.80                     # Metal2 lane pitch: 0.20 wide (M2.a), 0.60 apart to keep coupling low
WLANE = 0.20
SPINE = 1.00                    # Metal3 spine pitch (0.30 wide, 0.70 apart)
PAD = 0.31                      # Metal1 under each Via1 (V1.c1); Metal2/3 round each Via2
SPAD = 0.40                     # a lone pad in a via stack (Mn.d: 0.144 um^2)
VIA = 0.19                      # Via1, Via2 (V1.a, Vn.a)
TAPW = 1.0                      # tap strip height (ntap1 1 um wide for NBL.a)
TAPGAP = 1.0                    # tap strip to the row's ends
RAIL = 0.40                     # Metal2 rail on a tap strip
SHIELD = "shield"               # a vss spine or lane beside a clock's or a memory gate's
GAP = "gap"                     # an empty spine place
# The nodes: the commutating nodes, the summing nodes and the forward outputs (cint2's
# summing node).  Their channel lanes are Metal4 and Metal5 in turn, each in a lane of its
# own between Metal2 lanes of other nets.  On Metal2, 0.6 um from bn, vss and a neighbour
# node (72 aF/um a side in the kit's extraction rules), cp/cn carried 1.11-1.15 pF and the
# summing nodes 0.91 pF; a Metal4 lane sees the Metal2 lanes beside it 1.5 um below.
NODES = {"icp", "icn", "qcp", "qcn", "inip", "inin", "inqp", "inqn",
         "fwip", "fwin", "fwqp", "fwqn"}
CLOCKS = ["p1e", "p1", "p2", "p2e"]     # their spines' order, between two shields
# The switch row's upper channel, from the devices up: the nodes first, so that every gate
# strap crosses both node lanes alike; each gate lane between two vss shields (a greedy
# packing had put giap, gibp and gibn each beside a node lane for 14-27 um, gian beside none)
SW_UP = ["icp", "icn", SHIELD, "giap", SHIELD, "gian", SHIELD, "gibp", SHIELD, "gibn", SHIELD,
         "inip", "inin"]


def snap(v):
    return round(v / GRID) * GRID


# ---------------------------------------------------------------------------------------
# Kit cells: one plain copy of each PCell variant, with the geometry the wiring needs
# ---------------------------------------------------------------------------------------
def kit_cells(variants, taps):
    """variants: {(kind, w, l)}; taps: {(tap kind, length)}.  Writes KIT, returns geometry."""
    tech = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    sys.path += [os.path.join(tech, "python"),
                 os.path.join(tech, "python", "pycell4klayout-api", "source", "python")]
    import klayout.db as db
    import sg13g2_pycell_lib  # noqa: F401  registers library SG13_dev

    ly = db.Layout()
    ly.dbu = 0.001
    ly.technology_name = "sg13g2"
    keep, geo = [], {}

    def make(name, pcell, params):
        c = ly.create_cell(pcell, "SG13_dev", params)
        if c is None:
            raise SystemExit(f"PCell {pcell} {params} not made (SG13_dev not registered?)")
        s = ly.cell(ly.convert_cell_to_static(c.cell_index()))
        s.name = name
        keep.append(s.cell_index())
        return s

    def boxes(cell, layer):
        li = ly.find_layer(layer, 0)
        out = []
        if li is None:
            return out
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            b = it.shape().bbox().transformed(it.trans())
            out.append((b.left * ly.dbu, b.bottom * ly.dbu, b.right * ly.dbu, b.top * ly.dbu))
            it.next()
        return out

    for kind, w, l in sorted(variants):
        name = f"{kind}mos_w{w:g}_l{l:g}".replace(".", "p")
        s = make(name, f"{kind}mos", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": "1"})
        act = max(boxes(s, L_ACTIV), key=lambda b: (b[2] - b[0]) * (b[3] - b[1]))
        strips = sorted(b for b in boxes(s, L_M1) if b[3] - b[1] > 0.2)
        poly = boxes(s, L_GATPOLY)[0]
        geo[(kind, w, l)] = dict(name=name, x1=act[2], top=act[3],
                                 sx=[round((b[0] + b[2]) / 2, 3) for b in (strips[0], strips[-1])],
                                 g0=poly[0], g1=poly[2])
    for kind, length in sorted(taps):
        name = f"{kind}tap_{length:g}".replace(".", "p")
        make(name, f"{kind}tap1", {"w": f"{length:g}u", "l": f"{TAPW:g}u"})
        geo[(kind, length)] = dict(name=name)
    opts = db.SaveLayoutOptions()
    opts.write_context_info = False
    opts.clear_cells()
    for ci in keep:
        opts.add_this_cell(ci)
    os.makedirs(os.path.dirname(KIT), exist_ok=True)
    ly.write(KIT, opts)
    return geo


# ---------------------------------------------------------------------------------------
# Columns: a plain finger, or a unit finger with its cascode above.  A column is drawn at
# x = 0, y = 0 (the bottom finger's Activ); it returns its kit references, its own
# rectangles, and its straps (x, net, "up"/"down", y where the strap leaves).
# ---------------------------------------------------------------------------------------
def gate_contact(rects, gc, pw, y_edge, up):
    """Poly from the gate's end to a contact, with a Metal1 pad (Cnt.d, Cnt.e)."""
    s = 1 if up else -1
    rects.append((L_GATPOLY, gc - pw / 2, y_edge + s * 0.17, gc + pw / 2, y_edge + s * 0.62))
    rects.append((L_CONT, gc - 0.08, y_edge + s * 0.38, gc + 0.08, y_edge + s * 0.54))
    rects.append((L_M1, gc - PAD / 2, y_edge + s * 0.305, gc + PAD / 2, y_edge + s * 0.615))
    return y_edge + s * 0.46


def column(spec, nets, geo):
    refs, rects, straps = [], [], []
    if "stack" in spec:
        b = geo[(spec["kind"],) + UNIT[spec["stack"][0]]]
        t = geo[(spec["kind"],) + UNIT[spec["stack"][1]]]
    else:
        b, t = geo[(spec["kind"], spec["w"], spec["l"])], None
    width = b["x1"] if t is None else max(b["x1"], t["x1"])
    refs.append((b["name"], 0.0, 0.0))
    gc = (b["g0"] + b["g1"]) / 2
    yg = gate_contact(rects, gc, max(b["g1"] - b["g0"], 0.30), 0.0, False)
    straps.append((gc, nets["g"], "down", yg))
    straps.append((b["sx"][0], nets["s"], "up", b["top"] - 0.1))
    if t is None:
        straps.append((b["sx"][1], nets["d"], "up", b["top"] - 0.1))
        return dict(width=width, refs=refs, rects=rects, straps=straps, top=b["top"] + 0.2,
                    atop=b["top"])
    # the cascode, centred over the unit finger; both of the unit's straps pass beside it
    cx = snap((width - t["x1"]) / 2)
    ty = snap(b["top"] + TGAP)
    if cx < 0.6:
        raise SystemExit("cascode finger too wide for the unit finger's straps")
    refs.append((t["name"], cx, ty))
    straps.append((b["sx"][1], nets["x"], "up", b["top"] - 0.1))          # unit drain
    straps.append((cx + t["sx"][1], nets["x"], "up", ty + t["top"] - 0.1))  # cascode source
    straps.append((cx + t["sx"][0], nets["d"], "up", ty + t["top"] - 0.1))  # cascode drain
    tg = cx + (t["g0"] + t["g1"]) / 2
    yt = gate_contact(rects, tg, max(t["g1"] - t["g0"], 0.30), ty + t["top"], True)
    straps.append((tg, nets["tg"], "up", yt))
    return dict(width=width, refs=refs, rects=rects, straps=straps, top=yt + 0.2,
                atop=ty + t["top"], utop=b["top"])


def cc_order(counts, flip):
    """One-dimensional common centroid: half of each device's fingers left of the centre,
    spread evenly, mirrored on the right; odd devices' middle fingers in the centre, largest
    innermost, in reverse order when flip (so that the first and third rows cancel)."""
    half = {n: c // 2 for n, c in counts if c // 2}
    left, used = [], {k: 0 for k in half}
    names = [n for n, _ in counts]
    for _ in range(sum(half.values())):
        k = min((n for n in half if used[n] < half[n]),
                key=lambda n: ((used[n] + 0.5) / half[n], names.index(n)))
        used[k] += 1
        left.append(k)
    odd = [n for n, c in sorted(counts, key=lambda nc: -nc[1]) if c % 2]
    centre = []
    for i, n in enumerate(odd):
        centre = centre + [n] if i % 2 else [n] + centre
    if flip:
        centre.reverse()
    return left + centre + left[::-1]


def make_row(kind, counts, order, flip, geo):
    seq = cc_order(counts, flip) if order == "cc" else [n for n, c in counts for _ in range(c)]
    rail = "vss" if kind == N else "vdda"
    first = DEVICES[counts[0][0]]
    dummy = dict(first, s=rail, g=rail, d=rail, x=rail, tg=rail)
    cols = [("dummy", dummy)] + [(n, DEVICES[n]) for n in seq] + [("dummy", dummy)]
    out, x = [], 0.0
    for name, spec in cols:
        c = column(spec, spec, geo)
        c["x"] = x
        c["dev"] = name
        out.append(c)
        x = snap(x + c["width"] + FGAP)
    return dict(kind=kind, rail=rail, cols=out, width=snap(x - FGAP),
                top=max(c["top"] for c in out), atop=max(c["atop"] for c in out),
                utop=max(c.get("utop", 0.0) for c in out))


# ---------------------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------------------
def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))), layer=layer, datatype=0))


def via(cell, vlayer, lo, hi, x, y):
    h, x, y = VIA / 2, snap(x), snap(y)      # centre on the grid: the cut keeps its width
    rect(cell, vlayer, x - h, y - h, x + h, y + h)
    p = PAD / 2
    for layer in (lo, hi):
        if layer is not None:
            rect(cell, layer, x - p, y - p, x + p, y + p)


def stack(cell, lo, hi, x, y):
    """Vias from metal lo up to metal hi at (x, y): a pad on lo and hi, lone pads between."""
    metals = [L_M1, L_M2, L_M3, L_M4, L_M5]
    vias = {L_M1: L_VIA1, L_M2: L_VIA2, L_M3: L_VIA3, L_M4: L_VIA4}
    i0, i1 = metals.index(lo), metals.index(hi)
    h = VIA / 2
    for i in range(i0, i1):
        rect(cell, vias[metals[i]], x - h, y - h, x + h, y + h)
    for i in range(i0, i1 + 1):
        p = (PAD if i in (i0, i1) else SPAD) / 2
        rect(cell, metals[i], x - p, y - p, x + p, y + p)


def pack(segs):
    """Lanes of a channel: segments (net, x0, x1, spine xs) in mirror pairs; a pair shares a
    lane where it can.  Returns {segment: lane}, lane count."""
    lanes, placed = [], {}

    def free(lane, s):
        return all((s[0] in NODES) == (o[0] in NODES)
                   and (s[0] == o[0] or s[2] + 0.6 < o[1] or o[2] + 0.6 < s[1]) for o in lane)

    for pair in segs:
        for li, lane in enumerate(lanes):
            if all(free(lane, s) for s in pair) and all(free([a], b) for a in pair for b in pair):
                lane.extend(pair)
                placed.update({s: li for s in pair})
                break
        else:
            for s in pair:
                for li, lane in enumerate(lanes):
                    if free(lane, s):
                        lane.append(s)
                        placed[s] = li
                        break
                else:
                    lanes.append([s])
                    placed[s] = len(lanes) - 1
    # node lanes between lanes of other nets: o0 N0 o1 N1 ...  (Nodes first, nearer the
    # devices, took cp from 0.66 to 0.63 pF but its memory gates' coupling from 7.0 to 9.0 fF.)
    isnode = [lane[0][0] in NODES for lane in lanes]
    nodes = [k for k in range(len(lanes)) if isnode[k]]
    others = [k for k in range(len(lanes)) if not isnode[k]]
    order = []
    while nodes or others:
        if others:
            order.append(others.pop(0))
        if nodes:
            order.append(nodes.pop(0))
    new = {old: k for k, old in enumerate(order)}
    return {s: new[k] for s, k in placed.items()}, len(lanes)


def lane_metals(placed, nlanes):
    """Metal of each lane: Metal2, or for the node lanes Metal4 and Metal5 in turn, so that
    two node lanes on one metal are four lanes (3.2 um) apart where the channel allows."""
    node = [False] * nlanes
    for s, k in placed.items():
        node[k] = node[k] or s[0] in NODES
    out, j = [], 0
    for k in range(nlanes):
        if node[k]:
            out.append((L_M4, L_M5)[j % 2])
            j += 1
        else:
            out.append(L_M2)
    return out


def fixed_lanes(segs, order, row):
    """Lanes of a channel in a given order of I nets (their Q twins share each lane); a
    SHIELD lane is vss along the whole row, the first of them taking the row's own vss
    segment.  The shield lanes are listed in row["shields"]."""
    placed, row["shields"] = {}, []
    nets = {pair[0][0]: pair for pair in segs}
    if set(nets) - set(order) - {"vss"}:
        raise SystemExit(f"nets without a lane: {sorted(set(nets) - set(order) - {'vss'})}")
    for k, n in enumerate(order):
        if n == SHIELD:
            row["shields"].append(k)
            n = "vss" if "vss" in nets and k == order.index(SHIELD) else None
        for seg in nets.get(n, ()):
            placed[seg] = k
    return placed, len(order)


# ---------------------------------------------------------------------------------------
def build():
    variants = set()
    for d in DEVICES.values():
        if "stack" in d:
            variants |= {(d["kind"],) + UNIT[u] for u in d["stack"]}
        else:
            variants.add((d["kind"], d["w"], d["l"]))
    geo = kit_cells(variants, set())
    rows = [dict(make_row(*r[1:], geo), block=r[0]) for r in ROWS]
    crows = [dict(make_row(*r[1:], geo), block=r[0]) for r in CENTRE_ROWS]
    tapkind = {N: "p", P: "n"}
    taps = {(tapkind[r["kind"]], snap(r["width"] - 2 * TAPGAP)) for r in rows + crows}
    geo.update(kit_cells(variants, taps))

    # --- which nets need spines, and where --------------------------------------------
    uses = {}
    for ri, r in enumerate(rows):
        for c in r["cols"]:
            for x, n, d, y in c["straps"]:
                uses.setdefault(n, set()).add((ri, d))
        uses.setdefault(r["rail"], set()).add((ri, "down"))
    local = sorted(n for n in uses if n not in BOTH and n not in PORTS
                   and not n.startswith("g") and n not in ("icp", "icn"))
    # The spines from the axis out: summing nodes, supplies, clocks, cascode gates, the
    # outputs, the nodes, the memory gates.  A memory gate holds its sample against every
    # spine beside it, and a clock kicks every spine beside it on each edge; side by side,
    # gian had 22 fF from icn, an A and a B gate 15-18 fF from each other, and p2e (not p1e)
    # 52 fF onto bn, whose kick on every phase-2 edge made the two phases' loss differ by
    # 6 %.  So the clocks lie between two vss shields, in mirror order (each early phase
    # outside its own, each phase beside the other), and each gate between two shields.
    gates = sorted(n for n in uses if n.startswith("g"))
    # The node spines (summing nodes, outputs, commutating nodes) each have an empty place
    # beside them: at 0.7 um two Metal3 spines couple 58 aF/um, at 1.7 um 22 aF/um.
    central = ([m for n in SUMMING for m in (n, GAP)] + ["vss", "vdda", SHIELD] + CLOCKS
               + [SHIELD, "bn", "bp", GAP, "fwip", GAP, "fwin", GAP, "icp", GAP, "icn", GAP,
                  SHIELD]
               + [m for g in gates for m in (g, SHIELD)])
    if sorted(n for n in central if n not in (SHIELD, GAP)) != sorted(
            n for n in SUMMING + SHARED + ["fwip", "fwin", "icp", "icn"] + gates
            if n in uses or n in BOTH):
        raise SystemExit("the spine order misses or repeats a net")
    # a shield runs as long as the longest spine of the group it lies in (clocks or gates)
    spine_x, shield_x = {}, []
    for i, n in enumerate(central):
        x = -(1.0 + SPINE * i)
        if n == GAP:
            continue
        if n == SHIELD:
            shield_x.append((x, CLOCKS if CLOCKS[0] in central[i - 1:i + 2]
                             or CLOCKS[-1] in central[i - 1:i + 2] else gates))
            continue
        spine_x[("I", n)] = x
        spine_x[("Q", net_q(n))] = -x
    # rows close to the spines, each block's rows on one centre line
    xright = -(1.0 + SPINE * len(central) + 1.5)           # right edge of the I rows
    wblock = {}
    for r in rows:
        wblock[r["block"]] = max(wblock.get(r["block"], 0.0), r["width"])
    for r in rows:
        r["x0"] = snap(xright - wblock[r["block"]] / 2 - r["width"] / 2)
    # a device's own nodes: spines just left of its block
    for b in wblock:
        mine = [n for n in local if all(rows[ri]["block"] == b for ri, _ in uses[n])]
        xl = min(r["x0"] for r in rows if r["block"] == b) - 1.5
        for k, n in enumerate(sorted(mine)):
            spine_x[("I", n)] = snap(xl - SPINE * k)
            spine_x[("Q", net_q(n))] = -spine_x[("I", n)]
    if any(("I", n) not in spine_x for n in local):
        raise SystemExit("a device's own node spans two blocks")

    def spine_of(half, n):
        return spine_x.get((half, n))

    def straps_by_net(r, ch):
        """x of every strap of row r that goes to channel ch, by net (the rail excluded)."""
        per = {}
        for c in r["cols"]:
            for x, n, d, y in c["straps"]:
                if d == ch and not (ch == "down" and n == r["rail"]):
                    per.setdefault(n, []).append(r["x0"] + c["x"] + x)
        return per

    # --- lanes of each channel (I and Q together, mirror pairs) -----------------------
    chans, metals = {}, {}
    for ri, r in enumerate(rows):
        for ch in ("up", "down"):
            per = straps_by_net(r, ch)
            segs = []
            for n, xs in per.items():
                pair = []
                for half, m, xx in (("I", n, xs), ("Q", net_q(n), [-v for v in xs])):
                    sx = spine_of(half, m)
                    ext = xx + ([sx] if sx is not None else [])
                    pair.append((m, snap(min(ext)), snap(max(ext)),
                                 (snap(sx),) if sx is not None else ()))
                segs.append(tuple(pair))
            if r["block"] == "sw" and ch == "up":
                chans[(ri, ch)] = fixed_lanes(segs, SW_UP, r)
            else:
                chans[(ri, ch)] = pack(segs)
            metals[(ri, ch)] = lane_metals(*chans[(ri, ch)])
    cchans, cmetals = {}, {}
    for ri, r in enumerate(crows):
        r["x0"] = snap(-r["width"] / 2)
        for ch in ("up", "down"):
            per = straps_by_net(r, ch)
            segs = []
            for n, xs in per.items():
                # a net of the bias alone gets its spine on the axis (br, which joins the
                # two bias rows) or, for the stack's node bm within the N row, one pitch
                # left of it, where the summing node's spine has ended at its bridge
                sx = tuple(snap(v) for v in (spine_of("I", n), spine_of("Q", n)) if v is not None)
                sx = sx or (BIAS_SPINE[n],)
                ext = xs + list(sx)
                segs.append(((n, snap(min(ext)), snap(max(ext)), sx),))
            cchans[(ri, ch)] = pack(segs)
            cmetals[(ri, ch)] = lane_metals(*cchans[(ri, ch)])

    # --- heights ---------------------------------------------------------------------
    def stack_rows(rowlist, chanmap, y):
        for ri, r in enumerate(rowlist):
            r["ytap"] = y + TAPW / 2
            y += TAPW + 0.8
            nl = chanmap[(ri, "down")][1]
            r["ydown"] = [y + LANE * k for k in range(nl)]
            y += LANE * nl + 0.9                       # gate contacts reach 0.62 below
            r["y"] = y
            y += r["top"] + 0.6
            nl = chanmap[(ri, "up")][1]
            r["yup"] = [y + LANE * k for k in range(nl)]
            y += LANE * nl + 0.6
        return y

    y = stack_rows(rows, chans, 0.0)
    y_bridge = y + 0.5
    y = y_bridge + LANE * len(BOTH) + 1.0
    y = stack_rows(crows, cchans, y)

    # --- draw ------------------------------------------------------------------------
    lib = gdstk.Library("cint1_lib", unit=1e-6, precision=1e-9)
    kit = gdstk.read_gds(KIT)
    kcell = {c.name: c for c in kit.cells}
    for c in kit.cells:
        lib.add(c)
    top = gdstk.Cell("cint1")
    lib.add(top)
    spans = {}

    def spine_touch(x, net, yy):
        s = spans.setdefault((snap(x), net), [net, yy, yy])
        s[1], s[2] = min(s[1], yy), max(s[2], yy)

    def draw_row(r, chan, half, mirror, rail_spines):
        sgn = -1 if mirror else 1

        def X(v):
            return -v if mirror else v

        placed_dn, _ = chan["down"]
        placed_up, _ = chan["up"]
        ytop_act = r["y"] + r["atop"]
        xa, xb = sorted((X(r["x0"]), X(r["x0"] + r["width"])))
        if r["kind"] == P:
            rect(top, L_NWELL, xa - 0.4, r["ytap"] - TAPW / 2 - 0.4, xb + 0.4, ytop_act + 0.4)
            rect(top, L_PSD, xa - 0.2, r["y"] - 0.3, xb + 0.2, ytop_act + 0.18)
        rail_xs = []
        for c in r["cols"]:
            cx = r["x0"] + c["x"]
            for name, dx, dy in c["refs"]:
                w = [g for g in geo.values() if g["name"] == name][0]["x1"]
                x = cx + dx if not mirror else -(cx + dx + w)
                top.add(gdstk.Reference(kcell[name], (snap(x), snap(r["y"] + dy))))
            for layer, x0, y0, x1, y1 in c["rects"]:
                rect(top, layer, X(cx + x0), r["y"] + y0, X(cx + x1), r["y"] + y1)
            for x, n, d, y0 in c["straps"]:
                n = net_q(n) if half == "Q" else n
                xs = X(cx + x)
                if d == "down" and n == r["rail"]:
                    yl = r["ytap"]
                    rail_xs.append(xs)
                else:
                    placed = placed_dn if d == "down" else placed_up
                    lanes = r["ydown"] if d == "down" else r["yup"]
                    key = [s for s in placed if s[0] == n and s[1] <= snap(xs) <= s[2]]
                    yl = lanes[placed[key[0]]]
                    metal = chan["metal_" + d][placed[key[0]]]
                hw = 0.1 if d == "down" else 0.08
                rect(top, L_M1, xs - hw, r["y"] + y0, xs + hw, yl)
                if d == "down" and n == r["rail"] or metal == L_M2:
                    via(top, L_VIA1, L_M1, L_M2, xs, yl)
                else:
                    stack(top, L_M1, metal, xs, yl)
        # tap strip and its rail (Metal2, a Via1 every 4 um clear of the dummies' gate vias)
        tl = snap(r["width"] - 2 * TAPGAP)
        tx = X(r["x0"] + TAPGAP) if not mirror else X(r["x0"] + TAPGAP + tl)
        tapname = geo[(tapkind[r["kind"]], tl)]["name"]
        top.add(gdstk.Reference(kcell[tapname], (snap(tx), snap(r["ytap"] - TAPW / 2))))
        ends = [xa, xb] + list(rail_spines)
        rect(top, L_M2, min(ends) - PAD / 2, r["ytap"] - RAIL / 2, max(ends) + PAD / 2,
             r["ytap"] + RAIL / 2)
        nv = max(2, int(tl / 4))
        for k in range(nv):
            vx = tx + 0.5 + k * (tl - 1.0) / (nv - 1)
            if all(abs(vx - q) > 0.6 for q in rail_xs):
                via(top, L_VIA1, L_M1, None, vx, r["ytap"])
        for sx in rail_spines:
            via(top, L_VIA2, None, L_M3, sx, r["ytap"])
            spine_touch(sx, r["rail"], r["ytap"])
        # a Metal3 plate on the rail over the gate channel, the gate contacts and the unit
        # fingers: it hides the memory gates from the node lanes on Metal4/5 above the rows
        # (without it each memory gate took 7 fF from its own node, three times the Metal2
        # drawing's 2 fF, and cint1's gain error in the iq bench did not improve)
        # (the group rows only: the cmc's gate channel holds the nodes' via stacks)
        if r["block"] in GROUP_BLOCKS:
            rect(top, L_M3, xa, r["ytap"] - RAIL / 2, xb, r["y"] + r["utop"])
            for k in range(nv - 1):
                vx = tx + 0.5 + (k + 0.5) * (tl - 1.0) / (nv - 1)
                via(top, L_VIA2, None, None, vx, r["ytap"])

    def draw_lanes(r, chan):
        for ch, lanes in (("down", r["ydown"]), ("up", r["yup"])):
            placed, _ = chan[ch]
            for s, k in placed.items():
                yl = lanes[k]
                metal = chan["metal_" + ch][k]
                rect(top, metal, s[1] - PAD / 2, yl - WLANE / 2, s[2] + PAD / 2, yl + WLANE / 2)
                for sx in s[3]:
                    if metal == L_M2:
                        via(top, L_VIA2, None, L_M3, sx, yl)
                    else:
                        stack(top, L_M3, metal, sx, yl)
                    spine_touch(sx, s[0], yl)
            if ch == "up":
                for k in r.get("shields", []):          # vss from the row's end to its spine
                    yl = lanes[k]
                    for sgn in (1, -1):
                        sx = sgn * spine_x[("I", "vss")]
                        rect(top, L_M2, sgn * r["x0"], yl - WLANE / 2, sx + sgn * PAD / 2,
                             yl + WLANE / 2)
                        via(top, L_VIA2, None, L_M3, sx, yl)
                        spine_touch(sx, "vss", yl)

    for ri, r in enumerate(rows):
        chan = {"down": chans[(ri, "down")], "up": chans[(ri, "up")],
                "metal_down": metals[(ri, "down")], "metal_up": metals[(ri, "up")]}
        draw_row(r, chan, "I", False, [spine_x[("I", r["rail"])]])
        draw_row(r, chan, "Q", True, [spine_x[("Q", r["rail"])]])
        draw_lanes(r, chan)
    for ri, r in enumerate(crows):
        chan = {"down": cchans[(ri, "down")], "up": cchans[(ri, "up")],
                "metal_down": cmetals[(ri, "down")], "metal_up": cmetals[(ri, "up")]}
        draw_row(r, chan, "I", False, [spine_x[("I", r["rail"])], spine_x[("Q", r["rail"])]])
        draw_lanes(r, chan)
    # bridges: the shared nets and the summing nodes, on Metal2 above the cores; the clocks
    # between the supplies, in their spines' mirror order, the cascode gates apart from them
    # (p2e beside bn took 1.6 fF here)
    for k, n in enumerate(BRIDGES):
        yb = y_bridge + LANE * k
        xl, xr = spine_x[("I", n)], spine_x[("Q", n)]
        rect(top, L_M2, xl - PAD / 2, yb - WLANE / 2, xr + PAD / 2, yb + WLANE / 2)
        for x in (xl, xr):
            via(top, L_VIA2, None, L_M3, x, yb)
            spine_touch(x, n, yb)
    # the shields: vss spines, each tied by a Via2 to every N row's vss rail it crosses
    # (the rails run out to the vss spine under them)
    nrails = [r for r in rows if r["kind"] == N]
    for x, group in shield_x:
        ys1 = max(v[2] for (sx, n), v in spans.items() if n in group and sx < 0)
        for xs in (x, -x):
            for r in nrails:
                if abs(xs) <= abs(spine_x[("I", "vss")]) or r["x0"] + r["width"] >= x:
                    raise SystemExit("a shield outside the vss rails")
                via(top, L_VIA2, None, L_M3, xs, r["ytap"])
                spine_touch(xs, "vss", r["ytap"])
            spine_touch(xs, "vss", ys1)
    # the summing nodes' eight spines all run the same length, so that each node carries
    # the same metal whichever rows feed it
    ylow = min(v[1] for (x, n), v in spans.items() if n in SUMMING)
    for (x, n), v in spans.items():
        if n in SUMMING:
            v[1] = ylow
    for (x, _), (n, y0, y1) in spans.items():
        rect(top, L_M3, x - 0.15, y0 - PAD / 2, x + 0.15, y1 + PAD / 2)
    for (x, n), (_, y0, y1) in spans.items():       # spines that share a place lie apart
        for (x2, m), (_, v0, v1) in spans.items():
            if x == x2 and n != m and not (y1 + 0.6 < v0 or v1 + 0.6 < y0):
                raise SystemExit(f"two nets on one spine: {n} {m}")
    # port labels on the spines (Metal3, label purpose)
    labelled = set()
    for (x, _), (n, y0, y1) in sorted(spans.items()):
        if n in PORTS and n not in labelled and -abs(x) not in [v for v, _ in shield_x]:
            top.add(gdstk.Label(n, (x, snap((y0 + y1) / 2)), layer=L_M3, texttype=LABEL))
            labelled.add(n)
    missing = [p for p in PORTS if p not in labelled]
    if missing:
        raise SystemExit(f"ports without a spine to label: {missing}")
    lib.write_gds(OUT, timestamp=datetime.datetime(2026, 1, 1))
    (x0, y0), (x1, y1) = top.bounding_box()
    ndev = sum(d["nf"] * (2 if "stack" in d else 1) for d in DEVICES.values())
    print(f"wrote {os.path.relpath(OUT, ROOT)}: {x1 - x0:.2f} x {y1 - y0:.2f} um = "
          f"{(x1 - x0) * (y1 - y0):.0f} um^2; I half and bias: {ndev} fingers")


if __name__ == "__main__":
    build()
