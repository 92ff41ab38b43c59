import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import oppoint  # noqa: E402
import runlog  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.modelfit import (  # noqa: E402
    fit_npn_law,
    fit_supply,
    fit_temperature,
    share_surface,
    share_table,
    worst_difference,
    write_parameters,
)
from measure.wrdata import read_wrdata  # noqa: E402

BLOCKS = ("wt_ptat", "wt_bias", "wt_startup", "wt_ctat", "wt_out", "wt_tca")
MODEL_SOURCES = ("model/waver_trim_model.sv", "logic/wt_decoder.sv", "benches/model_tb.sv")
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
# ngspice runs at a time. The planted fault on the subtract gates is caught by this bench alone, and
# with one run at a time its three corners took 14 minutes of a clean-clone run while the other
# cores stood idle
JOBS = 3

# points of the comparison, as model_tb.sv steps through them
CODES = tuple(range(16))
UNTRIMMED = 8
SUPPLIES = (0.0, 1.08, 1.32)
TEMPERATURES = (-10.0, 27.0, 90.0)
LOW_SUPPLIES = tuple(round(0.30 + 0.02 * k, 2) for k in range(40))
# a 1 C temperature sweep is the shortest that holds -10, 27 and 90 C
T_HOT = 90.0
T_COLD = -10.0

# fitted range and block sweeps
VDD_NOM = 1.2
VDD_MAX = 1.32
BLOCK_SUPPLIES = (1.08, 1.2, 1.32)
BLOCK_STEP = 5.0
NPN_STEP = 10.0
NPN_CURRENTS = (25e-9, 3e-6, 25e-9)
# vref and ve of the blocks that see them as loads
VREF_LOAD = 0.55
# the npn law is fitted where the branch runs: between 40 % and all of S2·I1, because R2 draws
# 10 to 50 % of it over the corners and the codes
NPN_WINDOW = (0.4, 1.0)

# compliance tables, as the model reads them, at -10, 27 and 90 C
TABLE_TEMPS = (("cold", T_COLD), ("nom", 27.0), ("hot", T_HOT))
SHARE_STEP = 0.02
SHARE_POINTS = 67
SHARE_GRID = SHARE_STEP * np.arange(SHARE_POINTS)
SUPPLY_GRID = 0.04 * np.arange(34)
HEADROOMS = tuple(round(0.02 * k, 2) for k in range(26))
HEADROOM_STEP = 0.01
COMPLIANCE_STEP = 0.02
# the copy with the npn13G2 stops above the supply at which the npn's zero current stalls the solver
COMPLIANCE_BOTTOM = 0.1
# vref between these is taken as saturated for the subtract units
SUB_SATURATED = (0.5, 0.6)
# ve of the ctat copies is held within this range, so that the npn13G2 carries at most milliamps;
# the points outside take the share of the nearest point of their supply
VE_RANGE = (0.0, 0.85)
# a supply row with less I1 than this share of the saturated I1 takes the share of the nearest row above
LIVE_SHARE = 1e-3

# the whole circuit, from a supply sweep at 90 C, then from its last point down to -10 C
CIRCUIT_STEP = 0.005
I1_PROBE = "@n.xptat_{copy}.xmp2.nsg13_lv_pmos[ids]"
HEADROOM_I1 = "@n.xptat.xmp2.nsg13_lv_pmos[ids]"
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")
# gmin stepping never converged on these decks and cost a third of the time before source stepping
# did, so the first option set skips it
RETRY_OPTIONS = ("gminsteps=0", "", "itl2=500")


def unit_counts():
    """Add and subtract units of wt_tca, from its port list."""
    text = (ROOT / "ip" / "wt_tca.sp").read_text()
    header = re.search(r"^\.subckt\s+wt_tca\s+(.*)$", text, re.I | re.M)
    if not header:
        raise runlog.BenchError("ip/wt_tca.sp has no .subckt wt_tca line")
    ports = header.group(1).split()
    adds = sorted(int(port[5:]) for port in ports if re.fullmatch(r"add_n\d+", port))
    subs = sorted(int(port[3:]) for port in ports if re.fullmatch(r"sub\d+", port))
    if adds != list(range(len(adds))) or subs != list(range(len(subs))) or not adds or not subs:
        raise runlog.BenchError("the add_n and sub ports of wt_tca are not numbered from 0")
    return len(adds), len(subs)


