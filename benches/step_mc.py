#!/usr/bin/env python3
import argparse
import csv
import importlib.util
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
sys.path.insert(0, str(ROOT / "benches"))

import runlog  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.trimpick import MID_CODE  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

KIT = "ihp-sg13g2"
COLD_C = -10.0
HOT_C = 90.0
SWEEP_STEP_C = 10.0
MAX_JOBS = 2

# code 8 gives the untrimmed slope, codes 0 and 15 the slope per subtract and add step
LOW_CODE = 0
HIGH_CODE = 15
RUN_CODES = (MID_CODE, LOW_CODE, HIGH_CODE)

# step products PARALLEL * SERIES, so steps of I1/48 to I1/80
CANDIDATES = (12, 14, 15, 16, 20)
SPARE_STEPS = 2

CORNERS = {
    "slow": {"mos": "mos_ss", "res": "res_wcs", "hbt": "hbt_wcs", "cap": "cap_wcs", "dio": "dio_ss", "vdd": 1.08},
    "tt": {"mos": "mos_tt", "res": "res_typ", "hbt": "hbt_typ", "cap": "cap_typ", "dio": "dio_tt", "vdd": 1.2},
    "fast": {"mos": "mos_ff", "res": "res_bcs", "hbt": "hbt_bcs", "cap": "cap_bcs", "dio": "dio_ff", "vdd": 1.32},
}

# gmin and source stepping fail at slow (NaN from the first iteration at mos_ss) and in some
# samples at tt, and a transient operating point chosen in a DC sweep stopped with a time step too
# small. So the nominal sample's operating point at each code comes from an op analysis by a 200 us
# transient from 0 V (or by source stepping where that fails), and every sweep starts with a
# Newton iteration from those node voltages.
# optran's first three fields switch that first iteration, gmin stepping and source stepping.
NODES_OPTIONS = "reltol=1e-4 method=gear"
CHOSEN_OPTRAN = "0 0 0 100n 200u 0"
SOURCE_STEPPING = ("reltol=1e-4 itl2=100", "0 0 1 0 10n 0")
VREF_NODESET = """* without a start on vref the first Newton steps drive the rhigh chains past their vmax
.nodeset v(vref)=0.55"""
SPICE_OPTIONS = (
    ("reltol=1e-4 itl2=100", "1 0 1"),
    ("reltol=1e-4 itl2=500", "1 1 1"),
    ("reltol=1e-4 itl2=500 pivrel=1e-5", "1 1 1"),
    ("reltol=1e-4 itl2=500 gmin=1e-11", "1 1 1"),
)
NODE = re.compile(r"^(\S+) = (\S+)$")

CORE_FILES = (
    "waver_trim.sp",
    "wt_core.sp",
    "wt_ptat.sp",
    "wt_bias.sp",
    "wt_ctat.sp",
    "wt_out.sp",
    "wt_startup.sp",
)

FAULT = re.compile(
    r"transient op|could not be simulated|simulation\(s\) aborted|dc solution failed"
    r"|timestep too small|trouble with node|no convergence|^\s*error",
    re.IGNORECASE | re.MULTILINE,
)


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


