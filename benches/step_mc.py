#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.boxtc import box_tc_ppm  # noqa: E402
from measure.trimpick import CODES, MID_CODE, best_code, steps_ok, two_temperature_pick  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

KIT = "ihp-sg13g2"
COLD_C = -10.0
HOT_C = 90.0
SWEEP_STEP_C = 5.0
REF_C = 27.0
TC_LIMIT_PPM = 50.0
MAX_JOBS = 2

# the corners of the sign-off limits, each with the mismatch sections of the kit libraries
CORNERS = {
    "slow": {"mos": "mos_ss", "res": "res_wcs", "hbt": "hbt_wcs", "cap": "cap_wcs", "vdd": 1.08},
    "tt": {"mos": "mos_tt", "res": "res_typ", "hbt": "hbt_typ", "cap": "cap_typ", "vdd": 1.2},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "hbt": "hbt_bcs", "cap": "cap_bcs", "vdd": 1.32},
}

# an operating point from scratch can fail with one option set, through gmin and source stepping
# to a transient op that also fails, and converge with another. the base set failed in up to a
# quarter of the samples, so such a sample is run again with the next set. the sets agree
# within 0.02 uV/K of code-4 slope
SPICE_OPTIONS = (
    "reltol=1e-4 noopiter",
    "reltol=1e-4 noopiter pivrel=1e-5",
    "reltol=1e-4 noopiter rshunt=1e15",
)

CORE_FILES = (
    "waver_trim.sp",
    "wt_core.sp",
    "wt_ptat.sp",
    "wt_bias.sp",
    "wt_ctat.sp",
    "wt_out.sp",
    "wt_startup.sp",
)

# ngspice messages of an operating point that did not converge, or of a fallback to transient op
FAULT = re.compile(
    r"transient op|could not be simulated|simulation\(s\) aborted|dc solution failed"
    r"|timestep too small|trouble with node|no convergence|^\s*error",
    re.IGNORECASE | re.MULTILINE,
)

# counted, not failed, because a singular matrix that gmin stepping gets past does no harm
SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)

ADD_DEVICE = re.compile(r"xmpa(\d+)_(\d+) \S+ pg \S+ vdd (.*)$")
ADD_CASCODE = re.compile(r"(xmpa(\d+)c \S+ pc )\S+( .*)$")
SUB_DEVICE = re.compile(r"xmnb(\d+)_(\d+) \S+ ng \S+ vss (.*)$")


class BenchError(RuntimeError):
    pass


class ConvergenceError(BenchError):
    pass


def kit_paths():
    try:
        kit = Path(os.environ["PDK_ROOT"]) / KIT
    except KeyError:
        raise BenchError("PDK_ROOT is not set") from None
    paths = {
        "spiceinit": kit / "libs.tech/ngspice/.spiceinit",
        "cells": kit / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
    }
    for path in paths.values():
        if not path.is_file():
            raise BenchError(f"{path} not found, check PDK_ROOT")
    return paths


def add_chain(unit, count, tail):
    lines = []
    for index in range(1, count + 1):
        source = "vdd" if index == 1 else f"a{unit}_{index - 1}"
        lines.append(f"xmpa{unit}_{index} a{unit}_{index} pg {source} vdd {tail}")
    return lines


def sub_chain(unit, count, tail):
    lines = []
    for index in range(1, count + 1):
        drain = f"bout{unit}" if index == count else f"b{unit}_{index}"
        source = "vss" if index == 1 else f"b{unit}_{index - 1}"
        lines.append(f"xmnb{unit}_{index} {drain} ng {source} vss {tail}")
    return lines


def project_step(text):
    add = len(re.findall(r"^xmpa0_\d+ ", text, re.MULTILINE))
    sub = len(re.findall(r"^xmnb0_\d+ ", text, re.MULTILINE))
    if add != 4 * sub:
        raise BenchError(f"wt_tca.sp has {add} pmos and {sub} nmos units, so unequal steps")
    return add