ADD_UNITS, SUB_UNITS = unit_counts()


def gate_levels(adds_on, subs_on, high="vdd"):
    """add_n0.. then sub0.. with the first adds_on add units and subs_on subtract units switched in."""
    add_n = ["0" if j < adds_on else high for j in range(ADD_UNITS)]
    sub = [high if j < subs_on else "0" for j in range(SUB_UNITS)]
    return add_n + sub


def code_units(code):
    return max(code - UNTRIMMED, 0), max(UNTRIMMED - code, 0)


# switch gates of wt_tca in each state: every unit dumped, every add unit on, every subtract unit on
TCA_STATES = {
    "off": gate_levels(0, 0),
    "add": gate_levels(ADD_UNITS, 0),
    "sub": gate_levels(0, SUB_UNITS),
}

# the ptat block with its bias and start-up, loaded by exactly one wt_ctat, wt_out and wt_tca.
# wt_ctat drives its own npn13G2, wt_out and wt_tca work into vref held at its typical value, and
# ve of wt_out follows the ctat branch through a unity buffer, so that R2 loads nothing here.
# One copy for each state of wt_tca.
LOADED_PTAT = """
xptat_{copy} vdd 0 pg_{copy} pc_{copy} ng_{copy} nc_{copy} nc2_{copy} wt_ptat
xbias_{copy} vdd 0 pg_{copy} ng_{copy} pc_{copy} nc_{copy} nc2_{copy} wt_bias
xstartup_{copy} vdd 0 pg_{copy} ng_{copy} wt_startup
vctat_{copy} vdd vdd_ctat_{copy} 0
xctat_{copy} vdd_ctat_{copy} 0 pg_{copy} pc_{copy} ve_{copy} wt_ctat
.nodeset v(ve_{copy})=0.6
vout_{copy} vdd vdd_out_{copy} 0
xout_{copy} vdd_out_{copy} 0 pg_{copy} pc_{copy} ve_out_{copy} vref_out_{copy} wt_out
eve_out_{copy} ve_out_{copy} 0 ve_{copy} 0 1
vref_out_{copy} vref_out_{copy} vref 0
xtca_{copy} vdd 0 pc_{copy} ng_{copy} nc_{copy} vref_tca_{copy} {gates} wt_tca
vtca_{copy} vref_tca_{copy} vref 0
"""

# wt_out with its mirror off, for R1 and R2 at the bias of the ctat branch
RESISTORS = """
vres vdd vdd_res 0
xres vdd_res 0 vdd_res vdd_res ve_res vref_res wt_out
eve_res ve_res 0 ve_off 0 1
vref_res vref_res vref 0
"""

# wt_ctat with its mirror off, a forced current into ve
NPN_DECK = """
vsupply vdd 0 {vdd_nom}
xctat vdd 0 vdd vdd ve wt_ctat
iforce 0 ve {first}
"""

# compliance of the trim units: at the top supply into the swept node. One DC sweep of vramp first
# brings the supply up from 0 V with the node at the supply, in steps of a RAMP_DIVIDE-th of the
# sweep's, and then lowers the node. An operating point from scratch at the top supply failed at
# slow, -10 C, and the sweep that followed fell back to a transient operating point at every point;
# with the supply in 20 mV steps the ramp did so near 0.06 V, with 5 mV steps it ran through
COMPLIANCE = """
vramp ramp 0 0
btop top 0 v=min(v(ramp) / {divide}, {top})
bsweep sweep 0 v=min(v(ramp) / {divide}, {end} - v(ramp))
.option itl2=200
{trim_copies}
"""
RAMP_DIVIDE = 4
RAMP_TOP = RAMP_DIVIDE * VDD_MAX
# slack for the sweep's rounding where vramp reaches RAMP_TOP
RAMP_TOP_SLACK = 1e-6

