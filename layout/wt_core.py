# wt_core, drawn with klayout.db and the kit's PCells (library SG13_dev).
# Run from the project's root: klayout -zz -r layout/wt_core.py (KLAYOUT_PATH set to the kit's klayout folder).
# Writes build/layout/wt_core.gds.
#
# Devices sit in rows, and mirrors are point-symmetric arrays of equal units with dummies. Every terminal is
# lifted to Metal3 and drops vertically into a channel beside its row, where each net owns a horizontal Metal2
# track. A net that meets more than one channel, and every port, also owns a vertical Metal4 trunk, placed where
# its via stacks clear the Metal3 drops. Ports are pinned at the top edge, except the code lines: they swing rail to
# rail, so each keeps to its Metal2 track in the channel above the NMOS switches and is pinned at the left edge,
# clear of the analog trunks. The devices and their nets come from the schematic (ip/*.sp), so that unit counts
# follow the netlist.
import math
import os
import re
import sys
from bisect import bisect_left

import klayout.db as db

ROOT = os.getcwd()
OUT = os.environ.get("WT_CORE_GDS", os.path.join(ROOT, "build", "layout", "wt_core.gds"))
PR_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")


def fail(message):
    """Stop with an error; KLayout would end a raised SystemExit with status 0."""
    print(f"layout/wt_core.py: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


# schematic devices, flattened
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
PORTS = SUBS["wt_core"][0]
DEV = {}  # flat name: (model, [nets], {param: value})
for words in SUBS["wt_core"][1]:
    ports, body = SUBS[words[-1]]
    nets = dict(zip(ports, words[1:-1]))
    for dev in body:
        args = [w for w in dev[1:] if "=" not in w]
        params = dict(w.split("=", 1) for w in dev[1:] if "=" in w)
        model, pins = args[-1], args[:-1]
        DEV[f"{words[0]}.{dev[0]}"] = (model, [nets.get(p, f"{words[0]}.{p}") for p in pins], params)
CODE = [n for n in PORTS if n.startswith(("add_n", "sub"))]

# layers and shapes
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


# devices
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


def draw_diode(name, x, y):
    """A dpantenna with its lower left corner at (x, y), Metal1 grown 0.05 um around the kit's (M1.c1).

    Its cathode is the NWell it sits in, which the PMOS region's ties hold at vdd."""
    params = DEV[name][2]
    w, l = um(params["w"]), um(params["l"])
    top.insert(db.DCellInstArray(pcell("dpantenna", w=params["w"], l=params["l"]).cell_index(), db.DTrans(x, y)))
    rect("m1", x + 0.09, y + 0.09, x + l - 0.09, y + w - 0.09)


LEAD = 0.5  # PMOS switch leads, beyond the kit's


class Item:
    """A device or a dummy in a row: its width, height and terminals (net, dx, dy, metal, side).

    side is "above" or "below" (the channel the terminal drops into) or "strap" (joined by a Metal3 strap to the
    gate of the switch across the region boundary, see below)."""

    def __init__(self, name, nets=None, model=None, params=None):
        self.name = name
        if name in DEV:
            model, nets, params = DEV[name]
        self.model, self.nets, self.params = model, nets, params
        self.diode = None
        self.lead = self.room = 0.0
        self.x = self.y = None
        if model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            w, l = um(params["w"]), um(params["l"])
            self.w, self.h = l + 0.68, w
            d, g, s = nets[:3]
            self.small = l < 0.3  # source and drain led out below and apart, the gate pad clear of the active
            if self.small:
                # under 0.3 um of width the kit draws a dogbone: 0.3 um contact pads, the gate 0.03 um further in
                self.inset = 0.03 if w < 0.3 else 0.0
                self.active_top = max(w, 0.3)
                self.w += 2 * self.inset
                self.h = self.active_top
                self.terms = [(s, -0.15, -0.45, 1, "below"), (d, l + 0.83 + 2 * self.inset, -0.45, 1, "below"),
                              (g, 0.34 + self.inset + l / 2, self.active_top + 0.40, 1, "above")]
            else:
                yt = min(0.3, w / 2)
                self.terms = [(s, 0.15, yt, 1, "below"), (d, l + 0.53, yt, 1, "below"),
                              (g, 0.34 + l / 2, w + 0.38, 1, "above")]
        elif model == "rhigh":
            self.w, self.h = um(params["w"]), um(params["l"])
            self.set_resistor_ends(False)
        elif model == "cap_cmim":  # top plate (TopMetal1) first, led out above; bottom plate (Metal5) below
            w, l = um(params["w"]), um(params["l"])
            self.w, self.h = w + 1.2, l + 4.0
            self.terms = [(nets[0], 0.6 + w / 2, l + 3.4, 5, "above"), (nets[1], 0.6 + w / 2, -0.4, 5, "below")]
        elif model == "dpantenna":
            self.w, self.h = um(params["l"]), um(params["w"])
            self.terms = [(nets[0], self.w / 2, self.h / 2, 1, "below")]
        elif model == "npn13G2":
            self.w, self.h = 6.7, 7.11
            c, b, e = nets[:3]
            self.terms = [(c, 3.35 + 0.6, 3.33 + 1.7, 1, "above"), (b, 3.35 - 0.7, 3.33 - 1.7, 1, "below"),
                          (e, 3.35, 3.33, 2, "below")]
        else:
            fail(f"no drawing for {name}, a {model}")

    def with_diode(self, name):
        """A switch whose gate pad carries the code line's antenna diode right above it, in Metal1.

        The diode reaches into the margin of the channel above, which holds nothing below Metal2, so the row keeps
        the height of its devices."""
        self.diode = name
        return self

    def strapped(self):
        """A switch whose gate is reached by a Metal3 strap from its partner's gate, not from a track.

        Its source and drain are led out LEAD further from the gate and rise into the channel above, so that no Metal3
        drop of theirs runs beside the strap, which carries the code line."""
        self.lead = LEAD
        (s, dx_s, dy_s, m_s, _), (d, dx_d, dy_d, m_d, _), g = self.terms
        self.terms = [(s, dx_s - LEAD, dy_s, m_s, "above"), (d, dx_d + LEAD, dy_d, m_d, "above"), g[:4] + ("strap",)]
        return self

    def set_resistor_ends(self, flip):
        a, b = self.nets[:2]
        lo, hi = (b, a) if flip else (a, b)
        self.terms = [(lo, self.w / 2, -0.28, 1, "below"), (hi, self.w / 2, self.h + 0.28, 1, "above")]

    def draw(self, x, y):
        self.x, self.y = x, y
        if self.model in ("sg13_lv_nmos", "sg13_lv_pmos"):
            kind = "nmos" if self.model.endswith("nmos") else "pmos"
            w, l = um(self.params["w"]), um(self.params["l"])
            top.insert(db.DCellInstArray(pcell(kind, w=self.params["w"], l=self.params["l"], ng="1").cell_index(),
                                         db.DTrans(x, y)))
            gx = x + 0.34 + l / 2  # gate contact above the active
            if self.small:
                gx += self.inset
                if self.inset:  # the dogbone's gate ends short of its pads' top
                    rect("poly", gx - l / 2, y + w, gx + l / 2, y + self.active_top + 0.18)
                w = self.active_top
                rect("poly", gx - 0.2, y + w + 0.18, gx + 0.2, y + w + 0.62)
                square("cont", gx, y + w + 0.40, 0.08)
                xd = x + l + 0.53 + 2 * self.inset
                rect("m1", x + 0.07, y - 0.645, x + 0.23, y + 0.1)  # each as wide as the via pad it meets
                rect("m1", x - 0.345 - self.lead, y - 0.645, x + 0.23, y - 0.255)
                rect("m1", xd - 0.08, y - 0.645, xd + 0.08, y + 0.1)
                rect("m1", xd - 0.08, y - 0.645, xd + 0.345 + 0.15 + self.lead, y - 0.255)
                if self.diode:
                    dw = um(DEV[self.diode][2]["l"])
                    draw_diode(self.diode, gx - dw / 2, y + w + 1.2)
                    rect("m1", gx - 0.15, y + w + 0.4, gx + 0.15, y + w + 1.4)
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
        elif self.model == "dpantenna":
            draw_diode(self.name, x, y)
        elif self.model == "npn13G2":
            top.insert(db.DCellInstArray(NPN.cell_index(), db.DTrans(x + 3.35, y + 3.33)))
            rect("m1", x + 3.35 + 0.45, y + 3.33 + 1.1, x + 3.35 + 0.75, y + 3.33 + 1.9)  # collector and base
            rect("m1", x + 3.35 - 0.85, y + 3.33 - 1.9, x + 3.35 - 0.55, y + 3.33 - 1.1)  # strips led out

    def centre(self):
        return self.x + self.w / 2, self.y + self.h / 2


def dummy(kind, w, l):
    rail = "vdd" if kind == "pmos" else "vss"
    return Item(f"dummy_{kind}", [rail] * 4, f"sg13_lv_{kind}", {"w": w, "l": l})


def dummy_like(name):
    model, _, params = DEV[name]
    return dummy(model[-4:], params["w"], params["l"])


def rdummy():
    return Item("dummy_r", ["vss", "vss", "vss"], "rhigh", {"w": "1u", "l": "10u"})


def like(name):
    """A device, or the units drawn for it (name_1, name_2, ...), in order."""
    found = [k for k in DEV if k == name or re.fullmatch(re.escape(name) + r"_\d+", k)]
    return sorted(found, key=lambda k: int(k.rsplit("_", 1)[1]) if k != name else 0)


def natural(name):
    return [int(t) if t.isdigit() else t for t in re.split(r"(\d+)", name)]


def gate(name):
    return DEV[name][1][1]


def tca(model, gate_net=None, small=None):
    """Devices of wt_tca of one model, optionally on one gate net and of one length class."""
    found = []
    for k, (m, nets, params) in DEV.items():
        if not k.startswith("xtca.") or m != model:
            continue
        if gate_net is not None and nets[1] != gate_net:
            continue
        if small is not None and (um(params["l"]) < 0.3) != small:
            continue
        found.append(k)
    return sorted(found, key=natural)


def unit_groups(names):
    """Units grouped by device (xmpa0_1..4 -> xmpa0), in netlist order."""
    groups = {}
    for k in names:
        groups.setdefault(re.sub(r"_\d+$", "", k), []).append(k)
    return groups


# placement
ROWS = []
PLACED = set()
ARRAYS = {}  # name: {"rows": [row names], "groups": {group: [item]}, and for the unit arrays "grid" and "size"}


def row(name, region, items, gap=1.2):
    for item in items:
        PLACED.add(item.name)
    ROWS.append(dict(name=name, region=region, items=items, gap=gap))


def centroid_grid(groups, rows, spread_first=False):
    """A point-symmetric arrangement of groups of units in `rows` rows.

    groups: [(key, [units])], most sensitive first. Each unit in the half nearer the start has its mirror image
    through the centre in the other half; a group's units pair off first with last, so that the units of a series
    stack sit next to each other in pairs. An odd group, at most one, takes the centre slot. Returns
    {(r, c): (key, unit or None)} and the number of columns."""
    total = sum(len(u) for _, u in groups)
    odd = [k for k, u in groups if len(u) % 2]
    if len(odd) > 1:
        fail(f"groups {odd} have odd numbers of units: no point-symmetric arrangement holds them all")
    R = rows + (1 if odd and rows % 2 == 0 else 0)
    C = math.ceil(total / R)
    if odd and C % 2 == 0 or not odd and C % 2:
        C += 1

    def mirror(s):
        return (R - 1 - s[0], C - 1 - s[1])

    middle = (R - 1) / 2
    half = []
    for r in sorted(range(R), key=lambda r: (abs(r - middle), r)):
        if 2 * r < R - 1:
            cc = (C - 1) // 2
            half += [(r, c) for c in list(range(cc, C)) + list(range(cc))]
        elif 2 * r == R - 1:
            half += [(r, c) for c in sorted(range(C), key=lambda c: -c) if 2 * c < C - 1]
    grid = {}
    if odd:
        grid[(R - 1) // 2, (C - 1) // 2] = None
    free = list(half)
    for index, (key, units) in enumerate(groups):
        n = len(units) // 2
        if len(units) % 2:
            grid[(R - 1) // 2, (C - 1) // 2] = (key, units[n])
        if index == 0 and spread_first:
            picks = [free[2 * i] for i in range(n)]
        else:
            picks = free[:n]
        if len(picks) < n:
            fail(f"no room for {key} in a {R} x {C} array")
        for i, slot in enumerate(picks):
            free.remove(slot)
            grid[slot] = (key, units[i])
            grid[mirror(slot)] = (key, units[len(units) - 1 - i])
    for slot in free:
        grid[slot] = grid[mirror(slot)] = ("dummy", None)
    return grid, R, C


def place_array(name, region, groups, rows, gap, spread_first=False):
    grid, R, C = centroid_grid(groups, rows, spread_first)
    model = groups[0][1][0]
    array = {"rows": [], "groups": {}, "grid": grid, "size": (R, C)}
    for r in range(R):
        items = [dummy_like(model)]
        for c in range(C):
            key, unit = grid[(r, c)]
            item = dummy_like(model) if unit is None else Item(unit)
            array["groups"].setdefault(key, []).append(item)
            items.append(item)
        items.append(dummy_like(model))
        row(f"{name}{r}", region, items, gap=gap)
        array["rows"].append(f"{name}{r}")
    ARRAYS[name] = array


# resistors: R1, R2 and R3 interdigitated in one row, symmetric about the middle, two dummy segments at each end;
# each resistor's segments run in series in the order placed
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
res_items, count, res_groups = [rdummy(), rdummy()], {k: 0 for k in R}, {k: [] for k in R}
for group in slots:
    item = Item(R[group][count[group]])
    item.set_resistor_ends(count[group] % 2 == 1)
    count[group] += 1
    res_items.append(item)
    res_groups[group].append(item)
res_items += [rdummy(), rdummy()]
row("resistors", "n", res_items + [Item("xctat.xq1")], gap=1.0)
ARRAYS["resistors"] = {"rows": ["resistors"], "groups": res_groups}

# MIM capacitors, and beside them the 8u/2u NMOS units outside the MN array (the follower's diodes, the bias unit,
# the nc2 diodes, the second cascode and the trim branch's feed on ng) with a dummy at each end
caps = sorted(k for k in DEV if DEV[k][0] == "cap_cmim")
nunits = like("xptat.xmfs") + ["xbias.xmnb"] + like("xbias.xmnd2") + ["xptat.xmn2cc"]
nunits += tca("sg13_lv_nmos", "ng")
row("caps", "n", [Item(n) for n in caps] + [dummy("nmos", "8u", "2u")] + [Item(n) for n in nunits]
    + [dummy("nmos", "8u", "2u")], gap=2.0)

# long NMOS: the nc diode stack of the bias
row("nbias", "n", [Item(n) for n in like("xbias.xmnd")])

# MN1 and MN2 in one row, MN1 interleaved with MN2 about the middle
place_array("mn", "n", [("mn1", like("xptat.xmn1")), ("mn2", like("xptat.xmn2"))], 1, 0.82, spread_first=True)

# the NMOS units on nt: the nt diode and the subtract units' stacks
nt_groups = unit_groups(tca("sg13_lv_nmos", "xtca.nt"))
diode_nt = [k for k in nt_groups if DEV[nt_groups[k][0]][1][0] == "xtca.nt"]
place_array("nt", "n", [(k, nt_groups[k]) for k in diode_nt + [k for k in nt_groups if k not in diode_nt]], 4, 1.2,
            spread_first=True)

# the switches: for each code line its NMOS switch at the top of the NMOS region, and its PMOS switch right above
# at the bottom of the PMOS region with the antenna diode over its gate in the NWell, the two gates joined by a
# Metal3 strap across the boundary, so that both reach the diode below Metal4
diodes = {DEV[k][1][0]: k for k in DEV if DEV[k][0] == "dpantenna"}
pairs, lone_diodes = [], []
for net in CODE:
    if net not in diodes:
        fail(f"code line {net} has no dpantenna")
    on = [k for k in DEV if DEV[k][0].startswith("sg13_lv") and gate(k) == net]
    nmos = [k for k in on if DEV[k][0] == "sg13_lv_nmos"]
    pmos = [k for k in on if DEV[k][0] == "sg13_lv_pmos"]
    if len(nmos) != len(pmos):
        fail(f"code line {net}: expected NMOS and PMOS switches in pairs, found {on}")
    PLACED.add(diodes[net])
    if not on:
        # a line that gates nothing still carries its diode, drawn on its own in the PMOS switch row
        lone_diodes.append(Item(diodes[net]))
        continue
    for k, (n, p) in enumerate(zip(nmos, pmos)):
        partner = Item(p).strapped()
        if k == 0:
            partner.with_diode(diodes[net])
        pairs.append((Item(n), partner))
        pairs[-1][0].room = pairs[-1][1].room = 2 * LEAD
# the core's cascodes, the follower and the feed's cascode fill the rest of the NMOS switches' row
nlong = [Item(n) for part in ("xptat.xmn1c", "xptat.xmn2c", "xptat.xmf") for n in like(part)]
row("switch_n", "n", [n for n, _ in pairs] + nlong + [Item(n) for n in tca("sg13_lv_nmos", "nc")], gap=1.2)
replicas = [k for k in tca("sg13_lv_pmos", small=True) if k not in {p.name for _, p in pairs}]
row("switch_p", "p", [p for _, p in pairs] + [Item(k) for k in replicas] + lone_diodes, gap=1.2)

# long PMOS: the pc diode of the bias, then the cascodes on pc with dummies at the ends: the core's, then the trim
# branch's feed and the add units'
casc = ["xptat.xmp1c", "xptat.xmp2c", "xctat.xmp3c_1", "xctat.xmp3c_2", "xout.xmp4c_1", "xout.xmp4c_2"]
row("pcasc", "p", [Item(n) for n in like("xbias.xmpd")] + [dummy("pmos", "8u", "10u")] + [Item(n) for n in casc]
    + [dummy("pmos", "8u", "10u")])
tca_casc = tca("sg13_lv_pmos", "pc")
row("tcasc", "p", [dummy_like(tca_casc[0])] + [Item(n) for n in tca_casc] + [dummy_like(tca_casc[0])])

# the PMOS units on pg in one row: MP1 and MP2 side by side across the middle, then the bias stack, CTAT and output
place_array("pg", "p", [("mirror", ["xptat.xmp1", "xptat.xmp2"]), ("mpb", like("xbias.xmpb")),
                        ("mp3", like("xctat.xmp3")), ("mp4", like("xout.xmp4"))], 1, 1.2)

# the PMOS units on pt: the pt diode, the feed into nt, the add units' stacks and the dump sources
pt_groups = unit_groups(tca("sg13_lv_pmos", "xtca.pt"))
dump = [u for k in list(pt_groups) if DEV[pt_groups[k][0]][1][0] in ("xtca.adump", "xtca.sdump")
        for u in pt_groups.pop(k)]
diode_pt = [k for k in pt_groups if DEV[pt_groups[k][0]][1][0] == "xtca.pt"]
feed_pt = [k for k in pt_groups if k not in diode_pt and not re.search(r"xmpa\d+$", k)]
adds = [k for k in pt_groups if k not in diode_pt + feed_pt]
place_array("pt", "p", [(k, pt_groups[k]) for k in diode_pt + feed_pt + adds] + [("dump", dump)], 4, 1.2,
            spread_first=True)

missing = sorted(set(DEV) - PLACED)
if missing:
    fail(f"devices of the schematic not placed: {missing}")

# rows in x
PITCH, MARGIN, X0 = 0.8, 0.9, 0.0
for r in ROWS:
    x, r["placed"] = X0 + 3.0, []
    for item in r["items"]:
        r["placed"].append((item, x))
        x += item.w + r["gap"] + item.room
    r["right"] = x
RIGHT = {reg: max(r["right"] for r in ROWS if r["region"] == reg) + 1.0 for reg in "np"}
# the PMOS switches sit right above their NMOS partners
where = {item.name: x for item, x in ROWS[[r["name"] for r in ROWS].index("switch_n")]["placed"]}
switch_p = ROWS[[r["name"] for r in ROWS].index("switch_p")]
partner = {p.name: n.name for n, p in pairs}
switch_p["placed"] = [(item, where[partner[item.name]] if item.name in partner else x) for item, x in switch_p["placed"]]
names = [r["name"] for r in ROWS]
if names.index("switch_n") != max(i for i, r in enumerate(ROWS) if r["region"] == "n") or \
        names.index("switch_p") != min(i for i, r in enumerate(ROWS) if r["region"] == "p"):
    fail("the switch rows must meet at the boundary of the regions")


def terminals(r):
    """(net, x, dy from the row's base, metal, side): the devices' and the tie's below the row."""
    found = [(net, x + dx, dy, metal, side) for item, x in r["placed"] for net, dx, dy, metal, side in item.terms]
    return found + [("vdd" if r["region"] == "p" else "vss", X0 + 1.5, -1.5, 1, "below")]


# channels: 2 i below row i, 2 i + 1 above it; the Metal3 drops in each, and the nets that meet each
TERMS = [terminals(r) for r in ROWS]
DROPS = {}
NET_CH = {}
for i, terms in enumerate(TERMS):
    for net, x, _, _, side in terms:
        if side == "strap":
            continue
        ch = 2 * i + (side == "above")
        DROPS.setdefault(ch, []).append(x)
        NET_CH.setdefault(net, set()).add(ch)
i_n, i_p = names.index("switch_n"), names.index("switch_p")
STRAPS = [(p_x + p.terms[2][1], n.terms[2][2], p.terms[2][2]) for (n, p), (_, p_x) in
          zip(pairs, ROWS[i_p]["placed"])]
for x, _, _ in STRAPS:
    DROPS.setdefault(2 * i_n + 1, []).append(x)
    DROPS.setdefault(2 * i_p, []).append(x)
for ch in DROPS:
    DROPS[ch].sort()
M4_PADS = sorted(x for terms in TERMS for _, x, _, metal, _ in terms if metal >= 4)

# trunks: each where its via stacks clear every Metal3 drop in its channels (0.65 um between centres) and other
# trunks that share rows with it (0.8 um), as near as that allows to the middle of its terminals
TOP_CH = 2 * len(ROWS)
TRUNK_NETS = sorted((n for n, chs in NET_CH.items() if (len(chs) > 1 or n in PORTS) and n not in CODE), key=natural)
LEFT_X = X0 - 1.8
TRUNK_X, TRUNK_CH = {}, {}
XMAX = max(RIGHT.values())


def clear(sorted_xs, x, space):
    k = bisect_left(sorted_xs, x - space)
    return k == len(sorted_xs) or sorted_xs[k] > x + space - 1e-9


by_span = sorted(TRUNK_NETS, key=lambda n: (n not in PORTS, -(max(NET_CH[n]) - min(NET_CH[n]))))
for net in by_span:
    lo, hi = min(NET_CH[net]), (TOP_CH if net in PORTS else max(NET_CH[net]))
    xs = sorted(x for i, terms in enumerate(TERMS) for n, x, _, _, side in terms if n == net and side != "strap")
    target = xs[len(xs) // 2]
    candidates = sorted((X0 - 0.6 + 0.05 * k for k in range(int((XMAX - X0 + 0.6) / 0.05))),
                        key=lambda x: abs(x - target))
    for x in candidates:
        if all(clear(DROPS.get(ch, []), x, 0.65) for ch in NET_CH[net]) and clear(M4_PADS, x, 0.7) and all(
                abs(x - tx) >= 0.8 for other, tx in TRUNK_X.items()
                if TRUNK_CH[other][0] <= hi + 1 and lo <= TRUNK_CH[other][1] + 1):
            TRUNK_X[net], TRUNK_CH[net] = snap(x), (lo, hi)
            break
    else:
        fail(f"no place for the trunk of {net}")


def end(net, xs):
    """Where a net's track ends besides its terminals: its trunk, or for a code line the left edge."""
    return LEFT_X if net in CODE else TRUNK_X.get(net, xs[0])


def assign(terms, side):
    """Tracks by the left-edge rule: a net's interval runs over its terminals and its trunk."""
    xs = {}
    for net, x, _, _, s in terms:
        if s == side:
            xs.setdefault(net, []).append(x)
    spans = sorted((min(v + [end(n, v)]) - 0.6, max(v + [end(n, v)]) + 0.6, n) for n, v in xs.items())
    ends, track = [], {}
    for lo, hi, n in spans:
        free = [k for k, end in enumerate(ends) if end < lo]
        track[n] = free[0] if free else len(ends)
        ends[track[n]:track[n] + 1] = [hi]
    return track, len(ends), xs


ROUTES = []
for r, terms in zip(ROWS, TERMS):
    below, nb, xs_below = assign(terms, "below")
    above, na, xs_above = assign(terms, "above")
    ROUTES.append(dict(below=below, nb=nb, xs_below=xs_below, above=above, na=na, xs_above=xs_above,
                       h=max(item.h for item in r["items"])))
# rows of one array get the same channels, so that they sit at one pitch
for name, array in ARRAYS.items():
    members = [ROUTES[names.index(n)] for n in array["rows"]]
    for key in ("nb", "na", "h"):
        for m in members:
            m[key] = max(x[key] for x in members)

y, trunk_ys, region_y = 0.0, {}, {}
strap_y = {}
for i, (r, terms, route) in enumerate(zip(ROWS, TERMS, ROUTES)):
    nb, na, h = route["nb"], route["na"], route["h"]
    y_row = y + 2 * MARGIN + nb * PITCH + 2.0
    y_above = y_row + h + 0.6 + 2 * MARGIN
    track_y = {(n, "below"): y + MARGIN + (nb - 1 - k) * PITCH for n, k in route["below"].items()}
    track_y |= {(n, "above"): y_above + k * PITCH for n, k in route["above"].items()}
    for item, x in r["placed"]:
        item.draw(x, y_row)
    for net, x, dy, metal, side in terms:
        stack(x, y_row + dy, min(metal, 3), max(metal, 3))
        if side == "strap":
            continue
        ty = track_y[net, side]
        rect("m3", x - 0.15, y_row + dy, x + 0.15, ty)
        via(2, x, ty)
    for (net, side), ty in track_y.items():
        xs = (route["xs_above"] if side == "above" else route["xs_below"])[net]
        ends = xs + [end(net, xs)]
        rect("m2", max(min(ends) - 0.15, LEFT_X), ty - 0.15, max(ends) + 0.15, ty + 0.15)
        if net in CODE:
            rect("m2pin", LEFT_X, ty - 0.15, LEFT_X + 1.0, ty + 0.15)
            for layer in ("m2pin", "m2"):
                top.shapes(LAY[layer]).insert(db.DText(net, db.DTrans(LEFT_X + 0.5, ty)))
        if net in TRUNK_X:
            stack(TRUNK_X[net], ty, 2, 4)
            trunk_ys.setdefault(net, []).append(ty)
    if i in (i_n, i_p):
        strap_y[i] = y_row
    # the tie below the row reaches both sides of the region's guard ring
    reg = r["region"]
    tap(X0 - 1.2, y_row - 1.8, RIGHT[reg] + 1.2, y_row - 1.2, reg == "n")
    lo_y = y
    y = y_above + (na - 1) * PITCH + MARGIN if na else y_above
    box = region_y.setdefault(reg, [lo_y, y])
    box[:] = [min(box[0], lo_y), max(box[1], y)]
    if i + 1 < len(ROWS) and ROWS[i + 1]["region"] != reg:
        y += 10.0

# straps from each NMOS switch's gate up to its PMOS partner's
for x, dy_n, dy_p in STRAPS:
    rect("m3", x - 0.15, strap_y[i_n] + dy_n, x + 0.15, strap_y[i_p] + dy_p)

# guard rings: p+ around the NMOS, resistors and npn; n+ inside the NWell around the PMOS
for reg, (y1, y2) in region_y.items():
    x1, x2 = X0 - 1.2, RIGHT[reg] + 1.2
    y1, y2 = y1 - 1.2, y2 + 1.2
    for box in ((x1, y1, x2, y1 + 0.6), (x1, y2 - 0.6, x2, y2), (x1, y1, x1 + 0.6, y2), (x2 - 0.6, y1, x2, y2)):
        tap(*box, reg == "n")
    if reg == "p":
        rect("nwell", x1 - 0.6, y1 - 0.6, x2 + 0.6, y2 + 0.6)
Y_TOP = region_y["p"][1] + 2.0

# trunks, and the ports pinned at the top edge
for net in TRUNK_NETS:
    x, ys = TRUNK_X[net], trunk_ys[net]
    lo, hi = min(ys), (Y_TOP if net in PORTS else max(ys))
    rect("m4", x - 0.18, lo - 0.195, x + 0.18, hi + 0.195)
    if net in PORTS:
        rect("m4pin", x - 0.18, hi - 1.0, x + 0.18, hi)
        top.shapes(LAY["m4pin"]).insert(db.DText(net, db.DTrans(x, hi - 0.5)))
        top.shapes(LAY["m4"]).insert(db.DText(net, db.DTrans(x, hi - 0.5)))

# centroids on the drawn coordinates: every group's centre within 5 nm of its array's
errors = []
for name, array in ARRAYS.items():
    items = [item for n in array["rows"] for item, _ in ROWS[names.index(n)]["placed"] if not item.name == "xctat.xq1"]
    xs = [c for item in items for c in (item.x, item.x + item.w)]
    ys = [c for item in items for c in (item.y, item.y + item.h)]
    middle = ((min(xs) + max(xs)) / 2, (min(ys) + max(ys)) / 2)
    for key, members in array["groups"].items():
        if key == "dummy":
            continue
        spots = [item.centre() for item in members]
        centroid = (sum(p[0] for p in spots) / len(spots), sum(p[1] for p in spots) / len(spots))
        if abs(centroid[0] - middle[0]) > 0.005 or abs(centroid[1] - middle[1]) > 0.005:
            errors.append(f"{name} array: {key} centred at ({centroid[0]:.3f}, {centroid[1]:.3f}) um, "
                          f"the array at ({middle[0]:.3f}, {middle[1]:.3f}) um")
mirror_pair = ARRAYS["pg"]["groups"]["mirror"]
gap = abs(mirror_pair[0].centre()[0] - mirror_pair[1].centre()[0])
if gap > mirror_pair[0].w + 1.2 + 0.005 or mirror_pair[0].y != mirror_pair[1].y:
    errors.append(f"MP1 and MP2 sit {gap:.3f} um apart, not side by side")
if errors:
    fail("centroids off:\n  " + "\n  ".join(errors))

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)


def picture(name, letters):
    grid, (rows, cols) = ARRAYS[name]["grid"], ARRAYS[name]["size"]
    return " / ".join("d" + "".join(letters(grid[(r, c)][0]) for c in range(cols)) + "d" for r in range(rows))


print("resistors (1 2 3 for R1 R2 R3, d dummy): dd" + "".join(g[1] for g in slots) + "dd")
print("MN row (a MN1, b MN2, d dummy): " + picture("mn", lambda k: {"mn1": "a", "mn2": "b"}.get(k, "d")))
print("pg row (1 MP1/MP2, b bias, 3 ctat, 4 output, d dummy): " + picture(
    "pg", lambda k: {"mirror": "1", "mpb": "b", "mp3": "3", "mp4": "4"}.get(k, "d")))
add_keys = {k: str(i) for i, k in enumerate(adds)}
print("pt array (p diode, f feed, 0-9 add units, q dump sources, d dummy): " + picture(
    "pt", lambda k: "p" if k in diode_pt else "f" if k in feed_pt else "q" if k == "dump" else add_keys.get(k, "d")))
sub_keys = {k: str(i) for i, k in enumerate(k for k in nt_groups if k not in diode_nt)}
print("nt array (n diode, 0-9 subtract units, d dummy): " + picture(
    "nt", lambda k: "n" if k in diode_nt else sub_keys.get(k, "d")))
box = top.dbbox()
print(f"wrote {OUT}: {len(DEV)} devices, {sum(item.name not in DEV for r in ROWS for item in r['items'])} dummies, "
      f"{len(TRUNK_X)} trunks, {box.width():.1f} x {box.height():.1f} um, {box.width() * box.height() / 1e6:.4f} mm2")
