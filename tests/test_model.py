"""The real-number model against hand-solved node voltages, in Icarus."""

import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.modelfit import write_parameters  # noqa: E402

CASES = ROOT / "tests" / "cases"
SOURCES = [ROOT / "model" / "waver_trim_model.sv", ROOT / "logic" / "wt_decoder.sv", CASES / "model_points_tb.sv"]
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
LINE_POINTS = 67
LINE_STEP = 0.02
SUPPLY_POINTS = 34
SUPPLY_STEP = 0.04
HEAD_POINTS = 26
HEAD_STEP = 0.02
LINES = ("core", "add", "sub")
SURFACES = ("out", "ctat")
TEMPS = ("cold", "nom", "hot")
INVALID = -1.0
WARNING = re.compile(r"WARNING: \S+waver_trim_model\.sv:\d+: waver_trim_model: (.*)")

# R2 open, so I5 = 0, VE = nf·VT·ln(1 + S2·I1/IS) and VR = R1·(S1 + trim)·I1
OPEN_R2 = {
    "i1_27": 1e-6, "i1_tc1": 0.01, "i1_tc2": 0.0, "i1_tc3": 0.0, "i1_line": 0.5, "vdd_nom": 1.2,
    "s1": 2.0, "s1_tc1": 0.0, "s1_line": 0.0, "s2": 2.0, "s2_tc1": 0.0, "s2_line": 0.0,
    "is_27": 1e-17, "nf": 1.0, "xti": 3.0, "eg": 1.1,
    "r1_27": 250e3, "r1_tc1": 0.0, "r1_tc2": 0.0, "r2_27": 1e18, "r2_tc1": 0.0, "r2_tc2": 0.0,
    "istep_add": 0.03125, "istep_add_tc1": 0.0, "istep_add_tc2": 0.0,
    "istep_sub": 0.025, "istep_sub_tc1": 0.0, "istep_sub_tc2": 0.0,
    "vdd_max": 1.32, "temp_min": -10.0, "temp_max": 90.0,
}

# a typical set with every coefficient non-zero
LOADED = dict(
    OPEN_R2, i1_27=4.7e-7, i1_tc1=0.0054, i1_tc2=1.1e-5, i1_tc3=1.8e-8, i1_line=6.6e-4,
    s1=2.0, s1_tc1=1.3e-6, s1_line=1.4e-4, s2=2.0, s2_tc1=1.6e-6, s2_line=2.7e-4,
    is_27=1.3e-17, nf=1.027, xti=4.0, eg=0.985,
    r1_27=448e3, r1_tc1=-2.3e-3, r1_tc2=2.1e-6, r2_27=389e3, r2_tc1=-2.3e-3, r2_tc2=2.1e-6,
    istep_add=0.0163, istep_add_tc1=4e-5, istep_add_tc2=8e-7,
    istep_sub=0.0152, istep_sub_tc1=-7e-4, istep_sub_tc2=-1e-7,
)

def ramp(start, width, points=LINE_POINTS, step=LINE_STEP):
    """Share rising linearly from 0 at start to 1 at start + width."""
    return np.clip((step * np.arange(points) - start) / width, 0.0, 1.0)


def surface(start, width):
    """A mirror's share against headroom alone, the same at every supply."""
    return np.tile(ramp(start, width, HEAD_POINTS, HEAD_STEP), (SUPPLY_POINTS, 1))


SATURATED_LINE = ramp(0.0, LINE_STEP)
SATURATED_SURFACE = surface(0.0, HEAD_STEP)


def parameter_file(folder, scalars, shares=None, drop=None):
    """shares maps a branch, or (branch, temperature), to its table; the rest are saturated."""
    values = dict(scalars)
    shares = shares or {}
    for temp in TEMPS:
        for name in LINES:
            table = shares.get((name, temp), shares.get(name, SATURATED_LINE))
            values.update({f"{name}_{temp}_{index}": value for index, value in enumerate(table)})
        for name in SURFACES:
            table = shares.get((name, temp), shares.get(name, SATURATED_SURFACE))
            values.update({f"{name}_{temp}_{row}_{column}": value
                           for row, line in enumerate(table) for column, value in enumerate(line)})
    if drop:
        del values[drop]
    path = folder / "params.txt"
    write_parameters(path, values)
    return path


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "model.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(path), *map(str, SOURCES)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return path


