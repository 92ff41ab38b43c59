import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import oppoint  # noqa: E402
import runlog  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.boxtc import box_tc_ppm  # noqa: E402
from measure.trimpick import (  # noqa: E402
    CODES,
    MID_CODE,
    add_sub_steps,
    best_code,
    pick_loss_ppm,
    read_error_tc_ppm,
    slope_trim_residual_ppm,
    steps_ok,
    two_temperature_pick,
)
from measure.wrdata import read_wrdata  # noqa: E402

T_COLD = -10.0
T_HOT = 90.0
# 27 C, the box TC's reference, falls between points of the 4 C sweep, so its VREF is interpolated
# from 26 and 30 C
T_STEP = 4.0
T_REF = 27.0
READ_ERRORS_MV = (0.1, 0.2, 0.5)

# every code needs an operating point of its own at 90 C, because gmin and source stepping from
# scratch fail at slow (benches/oppoint.py). One transient run at 90 C reaches them all: the supply
# ramps up from 0 V with rst_n low, as in the start-up bench, rst_n is released at code 0, and the
# code then steps up through the other fifteen, each read WALK_SETTLE_US after it was set, three
# times the code_settle figure at slow. The node voltages of each code's reading are the nodesets of
# its temperature sweep from 90 C down, run in an ngspice process of its own. A DC sweep that moved
# one bit at a time failed where the decoder's gates switch, and sixteen supply sweeps from 0 V took
# about half of a sample's CPU time. At slow, 90 C, some samples need more than the configuration's
# 20 Newton iterations at the first point or a step of the temperature sweep even from their
# nodesets, so gmin and source stepping stay on there. A code that fails runs again with 500 Newton
# iterations a point, then also with a gmin of 1e-11 S (5 pA at 0.5 V, under 0.1 % of a step); a
# code that the walk did not settle first sweeps the supply from 0 V at its own code. A sweep must
# start where the walk left it and may not jump, so that no stepping lands on another operating
# point.
START = "optran 1 1 1 100n 10u 0"
RETRIES = ("", "itl2=500", "itl2=500 gmin=1e-11")
SAME_POINT_V = 5e-4
JUMP_V = 1e-3

# trim register, released from reset: each bit 1 kohm (the register's output) to the supply or to
# ground, with 1 Tohm on the other side, so that the bits follow the supply while it is swept from
# 0 V and the control block can set a code by altering the resistors
OPEN = 1e12
DUT = """
vdd vdd 0 {vdd}
rrst vdd rst_n 1k
rup0 vdd code0 {up0:g}
rdown0 code0 0 {down0:g}
rup1 vdd code1 {up1:g}
rdown1 code1 0 {down1:g}
rup2 vdd code2 {up2:g}
rdown2 code2 0 {down2:g}
rup3 vdd code3 {up3:g}
rdown3 code3 0 {down3:g}

xdut vdd 0 vref rst_n code0 code1 code2 code3 waver_trim
xload vref 0 cap_cmim w=36.5u l=36.5u
"""


def drivers(code):
    """Resistor values of the register's outputs for one code."""
    values = {}
    for bit in range(4):
        high = (code >> bit) & 1
        values[f"up{bit}"], values[f"down{bit}"] = (1e3, OPEN) if high else (OPEN, 1e3)
    return values


def body(vdd, code, options):
    return [*oppoint.includes(), f".option {options}" if options else "", DUT.format(vdd=vdd, **drivers(code))]


WALK = tuple(range(16))
RAMP_US = 10.0
# the first code is read 50 us after the ramp and RELEASE_SETTLE_US after rst_n is released, since
# code 0 moves eight units at once and was still moving 57 uV in 6 us when read 15 us after it
FIRST_READ_US = 60.0
RELEASE_SETTLE_US = 25.0
WALK_HOLD_US = 18.0
WALK_SETTLE_US = 15.0
EDGE_US = 0.1
# the transient is read every GRID_US, and VREF must not move more than SETTLED_V over the last
# GRID_US before a reading
GRID_US = 6.0
# the largest time step, where nothing moves
MAX_STEP_US = 2.0
SETTLED_V = 5e-5


def read_time_us(index):
    return FIRST_READ_US + index * WALK_HOLD_US


def bit_source(bit, vdd):
    """PWL source of one register bit over the walk, 0 or 1 V."""
    level = (WALK[0] >> bit) & 1
    points = [(0.0, level)]
    for index in range(1, len(WALK)):
        new = (WALK[index] >> bit) & 1
        if new != level:
            change = read_time_us(index) - WALK_SETTLE_US
            points += [(change, level), (change + EDGE_US, new)]
            level = new
    return f"vb{bit} b{bit} 0 pwl(" + " ".join(f"{time:g}u {value}" for time, value in points) + ")"


