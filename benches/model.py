import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import runlog  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.modelfit import (  # noqa: E402
    fit_collapse,
    fit_npn_law,
    fit_supply,
    fit_temperature,
    worst_difference,
    write_parameters,
)
from measure.trimpick import CODES  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402
from trim import RETRY_OPTIONS, run_code, simulate, sweep_of, write_init  # noqa: E402

BLOCKS = ("wt_ptat", "wt_bias", "wt_startup", "wt_ctat", "wt_out", "wt_tca")
MODEL_SOURCES = ("model/waver_trim_model.sv", "logic/wt_decoder.sv", "benches/model_tb.sv")

# points of the comparison, as model_tb.sv steps through them
SUPPLIES = (0.0, 1.08, 1.32)
TEMPERATURES = (-10.0, 27.0, 90.0)

# block sweeps
VDD_NOM = 1.2
BLOCK_SUPPLIES = (1.08, 1.2, 1.32)
BLOCK_HOT = 90.0
BLOCK_COLD = -10.0
BLOCK_STEP = 5.0
NPN_STEP = 10.0
NPN_CURRENTS = (25e-9, 3e-6, 25e-9)
COLLAPSE_STEP = 0.01
# vref and ve of the blocks that see them as loads
VREF_LOAD = 0.55
# the npn law is fitted where the branch runs: between 40 % and all of S2·I1, because R2 draws
# 10 to 50 % of it over the corners and the codes
NPN_WINDOW = (0.4, 1.0)

ADD_UNITS = 3
SUB_UNITS = 4

I1_PROBE = "@n.xptat_{state}.xmp2.nsg13_lv_pmos[ids]"
FINISH = re.compile(r"\S+:\d+: \$finish called at \d+ \(\w+\)")

# switch gates of wt_tca in each state: add_n0..2, sub0..3, high or low
TCA_STATES = {
    "off": ("vdd",) * 3 + ("0",) * 4,
    "add": ("0",) * 3 + ("0",) * 4,
    "sub": ("vdd",) * 3 + ("vdd",) * 4,
}

# the ptat block with its bias and start-up, loaded by exactly one wt_ctat, wt_out and wt_tca,
# because the gate current of the pmos units of wt_tca into pg (2.5 nA at typical, 27 C) alone
# moves I1 by 0.8 %.
# wt_ctat drives its own npn13G2, wt_out and wt_tca work into vref held at its typical value, and
# ve of wt_out follows the ctat branch through a unity buffer, so that R2 loads nothing here.
# One copy for each state of wt_tca: every switch off, every add unit on, every subtract unit on.
LOADED_PTAT = """
xptat_{state} vdd 0 pg_{state} pc_{state} ng_{state} nc_{state} nc2_{state} wt_ptat
xbias_{state} vdd 0 pg_{state} ng_{state} pc_{state} nc_{state} nc2_{state} wt_bias
xstartup_{state} vdd 0 pg_{state} ng_{state} wt_startup
vctat_{state} vdd vdd_ctat_{state} 0
xctat_{state} vdd_ctat_{state} 0 pg_{state} pc_{state} ve_{state} wt_ctat
.nodeset v(ve_{state})=0.6
vout_{state} vdd vdd_out_{state} 0
xout_{state} vdd_out_{state} 0 pg_{state} pc_{state} ve_out_{state} vref_out_{state} wt_out
eve_out_{state} ve_out_{state} 0 ve_{state} 0 1
vref_out_{state} vref_out_{state} vref 0
xtca_{state} vdd 0 pg_{state} pc_{state} ng_{state} nc_{state} vref_tca_{state} {gates} wt_tca
vtca_{state} vref_tca_{state} vref 0
"""

# the ptat block with its bias and start-up alone, for the supply at which its current collapses
COLLAPSE = """
vsupply vdd 0 {vdd}
xptat_off vdd 0 pg pc ng nc nc2 wt_ptat
xbias vdd 0 pg ng pc nc nc2 wt_bias
xstartup vdd 0 pg ng wt_startup
"""