def run(binary, params=None):
    arguments = ["vvp", "-n", str(binary)]
    if params is not None:
        arguments.append(f"+model_params={params}")
    return subprocess.run(arguments, capture_output=True, text=True)


def points(binary, params=None):
    """{(rst_n, code, temp, vdd): vref} for the known inputs, the unknown ones in order, the warnings."""
    done = run(binary, params)
    assert done.returncode == 0 and "FATAL" not in done.stdout + done.stderr, done.stdout + done.stderr
    values, invalid, warnings = {}, [], []
    for line in done.stdout.splitlines():
        tokens = line.split()
        if tokens and tokens[0] == "point":
            key = (tokens[1], tokens[2], float(tokens[3]), float(tokens[4]))
            if re.fullmatch(r"[01]", tokens[1]) and re.fullmatch(r"[01]{4}", tokens[2]):
                key = (int(tokens[1]), int(tokens[2], 2), key[2], key[3])
            values[key] = float(tokens[5])
        elif tokens and tokens[0] == "gate":
            invalid.append(float(tokens[1]))
        elif WARNING.match(line.strip()):
            warnings.append(WARNING.match(line.strip()).group(1))
    return values, invalid, warnings


def poly(value, delta, *coefficients):
    return value * (1.0 + sum(c * delta ** (k + 1) for k, c in enumerate(coefficients)))


def units(code):
    return max(code - 8, 0), max(8 - code, 0)


def solve(p, vdd, temp_c, code):
    """VR from the three node equations in saturation, VE found by bracketing."""
    dt = temp_c - 27.0
    kelvin = temp_c + 273.15
    ratio = kelvin / 300.15
    vt = BOLTZMANN * kelvin / CHARGE
    i1 = poly(p["i1_27"], dt, p["i1_tc1"], p["i1_tc2"], p["i1_tc3"]) * (1.0 + p["i1_line"] * (vdd - p["vdd_nom"]))
    i4 = p["s1"] * (1.0 + p["s1_line"] * (vdd - p["vdd_nom"]) + p["s1_tc1"] * dt) * i1
    source = p["s2"] * (1.0 + p["s2_line"] * (vdd - p["vdd_nom"]) + p["s2_tc1"] * dt) * i1
    adds, subs = units(code)
    trim = (adds * poly(p["istep_add"], dt, p["istep_add_tc1"], p["istep_add_tc2"])
            - subs * poly(p["istep_sub"], dt, p["istep_sub_tc1"], p["istep_sub_tc2"])) * i1
    saturation = p["is_27"] * ratio ** (p["xti"] / p["nf"]) * math.exp((ratio - 1.0) * p["eg"] / (p["nf"] * vt))
    r1 = poly(p["r1_27"], dt, p["r1_tc1"], p["r1_tc2"])
    r2 = poly(p["r2_27"], dt, p["r2_tc1"], p["r2_tc2"])

    def vr_of(ve):
        return (i4 + ve / r2 + trim) / (1.0 / r1 + 1.0 / r2)

    def misfit(ve):
        return ve - p["nf"] * vt * math.log(1.0 + (source - (ve - vr_of(ve)) / r2) / saturation)

    return vr_of(brentq(misfit, 0.3, 1.0, xtol=1e-15))