def resize_tca(text, pmos_count, nmos_count):
    # the comments of the project file give its own counts, so the copy goes without them
    lines = []
    for line in text.splitlines():
        if line.startswith("*"):
            continue
        add = ADD_DEVICE.match(line)
        sub = SUB_DEVICE.match(line)
        cascode = ADD_CASCODE.match(line)
        if add:
            if add.group(2) == "1":
                lines.extend(add_chain(add.group(1), pmos_count, add.group(3)))
        elif sub:
            if sub.group(2) == "1":
                lines.extend(sub_chain(sub.group(1), nmos_count, sub.group(3)))
        elif cascode:
            unit = cascode.group(2)
            lines.append(f"{cascode.group(1)}a{unit}_{pmos_count}{cascode.group(3)}")
        else:
            lines.append(line)

    netlist = "\n".join(lines) + "\n"
    add_units = {m.group(1) for m in re.finditer(r"^xmpa(\d+)c ", netlist, re.MULTILINE)}
    sub_units = {m.group(1) for m in re.finditer(r"^xmnb(\d+)_1 ", netlist, re.MULTILINE)}
    if len(add_units) != 3 or len(sub_units) != 4:
        raise BenchError(
            f"wt_tca.sp has {len(add_units)} add and {len(sub_units)} subtract units, expected 3 and 4"
        )
    for unit in add_units:
        found = len(re.findall(rf"^xmpa{unit}_\d+ ", netlist, re.MULTILINE))
        if found != pmos_count:
            raise BenchError(f"add unit {unit} has {found} pmos units after resizing")
    for unit in sub_units:
        found = len(re.findall(rf"^xmnb{unit}_\d+ ", netlist, re.MULTILINE))
        if found != nmos_count:
            raise BenchError(f"subtract unit {unit} has {found} nmos units after resizing")
    return netlist


def bench_deck(cells, core, tca, options, corner):
    includes = "\n".join(f".include {path}" for path in [cells, *core, tca])
    vdd = corner["vdd"]
    return f"""* waver_trim trim step monte carlo
.lib cornerMOSlv.lib {corner["mos"]}_mismatch
.lib cornerRES.lib {corner["res"]}_mismatch
.lib cornerHBT.lib {corner["hbt"]}_mismatch
.lib cornerCAP.lib {corner["cap"]}_mismatch
{includes}

vdd vdd 0 {vdd}
vss vss 0 0

vrst rst_drive 0 {vdd}
rrst rst_drive rst_n 1k
vcode0 code0_drive 0 0
rcode0 code0_drive code0 1k
vcode1 code1_drive 0 0
rcode1 code1_drive code1 1k
vcode2 code2_drive 0 {vdd}
rcode2 code2_drive code2 1k

xdut vdd vss vref rst_n code0 code1 code2 waver_trim

.option {options}
.end
"""