def reset_source():
    """PWL source of rst_n over the walk, 0 or 1 V: low through the power-up, released
    RELEASE_SETTLE_US before the first reading."""
    release = read_time_us(0) - RELEASE_SETTLE_US
    return f"vr r 0 pwl(0u 0 {release:g}u 0 {release + EDGE_US:g}u 1)"


# trim register through 1 kohm each, its bits following the supply as it rises. rst_n holds code 8
# through the power-up, as the chip's reset does
WALK_DUT = """
vdd vdd 0 pwl(0 0 {ramp:g}u {vdd:g})
{reset}
brst drst 0 v=v(vdd)*v(r)
rrst drst rst_n 1k
{sources}
xdut vdd 0 vref rst_n code0 code1 code2 code3 waver_trim
xload vref 0 cap_cmim w=36.5u l=36.5u
"""


def write_walk(folder, vdd):
    sources = []
    for bit in range(4):
        sources += [bit_source(bit, vdd), f"bdrv{bit} drv{bit} 0 v=v(vdd)*v(b{bit})",
                    f"rcode{bit} drv{bit} code{bit} 1k"]
    stop = read_time_us(len(WALK) - 1)
    lines = [
        "waver-trim power-up and walk through the sixteen codes at the hot end",
        *oppoint.includes(),
        WALK_DUT.format(ramp=RAMP_US, vdd=vdd, reset=reset_source(), sources="\n".join(sources)),
        # gear and the tight charge tolerance of the code-change bench, without which 15 of 18 walks
        # at slow stopped with timestep too small in the ramp and others at code changes, and a
        # reltol ten times the configuration's, because the walk gives only nodesets: its readings
        # were within 0.3 uV of the first points of the temperature sweeps, in half the CPU time
        ".option method=gear reltol=1e-3 chgtol=1e-16",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        f"option temp={T_HOT:g}",
        f"tran {GRID_US:g}u {stop:g}u 0 {MAX_STEP_US:g}u",
        "linearize",
        "wrdata walk.txt all",
        ".endc",
        ".end",
        "",
    ]
    deck = folder / "walk.sp"
    deck.write_text("\n".join(lines))
    return deck


def walk_points(folder, vdd):
    """Node voltages of every code that the walk settled; {code: values}."""
    table = folder / "walk.txt"
    table.unlink(missing_ok=True)
    deck = write_walk(folder, vdd)
    try:
        simulate(folder, deck)
        rows = oppoint.read_rows(table)
    except runlog.BenchError as error:
        print(f"walk through the codes: {error}", file=sys.stderr)
        return {}
    times = np.array([time for time, _ in rows]) * 1e6
    points = {}
    for index, code in enumerate(WALK):
        try:
            at = int(np.argmin(np.abs(times - read_time_us(index))))
            if abs(times[at] - read_time_us(index)) > 1e-3 or at == 0:
                raise runlog.BenchError(f"no reading at {read_time_us(index):g} us")
            values, before = rows[at][1], rows[at - 1][1]
            if abs(values["vref"] - before["vref"]) > SETTLED_V:
                raise runlog.BenchError(f"VREF moved {abs(values['vref'] - before['vref']) * 1e3:.3f} mV "
                                        f"in the last {GRID_US:g} us")
            for bit in range(4):
                level = values[f"code{bit}"]
                if abs(level - (vdd if (code >> bit) & 1 else 0.0)) > 0.05 * vdd:
                    raise runlog.BenchError(f"code{bit} at {level:.3f} V")
            points[code] = {node: value for node, value in values.items()
                            if not re.fullmatch(r"b\d|drv\d|r|drst", node)}
        except (runlog.BenchError, KeyError) as error:
            print(f"code {code}, walk failed: {error}", file=sys.stderr)
    return points


def write_deck(folder, vdd, code, attempt, options, nodesets):
    lines = [
        f"waver-trim temperature sweep of code {code}",
        *body(vdd, code, options),
        *nodesets,
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        START,
        "save v(vref)",
        f"dc temp {T_HOT} {T_COLD} {-T_STEP}",
        f"wrdata sweep{code}.txt v(vref)",
        ".endc",
        ".end",
        "",
    ]
    deck = folder / f"trim{code}_{attempt}.sp"
    deck.write_text("\n".join(lines))
    return deck


def simulate(folder, deck, check=True):
    log = deck.with_suffix(".log")
    with log.open("w") as out:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    simulate.cpu_s += usage.ru_utime + usage.ru_stime
    if returncode != 0:
        raise runlog.BenchError(f"ngspice exited with {returncode}, see {log}")
    if check:
        runlog.check_log(log)


