import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.modelfit import (  # noqa: E402
    fit_npn_law,
    fit_supply,
    fit_temperature,
    npn_ve,
    read_parameters,
    share_surface,
    share_table,
    worst_difference,
    write_parameters,
)

CASES = ROOT / "tests" / "cases"
LAW = {"is_27": 2.0e-17, "nf": 1.03, "xti": 4.0, "eg": 0.98}


def law_grid():
    temps, currents = np.meshgrid([-10.0, 20.0, 50.0, 90.0], [0.3e-6, 0.6e-6, 1.2e-6])
    return temps.ravel(), currents.ravel()


# npn law


def test_npn_law_recovered():
    temps, currents = law_grid()
    fitted, residual = fit_npn_law(temps, currents, npn_ve(LAW, temps, currents))
    assert residual < 1e-12
    assert fitted["is_27"] == pytest.approx(LAW["is_27"], rel=1e-6)
    for name in ("nf", "xti", "eg"):
        assert fitted[name] == pytest.approx(LAW[name], rel=1e-8)


def test_npn_law_residual_reports_a_bent_point():
    temps, currents = law_grid()
    ve = npn_ve(LAW, temps, currents)
    ve[3] += 1e-3
    _, residual = fit_npn_law(temps, currents, ve)
    assert 0.5e-3 < residual < 1e-3


@pytest.mark.parametrize(
    "temps, currents, ve",
    [
        ([27.0] * 6, [1e-7, 2e-7, 3e-7, 1e-7, 2e-7, 3e-7], [0.6] * 6),
        ([-10.0, 27.0, 90.0, 90.0], [1e-7, -2e-7, 3e-7, 4e-7], [0.7, 0.65, 0.6, 0.61]),
        ([-10.0, 27.0, 90.0, 90.0], [1e-7, 2e-7, 3e-7, 4e-7], [0.7, np.nan, 0.6, 0.61]),
        ([-10.0, 27.0, 90.0], [1e-7, 2e-7, 3e-7, 4e-7], [0.7, 0.65, 0.6, 0.61]),
        ([-10.0, 27.0, 90.0, 90.0], [1e-7, 2e-7, 3e-7, 4e-7], ["0.7", "x", "0.6", "0.61"]),
    ],
)
def test_npn_law_rejects_bad_input(temps, currents, ve):
    with pytest.raises(MeasureError):
        fit_npn_law(temps, currents, ve)


# temperature and supply fits


def test_temperature_polynomial_recovered():
    temps = np.arange(90.0, -11.0, -5.0)
    delta = temps - 27.0
    values = 4.7e-7 * (1 + 5.4e-3 * delta + 1.1e-5 * delta**2 - 2e-8 * delta**3)
    at_nominal, coefficients = fit_temperature(temps, values, 3)
    assert at_nominal == pytest.approx(4.7e-7, rel=1e-9)
    assert coefficients == pytest.approx([5.4e-3, 1.1e-5, -2e-8], rel=1e-6)


@pytest.mark.parametrize(
    "temps, values",
    [([27.0, 27.0, 27.0], [1.0, 1.0, 1.0]), ([0.0, 27.0], [1.0, 1.0]), ([0.0, 27.0, 50.0], [1.0, np.inf, 1.0])],
)
def test_temperature_fit_rejects_bad_input(temps, values):
    with pytest.raises(MeasureError):
        fit_temperature(temps, values, 2)


@pytest.mark.parametrize("order", [1, -1])
def test_supply_slope_sign_and_order(order):
    supplies = np.array([1.08, 1.2, 1.32])[::order]
    rising = 2.0 * (1 + 0.01 * (supplies - 1.2))
    assert fit_supply(supplies, rising, 1.2) == pytest.approx((2.0, 0.01), rel=1e-9)
    falling = 2.0 * (1 - 0.01 * (supplies - 1.2))
    assert fit_supply(supplies, falling, 1.2) == pytest.approx((2.0, -0.01), rel=1e-9)


def test_supply_fit_needs_two_supplies():
    with pytest.raises(MeasureError):
        fit_supply([1.2, 1.2], [1.0, 1.0], 1.2)


# branch compliance


GRID = 0.02 * np.arange(67)


def compliance_curve(start, width, slope=0.01):
    """A branch rising linearly from start over width volts, with a saturated slope per volt."""
    x = np.round(np.arange(0.1, 1.3201, 0.02), 6)
    return x, 3e-7 * np.clip((x - start) / width, 0.0, 1.0) * (1.0 + slope * (x - 1.2))


@pytest.mark.parametrize("order", [1, -1])
def test_share_table_by_hand(order):
    x, current = compliance_curve(0.3, 0.4)
    table = share_table(x[::order], current[::order], GRID, (1.08, 1.32))
    # zero up to 0.3 V, half at 0.5 V, one from 0.7 V; the saturated slope is divided out
    assert table[0] == 0.0
    assert table[15] == pytest.approx(0.0, abs=1e-12)
    assert table[25] == pytest.approx(0.5, abs=1e-9)
    assert table[35:] == pytest.approx(1.0, abs=1e-9)