# wt_out with its mirror off, for R1 and R2 at the bias of the ctat branch
RESISTORS = """
vres vdd vdd_res 0
xres vdd_res 0 vdd_res vdd_res ve_res vref_res wt_out
eve_res ve_res 0 ve_off 0 1
vref_res vref_res vref 0
"""


def block_deck():
    lines = [f"vsupply vdd 0 {VDD_NOM}", f"vref vref 0 {VREF_LOAD}"]
    for state, gates in TCA_STATES.items():
        lines.append(LOADED_PTAT.format(state=state, gates=" ".join(gates)))
    lines.append(RESISTORS)
    return "\n".join(lines)


def block_vectors():
    vectors = []
    for state in TCA_STATES:
        vectors += [I1_PROBE.format(state=state), f"i(vtca_{state})"]
    return (*vectors, "i(vctat_off)", "i(vout_off)", "v(ve_off)", "i(vres)", "i(eve_res)", "i(vref_res)")


# wt_ctat with its mirror off, a forced current into ve
NPN_DECK = """
vsupply vdd 0 {vdd_nom}
xctat vdd 0 vdd vdd ve wt_ctat
iforce 0 ve {first}
"""

def block_includes(header):
    lines = [f".include {Path(header).resolve()}"]
    for block in BLOCKS:
        path = ROOT / "ip" / f"{block}.sp"
        if not path.is_file():
            raise runlog.BenchError(f"{path}: not found")
        lines.append(f".include {path}")
    return lines


def run_block(folder, header, name, body, analysis, vectors):
    """One block deck through the trim bench's option sets; its wrdata file."""
    result = folder / f"{name}.txt"
    for attempt, options in enumerate(RETRY_OPTIONS):
        deck = folder / f"{name}_{attempt}.sp"
        deck.write_text("\n".join([
            f"waver-trim model parameters, {name}",
            *block_includes(header),
            f".option {options}" if options else "",
            body,
            ".control",
            "set num_threads=1",
            "set wr_vecnames",
            f"save {' '.join(vectors)}",
            analysis,
            f"wrdata {result.name} {' '.join(vectors)}",
            ".endc",
            ".end",
            "",
        ]))
        result.unlink(missing_ok=True)
        try:
            simulate(folder, deck)
            return read_wrdata(result)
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