def sample_deck(seed, bench, vdd):
    lines = [
        f"* waver_trim trim step monte carlo, seed {seed}",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
        # the kit draws its mismatch while the netlist is parsed, so the seed is set ahead of
        # source, and the codes are changed with alter because reset would draw again
        # set rndseed in a control block or in .spiceinit did not repeat a draw in ngspice 45
        f"setseed {seed}",
        f"source {bench}",
    ]
    for code in CODES:
        lines += [f"alter vcode{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(3)]
        lines += [
            f"dc temp {COLD_C:g} {HOT_C:g} {SWEEP_STEP_C:g}",
            f"wrdata code{code}_sweep.txt v(vref)",
            f"dc temp {REF_C:g} {REF_C:g} 1",
            f"wrdata code{code}_ref.txt v(vref)",
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def check_log(folder, seed, returncode):
    text = (folder / "ngspice.out").read_text(errors="replace")
    text += (folder / "ngspice.err").read_text(errors="replace")
    faults = [
        line.strip()
        for line in text.splitlines()
        if "OSDI(debug)" not in line and FAULT.search(line)
    ]
    if faults:
        shown = "\n  ".join(faults[:8])
        raise ConvergenceError(f"seed {seed}: ngspice did not converge cleanly, see {folder}\n  {shown}")
    if returncode != 0:
        raise BenchError(f"seed {seed}: ngspice exited with {returncode}, see {folder}")
    return len(SINGULAR.findall(text))


def read_code(folder, code, grid):
    temp, sweep = read_wrdata(folder / f"code{code}_sweep.txt").vector(0)
    ref_temp, ref = read_wrdata(folder / f"code{code}_ref.txt").vector(0)
    if len(temp) != len(grid) or not np.allclose(temp, grid):
        raise BenchError(f"{folder}: code {code} sweep has {len(temp)} points, expected {len(grid)}")
    if len(ref) != 1 or not np.isclose(ref_temp[0], REF_C):
        raise BenchError(f"{folder}: code {code} has no point at {REF_C:g} C")
    order = np.argsort(np.append(temp, REF_C))
    return np.append(temp, REF_C)[order], np.append(sweep, ref)[order]


def slope_uv_per_k(temp, vref):
    return np.polyfit(temp, vref, 1)[0] * 1e6


def run_sample(seed, bench, spiceinit, folder, vdd):
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("code*.txt"):
        stale.unlink()
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "sample.cir").write_text(sample_deck(seed, bench, vdd))

    env = dict(os.environ, PDK=KIT)
    with open(folder / "ngspice.out", "w") as out, open(folder / "ngspice.err", "w") as err:
        process = subprocess.Popen(
            ["ngspice", "-b", "sample.cir"], cwd=folder, stdout=out, stderr=err, env=env
        )
        # wait4 gives the cpu time of this one process while the other job runs
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    singular = check_log(folder, seed, process.returncode)

    grid = np.arange(COLD_C, HOT_C + SWEEP_STEP_C / 2, SWEEP_STEP_C)
    traces = {code: read_code(folder, code, grid) for code in CODES}
    temp = traces[MID_CODE][0]
    cold = temp == COLD_C
    hot = temp == HOT_C

    slopes = [slope_uv_per_k(*traces[code]) for code in CODES]
    tc = [box_tc_ppm(*traces[code], t_ref=REF_C) for code in CODES]
    v_cold = [traces[code][1][cold][0] for code in CODES]
    v_hot = [traces[code][1][hot][0] for code in CODES]
    v_ref = [traces[code][1][temp == REF_C][0] for code in CODES]
    picked = two_temperature_pick(list(CODES), v_cold, v_hot)
    best = best_code(list(CODES), tc)
    rising, _ = steps_ok(list(CODES), v_ref)

    return {
        "seed": seed,
        "slope4": slopes[MID_CODE],
        "step_slope": np.polyfit(list(CODES), slopes, 1)[0],
        "picked": picked,
        "tc_picked": tc[picked],
        "best": best,
        "tc_best": tc[best],
        "vref27": v_ref[MID_CODE],
        "rising": rising,
        "singular": singular,
        "cpu_s": usage.ru_utime + usage.ru_stime,
    }


def parse_seeds(text):
    seeds = []
    for part in text.split(","):
        first, _, last = part.partition("-")
        seeds.extend(range(int(first), int(last or first) + 1))
    if len(set(seeds)) != len(seeds) or not seeds:
        raise argparse.ArgumentTypeError(f"seed list {text!r} is empty or repeats a seed")
    return seeds


def sample_or_fault(seed, benches, spiceinit, run_dir, vdd):
    folder = run_dir / f"seed_{seed:02d}"
    for attempt, bench in enumerate(benches):
        try:
            result = run_sample(seed, bench, spiceinit, folder / f"options_{attempt}", vdd)
            return result | {"options": attempt}
        except ConvergenceError as error:
            print(f"{seed:4d} no convergence with {SPICE_OPTIONS[attempt]}, {error}", flush=True)
        except (BenchError, MeasureError) as error:
            return {"seed": seed, "fault": str(error)}
    return {"seed": seed, "fault": "no option set converged"}


def prepare(args, parser):
    kit = kit_paths()
    subprocess.run(["make", "-s", "-f", "logic/logic.mk", "decoder"], cwd=ROOT, check=True)
    project_tca = (ROOT / "ip/wt_tca.sp").read_text()
    if args.step is None:
        args.step = project_step(project_tca)
    if args.step <= 0 or args.step % 4:
        parser.error("--step must be a positive multiple of 4")

    # every sample reads the same netlists, even while ip/ is being edited
    name = f"i1_{args.step}" if args.corner == "slow" else f"i1_{args.step}_{args.corner}"
    run_dir = (args.run_dir / name).resolve()
    netlists = run_dir / "netlists"
    netlists.mkdir(parents=True, exist_ok=True)
    core = []
    for source in [ROOT / "ip" / name for name in CORE_FILES] + [ROOT / "build/wt_decoder.sp"]:
        core.append(netlists / source.name)
        shutil.copy(source, core[-1])
    tca = netlists / "wt_tca.sp"
    tca.write_text(resize_tca(project_tca, args.step, args.step // 4))
    benches = []
    for attempt, options in enumerate(SPICE_OPTIONS):
        benches.append(run_dir / f"bench_{attempt}.cir")
        benches[-1].write_text(bench_deck(kit["cells"], core, tca, options, CORNERS[args.corner]))
    return run_dir, benches, kit["spiceinit"]


def print_sample(result):
    if "fault" in result:
        print(f"{result['seed']:4d} FAILED {result['fault']}", flush=True)
        return
    note = "" if result["rising"] else "  vref not rising with code at 27 C"
    note += f"  options {result['options']}" if result["options"] else ""
    print(f"{result['seed']:4d} {result['slope4']:9.3f} {result['step_slope']:7.3f} "
          f"{result['picked']:4d} {result['tc_picked']:7.2f} {result['best']:4d} "
          f"{result['tc_best']:7.2f} {result['vref27'] * 1e3:8.3f} "
          f"{result['cpu_s']:6.2f}{note}", flush=True)


def summary(results, faults):
    column = {key: np.array([result[key] for result in results]) for key in results[0]}
    count = len(results) + len(faults)
    passed = int(np.count_nonzero(column["tc_picked"] <= TC_LIMIT_PPM))
    sigma = (lambda values: np.std(values, ddof=1)) if len(results) > 1 else (lambda values: 0.0)
    slope_mean, slope_sigma = np.mean(column["slope4"]), sigma(column["slope4"])
    step = np.mean(column["step_slope"])
    low, high = -3 * step, 4 * step

    print()
    print(f"yield at {TC_LIMIT_PPM:g} ppm/C: {passed} of {count} ({passed / count:.1%}), "
          f"a failed sample counts as failing")
    print(f"picked tc: worst {column['tc_picked'].max():.2f} ppm/C, "
          f"mean {np.mean(column['tc_picked']):.2f} ppm/C")
    print(f"best tc: worst {column['tc_best'].max():.2f} ppm/C, "
          f"picked code off the best in {np.count_nonzero(column['picked'] != column['best'])} samples")
    print(f"code-4 slope: mean {slope_mean:.3f} uV/K, sigma {slope_sigma:.3f} uV/K, "
          f"from {column['slope4'].min():.3f} to {column['slope4'].max():.3f} uV/K")
    print(f"vref at 27 C, code 4: mean {np.mean(column['vref27']) * 1e3:.3f} mV, "
          f"sigma {sigma(column['vref27']) * 1e3:.3f} mV")
    print(f"slope per step: {step:.3f} uV/K, sigma {sigma(column['step_slope']):.3f} uV/K")

    # code k leaves slope4 + (k - 4) * step, so codes 0 to 7 null a code-4 slope from -3 to +4 steps
    print(f"code-4 slope nulled by codes 0 to 7: {low:.3f} to {high:.3f} uV/K, "
          f"mean - 3 sigma is {(slope_mean - 3 * slope_sigma - low) / step:.2f} steps inside, "
          f"mean + 3 sigma {(high - slope_mean - 3 * slope_sigma) / step:.2f} steps inside")
    print("picked codes: " + " ".join(
        f"{code}:{np.count_nonzero(column['picked'] == code)}" for code in CODES))
    for attempt, options in enumerate(SPICE_OPTIONS):
        seeds = [str(seed) for seed, used in zip(column["seed"], column["options"]) if used == attempt]
        listed = f", seeds {' '.join(seeds)}" if attempt and seeds else ""
        print(f"options {attempt} ({options}): {len(seeds)} samples{listed}")
    print(f"samples with a singular-matrix warning: {np.count_nonzero(column['singular'])} of {count}")
    print(f"cpu per sample: mean {np.mean(column['cpu_s']):.2f} s, max {column['cpu_s'].max():.2f} s")
    for fault in faults:
        print(f"FAILED seed {fault['seed']}: {fault['fault']}", file=sys.stderr)


def main():
    parser = argparse.ArgumentParser(description="Mismatch Monte Carlo of the trim step.")
    parser.add_argument("--step", type=int,
                        help="step is i1/STEP, STEP a multiple of 4, by default the one of ip/wt_tca.sp")
    parser.add_argument("--seeds", type=parse_seeds, default=parse_seeds("1-40"), help="for example 1-40")
    parser.add_argument("--corner", choices=CORNERS, default="slow")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "step_mc")
    args = parser.parse_args()
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}, the machine is shared")

    try:
        run_dir, benches, spiceinit = prepare(args, parser)
    except (BenchError, subprocess.CalledProcessError) as error:
        sys.exit(f"step_mc: {error}")

    print(f"step i1/{args.step}: {args.step} pmos units per add unit, "
          f"{args.step // 4} nmos units per subtract unit")
    corner = CORNERS[args.corner]
    print(f"{args.corner}: {corner['mos']}, {corner['res']}, {corner['hbt']}, {corner['cap']}, mismatch, "
          f"vdd {corner['vdd']} V, {len(args.seeds)} samples, in {run_dir}")
    print(f"{'seed':>4} {'slope4':>9} {'step':>7} {'pick':>4} {'tc_pick':>7} "
          f"{'best':>4} {'tc_best':>7} {'vref27':>8} {'cpu':>6}")
    print(f"{'':>4} {'uV/K':>9} {'uV/K':>7} {'':>4} {'ppm/C':>7} {'':>4} {'ppm/C':>7} "
          f"{'mV':>8} {'s':>6}")

    results, faults = [], []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for result in pool.map(lambda seed: sample_or_fault(seed, benches, spiceinit, run_dir, corner["vdd"]), args.seeds):
            print_sample(result)
            (faults if "fault" in result else results).append(result)

    if results:
        with open(run_dir / "samples.csv", "w") as table:
            keys = list(results[0])
            table.write(",".join(keys) + "\n")
            for result in results:
                table.write(",".join(str(result[key]) for key in keys) + "\n")
        summary(results, faults)
    if faults:
        sys.exit(f"step_mc: {len(faults)} of {len(args.seeds)} samples failed")


if __name__ == "__main__":
    main()