def test_share_table_is_one_from_the_saturated_range_and_never_falls():
    x, current = compliance_curve(0.3, 0.4)
    current[30] *= 0.9
    table = share_table(x, current, GRID, (0.5, 1.32))
    assert table[25:] == pytest.approx(1.0)
    assert np.all(np.diff(table) >= 0)


@pytest.mark.parametrize("edit", ["too_few_saturated", "repeated", "nan", "negative_line"])
def test_share_table_rejects_bad_input(edit):
    x, current = compliance_curve(0.3, 0.4)
    saturated = (1.08, 1.32)
    if edit == "too_few_saturated":
        saturated = (1.33, 1.5)
    elif edit == "repeated":
        x[3] = x[2]
    elif edit == "nan":
        current[5] = np.nan
    else:
        current = -current
    with pytest.raises(MeasureError):
        share_table(x, current, GRID, saturated)


SUPPLIES = np.round(np.arange(0.0, 1.3201, 0.01), 6)
HEADROOMS = 0.02 * np.arange(26)


def mirror_ratio(supplies=SUPPLIES):
    """2·(1 + 0.01·(vdd - 1.2)) saturated, rising over 0.2 V of headroom, or over 0.1 V below 0.5 V of supply."""
    width = np.where(supplies < 0.5, 0.1, 0.2)[:, None]
    return 2.0 * (1.0 + 0.01 * (supplies[:, None] - 1.2)) * np.clip(HEADROOMS[None, :] / width, 0.0, 1.0)


def test_share_surface_by_hand():
    surface = share_surface(SUPPLIES, mirror_ratio(), (1.08, 1.32), 0.04 * np.arange(34))
    assert surface.shape == (34, 26)
    # row 10 is 0.4 V, row 30 is 1.2 V; column 5 is 0.1 V of headroom
    assert surface[10, 5] == pytest.approx(1.0, abs=1e-9)
    assert surface[30, 5] == pytest.approx(0.5, abs=1e-9)
    assert surface[30, 2] == pytest.approx(0.2, abs=1e-9)
    assert surface[33, 10:] == pytest.approx(1.0, abs=1e-9)


def test_share_surface_fills_held_points_and_dead_rows():
    ratio = mirror_ratio()
    valid = np.ones(ratio.shape, bool)
    valid[100:, :3] = False
    ratio[100:, :3] = 7.0
    live = SUPPLIES > 0.05
    ratio[~live] = np.nan
    surface = share_surface(SUPPLIES, ratio, (1.08, 1.32), SUPPLIES, valid=valid, live=live)
    # a held point takes the nearest valid point of its row, a dead row the nearest live row
    assert surface[110, :3] == pytest.approx(surface[110, 3])
    assert surface[0] == pytest.approx(surface[6])
    assert np.all(np.diff(surface, axis=1) >= 0)


@pytest.mark.parametrize("edit", ["shape", "too_few_saturated", "nan", "unsorted", "no_valid_point"])
def test_share_surface_rejects_bad_input(edit):
    ratio = mirror_ratio()
    supplies = SUPPLIES.copy()
    saturated = (1.08, 1.32)
    valid = None
    if edit == "shape":
        ratio = ratio[:, :1]
    elif edit == "too_few_saturated":
        saturated = (1.33, 1.5)
    elif edit == "nan":
        ratio[50, 4] = np.nan
    elif edit == "unsorted":
        supplies[3] = supplies[2]
    else:
        valid = np.ones(ratio.shape, bool)
        valid[40] = False
    with pytest.raises(MeasureError):
        share_surface(supplies, ratio, saturated, 0.04 * np.arange(34), valid=valid)


# worst difference


@pytest.mark.parametrize("flip", [False, True])
def test_worst_difference_both_orders(flip):
    model = np.array([0.520, 0.545, 0.570])
    circuit = np.array([0.5205, 0.5420, 0.5701])
    if flip:
        model, circuit = circuit, model
    error, index = worst_difference(model, circuit)
    assert error == pytest.approx(3e-3, abs=1e-12)
    assert index == 1


def test_worst_difference_rejects_unequal_lengths():
    with pytest.raises(MeasureError):
        worst_difference([0.5, 0.5], [0.5])


# parameter file


def test_parameter_file_round_trip(tmp_path):
    values = {"i1_27": 4.7e-7, "nf": 1.027, "r1_tc1": -0.0023}
    write_parameters(tmp_path / "params.txt", values)
    assert read_parameters(tmp_path / "params.txt") == pytest.approx(values, rel=1e-11)


@pytest.mark.parametrize("name", ["model_garbled.txt", "model_absent.txt"])
def test_parameter_file_rejects_bad_input(name):
    with pytest.raises(MeasureError):
        read_parameters(CASES / name)


def test_parameter_file_rejects_a_name_twice(tmp_path):
    path = tmp_path / "twice.txt"
    path.write_text("nf 1.0\nnf 1.1\n")
    with pytest.raises(MeasureError):
        read_parameters(path)


def test_parameter_writer_rejects_nan(tmp_path):
    with pytest.raises(MeasureError):
        write_parameters(tmp_path / "params.txt", {"nf": float("nan")})
