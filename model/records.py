#!/usr/bin/env python3
"""Records of the real-number model that are too long for CI: VREF over temperature and trim yield."""

import argparse
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor, ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import runlog  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.boxtc import box_tc_ppm  # noqa: E402
from measure.modelfit import read_parameters, worst_difference, write_parameters  # noqa: E402
from measure.trimpick import two_temperature_pick  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402
from model import block_parameters  # noqa: E402
from trim import write_init  # noqa: E402

SOURCES = ("model/waver_trim_model.sv", "logic/wt_decoder.sv", "model/trim_tb.sv")
CORNERS = {"tt": 1.2, "slow": 1.08, "fast": 1.32}
TEMPS = np.arange(-10.0, 90.5, 1.0)
T_REF = 27.0
TC_LIMIT = 50.0
CURVE_LIMITS = (10.0, 15.0, 20.0, 25.0, 30.0, 40.0, 50.0)
MAX_JOBS = 3
DRAW_SEED = 1

# the kit's mismatch sections, as signoff names them for a sample at the slow corner
MISMATCH = re.compile(r"^(\.lib \S+ (?:mos_\w+|res_\w+|cap_\w+|hbt_\w+))$", re.MULTILINE)


class RecordError(RuntimeError):
    pass


def compile_model(folder):
    binary = folder / "trim.vvp"
    done = subprocess.run(
        ["iverilog", "-g2012", "-o", str(binary), *(str(ROOT / source) for source in SOURCES)],
        capture_output=True, text=True,
    )
    if done.returncode != 0:
        raise RecordError(f"iverilog failed: {done.stderr.strip()}")
    return binary