# the ptat core on a supply swept from 0 V, and copies of the output and ctat mirrors at each
# headroom: the output's node and ve held that far below the supply
HEADROOM_CORE = """
.temp {temp}
vsweep vdd 0 0
xptat vdd 0 pg pc ng nc nc2 wt_ptat
xbias vdd 0 pg ng pc nc nc2 wt_bias
xstartup vdd 0 pg ng wt_startup
"""

HEADROOM_COPY = """
vout{index} vdd vdd_out{index} 0
xout{index} vdd_out{index} 0 pg pc node{index} node{index} wt_out
vhead{index} vdd node{index} {headroom}
vctat{index} vdd vdd_ctat{index} 0
xctat{index} vdd_ctat{index} 0 pg pc ve{index} wt_ctat
bve{index} ve{index} 0 v=max({low}, min(v(vdd) - {headroom}, {high}))
"""

TRIM_COPY = """
xptat_{copy} top 0 pg_{copy} pc_{copy} ng_{copy} nc_{copy} nc2_{copy} wt_ptat
xbias_{copy} top 0 pg_{copy} ng_{copy} pc_{copy} nc_{copy} nc2_{copy} wt_bias
xstartup_{copy} top 0 pg_{copy} ng_{copy} wt_startup
xtca_{copy} top 0 pc_{copy} ng_{copy} nc_{copy} node_{copy} {gates} wt_tca
vnode_{copy} node_{copy} sweep 0
"""

# the whole circuit at 1.32 V (hi) and 1.08 V (lo), code bits from tie cells through 1 kohm
CIRCUIT_COPY = """
xhi_{copy} hi_{copy} vdd_{copy} 0 sg13g2_tiehi
xlo_{copy} lo_{copy} vdd_{copy} 0 sg13g2_tielo
rrst_{copy} hi_{copy} rst_n_{copy} 1k
{code_resistors}
xdut_{copy} vdd_{copy} 0 vref_{copy} rst_n_{copy} {code_nets} waver_trim
"""

def kit_file(*parts):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise runlog.BenchError("PDK_ROOT is not set")
    path = Path(pdk_root, "ihp-sg13g2", *parts)
    if not path.exists():
        raise runlog.BenchError(f"{path}: not found")
    return path


def write_init(folder):
    # the kit's compact models, loaded the way its own .spiceinit does
    init = [f"osdi '{kit_file('libs.tech', 'ngspice', 'osdi', name)}'" for name in OSDI]
    (folder / ".spiceinit").write_text("\n".join(init) + "\n")


def block_includes(header):
    lines = [f".include {Path(header).resolve()}"]
    for block in BLOCKS:
        path = ROOT / "ip" / f"{block}.sp"
        if not path.is_file():
            raise runlog.BenchError(f"{path}: not found")
        lines.append(f".include {path}")
    return lines


