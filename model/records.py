#!/usr/bin/env python3
"""Records of the real-number model that are too long for CI: VREF over temperature and trim yield."""

import argparse
import re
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
from measure.boxtc import box_tc_ppm  # noqa: E402
from measure.modelfit import read_parameters, worst_difference, write_parameters  # noqa: E402
from measure.trimpick import two_temperature_pick  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402
from model import CODES, block_decks, block_parameters, block_tasks, run_all, write_init  # noqa: E402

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
    """VREF of the model, array [code, temperature]."""
    done = subprocess.run(
        ["vvp", "-n", str(binary), f"+model_params={params}", f"+vdd={vdd}"], capture_output=True, text=True
    )
    if done.returncode != 0 or "FATAL" in done.stdout + done.stderr or "WARNING" in done.stdout + done.stderr:
        raise RecordError(f"the model run with {params} failed: {(done.stdout + done.stderr).strip()[-400:]}")
    curve = np.full((len(CODES), TEMPS.size), np.nan)
    for line in done.stdout.splitlines():
        tokens = line.split()
        if tokens and tokens[0] == "vref":
            curve[int(tokens[1]), int(tokens[2]) + 10] = float(tokens[3])
    if not np.all(np.isfinite(curve)):
        raise RecordError(f"the model run with {params} left points unprinted")
    return curve


def trimmed(curve):
    """Code picked at -10 and 90 C, and its box TC."""
    codes = list(range(curve.shape[0]))
    pick = two_temperature_pick(codes, curve[:, 0], curve[:, -1], expected=codes)
    return pick, box_tc_ppm(TEMPS, curve[pick], t_ref=T_REF)


# VREF over temperature


def circuit_curves(place):
    """{vdd: array [code, temperature]} of the whole circuit from the model bench's code sweeps."""
    curves = {vdd: np.full((len(CODES), TEMPS.size), np.nan) for vdd in (1.32, 1.08)}
    for code in CODES:
        sweep = place / f"code{code}_temps.txt"
        if not sweep.is_file():
            raise RecordError(f"{sweep}: not found")
        data = read_wrdata(sweep)
        if data.scale.size != TEMPS.size or not np.allclose(data.scale, TEMPS[::-1], atol=1e-9):
            raise RecordError(f"{sweep}: not a sweep from {TEMPS[-1]:g} to {TEMPS[0]:g} C in 1 C steps")
        curves[1.32][code] = data.vector("v(vref_hi)")[1][::-1]
        curves[1.08][code] = data.vector("v(vref_lo)")[1][::-1]
    return curves


def vref_record(args):
    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = compile_model(folder)
    print("VREF of the model over -10 to 90 C in 1 C steps, each corner's parameters from the model bench")
    for corner in CORNERS:
        place = args.sim / "spec" / "model" / corner
        params = place / "model_params.txt"
        read_parameters(params)
        circuit = circuit_curves(place)
        for vdd in (1.08, 1.32):
            curve = model_curves(binary, params, vdd)
            pick, tc = trimmed(curve)
            print(f"\n{corner}, {vdd:.2f} V: picked code {pick}, box TC {tc:.2f} ppm/C")
            print("code  vref(-10 C)  vref(27 C)  vref(90 C)  box TC        against the whole circuit")
            for code in CODES:
                error, index = worst_difference(curve[code], circuit[vdd][code])
                print(f"{code:4d}  {curve[code, 0]:11.6f}  {curve[code, 37]:10.6f}  {curve[code, -1]:10.6f}"
                      f"  {box_tc_ppm(TEMPS, curve[code], t_ref=T_REF):6.2f} ppm/C  {error * 1e3:.3f} mV worst,"
                      f" at {TEMPS[index]:g} C")
            np.savetxt(folder / f"vref_{corner}_{vdd:.2f}.txt", np.column_stack([TEMPS, curve.T]),
                       header="temp_c " + " ".join(f"code{code}" for code in CODES), fmt="%.9g")


# trim yield


def sample_parameters(seed, header, folder):
    folder.mkdir(parents=True, exist_ok=True)
    write_init(folder)
    try:
        decks = block_decks(header)
        results = run_all(block_tasks(folder, decks))
        params, _ = block_parameters([results[name][0] for name, *_ in decks])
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

    # block simulations of the mismatch samples, one after the other, each with its decks two at a time
    results = []
    for seed in args.seeds:
        place = folder / f"seed_{seed:02d}"
        place.mkdir(parents=True, exist_ok=True)
        header = place / "header.spice"
        header.write_text(re.sub(r"\bseed=\d+", f"seed={seed}", MISMATCH.sub(r"\1_mismatch", nominal)))
        results.append(sample_parameters(seed, header, place))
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
        curve = model_curves(binary, path, CORNERS["slow"])
        pick, tc = trimmed(curve)
        return box_tc_ppm(TEMPS, curve[8], t_ref=T_REF), pick, tc

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        drawn = np.array(list(pool.map(figures, paths)))
        blocks = np.array(list(pool.map(figures, block_paths)))
    np.savetxt(folder / "drawn.txt", drawn, fmt="%.6g", header="tc_code8_ppm code tc_ppm")

    print(f"parameter spread from {len(args.seeds)} mismatch samples of the block simulations at slow, "
          f"{args.samples} sets drawn with seed {DRAW_SEED}, model at 1.08 V, -10 to 90 C in 1 C steps")
    print("\nparameter       mean           sigma (relative)")
    for column, name in enumerate(names):
        if "_share_" in name:
            continue
        values = table[:, column]
        relative = np.std(values, ddof=1) / abs(np.mean(values)) if np.mean(values) else 0.0
        print(f"{name:14s}  {np.mean(values):13.6g}  {relative:.3g}")

    print("\nmodel runs                  samples  yield at 50 ppm/C  TC, mean and sigma  90 % below  worst")
    for label, data, column in (("block samples, trimmed", blocks, 2), ("drawn sets, untrimmed", drawn, 0),
                                ("drawn sets, trimmed", drawn, 2)):
        tc = data[:, column]
        passed = int(np.count_nonzero(tc <= TC_LIMIT))
        print(f"{label:26s}  {len(tc):7d}  {passed:5d} ({passed / len(tc):6.1%})"
              f"  {np.mean(tc):6.2f}, {np.std(tc, ddof=1):5.2f} ppm/C  {np.percentile(tc, 90):6.2f}  {tc.max():6.2f}")

    print("\nshare of the drawn sets at or under a TC limit")
    print("limit (ppm/C)  " + "  ".join(f"{limit:6g}" for limit in CURVE_LIMITS))
    for label, column in (("untrimmed", 0), ("trimmed", 2)):
        shares = [np.count_nonzero(drawn[:, column] <= limit) / len(drawn) for limit in CURVE_LIMITS]
        print(f"{label:13s}  " + "  ".join(f"{share:6.1%}" for share in shares))
    print("\npicked codes: " + " ".join(f"{code}:{np.count_nonzero(drawn[:, 1] == code)}" for code in CODES))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record", choices=("vref", "yield"))
    parser.add_argument("--sim", type=Path, required=True, help="--out folder of the model bench at tt, slow and fast")
    parser.add_argument("--out", type=Path, required=True)
    parser.add_argument("--seeds", type=parse_seeds, default=parse_seeds("1-40"))
    parser.add_argument("--samples", type=int, default=1000)
    parser.add_argument("--jobs", type=int, default=MAX_JOBS, help="model runs at a time")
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
