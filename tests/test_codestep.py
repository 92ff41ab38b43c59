import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.codestep import (  # noqa: E402
    change_figures,
    code_changes,
    codes_of,
    codestep_figures,
    worst_change,
)
from measure.wrdata import read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
TAU = 0.5e-6
EDGES = (20e-6, 50e-6)
V4, V0, V7 = 0.548, 0.5236, 0.5672


def bit_trace(time, levels):
    """Bit voltage with 2 ns edges, levels as (start time, 0 or 1) pairs."""
    knots_t, knots_v = [0.0], [levels[0][1] * VDD]
    for start, level in levels[1:]:
        knots_t += [start, start + 2e-9]
        knots_v += [knots_v[-1], level * VDD]
    return np.interp(time, knots_t, knots_v)


def record(bump_down=5e-3, bump_up=3e-3):
    """Code 4, then 0 at 20 us with a first-order step that starts bump_down above the old
    value, then 7 at 50 us with one that starts bump_up below it."""
    time = np.arange(0, 80e-6, 1e-9)
    vref = np.full_like(time, V4)
    first = (time > EDGES[0]) & (time <= EDGES[1])
    age = time[first] - EDGES[0]
    vref[first] = V0 + (V4 - V0 + bump_down) * np.exp(-age / TAU)
    second = time > EDGES[1]
    age = time[second] - EDGES[1]
    vref[second] = V7 - (V7 - V0 + bump_up) * np.exp(-age / TAU)
    bits = [
        bit_trace(time, [(0, 0), (EDGES[1], 1)]),
        bit_trace(time, [(0, 0), (EDGES[1] + 1e-9, 1)]),
        bit_trace(time, [(0, 1), (EDGES[0], 0), (EDGES[1], 1)]),
    ]
    return time, vref, bits


def settle_of(start_offset, final):
    return TAU * np.log(abs(start_offset) / (1e-3 * final)) * 1e6


# known waveforms


def test_overshoot_and_undershoot_are_kicks():
    time, vref, bits = record()
    figures = codestep_figures(time, vref, bits, VDD / 2)
    assert list(figures) == ["4to0", "0to7"]
    # the first sample after the edge is 1 ns into the decay
    assert figures["4to0"]["kick_mv"] == pytest.approx(5.0, abs=0.1)
    assert figures["0to7"]["kick_mv"] == pytest.approx(3.0, abs=0.1)
    assert figures["4to0"]["old"] == pytest.approx(V4)
    assert figures["4to0"]["new"] == pytest.approx(V0, abs=1e-9)


def test_settling_of_a_first_order_step():
    time, vref, bits = record()
    figures = codestep_figures(time, vref, bits, VDD / 2)
    expected_down = settle_of(V4 - V0 + 5e-3, V0)
    expected_up = settle_of(V7 - V0 + 3e-3, V7)
    # the edge is taken 20 ns early, so settling reads that much long
    assert figures["4to0"]["settle_us"] == pytest.approx(expected_down + 0.02, abs=2e-3)
    assert figures["0to7"]["settle_us"] == pytest.approx(expected_up + 0.02, abs=2e-3)


def test_a_step_that_moves_towards_its_new_value_has_no_kick():
    # the same bumps with their sign swapped start inside the interval
    time, vref, bits = record(bump_down=-5e-3, bump_up=-3e-3)
    figures = codestep_figures(time, vref, bits, VDD / 2)
    assert figures["4to0"]["kick_mv"] == 0.0
    assert figures["0to7"]["kick_mv"] == 0.0


def test_worst_change_in_both_orders():
    small = {"kick_mv": 1.0, "settle_us": 3.0}
    large = {"kick_mv": 2.0, "settle_us": 1.0}
    assert worst_change({"a": small, "b": large}, "kick_mv") == ("b", 2.0)
    assert worst_change({"b": large, "a": small}, "kick_mv") == ("b", 2.0)
    assert worst_change({"a": small, "b": large}, "settle_us") == ("a", 3.0)
    assert worst_change({"b": large, "a": small}, "settle_us") == ("a", 3.0)


def test_bits_crossing_a_sample_apart_make_one_change():
    time = np.arange(10) * 1e-9
    code = np.array([4, 4, 4, 5, 7, 7, 7, 7, 7, 7])
    assert code_changes(time, code) == [(pytest.approx(3e-9), 4, 7)]


def test_codes_of_bits_least_significant_first():
    high, low = [VDD, VDD], [0.0, 0.0]
    assert list(codes_of([high, low, high], VDD / 2)) == [5, 5]
    assert list(codes_of([low, high, low], VDD / 2)) == [2, 2]


# bad input


def test_record_not_settled_before_the_edge_fails():
    time, vref, bits = record()
    vref = vref + np.where(time < EDGES[0], 1e-3 * time / EDGES[0], 0.0)
    with pytest.raises(MeasureError, match="not settled"):
        codestep_figures(time, vref, bits, VDD / 2)


def test_record_still_moving_at_the_end_fails():
    time, vref, bits = record()
    vref = vref + np.where(time > 76e-6, 1e-3 * (time - 76e-6) / 4e-6, 0.0)
    with pytest.raises(MeasureError, match="not settled"):
        codestep_figures(time, vref, bits, VDD / 2)


def test_a_code_that_never_changes_fails():
    time, vref, bits = record()
    with pytest.raises(MeasureError, match="never changes"):
        codestep_figures(time, vref, [np.zeros_like(time)] * 3, VDD / 2)


@pytest.mark.parametrize("damage", ["nan", "short", "reversed"])
def test_damaged_vectors_fail(damage):
    time, vref, bits = record()
    if damage == "nan":
        vref[100] = np.nan
    elif damage == "short":
        vref = vref[:-1]
    else:
        time = time[::-1]
    with pytest.raises(MeasureError):
        codestep_figures(time, vref, bits, VDD / 2)


def test_edge_outside_the_record_fails():
    time, vref, _ = record()
    with pytest.raises(MeasureError):
        change_figures(time, vref, 1e-6, 10e-6)
    with pytest.raises(MeasureError):
        change_figures(time, vref, EDGES[0], 90e-6)


def test_garbled_record_fails():
    with pytest.raises(MeasureError):
        read_wrdata(CASES / "codestep_garbled.txt")


def test_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError, match="not found"):
        read_wrdata(tmp_path / "codestep.txt")