def circuit_includes(header, netlist):
    decoder = ROOT / "build" / "wt_decoder.sp"
    if not decoder.is_file():
        raise runlog.BenchError(f"{decoder}: not built, run make")
    cells = kit_file("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
    lines = [f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    # the core comes from the netlist once it is a listed cell (its extracted layout)
    if not re.search(r"^\.subckt\s+wt_core\s", Path(netlist).read_text(), re.I | re.M):
        lines.append(f".include {ROOT / 'ip' / 'wt_core.sp'}")
    lines += [f".include {ROOT / 'ip' / 'waver_trim.sp'}", f".include {decoder}", f".include {cells}"]
    return lines


def simulate(folder, deck):
    log = deck.with_suffix(".log")
    with log.open("w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise runlog.BenchError(f"ngspice exited with {result.returncode}, see {log}")
    runlog.check_log(log)


def run_deck(folder, name, lines, control, results):
    """One deck through the option sets until one converges; its wrdata files."""
    for attempt, options in enumerate(RETRY_OPTIONS):
        deck = folder / f"{name}_{attempt}.sp"
        deck.write_text("\n".join([
            f"waver-trim model bench, {name}",
            *lines,
            f".option {options}" if options else "",
            ".control",
            "set num_threads=1",
            "set wr_vecnames",
            *control,
            ".endc",
            ".end",
            "",
        ]))
        for result in results:
            (folder / result).unlink(missing_ok=True)
        try:
            simulate(folder, deck)
            return [read_wrdata(folder / result) for result in results]
        except (runlog.BenchError, MeasureError) as error:
            print(f"{name}, option set {attempt} failed: {error}", file=sys.stderr)
    raise runlog.BenchError(f"{name}: every option set failed")


def nested(data, inner, outer_count, name):
    """Columns of a nested sweep as [outer, inner] arrays, after checking the inner scale."""
    scale = data.scale
    if scale.size != outer_count * len(inner):
        raise runlog.BenchError(f"{name}: {scale.size} points, expected {outer_count} x {len(inner)}")
    if not np.allclose(scale.reshape(outer_count, len(inner)), np.asarray(inner)[None, :], rtol=1e-6, atol=1e-12):
        raise runlog.BenchError(f"{name}: the inner sweep is not the expected one")
    return {key: data.vector(key)[1].reshape(outer_count, len(inner)) for key in data.names}


def sweep_points(first, last, step):
    count = int(round((last - first) / step)) + 1
    return first + step * np.arange(count)


def sweep_deck(header, name, body, analysis, vectors):
    return (name, block_includes(header) + [body],
            [f"save {' '.join(vectors)}", analysis, f"wrdata {name}.txt {' '.join(vectors)}"], [f"{name}.txt"])


def block_decks(header):
    temps = f"temp {T_HOT} {T_COLD} {-BLOCK_STEP}"
    step = BLOCK_SUPPLIES[1] - BLOCK_SUPPLIES[0]
    body = [f"vsupply vdd 0 {VDD_NOM}", f"vref vref 0 {VREF_LOAD}"]
    body += [LOADED_PTAT.format(copy=copy, gates=" ".join(gates)) for copy, gates in TCA_STATES.items()]
    body.append(RESISTORS)
    vectors = []
    for copy in TCA_STATES:
        vectors += [I1_PROBE.format(copy=copy), f"i(vtca_{copy})"]
    vectors += ["i(vctat_off)", "i(vout_off)", "v(ve_off)", "i(vres)", "i(eve_res)", "i(vref_res)"]
    # temperature inside, because each outer point starts from a fresh operating point
    blocks = sweep_deck(header, "blocks", "\n".join(body),
                        f"dc {temps} vsupply {BLOCK_SUPPLIES[0]} {BLOCK_SUPPLIES[-1]} {step:.6g}", vectors)

    first, last, increment = NPN_CURRENTS
    npn = sweep_deck(header, "npn", NPN_DECK.format(vdd_nom=VDD_NOM, first=first),
                     f"dc iforce {first:.6g} {last:.6g} {increment:.6g} temp {T_HOT} {T_COLD} {-NPN_STEP}", ("v(ve)",))

    trim_copies = [TRIM_COPY.format(copy=copy, gates=" ".join(gate_levels(*units, high="top")))
                   for copy, units in (("add", (ADD_UNITS, 0)), ("sub", (0, SUB_UNITS)))]
    compliance = [sweep_deck(
        header, f"compliance_{name}",
        COMPLIANCE.format(divide=RAMP_DIVIDE, top=VDD_MAX, end=f"{RAMP_TOP + VDD_MAX:.6g}",
                          trim_copies="\n".join(trim_copies)),
        f"option temp={temp:g}\ndc vramp 0 {RAMP_TOP + VDD_MAX - COMPLIANCE_BOTTOM:.6g} {COMPLIANCE_STEP}",
        ("v(sweep)", "i(vnode_add)", "i(vnode_sub)"),
    ) for name, temp in TABLE_TEMPS]
    headroom = []
    for name, temp in TABLE_TEMPS:
        body = [HEADROOM_CORE.format(temp=f"{temp:g}")]
        vectors = [HEADROOM_I1]
        for index, volts in enumerate(HEADROOMS):
            body.append(HEADROOM_COPY.format(index=index, headroom=volts, low=VE_RANGE[0], high=VE_RANGE[1]))
            vectors += [f"i(vout{index})", f"i(vctat{index})"]
        headroom.append(sweep_deck(header, f"headroom_{name}", "\n".join(body),
                                   f"dc vsweep 0 {VDD_MAX} {HEADROOM_STEP}", vectors))
    return [blocks, npn, *compliance, *headroom]


def block_parameters(results):
    """The model's parameters from the block sweeps."""
    blocks, npn = results[:2]
    compliance = results[2:2 + len(TABLE_TEMPS)]
    headroom = results[2 + len(TABLE_TEMPS):]
    params = {}

    # mirrors, resistors and steps over temperature and supply
    temps = sweep_points(T_HOT, T_COLD, -BLOCK_STEP)
    columns = {key: value.T for key, value in nested(blocks, temps, len(BLOCK_SUPPLIES), "blocks").items()}
    i1 = {copy: columns[I1_PROBE.format(copy=copy).lower()] for copy in TCA_STATES}
    if any(np.any(current <= 0) for current in i1.values()):
        raise runlog.BenchError("a ptat block carries no current at some point of the sweep")

    def supply_fit(values):
        nominal, slope = zip(*(fit_supply(BLOCK_SUPPLIES, row, VDD_NOM) for row in values))
        return np.array(nominal), float(np.mean(slope))

    # I1 with every unit dumped, as at code 8
    i1_nom, params["i1_line"] = supply_fit(i1["off"])
    params["vdd_nom"] = VDD_NOM
    params["i1_27"], tc = fit_temperature(temps, i1_nom, 3)
    params.update(i1_tc1=tc[0], i1_tc2=tc[1], i1_tc3=tc[2])

    for name, current in (("s1", columns["i(vout_off)"]), ("s2", columns["i(vctat_off)"])):
        ratio, params[f"{name}_line"] = supply_fit(current / i1["off"])
        params[name], tc = fit_temperature(temps, ratio, 1)
        params[f"{name}_tc1"] = tc[0]

    # ngspice counts a source's current from its + node through it, so the current that a
    # source drives into its + node is the negative
    ve = columns["v(ve_off)"]
    r2_current = -columns["i(eve_res)"]
    r2 = (ve - VREF_LOAD) / r2_current
    r1 = VREF_LOAD / (-columns["i(vref_res)"] + r2_current + columns["i(vres)"])
    for name, values in (("r1", r1), ("r2", r2)):
        params[f"{name}_27"], tc = fit_temperature(temps, values.mean(axis=1), 2)
        params.update({f"{name}_tc1": tc[0], f"{name}_tc2": tc[1]})

    # each state's current into vref over its own I1, through the ammeter from its output to vref
    into_vref = {copy: columns[f"i(vtca_{copy})"] / i1[copy] for copy in TCA_STATES}
    steps = {
        "istep_add": (into_vref["add"] - into_vref["off"]) / ADD_UNITS,
        "istep_sub": (into_vref["off"] - into_vref["sub"]) / SUB_UNITS,
    }
    for name, values in steps.items():
        params[name], tc = fit_temperature(temps, values.mean(axis=1), 2)
        params.update({f"{name}_tc1": tc[0], f"{name}_tc2": tc[1]})

    # npn law where the branch runs
    first, last, increment = NPN_CURRENTS
    currents = sweep_points(first, last, increment)
    npn_temps = sweep_points(T_HOT, T_COLD, -NPN_STEP)
    ve_forced = nested(npn, currents, npn_temps.size, "npn")["v(ve)"]
    branch = np.interp(npn_temps, temps[::-1], (params["s2"] * i1_nom)[::-1])
    low, high = NPN_WINDOW
    chosen = (currents[None, :] >= low * branch[:, None]) & (currents[None, :] <= high * branch[:, None])
    if np.any(chosen.sum(axis=1) < 3):
        raise runlog.BenchError("fewer than three forced currents fall in the npn window at some temperature")
    grid_temp = np.broadcast_to(npn_temps[:, None], chosen.shape)
    grid_current = np.broadcast_to(currents[None, :], chosen.shape)
    law, residual = fit_npn_law(grid_temp[chosen], grid_current[chosen], ve_forced[chosen])
    params.update(law)

    params.update(vdd_max=VDD_MAX, temp_min=T_COLD, temp_max=T_HOT)
    for (name, _), trim, mirrors in zip(TABLE_TEMPS, compliance, headroom):
        tables = compliance_shares(trim)
        tables.update(headroom_shares(mirrors))
        for branch in ("core", "add", "sub"):
            params.update({f"{branch}_{name}_{point}": float(value) for point, value in enumerate(tables[branch])})
        for branch in ("out", "ctat"):
            params.update({f"{branch}_{name}_{row}_{column}": float(value)
                           for row, values in enumerate(tables[branch]) for column, value in enumerate(values)})
    return params, residual


def compliance_shares(data):
    """Share tables of the add and subtract units, from one compliance sweep.

    The part of the sweep past the supply's ramp lowers the node from the top supply."""
    lowered = data.scale >= RAMP_TOP - RAMP_TOP_SLACK
    sweep = data.vector("v(sweep)")[1][lowered]
    expected = sweep_points(VDD_MAX, COMPLIANCE_BOTTOM, -COMPLIANCE_STEP)
    if sweep.size != expected.size or not np.allclose(sweep, expected, atol=1e-9):
        raise runlog.BenchError("compliance: the node's sweep is not the expected one")
    headroom = VDD_MAX - sweep
    top_headroom = (BLOCK_SUPPLIES[0] - VREF_LOAD, BLOCK_SUPPLIES[-1] - VREF_LOAD)
    return {
        # the add units drive into the swept node through its ammeter, the subtract units draw from it
        "add": share_table(headroom, data.vector("i(vnode_add)")[1][lowered], SHARE_GRID, top_headroom),
        "sub": share_table(sweep, -data.vector("i(vnode_sub)")[1][lowered], SHARE_GRID, SUB_SATURATED),
    }


def headroom_shares(data):
    """Share table of the ptat core against the supply, and of the two mirrors against supply and headroom."""
    sweep = data.scale
    expected = sweep_points(0.0, VDD_MAX, HEADROOM_STEP)
    if sweep.size != expected.size or not np.allclose(sweep, expected, atol=1e-9):
        raise runlog.BenchError("headroom: the supply sweep is not the expected one")
    i1 = data.vector(HEADROOM_I1.lower())[1]
    saturated = (BLOCK_SUPPLIES[0], BLOCK_SUPPLIES[-1])
    core = share_table(sweep, i1, SHARE_GRID, saturated)
    live = i1 > LIVE_SHARE * np.max(i1)
    ratio = {}
    for branch in ("out", "ctat"):
        # the mirrors' currents leave the supply through their ammeters
        currents = np.column_stack([data.vector(f"i(v{branch}{index})")[1] for index in range(len(HEADROOMS))])
        ratio[branch] = np.divide(currents, i1[:, None], out=np.zeros_like(currents), where=live[:, None])
    ve = sweep[:, None] - np.asarray(HEADROOMS)[None, :]
    held = (ve >= VE_RANGE[0] - 1e-9) & (ve <= VE_RANGE[1] + 1e-9)
    return {
        "core": core,
        "out": share_surface(sweep, ratio["out"], saturated, SUPPLY_GRID, live=live),
        "ctat": share_surface(sweep, ratio["ctat"], saturated, SUPPLY_GRID, valid=held, live=live),
    }


def circuit_body(header, netlist, code, temp, vdd, copies=("hi", "lo")):
    lines = circuit_includes(header, netlist) + [f".temp {temp:g}", f"vdd vdd_hi 0 {vdd}"]
    if "lo" in copies:
        lines.append(f"elo vdd_lo 0 vdd_hi 0 {SUPPLIES[1] / SUPPLIES[2]:.9g}")
    for copy in copies:
        levels = ["hi" if (code >> bit) & 1 else "lo" for bit in range(4)]
        lines.append(CIRCUIT_COPY.format(
            copy=copy,
            code_resistors="\n".join(f"rcode{bit}_{copy} {level}_{copy} code{bit}_{copy} 1k"
                                      for bit, level in enumerate(levels)),
            code_nets=" ".join(f"code{bit}_{copy}" for bit in range(4)),
        ))
    return lines


def circuit_run(folder, name, lines, control):
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join([f"waver-trim model bench, {name}", *lines, ".control", "set num_threads=1",
                               "set wr_vecnames", *control, ".endc", ".end", ""]))
    (folder / f"{name}.txt").unlink(missing_ok=True)
    oppoint.simulate(folder, deck)
    return read_wrdata(folder / f"{name}.txt")


def code_sweeps(folder, header, netlist, code):
    """Both copies from 0 V up at 90 C, then from the last point down to -10 C at 1.32 and 1.08 V."""
    sweep = circuit_run(folder, f"code{code}_sweep", [
        *circuit_body(header, netlist, code, T_HOT, 0.0), f".option itl2={oppoint.SWEEP_ITERATIONS}",
    ], [f"dc vdd 0 {VDD_MAX} {CIRCUIT_STEP}", f"wrdata code{code}_sweep.txt all"])
    end, values = oppoint.read_last_point(folder / f"code{code}_sweep.txt")
    if abs(end - VDD_MAX) > CIRCUIT_STEP / 2:
        raise runlog.BenchError(f"code {code}: the supply sweep ends at {end} V")
    temps = circuit_run(folder, f"code{code}_temps", [
        *circuit_body(header, netlist, code, T_HOT, VDD_MAX), *oppoint.nodeset_lines(values),
    ], [oppoint.START, "save v(vref_hi) v(vref_lo)", f"dc temp {T_HOT:g} {T_COLD:g} -1",
        f"wrdata code{code}_temps.txt v(vref_hi) v(vref_lo)"])
    return sweep, temps


def low_sweep(folder, header, netlist, temp):
    return circuit_run(folder, f"low{temp:g}", [
        *circuit_body(header, netlist, UNTRIMMED, temp, 0.0, copies=("hi",)),
        f".option itl2={oppoint.SWEEP_ITERATIONS}",
    ], ["save v(vref_hi)", f"dc vdd 0 {SUPPLIES[1]} {CIRCUIT_STEP}", f"wrdata low{temp:g}.txt v(vref_hi)"])


def circuit_tasks(folder, header, netlist):
    tasks = [(f"code{code}", lambda code=code: code_sweeps(folder, header, netlist, code)) for code in CODES]
    tasks += [(f"low{temp:g}", lambda temp=temp: (low_sweep(folder, header, netlist, temp),))
              for temp in TEMPERATURES if temp != T_HOT]
    return tasks


def at_supply(scale, values, vdd, name):
    index = int(np.argmin(np.abs(scale - vdd)))
    if abs(scale[index] - vdd) > 1e-6:
        raise runlog.BenchError(f"{name}: no point at {vdd} V")
    return values[index]


def circuit_points(results):
    """{(code, temp, vdd): vref} of the whole circuit at the compared and at the low supplies."""
    points = {}
    low_points = {}
    temps = sweep_points(T_HOT, T_COLD, -1.0)
    for code in CODES:
        sweep, loaded = results[f"code{code}"]
        if loaded.scale.size != temps.size or not np.allclose(loaded.scale, temps, atol=1e-9):
            raise runlog.BenchError(f"code {code}: the temperature sweep is not the expected one")
        for temp in TEMPERATURES:
            index = int(np.argmin(np.abs(temps - temp)))
            points[(code, temp, SUPPLIES[2])] = loaded.vector("v(vref_hi)")[1][index]
            points[(code, temp, SUPPLIES[1])] = loaded.vector("v(vref_lo)")[1][index]
        # wrdata all names the nodes without v()
        scale, vref = sweep.vector("vref_hi")
        points[(code, T_HOT, 0.0)] = at_supply(scale, vref, 0.0, f"code {code} at {T_HOT:g} C")
        if code == UNTRIMMED:
            for vdd in LOW_SUPPLIES:
                low_points[(code, T_HOT, vdd)] = at_supply(scale, vref, vdd, f"code {code} at {T_HOT:g} C")
    for temp in TEMPERATURES:
        if temp == T_HOT:
            continue
        (low,) = results[f"low{temp:g}"]
        scale, vref = low.vector("v(vref_hi)")
        points[(UNTRIMMED, temp, 0.0)] = at_supply(scale, vref, 0.0, f"low supply sweep at {temp:g} C")
        for vdd in LOW_SUPPLIES:
            low_points[(UNTRIMMED, temp, vdd)] = at_supply(scale, vref, vdd, f"low supply sweep at {temp:g} C")
    return points, low_points


def model_points(folder, parameter_file):
    binary = folder / "model.vvp"
    compiled = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), *(str(ROOT / source) for source in MODEL_SOURCES)],
        capture_output=True, text=True,
    )
    if compiled.returncode != 0:
        raise runlog.BenchError(f"iverilog failed: {compiled.stderr.strip()}")
    run = subprocess.run(
        ["vvp", "-n", str(binary), f"+model_params={parameter_file}"],
        capture_output=True, text=True, cwd=folder,
    )
    text = run.stdout + run.stderr
    (folder / "model.log").write_text(text)
    if run.returncode != 0:
        raise runlog.BenchError(f"the model run failed, see {folder / 'model.log'}")

    points = {}
    finished = 0
    for line in text.splitlines():
        tokens = line.split()
        if not tokens:
            continue
        if FINISH.fullmatch(line.strip()):
            finished += 1
            continue
        if tokens[0] != "point" or len(tokens) != 5:
            raise runlog.BenchError(f"model: unreadable line {line!r}")
        points[(int(tokens[1]), float(tokens[2]), float(tokens[3]))] = float(tokens[4])
    if finished != 1:
        raise runlog.BenchError("model: the testbench did not reach its $finish once")
    return points