simulate.cpu_s = 0.0


def run_code(folder, vdd, code, values=None):
    """Sweep one code, through the retry sets until one converges; return the set's index.

    values, the code's node voltages from the walk, stand in for its own supply sweep."""
    result = folder / f"sweep{code}.txt"
    for attempt, options in enumerate(RETRIES):
        result.unlink(missing_ok=True)
        try:
            if values is None or options:
                values = oppoint.settle(folder, f"trim{code}_{attempt}", body(vdd, code, options), vdd, temp=T_HOT)
            simulate(folder, write_deck(folder, vdd, code, attempt, options, oppoint.nodeset_lines(values)))
            temp, vref = read_wrdata(result).vector("v(vref)")
            if abs(vref[0] - values["vref"]) > SAME_POINT_V:
                raise runlog.BenchError(f"VREF {vref[0]:.4f} V at {temp[0]:g} C, "
                                        f"{values['vref']:.4f} V at its nodesets")
            jump = np.max(np.abs(np.diff(vref)))
            if jump > JUMP_V:
                raise runlog.BenchError(f"VREF jumps {jump * 1e3:.2f} mV in one step of the sweep")
            return attempt
        except (runlog.BenchError, MeasureError, KeyError) as error:
            print(f"code {code}, retry set {attempt} failed: {error}", file=sys.stderr)
    raise runlog.BenchError(f"code {code}: every retry set failed")


def sweep_of(folder, code):
    temp, vref = read_wrdata(folder / f"sweep{code}.txt").vector("v(vref)")
    order = np.argsort(temp)
    temp, vref = temp[order], vref[order]
    if not np.any(np.isclose(temp, T_REF)):
        at = np.searchsorted(temp, T_REF)
        temp, vref = np.insert(temp, at, T_REF), np.insert(vref, at, np.interp(T_REF, temp, vref))
    return temp, vref


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tc-max", type=float, required=True)
    parser.add_argument("--tc-stretch", type=float, required=True)
    parser.add_argument("--tc-own", type=float, required=True)
    args = parser.parse_args()

    folder = runlog.run_dir()
    vdd = float(os.environ["SIGNOFF_VDD"])
    oppoint.write_init(folder)
    points = walk_points(folder, vdd)
    attempt = max(run_code(folder, vdd, code, points.get(code)) for code in CODES)

    tc, cold, hot, at_ref = [], [], [], []
    for code in CODES:
        temp, vref = sweep_of(folder, code)
        tc.append(box_tc_ppm(temp, vref, t_ref=T_REF))
        cold.append(vref[np.argmin(np.abs(temp - T_COLD))])
        hot.append(vref[np.argmin(np.abs(temp - T_HOT))])
        at_ref.append(vref[np.argmin(np.abs(temp - T_REF))])
        if code == MID_CODE:
            residual = slope_trim_residual_ppm(temp, vref, T_COLD, T_HOT, T_REF)

    picked = two_temperature_pick(CODES, cold, hot)
    best = best_code(CODES, tc)
    loss = pick_loss_ppm(CODES, cold, hot, tc)
    rising, steps = steps_ok(CODES, at_ref)
    step_add, step_sub = add_sub_steps(CODES, at_ref)
    read = {error: read_error_tc_ppm(CODES, cold, hot, tc, error * 1e-3) for error in READ_ERRORS_MV}

    print(f"tc_ppm = {tc[picked]:.2f}")
    print(f"tc_pass = {int(tc[picked] <= args.tc_max)}")
    print(f"tc_pass_stretch = {int(tc[picked] <= args.tc_stretch)}")
    print(f"tc_pass12 = {int(tc[picked] <= args.tc_own)}")
    print(f"code = {picked}")
    print(f"code_best = {best}")
    print(f"tc_best_ppm = {tc[best]:.2f}")
    print(f"pick_loss_ppm = {loss:.3f}")
    for error, worst in read.items():
        print(f"tc_read{round(error * 10):02d}_ppm = {worst:.2f}")
    print(f"residual_ppm = {residual:.2f}")
    print(f"steps_ok = {int(rising)}")
    print(f"step_min_mv = {min(steps) * 1e3:.3f}")
    print(f"step_max_mv = {max(steps) * 1e3:.3f}")
    print(f"step_add_mv = {step_add * 1e3:.3f}")
    print(f"step_sub_mv = {step_sub * 1e3:.3f}")
    print(f"tc_code8_ppm = {tc[MID_CODE]:.2f}")
    print(f"solver_retry = {attempt}")
    print(f"cpu of the ngspice runs: {simulate.cpu_s:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (runlog.BenchError, MeasureError, KeyError, ValueError) as error:
        runlog.fail(error)