def model_curves(binary, params, vdd):
    """{bits: array [code, temperature]} of VREF for the 3-bit and the half-step 4-bit trim."""
    done = subprocess.run(
        ["vvp", "-n", str(binary), f"+model_params={params}", f"+vdd={vdd}"], capture_output=True, text=True
    )
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr:
        raise RecordError(f"the model run with {params} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    curves = {"bits3": np.full((8, TEMPS.size), np.nan), "bits4": np.full((16, TEMPS.size), np.nan)}
    for line in done.stdout.splitlines():
        tokens = line.split()
        if tokens and tokens[0] in curves:
            curves[tokens[0]][int(tokens[1]), int(tokens[2]) + 10] = float(tokens[3])
    for name, values in curves.items():
        if not np.all(np.isfinite(values)):
            raise RecordError(f"the model run with {params} left points of {name} unprinted")
    return curves


def trimmed(curve):
    """Code picked at -10 and 90 C, and its box TC."""
    codes = list(range(curve.shape[0]))
    pick = two_temperature_pick(codes, curve[:, 0], curve[:, -1], expected=codes)
    return pick, box_tc_ppm(TEMPS, curve[pick], t_ref=T_REF)


# VREF over temperature


def vref_record(args):
    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = compile_model(folder)
    print("VREF of the model over -10 to 90 C in 1 C steps, each corner's parameters from the model bench")
    for corner, corner_vdd in CORNERS.items():
        place = args.sim / "spec" / "model" / corner
        params = place / "model_params.txt"
        read_parameters(params)
        for vdd in sorted({corner_vdd, 1.08, 1.32}):
            curve = model_curves(binary, params, vdd)["bits3"]
            pick, tc = trimmed(curve)
            print(f"\n{corner}, {vdd:.2f} V: picked code {pick}, box TC {tc:.2f} ppm/C")
            print("code  vref(-10 C)  vref(27 C)  vref(90 C)  box TC     against the extracted core")
            for code in range(8):
                row = (f"{code:4d}  {curve[code, 0]:11.6f}  {curve[code, 37]:10.6f}  {curve[code, -1]:10.6f}"
                       f"  {box_tc_ppm(TEMPS, curve[code], t_ref=T_REF):6.2f} ppm/C")
                sweep = place / f"circuit_{vdd:.2f}" / f"sweep{code}.txt"
                if sweep.is_file():
                    temp, circuit = read_wrdata(sweep).vector("v(vref)")
                    order = np.argsort(temp)
                    if not np.allclose(temp[order], TEMPS, atol=1e-6):
                        raise RecordError(f"{sweep}: not the -10 to 90 C sweep in 1 C steps")
                    error, index = worst_difference(curve[code], circuit[order])
                    row += f"  {error * 1e3:.3f} mV worst, at {TEMPS[index]:g} C"
                print(row)
            np.savetxt(folder / f"vref_{corner}_{vdd:.2f}.txt", np.column_stack([TEMPS, curve.T]),
                       header="temp_c " + " ".join(f"code{code}" for code in range(8)), fmt="%.9g")


# trim yield


def sample_parameters(job):
    seed, header, folder = job
    folder.mkdir(parents=True, exist_ok=True)
    write_init(folder)
    try:
        params, _ = block_parameters(folder, header)
    except (runlog.BenchError, MeasureError) as error:
        return seed, None, str(error)
    write_parameters(folder / "model_params.txt", params)
    return seed, params, None


def parse_seeds(text):
    first, _, last = text.partition("-")
    seeds = list(range(int(first), int(last or first) + 1))
    if not seeds:
        raise argparse.ArgumentTypeError(f"no seeds in {text!r}")
    return seeds


def yield_record(args):
    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    nominal = (args.sim / "spec" / "model" / "slow" / "header.spice").read_text()
    if len(MISMATCH.findall(nominal)) != 5 or not re.search(r"\bseed=\d+", nominal):
        raise RecordError("the slow header of the model bench does not have the expected sections")

    # block simulations of the mismatch samples
    jobs = []
    for seed in args.seeds:
        place = folder / f"seed_{seed:02d}"
        place.mkdir(parents=True, exist_ok=True)
        header = place / "header.spice"
        header.write_text(re.sub(r"\bseed=\d+", f"seed={seed}", MISMATCH.sub(r"\1_mismatch", nominal)))
        jobs.append((seed, header, place))
    with ProcessPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(sample_parameters, jobs))
    failed = [(seed, error) for seed, _, error in results if error]
    for seed, error in failed:
        print(f"seed {seed}: {error}", file=sys.stderr)
    if failed:
        raise RecordError(f"{len(failed)} of {len(results)} block samples failed")
    names = list(results[0][1])
    table = np.array([[params[name] for name in names] for _, params, _ in results])

    # spread of the parameters, is_27 on a log scale
    # the draw is made on standardised columns, because the parameters span 23 decades and a
    # covariance in their own units loses the small ones to rounding
    log_column = names.index("is_27")
    table[:, log_column] = np.log(table[:, log_column])
    mean = table.mean(axis=0)
    sigma = table.std(axis=0, ddof=1)
    varies = sigma > 1e-12 * np.maximum(np.abs(mean), 1e-300)
    correlation = np.corrcoef((table[:, varies] - mean[varies]) / sigma[varies], rowvar=False)
    normal = np.random.default_rng(DRAW_SEED).multivariate_normal(
        np.zeros(correlation.shape[0]), correlation, size=args.samples, method="eigh")
    draws = np.tile(mean, (args.samples, 1))
    draws[:, varies] += normal * sigma[varies]
    draws[:, log_column] = np.exp(draws[:, log_column])
    table[:, log_column] = np.exp(table[:, log_column])

    binary = compile_model(folder)
    sets = folder / "draws"
    sets.mkdir(exist_ok=True)
    paths = []
    for index, row in enumerate(draws):
        path = sets / f"draw_{index:04d}.txt"
        write_parameters(path, dict(zip(names, row)))
        paths.append(path)
    block_paths = [folder / f"seed_{seed:02d}" / "model_params.txt" for seed in args.seeds]

    def figures(path):
        curves = model_curves(binary, path, CORNERS["slow"])
        untrimmed = box_tc_ppm(TEMPS, curves["bits3"][4], t_ref=T_REF)
        pick3, tc3 = trimmed(curves["bits3"])
        pick4, tc4 = trimmed(curves["bits4"])
        return untrimmed, pick3, tc3, pick4, tc4

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        drawn = np.array(list(pool.map(figures, paths)))
        blocks = np.array(list(pool.map(figures, block_paths)))
    np.savetxt(folder / "drawn.txt", drawn, fmt="%.6g", header="tc_code4_ppm code_3bit tc_3bit_ppm code_4bit tc_4bit_ppm")

    print(f"parameter spread from {len(args.seeds)} mismatch samples of the block simulations at slow, "
          f"{args.samples} sets drawn with seed {DRAW_SEED}, model at 1.08 V, -10 to 90 C in 1 C steps")
    print("\nparameter       mean           sigma (relative)")
    for column, name in enumerate(names):
        values = table[:, column]
        relative = np.std(values, ddof=1) / abs(np.mean(values)) if np.mean(values) else 0.0
        print(f"{name:14s}  {np.mean(values):13.6g}  {relative:.3g}")

    print("\nmodel runs                  samples  yield at 50 ppm/C  TC, mean and sigma  90 % below  worst")
    for label, data in (("block samples, 3-bit", blocks), ("drawn sets, untrimmed", drawn),
                        ("drawn sets, 3-bit", drawn), ("drawn sets, 4-bit", drawn)):
        column = {"untrimmed": 0, "4-bit": 4}.get(label.split(", ")[1], 2)
        tc = data[:, column]
        passed = int(np.count_nonzero(tc <= TC_LIMIT))
        print(f"{label:26s}  {len(tc):7d}  {passed:5d} ({passed / len(tc):6.1%})"
              f"  {np.mean(tc):6.2f}, {np.std(tc, ddof=1):5.2f} ppm/C  {np.percentile(tc, 90):6.2f}  {tc.max():6.2f}")

    print("\nshare of the drawn sets at or under a TC limit")
    print("limit (ppm/C)  " + "  ".join(f"{limit:6g}" for limit in CURVE_LIMITS))
    for label, column in (("untrimmed", 0), ("3-bit", 2), ("4-bit", 4)):
        shares = [np.count_nonzero(drawn[:, column] <= limit) / len(drawn) for limit in CURVE_LIMITS]
        print(f"{label:13s}  " + "  ".join(f"{share:6.1%}" for share in shares))
    print("\npicked codes, 3-bit: " + " ".join(
        f"{code}:{np.count_nonzero(drawn[:, 1] == code)}" for code in range(8)))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=("vref", "yield"))
    parser.add_argument("--sim", type=Path, required=True, help="--out folder of the model bench at tt, slow and fast")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--seeds", type=parse_seeds, default=parse_seeds("1-40"))
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--jobs", type=int, default=MAX_JOBS)
    args = parser.parse_args()
    if not 1 <= args.jobs <= MAX_JOBS:
        parser.error(f"--jobs must be 1 to {MAX_JOBS}, the machine is shared")
    try:
        (vref_record if args.record == "vref" else yield_record)(args)
    except (RecordError, MeasureError, runlog.BenchError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