def block_tasks(folder, decks):
    return [(deck[0], lambda deck=deck: run_deck(folder, *deck)) for deck in decks]


def run_all(tasks):
    def one(task):
        name, work = task
        return name, work()

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        return dict(pool.map(one, tasks))


def main():
    folder = runlog.run_dir()
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise runlog.BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    write_init(folder)

    blocks = block_decks(header)
    results = run_all(block_tasks(folder, blocks) + circuit_tasks(folder, header, netlist))
    params, npn_residual = block_parameters([results[name][0] for name, *_ in blocks])
    parameter_file = folder / "model_params.txt"
    write_parameters(parameter_file, params)
    model = model_points(folder, parameter_file)
    circuit, circuit_low = circuit_points(results)

    compared = sorted(circuit)
    low = sorted(circuit_low)
    for keys in (compared, low):
        missing = [key for key in keys if key not in model]
        if missing:
            raise runlog.BenchError(f"model: no point at code {missing[0][0]}, {missing[0][1]:g} C, {missing[0][2]} V")

    error, index = worst_difference([model[key] for key in compared], [circuit[key] for key in compared])
    code, temp, vdd = compared[index]
    low_error, low_index = worst_difference([model[key] for key in low], [circuit_low[key] for key in low])
    print(f"err_mv = {error * 1e3:.3f}")
    print(f"worst_code = {code}")
    print(f"worst_temp_c = {temp:g}")
    print(f"worst_vdd = {vdd:g}")
    print(f"worst_model_v = {model[compared[index]]:.6f}")
    print(f"worst_circuit_v = {circuit[compared[index]]:.6f}")
    print(f"err_low_mv = {low_error * 1e3:.3f}")
    print(f"worst_low_temp_c = {low[low_index][1]:g}")
    print(f"worst_low_vdd = {low[low_index][2]:g}")
    print(f"npn_fit_mv = {npn_residual * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (runlog.BenchError, MeasureError, KeyError, ValueError) as error:
        runlog.fail(error)