# VR = R1·S1·I1·(1 + trim), I1 = 1 uA·(1 + 0.01·dT)·(1 + 0.5·(vdd - 1.2)); one step is 1/64 of S1·I1 up
# and 1/80 down
OPEN_R2_POINTS = [
    ((1, 8, 27.0, 1.2), 0.5),
    ((1, 15, 27.0, 1.2), 0.5 * (1 + 7 / 64)),
    ((1, 9, 27.0, 1.2), 0.5 * (1 + 1 / 64)),
    ((1, 0, 27.0, 1.2), 0.5 * (1 - 8 / 80)),
    ((1, 7, 27.0, 1.2), 0.5 * (1 - 1 / 80)),
    ((1, 8, -10.0, 1.08), 0.5 * 0.63 * 0.94),
    ((1, 8, 90.0, 1.32), 0.5 * 1.63 * 1.06),
    ((1, 0, 90.0, 1.32), 0.45 * 1.63 * 1.06),
    # rst_n low forces code 8
    ((0, 0, 27.0, 1.2), 0.5),
    ((1, 8, 27.0, 0.0), 0.0),
]


@pytest.mark.parametrize("key, expected", OPEN_R2_POINTS, ids=[str(key) for key, _ in OPEN_R2_POINTS])
def test_open_r2_by_hand(binary, tmp_path, key, expected):
    values, _, _ = points(binary, parameter_file(tmp_path, OPEN_R2))
    assert values[key] == pytest.approx(expected, abs=1e-9)


def test_loaded_nodes_against_bracketed_solution(binary, tmp_path):
    values, _, _ = points(binary, parameter_file(tmp_path, LOADED))
    for code in range(16):
        for temp, vdd in ((27.0, 1.2), (-10.0, 1.08), (90.0, 1.32)):
            assert values[(1, code, temp, vdd)] == pytest.approx(solve(LOADED, vdd, temp, code), abs=1e-9), \
                (code, temp, vdd)
    # the steps have opposite signs and the subtract step is not the add step
    step_add = values[(1, 9, 27.0, 1.2)] - values[(1, 8, 27.0, 1.2)]
    step_sub = values[(1, 8, 27.0, 1.2)] - values[(1, 7, 27.0, 1.2)]
    assert 1e-3 < step_sub < step_add < 3e-3


def test_low_supply_follows_the_branch_compliance(binary, tmp_path):
    # R2 open, the core's share rising from 0.2 to 0.6 V, the output mirror's from 0 to 0.4 V of headroom:
    # VR = A·(vdd - VR)/0.4 with A = R1·S1·I1(vdd)·core share, so VR = A·vdd/(0.4 + A)
    shares = {"core": ramp(0.2, 0.4), "out": surface(0.0, 0.4)}
    values, _, _ = points(binary, parameter_file(tmp_path, OPEN_R2, shares))
    for m in range(0, 133, 4):
        vdd = m / 100.0
        share = min(max((vdd - 0.2) / 0.4, 0.0), 1.0)
        amplitude = 0.5 * (1.0 + 0.5 * (vdd - 1.2)) * share
        expected = amplitude * vdd / (0.4 + amplitude)
        if vdd - expected > 0.4:
            expected = amplitude
        assert values[(1, 8, 27.0, vdd)] == pytest.approx(expected, abs=1e-9), vdd


def test_compliance_between_the_table_temperatures(binary, tmp_path):
    # the core's share at 0.6 V is 0.25 at -10 C, 0.5 at 27 C and 1 at 90 C, linear in temperature between
    shares = {("core", "cold"): ramp(0.4, 0.8), ("core", "nom"): ramp(0.2, 0.8), ("core", "hot"): ramp(-0.2, 0.8)}
    values, _, _ = points(binary, parameter_file(tmp_path, OPEN_R2, shares))
    assert values[(1, 8, 27.0, 0.6)] == pytest.approx(0.5 * 0.7 * 0.5, abs=1e-9)
    assert values[(1, 8, 90.0, 0.6)] == pytest.approx(0.5 * 1.63 * 0.7 * 1.0, abs=1e-9)
    assert values[(1, 8, -10.0, 0.6)] == pytest.approx(0.5 * 0.63 * 0.7 * 0.25, abs=1e-9)