def block_parameters(folder, header):
    """The model's parameters from block simulations with the corner models of header."""
    params = {}

    # mirrors, resistors and steps over temperature and supply
    temps = sweep_points(BLOCK_HOT, BLOCK_COLD, -BLOCK_STEP)
    step = BLOCK_SUPPLIES[1] - BLOCK_SUPPLIES[0]
    blocks = run_block(
        folder, header, "blocks",
        block_deck(),
        f"dc vsupply {BLOCK_SUPPLIES[0]} {BLOCK_SUPPLIES[-1]} {step:.6g} temp {BLOCK_HOT} {BLOCK_COLD} {-BLOCK_STEP}",
        block_vectors(),
    )
    columns = nested(blocks, BLOCK_SUPPLIES, temps.size, "blocks")
    i1 = {state: columns[I1_PROBE.format(state=state).lower()] for state in TCA_STATES}
    if any(np.any(current <= 0) for current in i1.values()):
        raise runlog.BenchError("a ptat block carries no current at some point of the sweep")

    def supply_fit(values):
        nominal, slope = zip(*(fit_supply(BLOCK_SUPPLIES, row, VDD_NOM) for row in values))
        return np.array(nominal), float(np.mean(slope))

    # I1 with every switch off, as at code 4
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
    into_vref = {state: columns[f"i(vtca_{state})"] / i1[state] for state in TCA_STATES}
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
    npn_temps = sweep_points(BLOCK_HOT, BLOCK_COLD, -NPN_STEP)
    npn = run_block(
        folder, header, "npn",
        NPN_DECK.format(vdd_nom=VDD_NOM, first=first),
        f"dc iforce {first:.6g} {last:.6g} {increment:.6g} temp {BLOCK_HOT} {BLOCK_COLD} {-NPN_STEP}",
        ("v(ve)",),
    )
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

    # supply collapse at the corner's temperature, swept down from a working core
    supplies = sweep_points(0.0, BLOCK_SUPPLIES[-1], COLLAPSE_STEP)
    probe = I1_PROBE.format(state="off")
    collapse = run_block(
        folder, header, "collapse", COLLAPSE.format(vdd=BLOCK_SUPPLIES[-1]),
        f"dc vsupply {BLOCK_SUPPLIES[-1]} 0 {-COLLAPSE_STEP}", (probe,),
    )
    scale, current = collapse.vector(probe.lower())
    scale, current = scale[::-1], current[::-1]
    if scale.size != supplies.size or not np.allclose(scale, supplies, atol=1e-9):
        raise runlog.BenchError("collapse: the supply sweep is not the expected one")
    working = supplies >= BLOCK_SUPPLIES[0] - 1e-9
    nominal, line = fit_supply(supplies[working], current[working], VDD_NOM)
    off, full, knee = fit_collapse(supplies, current, nominal * (1.0 + line * (supplies - VDD_NOM)))
    params.update(vdd_off=off, vdd_full=full, supply_knee=knee)
    return params, residual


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
    (folder / "model.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or "FATAL" in run.stdout + run.stderr or "ERROR" in run.stdout + run.stderr:
        raise runlog.BenchError(f"the model run failed, see {folder / 'model.log'}")

    points = {}
    finished = 0
    for line in (run.stdout + run.stderr).splitlines():
        tokens = line.split()
        if not tokens:
            continue
        if FINISH.fullmatch(line.strip()):
            finished += 1
            continue
        if tokens[0] != "point" or len(tokens) != 5:
            raise runlog.BenchError(f"model: unreadable line {line!r}")
        key = (int(tokens[1]), float(tokens[2]), float(tokens[3]))
        points[key] = float(tokens[4])
    if finished != 1:
        raise runlog.BenchError("model: the testbench did not reach its $finish once")
    expected = {(code, temp, vdd) for code in CODES for temp in TEMPERATURES for vdd in SUPPLIES}
    if set(points) != expected:
        raise runlog.BenchError(f"model: {len(points)} points printed, {len(expected)} expected")
    return points


def circuit_points(folder):
    points = {}
    retry = 0
    for vdd in SUPPLIES:
        place = folder / f"circuit_{vdd:.2f}"
        place.mkdir(exist_ok=True)
        write_init(place)
        for code in CODES:
            retry = max(retry, run_code(place, vdd, code))
            temp, vref = sweep_of(place, code)
            for wanted in TEMPERATURES:
                nearest = int(np.argmin(np.abs(temp - wanted)))
                if abs(temp[nearest] - wanted) > 1e-3:
                    raise runlog.BenchError(f"code {code}, {vdd} V: no point at {wanted} C")
                points[(code, wanted, vdd)] = vref[nearest]
    return points, retry


def main():
    folder = runlog.run_dir()
    header = os.environ.get("SIGNOFF_HEADER")
    if not header or not os.environ.get("SIGNOFF_NETLIST"):
        raise runlog.BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    write_init(folder)

    params, npn_residual = block_parameters(folder, header)
    parameter_file = folder / "model_params.txt"
    write_parameters(parameter_file, params)
    model = model_points(folder, parameter_file)
    circuit, retry = circuit_points(folder)

    keys = sorted(model)
    error, index = worst_difference([model[key] for key in keys], [circuit[key] for key in keys])
    code, temp, vdd = keys[index]
    print(f"err_mv = {error * 1e3:.3f}")
    print(f"worst_code = {code}")
    print(f"worst_temp_c = {temp:g}")
    print(f"worst_vdd = {vdd:g}")
    print(f"worst_model_v = {model[keys[index]]:.6f}")
    print(f"worst_circuit_v = {circuit[keys[index]]:.6f}")
    print(f"npn_fit_mv = {npn_residual * 1e3:.3f}")
    print(f"solver_retry = {retry}")


if __name__ == "__main__":
    try:
        main()
    except (runlog.BenchError, MeasureError, KeyError, ValueError) as error:
        runlog.fail(error)