def tca_module():
    spec = importlib.util.spec_from_file_location("wt_tca_copy", ROOT / "ip" / "wt_tca.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def tca_netlist(parallel=None, series=None):
    """wt_tca typed out with the given constants, and its step product."""
    module = tca_module()
    own = module.netlist()
    if own != (ROOT / "ip" / "wt_tca.sp").read_text():
        raise BenchError("ip/wt_tca.sp is not what ip/wt_tca.py types out")
    if parallel is not None:
        module.PARALLEL = parallel
    if series is not None:
        module.SERIES = series
    return module.netlist(), module.PARALLEL * module.SERIES


def code_sources(vdd):
    lines = ["vrst rst_drive 0 {vdd}".format(vdd=vdd), "rrst rst_drive rst_n 1k"]
    for bit in range(4):
        lines += [f"vcode{bit} code{bit}_drive 0 0", f"rcode{bit} code{bit}_drive code{bit} 1k"]
    return "\n".join(lines)


def bench_deck(cells, netlists, options, corner, mismatch, nodeset):
    section = "_mismatch" if mismatch else ""
    includes = "\n".join(f".include {path}" for path in [cells, *netlists])
    return f"""* waver_trim trim step monte carlo
.lib cornerMOSlv.lib {corner["mos"]}{section}
.lib cornerRES.lib {corner["res"]}{section}
.lib cornerHBT.lib {corner["hbt"]}{section}
.lib cornerCAP.lib {corner["cap"]}{section}
.lib cornerDIO.lib {corner["dio"]}
{includes}

vdd vdd 0 {corner["vdd"]}
vss vss 0 0

{code_sources(corner["vdd"])}

xdut vdd vss vref rst_n code0 code1 code2 code3 waver_trim

{nodeset}

.option {options}
.end
"""


def code_deck(seed, bench, vdd, code, steps):
    lines = [
        f"* waver_trim trim step monte carlo, seed {seed}, code {code}",
        ".control",
        "set num_threads=1",
        "set wr_vecnames",
    ]
    # the kit draws its mismatch while the netlist is parsed, so the seed is set ahead of source,
    # and every code of a seed draws the same sample
    if seed:
        lines.append(f"setseed {seed}")
    lines.append(f"source {bench}")
    # a step of 0 turns the transient operating point off, which never converged here and took
    # minutes to fail
    lines.append(f"optran {steps} 0 10n 0")
    lines += [f"alter vcode{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(4)]
    # the sweep starts hot, because the operating point from scratch at -10 C failed at tt
    lines += [f"dc temp {HOT_C:g} {COLD_C:g} {-SWEEP_STEP_C:g}", f"wrdata code{code}.txt v(vref)", ".endc", ".end", ""]
    return "\n".join(lines)


def check_log(folder, seed, returncode):
    text = (folder / "ngspice.out").read_text(errors="replace")
    text += (folder / "ngspice.err").read_text(errors="replace")
    faults = [line.strip() for line in text.splitlines() if "OSDI(debug)" not in line and FAULT.search(line)]
    if faults:
        shown = "\n  ".join(faults[:8])
        raise ConvergenceError(f"seed {seed}: operating point failed, see {folder}\n  {shown}")
    if returncode != 0:
        raise BenchError(f"seed {seed}: ngspice exited with {returncode}, see {folder}")


def chord_slope(folder, code):
    """Slope of VREF between the two trim temperatures, uV/K."""
    temp, vref = read_wrdata(folder / f"code{code}.txt").vector("v(vref)")
    order = np.argsort(temp)
    temp, vref = temp[order], vref[order]
    points = int(round((HOT_C - COLD_C) / SWEEP_STEP_C)) + 1
    if len(temp) != points or not np.isclose(temp[0], COLD_C) or not np.isclose(temp[-1], HOT_C):
        raise BenchError(f"{folder}: code {code} sweep has {len(temp)} points, expected {points}")
    return (vref[-1] - vref[0]) / (HOT_C - COLD_C) * 1e6, vref


def run_code(seed, bench, steps, spiceinit, folder, vdd, code):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"code{code}.txt").unlink(missing_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "sample.cir").write_text(code_deck(seed, bench, vdd, code, steps))

    env = dict(os.environ, PDK=KIT)
    with open(folder / "ngspice.out", "w") as out, open(folder / "ngspice.err", "w") as err:
        process = subprocess.Popen(["ngspice", "-b", "sample.cir"], cwd=folder, stdout=out, stderr=err, env=env)
        # wait4 gives the cpu time of this process alone while the other job runs
        _, status, usage = os.wait4(process.pid, 0)
    check_log(folder, seed, os.waitstatus_to_exitcode(status))
    slope, vref = chord_slope(folder, code)
    return slope, vref, usage.ru_utime + usage.ru_stime


def sample_or_fault(seed, benches, spiceinit, folder, vdd, own_bench=None):
    """Slopes of one sample, each code through the option sets until one converges.

    When the first set fails, own_bench gives a bench that starts from the sample's own nodes,
    which runs with the first set before the sets with gmin stepping, because gmin stepping took
    about 25 s where the sample's own nodes took about 10 s.
    """
    slope, vref, cpu, used = {}, {}, 0.0, 0
    for code in RUN_CODES:
        tries = [(attempt, by_code[code], options) for attempt, (by_code, options) in enumerate(zip(benches, SPICE_OPTIONS))]
        if own_bench:
            tries.insert(1, (len(tries), None, SPICE_OPTIONS[0]))
        for attempt, bench, options in tries:
            place = folder / f"code{code}_options{attempt}"
            try:
                if bench is None:
                    bench, seconds = own_bench(seed, code, place / "nodes")
                    cpu += seconds
                slope[code], vref[code], seconds = run_code(seed, bench, options[1], spiceinit, place, vdd, code)
            except ConvergenceError as error:
                print(f"{seed:4d} code {code}: no convergence with {' '.join(options)}: {error}", flush=True)
                continue
            except (BenchError, MeasureError) as error:
                return {"seed": seed, "fault": str(error)}
            cpu += seconds
            used = max(used, attempt)
            break
        else:
            return {"seed": seed, "fault": f"code {code}: no option set converged"}
    return {
        "seed": seed,
        "slope8": slope[MID_CODE],
        "step_sub": (slope[MID_CODE] - slope[LOW_CODE]) / (MID_CODE - LOW_CODE),
        "step_add": (slope[HIGH_CODE] - slope[MID_CODE]) / (HIGH_CODE - MID_CODE),
        "vref_cold": vref[MID_CODE][0],
        "cpu_s": cpu,
        "options": used,
    }


def spare_steps(slope8, step_sub, step_add, scale):
    """Steps left below and above the code that nulls the untrimmed slope.

    scale multiplies the slope per step, so it is the product of the run over the candidate's.
    Code k adds (k - 8) steps, so a positive slope is nulled by subtract steps below code 8.
    """
    slope8, step_sub, step_add = (np.asarray(value, dtype=float) for value in (slope8, step_sub, step_add))
    step = np.where(slope8 >= 0, step_sub, step_add) * scale
    if np.any(step <= 0):
        raise MeasureError("the slope does not rise with the code")
    null_code = MID_CODE - slope8 / step
    return null_code - LOW_CODE, HIGH_CODE - null_code


def sample_nodes(benches, spiceinit, folder, vdd, code, seed=0):
    """Node voltages of a sample at the hot end, by the chosen transient operating point.

    When the transient fails (code 15 of the nominal sample at fast), source stepping follows.
    """
    folder.mkdir(parents=True, exist_ok=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    cpu = 0.0
    for attempt, (bench, (options, steps)) in enumerate(zip(benches, ((NODES_OPTIONS, CHOSEN_OPTRAN), SOURCE_STEPPING))):
        deck = folder / f"nodes_{attempt}.cir"
        lines = [
            f"* waver_trim nodes of seed {seed}, code {code}",
            ".control",
            "set num_threads=1",
            *([f"setseed {seed}"] if seed else []),
            f"source {bench}",
            f"option {options}",
            f"optran {steps}",
            *[f"alter vcode{bit} dc={vdd if code >> bit & 1 else 0}" for bit in range(4)],
            f"option temp={HOT_C:g}",
            "op",
            "print all > nodes.txt",
            ".endc",
            ".end",
            "",
        ]
        deck.write_text("\n".join(lines))
        (folder / "nodes.txt").unlink(missing_ok=True)
        log = folder / f"nodes_{attempt}.log"
        with open(log, "w") as out:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=out,
                                       stderr=subprocess.STDOUT, env=dict(os.environ, PDK=KIT))
            _, status, usage = os.wait4(process.pid, 0)
        cpu += usage.ru_utime + usage.ru_stime
        try:
            if os.waitstatus_to_exitcode(status) != 0:
                raise runlog.BenchError(f"ngspice exited with {os.waitstatus_to_exitcode(status)}, see {log}")
            runlog.check_log(log, deck=deck)
        except runlog.BenchError as error:
            print(f"{seed:4d} code {code}: no nodes with {options} {steps}: {error}", flush=True)
            continue
        return nodeset_of(folder / "nodes.txt", seed), cpu
    raise BenchError(f"code {code}: no operating point for the node voltages")


def nodeset_of(path, seed=0):
    """A .nodeset of every circuit node that ngspice printed, sources and device nodes left out."""
    if not path.is_file():
        raise BenchError(f"{path}: no node voltages of the nominal sample")
    sample = f"seed {seed}" if seed else "the nominal sample"
    lines = [f"* every node of {sample} at 90 C, where the first Newton iteration starts", ".nodeset"]
    for line in path.read_text().splitlines():
        match = NODE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if "#" in name or "(" in name or name in ("vdd", "vss") or name.endswith("_drive"):
            continue
        lines.append(f"+ v({name})={float(value):.6e}")
    if len(lines) < 10 or not any(line.startswith("+ v(vref)=") for line in lines):
        raise BenchError(f"{path}: too few node voltages or no vref")
    return "\n".join(lines)


def parse_seeds(text):
    seeds = []
    for part in text.split(","):
        first, _, last = part.partition("-")
        seeds.extend(range(int(first), int(last or first) + 1))
    if not seeds or len(set(seeds)) != len(seeds) or min(seeds) < 0:
        raise argparse.ArgumentTypeError(f"seed list {text!r} is empty, repeats a seed or is negative")
    return seeds


def parse_corners(text):
    corners = text.split(",")
    unknown = [corner for corner in corners if corner not in CORNERS]
    if unknown or not corners:
        raise argparse.ArgumentTypeError(f"unknown corners {unknown}, choose from {', '.join(CORNERS)}")
    return corners


def prepare(args, corner_name):
    kit = kit_paths()
    netlist, product = tca_netlist(args.parallel, args.series)
    name = f"{corner_name}_p{product}" + ("" if args.parallel is None and args.series is None else "_typed")
    run_dir = (args.run_dir / name).resolve()
    netlists = run_dir / "netlists"
    netlists.mkdir(parents=True, exist_ok=True)

    # every sample reads copies, so the record holds even while ip/ is edited
    copies = []
    for source in [ROOT / "ip" / file for file in CORE_FILES] + [ROOT / "build" / "wt_decoder.sp"]:
        if not source.is_file():
            raise BenchError(f"{source} not found")
        copies.append(netlists / source.name)
        shutil.copy(source, copies[-1])
    copies.append(netlists / "wt_tca.sp")
    copies[-1].write_text(netlist)

    corner = CORNERS[corner_name]
    # the transient operating point starts from 0 V on every node, so its decks have no .nodeset,
    # while source stepping failed at fast without one on vref
    plain = {}
    for mismatch in (False, True):
        kind = "mc" if mismatch else "nominal"
        plain[mismatch] = (run_dir / f"bench_nodes_{kind}.cir", run_dir / f"bench_nodes_{kind}_vref.cir")
        plain[mismatch][0].write_text(bench_deck(kit["cells"], copies, NODES_OPTIONS, corner, mismatch, ""))
        plain[mismatch][1].write_text(bench_deck(kit["cells"], copies, NODES_OPTIONS, corner, mismatch, VREF_NODESET))

    def benches_of(nodesets, mismatch):
        benches = []
        for attempt, (options, _) in enumerate(SPICE_OPTIONS):
            benches.append({})
            for code, nodeset in nodesets.items():
                name = f"bench_{'mc' if mismatch else 'nominal'}_code{code}_{attempt}.cir"
                benches[-1][code] = run_dir / name
                benches[-1][code].write_text(bench_deck(kit["cells"], copies, options, corner, mismatch, nodeset))
        return benches

    def own_bench(seed, code, folder):
        nodeset, seconds = sample_nodes(plain[True], kit["spiceinit"], folder, corner["vdd"], code, seed)
        path = folder / "bench.cir"
        path.write_text(bench_deck(kit["cells"], copies, SPICE_OPTIONS[0][0], corner, True, nodeset))
        return path, seconds

    return run_dir, plain[False], benches_of, own_bench, kit["spiceinit"], product


def print_sample(result):
    if "fault" in result:
        print(f"{result['seed']:4d} FAILED {result['fault']}", flush=True)
        return
    note = f"  options {result['options']}" if result["options"] else ""
    print(f"{result['seed']:4d} {result['slope8']:9.3f} {result['step_sub']:8.3f} {result['step_add']:8.3f} "
          f"{result['vref_cold'] * 1e3:8.3f} {result['cpu_s']:6.1f}{note}", flush=True)


def summary(corner_name, product, nominal, results):
    slope8 = np.array([result["slope8"] for result in results])
    step_sub = np.array([result["step_sub"] for result in results])
    step_add = np.array([result["step_add"] for result in results])
    cpu = np.array([result["cpu_s"] for result in results])
    row = {
        "corner": corner_name,
        "samples": len(results),
        "nominal_slope": nominal["slope8"],
        "nominal_step_sub": nominal["step_sub"],
        "nominal_step_add": nominal["step_add"],
        "mean": slope8.mean(),
        "sigma": slope8.std(ddof=1) if len(slope8) > 1 else 0.0,
        "lowest": slope8.min(),
        "highest": slope8.max(),
        "step_sub": step_sub.mean(),
        "step_add": step_add.mean(),
        "cpu_mean": cpu.mean(),
        "cpu_max": cpu.max(),
    }
    for candidate in CANDIDATES:
        low, high = spare_steps(slope8, step_sub, step_add, product / candidate)
        row[f"low_{candidate}"] = low.min()
        row[f"high_{candidate}"] = high.min()

    print()
    print(f"{corner_name}, nominal sample: code-8 slope {nominal['slope8']:.3f} uV/K, "
          f"slope per step {nominal['step_sub']:.3f} (subtract) and {nominal['step_add']:.3f} uV/K (add)")
    print(f"{corner_name}, {len(results)} samples: code-8 slope mean {row['mean']:.3f} uV/K, "
          f"sigma {row['sigma']:.3f}, lowest {row['lowest']:.3f}, highest {row['highest']:.3f}")
    print(f"slope per step at I1/{4 * product}: subtract {row['step_sub']:.3f} uV/K "
          f"(sigma {step_sub.std(ddof=1) if len(results) > 1 else 0.0:.3f}), "
          f"add {row['step_add']:.3f} uV/K (sigma {step_add.std(ddof=1) if len(results) > 1 else 0.0:.3f})")
    for candidate in CANDIDATES:
        low, high = row[f"low_{candidate}"], row[f"high_{candidate}"]
        verdict = "holds" if min(low, high) >= SPARE_STEPS else "short"
        print(f"I1/{4 * candidate}: worst sample leaves {low:.2f} steps below and {high:.2f} above, {verdict}")
    print(f"cpu per sample: mean {row['cpu_mean']:.1f} s, max {row['cpu_max']:.1f} s")
    return row


def run_corner(args, corner_name):
    run_dir, plain, benches_of, own_bench, spiceinit, product = prepare(args, corner_name)
    vdd = CORNERS[corner_name]["vdd"]
    print(f"{corner_name}: {', '.join(CORNERS[corner_name][key] for key in ('mos', 'res', 'hbt', 'cap'))}, "
          f"vdd {vdd} V, step I1/{4 * product}, in {run_dir}")
    print(f"{'seed':>4} {'slope8':>9} {'sub':>8} {'add':>8} {'vref-10':>8} {'cpu':>6}")
    print(f"{'':>4} {'uV/K':>9} {'uV/K':>8} {'uV/K':>8} {'mV':>8} {'s':>6}")

    # seed 0 is the nominal sample, run from the sections without mismatch
    nodesets, nodes_cpu = {}, 0.0
    try:
        for code in RUN_CODES:
            nodesets[code], seconds = sample_nodes(plain, spiceinit, run_dir / "nodes" / f"code{code}", vdd, code)
            nodes_cpu += seconds
    except BenchError as error:
        return None, [{"seed": 0, "fault": str(error)}]
    print(f"nodes of the nominal sample: {nodes_cpu:.1f} s of cpu")
    nominal = sample_or_fault(0, benches_of(nodesets, False), spiceinit, run_dir / "nominal", vdd)
    print_sample(nominal)
    if "fault" in nominal:
        return None, [nominal]
    benches = benches_of(nodesets, True)

    def one(seed):
        return sample_or_fault(seed, benches, spiceinit, run_dir / f"seed_{seed:02d}", vdd, own_bench)

    results, faults = [], []
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for result in pool.map(one, args.seeds):
            print_sample(result)
            (faults if "fault" in result else results).append(result)

    rows = [nominal] + results
    with open(run_dir / "samples.csv", "w", newline="") as table:
        writer = csv.DictWriter(table, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    if not results:
        return None, faults
    return summary(corner_name, product, nominal, results), faults


def main():
    parser = argparse.ArgumentParser(description="Mismatch Monte Carlo of the trim step.")
    parser.add_argument("--corners", type=parse_corners, default=list(CORNERS), help="for example slow,tt")
    parser.add_argument("--seeds", type=parse_seeds, default=parse_seeds("1-40"), help="for example 1-40")
    parser.add_argument("--parallel", type=int, help="PARALLEL of a typed-out wt_tca, default that of ip/wt_tca.py")
    parser.add_argument("--series", type=int, help="SERIES of a typed-out wt_tca, default that of ip/wt_tca.py")
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    parser.add_argument("--run-dir", type=Path, default=ROOT / "build" / "step_mc")
    args = parser.parse_args()
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}, the machine is shared")
    if 0 in args.seeds:
        parser.error("seed 0 is the nominal sample, which every run makes")

    rows, faults = [], []
    try:
        for corner_name in args.corners:
            row, failed = run_corner(args, corner_name)
            faults += [fault | {"corner": corner_name} for fault in failed]
            if row:
                rows.append(row)
            print(flush=True)
    except (BenchError, MeasureError) as error:
        sys.exit(f"step_mc: {error}")

    if rows:
        print("spare steps of the worst sample, below and above:")
        print(f"{'corner':>6} " + " ".join(f"{'I1/' + str(4 * candidate):>13}" for candidate in CANDIDATES))
        for row in rows:
            cells = [f"{row[f'low_{c}']:6.2f} {row[f'high_{c}']:6.2f}" for c in CANDIDATES]
            print(f"{row['corner']:>6} " + " ".join(cells))
        held = [c for c in CANDIDATES if all(min(row[f"low_{c}"], row[f"high_{c}"]) >= SPARE_STEPS for row in rows)]
        if held and not faults and len(rows) == len(args.corners):
            print(f"smallest step with {SPARE_STEPS} spare steps at each end at every corner: I1/{4 * max(held)}")
        else:
            print(f"no candidate step leaves {SPARE_STEPS} spare steps at each end at every corner run")
    for fault in faults:
        print(f"FAILED {fault['corner']} seed {fault['seed']}: {fault['fault']}", file=sys.stderr)
    if faults:
        sys.exit(f"step_mc: {len(faults)} samples failed")


if __name__ == "__main__":
    main()
