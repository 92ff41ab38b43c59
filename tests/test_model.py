"""The real-number model against hand-solved node voltages, in Icarus."""

import math
import subprocess
import sys
from pathlib import Path

import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure.modelfit import read_parameters  # noqa: E402

CASES = ROOT / "tests" / "cases"
SOURCES = [ROOT / "model" / "waver_trim_model.sv", ROOT / "logic" / "wt_decoder.sv", CASES / "model_points_tb.sv"]
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# add units on and subtract units on, by code
UNITS = {0: (0, 4), 1: (0, 3), 2: (0, 2), 3: (0, 1), 4: (0, 0), 5: (1, 0), 6: (2, 0), 7: (3, 0)}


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
    done = run(binary, params)
    assert done.returncode == 0 and "FATAL" not in done.stdout + done.stderr, done.stdout + done.stderr
    values, unknown = {}, []
    for line in done.stdout.splitlines():
        tokens = line.split()
        if tokens and tokens[0] == "point":
            values[(int(tokens[1]), int(tokens[2]), float(tokens[3]), float(tokens[4]))] = float(tokens[5])
        elif tokens and tokens[0] == "unknown":
            unknown.append(float(tokens[1]))
    assert len(values) == 28 and len(unknown) == 2
    return values, unknown


def poly(value, delta, *coefficients):
    return value * (1.0 + sum(c * delta ** (k + 1) for k, c in enumerate(coefficients)))


def solve(p, vdd, temp_c, code):
    """VR from the three node equations, VE found by bracketing rather than by iteration."""
    dt = temp_c - 27.0
    kelvin = temp_c + 273.15
    ratio = kelvin / 300.15
    vt = BOLTZMANN * kelvin / CHARGE
    i1 = poly(p["i1_27"], dt, p["i1_tc1"], p["i1_tc2"], p["i1_tc3"]) * (1.0 + p["i1_line"] * (vdd - p["vdd_nom"]))
    i4 = p["s1"] * (1.0 + p["s1_line"] * (vdd - p["vdd_nom"]) + p["s1_tc1"] * dt) * i1
    source = p["s2"] * (1.0 + p["s2_line"] * (vdd - p["vdd_nom"]) + p["s2_tc1"] * dt) * i1
    adds, subs = UNITS[code]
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


# R2 open: VR = R1·(S1 + steps)·I1 with I1 = 1 uA·(1 + 0.01·dT)·(1 + 0.5·(vdd - 1.2))
OPEN_R2 = [
    ((1, 4, 27.0, 1.2), 0.5),
    ((1, 7, 27.0, 1.2), 0.546875),
    ((1, 5, 27.0, 1.2), 0.515625),
    ((1, 0, 27.0, 1.2), 0.45),
    ((1, 3, 27.0, 1.2), 0.4875),
    ((1, 4, -10.0, 1.08), 0.5 * 0.63 * 0.94),
    ((1, 4, 90.0, 1.32), 0.5 * 1.63 * 1.06),
    ((1, 0, 90.0, 1.32), 0.45 * 1.63 * 1.06),
    # rst_n low forces code 4
    ((0, 0, 27.0, 1.2), 0.5),
    # no supply, under vdd_off, and halfway up the rise with knee 2: share 1 - 0.5^2, line 1 + 0.5·(0.6 - 1.2)
    ((1, 4, 27.0, 0.0), 0.0),
    ((1, 4, 27.0, 0.2), 0.0),
    ((1, 4, 27.0, 0.6), 0.5 * 0.7 * 0.75),
]


@pytest.mark.parametrize("key, expected", OPEN_R2, ids=[str(key) for key, _ in OPEN_R2])
def test_open_r2_by_hand(binary, key, expected):
    values, _ = points(binary, CASES / "model_open_r2.txt")
    assert values[key] == pytest.approx(expected, abs=1e-9)


def test_loaded_nodes_against_bracketed_solution(binary):
    params = read_parameters(CASES / "model_loaded.txt")
    values, _ = points(binary, CASES / "model_loaded.txt")
    for (reset_n, code, temp, vdd), vref in values.items():
        if reset_n == 1 and vdd >= 1.0:
            assert vref == pytest.approx(solve(params, vdd, temp, code), abs=1e-7), (code, temp, vdd)
    # the steps have opposite signs and the subtract step is not the add step
    step_add = values[(1, 5, 27.0, 1.2)] - values[(1, 4, 27.0, 1.2)]
    step_sub = values[(1, 4, 27.0, 1.2)] - values[(1, 3, 27.0, 1.2)]
    assert 5e-3 < step_sub < step_add < 8e-3


def test_unknown_gate_gives_the_invalid_value(binary):
    _, unknown = points(binary, CASES / "model_loaded.txt")
    assert unknown == [-1.0, -1.0]


def test_builtin_values_without_a_file(binary):
    values, _ = points(binary)
    assert 0.50 < values[(1, 4, 27.0, 1.2)] < 0.60
    assert values[(1, 4, 27.0, 0.0)] == 0.0


@pytest.mark.parametrize(
    "name, message",
    [
        ("model_missing.txt", "has no r2_tc2"),
        ("model_garbled.txt", "more than one value after s2"),
        ("model_unknown.txt", "unknown parameter eg_hbt"),
        ("model_absent.txt", "cannot open"),
    ],
)
def test_bad_parameter_file_is_fatal(binary, name, message):
    done = run(binary, CASES / name)
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr and message in done.stdout + done.stderr