def test_output_mirror_follows_the_supply(binary, tmp_path):
    # R2 open, the output mirror's share 0.5 at 0.6 V of supply and 1 above 0.8 V, at any headroom
    table = np.ones((SUPPLY_POINTS, HEAD_POINTS))
    table[:16] = 0.5
    table[:, 0] = 0.0
    values, _, _ = points(binary, parameter_file(tmp_path, OPEN_R2, {"out": table}))
    assert values[(1, 8, 27.0, 0.6)] == pytest.approx(0.5 * 0.7 * 0.5, abs=1e-9)
    assert values[(1, 8, 27.0, 0.8)] == pytest.approx(0.5 * 0.8, abs=1e-9)


def test_vref_never_exceeds_the_supply(binary, tmp_path):
    # a thousand times the current would put VR at hundreds of volts without the mirror's compliance
    shares = {"out": surface(0.0, 0.04)}
    values, _, _ = points(binary, parameter_file(tmp_path, dict(OPEN_R2, i1_27=1e-3), shares))
    for (reset_n, code, temp, vdd), vref in values.items():
        if isinstance(code, int) and 0.0 <= vdd <= 1.32 and -10.0 <= temp <= 90.0:
            assert 0.0 <= vref <= vdd, (code, temp, vdd)
    assert values[(1, 8, 27.0, 1.2)] > 1.15


def test_unknown_code_and_reset_give_no_code(binary, tmp_path):
    values, gate, warnings = points(binary, parameter_file(tmp_path, LOADED))
    assert values[("1", "1x00", 27.0, 1.2)] == INVALID
    assert values[("x", "0011", 27.0, 1.2)] == INVALID
    assert gate == [INVALID]
    assert sum("switch gates unknown" in warning for warning in warnings) == 3
    # code 8 under an unknown reset leaves no gate unknown
    assert values[("x", "1000", 27.0, 1.2)] == values[(1, 8, 27.0, 1.2)] > 0.5


def test_outside_the_fitted_range_gives_no_code(binary, tmp_path):
    values, _, warnings = points(binary, parameter_file(tmp_path, LOADED))
    for key in ((1, 8, 27.0, 1.4), (1, 8, 27.0, -0.1), (1, 8, 100.0, 1.2), (1, 8, -40.0, 1.2)):
        assert values[key] == INVALID, key
    outside = {warning.split(" outside")[0] for warning in warnings if "outside the fitted" in warning}
    assert outside == {"vdd = 1.4 V", "vdd = -0.1 V", "temp_c = 100 C", "temp_c = -40 C"}


def test_builtin_values_without_a_file(binary):
    values, _, _ = points(binary)
    assert 0.50 < values[(1, 8, 27.0, 1.2)] < 0.60
    assert values[(1, 8, 27.0, 0.0)] == 0.0
    assert values[(1, 0, 27.0, 1.2)] < values[(1, 8, 27.0, 1.2)] < values[(1, 15, 27.0, 1.2)]


def test_missing_parameter_is_fatal(binary, tmp_path):
    done = run(binary, parameter_file(tmp_path, LOADED, drop="r2_tc2"))
    assert done.returncode != 0 and "FATAL" in done.stdout + done.stderr and "has no r2_tc2" in done.stdout + done.stderr
    done = run(binary, parameter_file(tmp_path, LOADED, drop="sub_hot_66"))
    assert "has no sub_hot_66" in done.stdout + done.stderr
    done = run(binary, parameter_file(tmp_path, LOADED, drop="ctat_cold_33_25"))
    assert "has no ctat_cold_33_25" in done.stdout + done.stderr


def test_share_outside_zero_to_one_is_fatal(binary, tmp_path):
    table = SATURATED_SURFACE.copy()
    table[4, 1] = 1.2
    done = run(binary, parameter_file(tmp_path, LOADED, {("ctat", "hot"): table}))
    assert "FATAL" in done.stdout + done.stderr and "ctat_hot_4_1 = 1.2" in done.stdout + done.stderr


@pytest.mark.parametrize(
    "name, message",
    [
        ("model_garbled.txt", "more than one value after s2"),
        ("model_unknown.txt", "unknown parameter eg_hbt"),
        ("model_absent.txt", "cannot open"),
    ],
)
def test_bad_parameter_file_is_fatal(binary, name, message):
    done = run(binary, CASES / name)
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr and message in done.stdout + done.stderr
