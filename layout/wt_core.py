# wt_core, drawn with klayout.db and the kit's PCells (library SG13_dev).
# Run from the project's root: klayout -zz -r layout/wt_core.py (KLAYOUT_PATH set to the kit's klayout folder).
# Writes build/layout/wt_core.gds.
#
# Placement is by hand: devices sit in rows, each group of equal units placed by a short loop.
# Wiring is a fixed track scheme: every terminal is lifted to Metal3 and drops vertically into a
# channel beside its row (source, drain and resistor bottoms below, gates and resistor tops above),
# where each net owns a horizontal Metal2 track. Nets that meet in more than one channel also own a
# vertical Metal4 trunk left of the rows. The nets come from the schematic (ip/*.sp), so that the
# drawing and the schematic name every device alike; what is placed where is written out below.
import os
import re
import sys

import klayout.db as db

ROOT = os.getcwd()
OUT = os.path.join(ROOT, "build", "layout", "wt_core.gds")
PR_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")


def fail(message):
    """Stop with an error; KLayout would end a raised SystemExit with status 0."""
    print(f"layout/wt_core.py: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


PORTS = "vdd vss vref pg ng add_n0 add_n1 add_n2 sub0 sub1 sub2 sub3".split()

# ---------------------------------------------------------------- the schematic's devices, flattened
def read_subckts(paths):
    subs = {}
    for path in paths:
        name = None
        for line in open(path):
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name, subs[words[1]] = words[1], (words[2:], [])
            elif words[0].lower() == ".ends":
                name = None
            elif name:
                subs[name][1].append(words)
    return subs


SUBS = read_subckts([os.path.join(ROOT, "ip", f) for f in
                     ("wt_core.sp", "wt_ptat.sp", "wt_bias.sp", "wt_ctat.sp", "wt_out.sp", "wt_tca.sp")])
DEV = {}  # flat name: (model, [nets], {param: value})
for words in SUBS["wt_core"][1]:
    ports, body = SUBS[words[-1]]
    nets = dict(zip(ports, words[1:-1]))
    for dev in body:
        args = [w for w in dev[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in dev[1:] if "=" in w)
        model, pins = args[-1], args[:-1]
        DEV[f"{words[0]}.{dev[0]}"] = (model, [nets.get(p, f"{words[0]}.{p}") for p in pins], params)

# ---------------------------------------------------------------- layers and shapes
ly = db.Layout()
ly.dbu = 0.001
ly.technology_name = "sg13g2"
top = ly.create_cell("wt_core")
LAY = {name: ly.layer(*ld) for name, ld in dict(
    activ=(1, 0), poly=(5, 0), cont=(6, 0), psd=(14, 0), nwell=(31, 0), m1=(8, 0), v1=(19, 0), m2=(10, 0),
    v2=(29, 0), m3=(30, 0), v3=(49, 0), m4=(50, 0), v4=(66, 0), m5=(67, 0), tv1=(125, 0), tm1=(126, 0),
    m2pin=(10, 2), m4pin=(50, 2)).items()}


def snap(v):
    return round(v / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(snap, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))
    top.shapes(LAY[layer]).insert(db.DBox(x1, y1, x2, y2))


def square(layer, x, y, half):
    rect(layer, x - half, y - half, x + half, y + half)


def via(lower, x, y):
    """One via from metal `lower` to the metal above, with pads on both."""
    square(f"v{lower}", x, y, 0.095)
    square(f"m{lower}", x, y, 0.195)
    square(f"m{lower + 1}", x, y, 0.195)


def stack(x, y, lo, hi):
    for m in range(lo, hi):
        via(m, x, y)


CONTS = {}


def contacts(x1, y1, x2, y2):
    """Contacts along a strip of Activ, 0.4 um from its ends and 0.6 um apart, none within 0.5 um of another."""
    along = x2 - x1 >= y2 - y1
    a, b = (x1, x2) if along else (y1, y2)
    k = int((a + 0.4) / 0.6) + 1
    while k * 0.6 <= b - 0.4:
        x, y = map(snap, (k * 0.6, (y1 + y2) / 2) if along else ((x1 + x2) / 2, k * 0.6))
        near = [c for i in (-1, 0, 1) for j in (-1, 0, 1) for c in CONTS.get((int(x // 1) + i, int(y // 1) + j), ())]
        if all(abs(x - u) > 0.5 or abs(y - v) > 0.5 for u, v in near):
            CONTS.setdefault((int(x // 1), int(y // 1)), []).append((x, y))
            square("cont", x, y, 0.08)
        k += 1


def tap(x1, y1, x2, y2, p):
    """A substrate (p) or well (n) tie: Activ 0.6 wide, contacts, Metal1 over them."""
    rect("activ", x1, y1, x2, y2)
    if p:
        rect("psd", x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)
    contacts(x1, y1, x2, y2)
    if x2 - x1 >= y2 - y1:
        rect("m1", x1, (y1 + y2) / 2 - 0.15, x2, (y1 + y2) / 2 + 0.15)
    else:
        rect("m1", (x1 + x2) / 2 - 0.15, y1, (x1 + x2) / 2 + 0.15, y2)


# ---------------------------------------------------------------- devices
PCELLS = {}
if db.Library.library_by_name("SG13_dev") is None:
    fail("the kit's PCell library SG13_dev is not loaded: set KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout")


def pcell(name, **params):
    key = (name, tuple(sorted(params.items())))
    if key not in PCELLS:  # the kit's PCells, one at a time
        PCELLS[key] = ly.create_cell(name, "SG13_dev", params)
    return PCELLS[key]


pr = db.Layout()
pr.read(PR_GDS)
NPN = ly.create_cell("npn13G2")
NPN.copy_tree(pr.cell("npn13G2"))


def um(value):
    return float(value.rstrip("u"))


class Item:
    """A device or a dummy in a row: its width, height and terminals (net, dx, dy, metal, up)."""

    def __init__(self, name, nets=None, model=None, params=None):
        self.name = name
        if name in DEV:
            model, nets, params = DEV[name]
        self.model, self.nets, self.params = model, nets, params
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            w, l = um(params["w"]), um(params["l"])
            self.w, self.h = l + 0.68, w
            d, g, s = nets[:3]
            self.small = l < 0.3  # source and drain led out below and apart, the gate pad clear of the active
            if self.small:
                self.terms = [(s, -0.15, -0.45, 1, False), (d, l + 0.83, -0.45, 1, False),
                              (g, 0.34 + l / 2, w + 0.40, 1, True)]
            else:
                yt = min(0.3, w / 2)
                self.terms = [(s, 0.15, yt, 1, False), (d, l + 0.53, yt, 1, False), (g, 0.34 + l / 2, w + 0.38, 1, True)]
        elif model == "rhigh":
            self.w, self.h = um(params["w"]), um(params["l"])
            self.set_resistor_ends(False)
        elif model == "cap_cmim":  # top plate (TopMetal1) first, led out above; bottom plate (Metal5) below
            w, l = um(params["w"]), um(params["l"])
            self.w, self.h = w + 1.2, l + 4.0
            self.terms = [(nets[0], 0.6 + w / 2, l + 3.4, 5, True), (nets[1], 0.6 + w / 2, -0.4, 5, False)]
        elif model == "npn13G2":
            self.w, self.h = 6.7, 7.11
            c, b, e = nets[:3]
            self.terms = [(c, 3.35 + 0.6, 3.33 + 1.7, 1, True), (b, 3.35 - 0.7, 3.33 - 1.7, 1, False),
                          (e, 3.35, 3.33, 2, False)]
        else:
            fail(f"no drawing for {name}, a {model}")

    def set_resistor_ends(self, flip):
        a, b = self.nets[:2]
        lo, hi = (b, a) if flip else (a, b)
        self.terms = [(lo, self.w / 2, -0.28, 1, False), (hi, self.w / 2, self.h + 0.28, 1, True)]

    def draw(self, x, y):
        if self.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            kind = "nmos" if self.model.endswith("nmos") else "pmos"
            w, l = um(self.params["w"]), um(self.params["l"])
            top.insert(db.DCellInstArray(pcell(kind, w=self.params["w"], l=self.params["l"], ng="1").cell_index(),
                                         db.DTrans(x, y)))
            gx = x + 0.34 + l / 2  # gate contact above the active
            if self.small:
                rect("poly", gx - 0.2, y + w + 0.18, gx + 0.2, y + w + 0.62)
                square("cont", gx, y + w + 0.40, 0.08)
                xd = x + l + 0.53
                rect("m1", x + 0.07, y - 0.645, x + 0.23, y + 0.1)  # each as wide as the via pad it meets
                rect("m1", x - 0.345, y - 0.645, x + 0.23, y - 0.255)
                rect("m1", xd - 0.08, y - 0.645, xd + 0.08, y + 0.1)
                rect("m1", xd - 0.08, y - 0.645, xd + 0.345 + 0.15, y - 0.255)
            else:
                rect("poly", gx - 0.2, y + w, gx + 0.2, y + w + 0.56)
                square("cont", gx, y + w + 0.38, 0.08)
        elif self.model == "rhigh":
            top.insert(db.DCellInstArray(pcell("rhigh", w=self.params["w"], l=self.params["l"]).cell_index(),
                                         db.DTrans(x, y)))
        elif self.model == "cap_cmim":
            w, l = um(self.params["w"]), um(self.params["l"])
            top.insert(db.DCellInstArray(pcell("cmim", w=self.params["w"], l=self.params["l"]).cell_index(),
                                         db.DTrans(x + 0.6, y + 1.2)))
            cx = x + 0.6 + w / 2
            rect("tm1", cx - 1.0, y + 1.2 + l - 2.0, cx + 1.0, y + l + 4.2)  # the top plate led out
            square("tv1", cx, y + l + 3.4, 0.21)
            square("m5", cx, y + l + 3.4, 0.4)
            rect("m5", cx - 0.3, y - 0.6, cx + 0.3, y + 0.7)  # the bottom plate led out
        elif self.model == "npn13G2":
            top.insert(db.DCellInstArray(NPN.cell_index(), db.DTrans(x + 3.35, y + 3.33)))
            rect("m1", x + 3.35 + 0.45, y + 3.33 + 1.1, x + 3.35 + 0.75, y + 3.33 + 1.9)  # collector and base
            rect("m1", x + 3.35 - 0.85, y + 3.33 - 1.9, x + 3.35 - 0.55, y + 3.33 - 1.1)  # strips led out


def dummy(kind, w, l):
    rail = "vdd" if kind == "pmos" else "vss"
    return Item(f"dummy_{kind}", [rail] * 4, f"sg13_lv_{kind}", {"w": w, "l": l})


def rdummy():
    return Item("dummy_r", ["vss", "vss", "vss"], "rhigh", {"w": "1u", "l": "10u"})


def units(prefix, n):
    return [f"{prefix}{i}" for i in range(1, n + 1)]


def like(name):
    """A device, or the units of a series stack drawn for it (name_1, name_2, ...), in order."""
    found = [k for k in DEV if k == name or re.fullmatch(re.escape(name) + r"_\d+", k)]
    return sorted(found, key=lambda k: int(k.rsplit("_", 1)[1]) if k != name else 0)


def centroid(slots):
    return tuple(round(sum(s[i] for s in slots) / len(slots), 6) for i in (0, 1))


# ---------------------------------------------------------------- placement
# Each row: (name, region 'n' or 'p', [items], pitch or None for packed with a gap)
ROWS = []
PLACED = set()


def row(name, region, items, gap=1.2, widest=250.0):
    """A row of items left to right; a longer one than `widest` um goes on in another row above it."""
    part, width = [], 0.0
    for item in items:
        PLACED.add(item.name)
        if part and width + item.w > widest:
            ROWS.append(dict(name=name, region=region, items=part, gap=gap))
            part, width = [], 0.0
        part.append(item)
        width += item.w + gap
    ROWS.append(dict(name=name, region=region, items=part, gap=gap))


# -- the resistors: R1 (30), R2 (25) and R3 (8) interdigitated, symmetric about the middle segment,
#    with two dummy segments at each end. Each resistor's segments run in series in the order placed.
R = {"r1": like("xout.xr1"), "r2": like("xout.xr2"), "r3": like("xptat.xr3")}
N_R = sum(len(v) for v in R.values())
slots = [None] * N_R
odd = [k for k in R if len(R[k]) % 2]
if len(odd) > 1:
    fail(f"{odd} have odd numbers of segments: no arrangement is symmetric about the middle")
if odd:
    slots[N_R // 2] = odd[0]
share = {k: len(R[k]) // 2 for k in R}
left = dict(share)
for i in range(N_R // 2):  # pairs (i, N_R - 1 - i), each to the resistor furthest behind its share
    pick = max(left, key=lambda k: left[k] / share[k] if share[k] else -1)
    left[pick] -= 1
    slots[i] = slots[N_R - 1 - i] = pick
res_items, count = [rdummy(), rdummy()], {k: 0 for k in R}
for group in slots:
    item = Item(R[group][count[group]])
    item.set_resistor_ends(count[group] % 2 == 1)
    count[group] += 1
    res_items.append(item)
res_items += [rdummy(), rdummy()]
for group in R:
    assert centroid([(i, 0) for i, g in enumerate(slots) if g == group]) == ((N_R - 1) / 2, 0.0), group
row("resistors", "n", res_items, gap=1.0)

# -- MIM capacitors (compensation), side by side
caps = sorted(k for k in DEV if DEV[k][0] == "cap_cmim")
if caps:
    row("caps", "n", [Item(n) for n in caps], gap=3.0)

# -- the npn13G2 of the CTAT branch
row("npn", "n", [Item("xctat.xq1")], gap=1.2)

# -- long NMOS: cascodes, follower, diodes of the bias, switches and dumps of the trim units
row("nlong1", "n", [Item(n) for part in ("xptat.xmn1c", "xptat.xmn2c", "xtca.xmkac", "xptat.xmf") for n in like(part)])
row("nlong2", "n", [Item(n) for n in like("xbias.xmnd")])

# -- NMOS units (8u/2u) outside the MN array: the follower's diodes, the bias unit, the nc2 diodes, the second
#    cascode, the four subtract chains and the sink of the add dump node, with dummies at the ends
nrow = like("xptat.xmfs") + ["xbias.xmnb"] + like("xbias.xmnd2") + ["xptat.xmn2cc"]
nrow += [n for b in range(4) for n in units(f"xtca.xmnb{b}_", 4)] + like("xtca.xmka")
row("nunits", "n", [dummy("nmos", "8u", "2u")] + [Item(n) for n in nrow] + [dummy("nmos", "8u", "2u")])

# -- MN1 (4) and MN2 (32) in one common-centroid array of 4 x 9 units, a dummy at each row's end and
#    a row of dummies above and below
MN = {(1, 3): "a", (1, 5): "a", (2, 3): "a", (2, 5): "a"}
mn1, mn2 = units("xptat.xmn1_", 4), units("xptat.xmn2_", 32)
grid = [[None] * 9 for _ in range(4)]
for r in range(4):
    for c in range(9):
        grid[r][c] = (mn1 if MN.get((r, c)) else mn2).pop(0)
assert centroid([(r, c) for (r, c) in MN]) == centroid([(r, c) for r in range(4) for c in range(9) if (r, c) not in MN])
row("mn_dummy_lo", "n", [dummy("nmos", "8u", "2u") for _ in range(11)], gap=0.82)
for r in range(4):
    row(f"mn{r}", "n", [dummy("nmos", "8u", "2u")] + [Item(n) for n in grid[r]] + [dummy("nmos", "8u", "2u")], gap=0.82)
row("mn_dummy_hi", "n", [dummy("nmos", "8u", "2u") for _ in range(11)], gap=0.82)

# -- long PMOS: the pc diode of the bias
row("plong", "p", [Item(n) for n in like("xbias.xmpd")])

# -- the cascodes on pc, with dummies at the ends
casc = ["xptat.xmp1c", "xptat.xmp2c", "xctat.xmp3c_1", "xctat.xmp3c_2", "xout.xmp4c_1", "xout.xmp4c_2",
        "xtca.xmpa0c", "xtca.xmpa1c", "xtca.xmpa2c"]
row("pcasc", "p", [dummy("pmos", "8u", "10u")] + [Item(n) for n in casc] + [dummy("pmos", "8u", "10u")])

# -- every PMOS unit on pg in one array of 4 x 15, point-symmetric about its middle so that each group
#    (mirror, CTAT, output, bias, the three add chains and the source of the subtract dump node) has its
#    centroid there; mp1 and mp2, single
#    units, sit side by side across the middle. A dummy at each row's end.
PG = {"mpb": units("xbias.xmpb_", 4), "mp3": ["xctat.xmp3_1", "xctat.xmp3_2"],
      "mp4": ["xout.xmp4_1", "xout.xmp4_2"], "a0": units("xtca.xmpa0_", 16), "a1": units("xtca.xmpa1_", 16),
      "a2": units("xtca.xmpa2_", 16), "qs": like("xtca.xmqs")}
cells = {(1, 7): "mp1", (2, 7): "mp2"}
half = sorted(((r, c) for r in (0, 1) for c in range(15) if (r, c) != (1, 7)),
              key=lambda s: (abs(s[1] - 7) + abs(s[0] - 1.5), s))
order = ["mpb", "mpb", "mp3", "mp4"] + ["qs"] * (len(PG["qs"]) // 2) + ["a0", "a1", "a2"] * 8
order += ["fill"] * (len(half) - len(order))
for (r, c), group in zip(half, order):
    cells[(r, c)] = cells[(3 - r, 14 - c)] = group
for group in PG:
    assert centroid([s for s, g in cells.items() if g == group]) == (1.5, 7.0), group
PG["mp1"], PG["mp2"] = ["xptat.xmp1"], ["xptat.xmp2"]
taken = {g: iter(PG[g]) for g in PG}
for r in range(4):
    items = [dummy("pmos", "8u", "10u")]
    for c in range(15):
        g = cells[(r, c)]
        items.append(dummy("pmos", "8u", "10u") if g == "fill" else Item(next(taken[g])))
    row(f"pg{r}", "p", items + [dummy("pmos", "8u", "10u")])

# -- the trim units' switches and dumps: every other device of wt_tca, in a row for each kind
for model, region in (("sg13_lv_nmos", "n"), ("sg13_lv_pmos", "p"), ("rhigh", "n")):
    rest = sorted((k for k in DEV if k.startswith("xtca.") and k not in PLACED and DEV[k][0] == model),
                  key=lambda k: [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", k)])
    if rest:
        ends = [rdummy(), rdummy()] if model == "rhigh" else []
        row(f"tca_{model}", region, ends + [Item(n) for n in rest] + ends)
ROWS.sort(key=lambda r: r["region"])  # the NMOS region below, the PMOS region above

missing = sorted(set(DEV) - PLACED)
if missing:
    fail(f"devices of the schematic not placed: {missing}")

# ---------------------------------------------------------------- rows, channels and tracks
PITCH, MARGIN, X0 = 0.8, 0.9, 0.0
for r in ROWS:
    x, r["placed"] = X0 + 3.0, []
    for item in r["items"]:
        r["placed"].append((item, x))
        x += item.w + r["gap"]
    r["right"] = x
RIGHT = {reg: max(r["right"] for r in ROWS if r["region"] == reg) + 1.0 for reg in "np"}


def terminals(r):
    """(net, x, dy from the row's base, metal, up): the devices' and the tie's below the row."""
    found = [(net, x + dx, dy, metal, up) for item, x in r["placed"] for net, dx, dy, metal, up in item.terms]
    return found + [("vdd" if r["region"] == "p" else "vss", X0 + 1.5, -1.5, 1, False)]


seen = {}
for i, r in enumerate(ROWS):
    for net, *_, up in terminals(r):
        seen.setdefault(net, set()).add((i, up))
# Trunks beside the rows: the quiet nets nearest, then the code lines, vss as a shield, and the nets that
# follow the supply (pc, pg, vdd) furthest out, so that no long trunk of vref, ve or x1 runs beside them.
# The code lines (add_n*, sub*), which swing rail to rail, sit two empty places away from both sides.
NOISY = ["pc", "pg", "vdd"]
CODE = [n for n in PORTS if n.startswith(("add_n", "sub"))]
TRUNK = sorted(n for n, where in seen.items() if (len(where) > 1 or n in PORTS) and n not in NOISY + CODE + ["vss"])
TRUNK += [None, None] + CODE + [None, None, "vss", None] + NOISY
TRUNK_X = {n: X0 - 4.0 - k * 1.0 for k, n in enumerate(TRUNK) if n}


def assign(terms, up):
    """Tracks by the left-edge rule: a net's interval runs from its trunk (if any) to its last terminal."""
    xs = {}
    for net, x, _, _, u in terms:
        if u == up:
            xs.setdefault(net, []).append(x)
    spans = sorted((TRUNK_X.get(n, min(v)) - 0.6, max(v) + 0.6, n) for n, v in xs.items())
    ends, track = [], {}
    for lo, hi, n in spans:
        free = [k for k, end in enumerate(ends) if end < lo]
        track[n] = free[0] if free else len(ends)
        ends[track[n]:track[n] + 1] = [hi]
    return track, len(ends), xs


y, trunk_ys, region_y = 0.0, {}, {}
for i, r in enumerate(ROWS):
    terms = terminals(r)
    below, nb, xs_below = assign(terms, False)
    above, na, xs_above = assign(terms, True)
    h = max(item.h for item in r["items"])
    y_row = y + 2 * MARGIN + nb * PITCH + 2.0
    y_above = y_row + h + 0.6 + 2 * MARGIN
    track_y = {(n, False): y + MARGIN + (nb - 1 - k) * PITCH for n, k in below.items()}
    track_y |= {(n, True): y_above + k * PITCH for n, k in above.items()}
    for item, x in r["placed"]:
        item.draw(x, y_row)
    for net, x, dy, metal, up in terms:
        ty = track_y[net, up]
        stack(x, y_row + dy, min(metal, 3), max(metal, 3))
        rect("m3", x - 0.15, y_row + dy, x + 0.15, ty)
        via(2, x, ty)
    for (net, up), ty in track_y.items():
        xs = (xs_above if up else xs_below)[net]
        lo = TRUNK_X.get(net, min(xs))
        rect("m2", lo - 0.15, ty - 0.15, max(xs) + 0.15, ty + 0.15)
        if net in TRUNK_X:
            stack(lo, ty, 2, 4)
            trunk_ys.setdefault(net, []).append(ty)
    # the tie below the row reaches both sides of the region's guard ring
    reg = r["region"]
    tap(X0 - 1.2, y_row - 1.8, RIGHT[reg] + 1.2, y_row - 1.2, reg == "n")
    lo_y = y
    y = y_above + (na - 1) * PITCH + MARGIN if na else y_above
    box = region_y.setdefault(reg, [lo_y, y])
    box[:] = [min(box[0], lo_y), max(box[1], y)]
    if i + 1 < len(ROWS) and ROWS[i + 1]["region"] != reg:
        y += 10.0

# guard rings: p+ around the NMOS, resistors and npn; n+ inside the NWell around the PMOS
for reg, (y1, y2) in region_y.items():
    x1, x2 = X0 - 1.2, RIGHT[reg] + 1.2
    y1, y2 = y1 - 1.2, y2 + 1.2
    for box in ((x1, y1, x2, y1 + 0.6), (x1, y2 - 0.6, x2, y2), (x1, y1, x1 + 0.6, y2), (x2 - 0.6, y1, x2, y2)):
        tap(*box, reg == "n")
    if reg == "p":  # the NWell reaches under the trunks too, where it shields them from the substrate
        rect("nwell", min(TRUNK_X.values()) - 1.5, y1 - 0.6, x2 + 0.6, y2 + 0.6)

# trunks, and the ports labelled on them
for net, ys in trunk_ys.items():
    x = TRUNK_X[net]
    lo, hi = min(ys), max(max(ys), min(ys) + 2.0)
    rect("m4", x - 0.18, lo - 0.195, x + 0.18, hi + 0.195)
    if net in PORTS:
        rect("m4pin", x - 0.18, hi - 1.0, x + 0.18, hi)
        top.shapes(LAY["m4pin"]).insert(db.DText(net, db.DTrans(x, hi - 0.5)))
        top.shapes(LAY["m4"]).insert(db.DText(net, db.DTrans(x, hi - 0.5)))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
SHORT = {"mp1": "1", "mp2": "2", "mpb": "b", "mp3": "3", "mp4": "4", "a0": "x", "a1": "y", "a2": "z", "qs": "s",
         "fill": "d"}
print("pg array (1 2 mirror, b bias, 3 ctat, 4 output, x y z add chains, s sdump source, d dummy):")
for r in range(4):
    print("  d" + "".join(SHORT[cells[(r, c)]] for c in range(15)) + "d")
print("resistors (1 2 3 for R1 R2 R3, d dummy): dd" + "".join(g[1] for g in slots) + "dd")
print("MN array (a MN1, b MN2, d dummy): " + " / ".join(
    "d" + "".join("a" if (r, c) in MN else "b" for c in range(9)) + "d" for r in range(4)))
print(f"wrote {OUT}: {len(DEV)} devices, {sum(len(r['items']) for r in ROWS) - len(DEV)} dummies, "
      f"{len(TRUNK_X)} trunks, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")
