import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.boxtc import box_tc_ppm  # noqa: E402
from measure.linereg import line_reg_ppm_per_v  # noqa: E402
from measure.settle import settle_us, started, startup_figures  # noqa: E402
from measure.trimpick import add_sub_steps, best_code, steps_ok, two_temperature_pick  # noqa: E402
from measure.wrdata import read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases"
TEMPS = np.array([-10.0, 0.0, 27.0, 50.0, 90.0])


# box TC


def test_box_tc_linear_slope():
    # 10 uV/K on 0.5 V is 20 ppm/K
    v = 0.5 + 10e-6 * (TEMPS - 27.0)
    assert box_tc_ppm(TEMPS, v) == pytest.approx(20.0, rel=1e-9)


def test_box_tc_sign_free_and_curvature():
    falling = 0.5 - 10e-6 * (TEMPS - 27.0)
    assert box_tc_ppm(TEMPS, falling) == pytest.approx(20.0, rel=1e-9)
    # a parabola peaking at 40 C: spread is max - min, not end minus end
    bowl = 0.5 - 1e-7 * (TEMPS - 40.0) ** 2
    spread = bowl.max() - bowl.min()
    assert box_tc_ppm(TEMPS, bowl) == pytest.approx(spread / (bowl[2] * 100.0) * 1e6, rel=1e-9)


def test_box_tc_normalises_at_27():
    # the reference point is vref(27), not the mean or the first point
    v = np.array([0.40, 0.45, 0.50, 0.55, 0.60])
    assert box_tc_ppm(TEMPS, v) == pytest.approx(0.2 / (0.5 * 100) * 1e6, rel=1e-9)


@pytest.mark.parametrize(
    "temps, v",
    [
        (TEMPS[:2], [0.5, 0.5]),
        (TEMPS, [0.5, 0.5, np.nan, 0.5, 0.5]),
        (TEMPS, [0.5, 0.5, 0.5]),
        (TEMPS[::-1], [0.5] * 5),
        (np.array([-10.0, 0.0, 20.0, 50.0, 90.0]), [0.5] * 5),
        (TEMPS, [0.5, 0.5, 0.0, 0.5, 0.5]),
        (TEMPS, ["0.5", "x", "0.5", "0.5", "0.5"]),
    ],
)
def test_box_tc_rejects_bad_input(temps, v):
    with pytest.raises(MeasureError):
        box_tc_ppm(temps, v)


# line regulation


def test_line_reg_known_slope():
    vdd = np.linspace(0.0, 1.32, 133)
    # 0.55 V with 275 uV/V above 1.0 V: 500 ppm/V
    vref = np.where(vdd > 1.0, 0.55 + 275e-6 * (vdd - 1.2), vdd * 0.1)
    assert line_reg_ppm_per_v(vdd, vref) == pytest.approx(500.0, rel=1e-6)


def test_line_reg_ignores_points_below_the_range():
    vdd = np.linspace(0.0, 1.32, 133)
    flat = np.where(vdd >= 1.08, 0.55, 0.0)
    assert line_reg_ppm_per_v(vdd, flat) == pytest.approx(0.0, abs=1e-9)


def test_line_reg_catches_an_interior_bump():
    vdd = np.linspace(1.0, 1.32, 33)
    vref = np.full_like(vdd, 0.55)
    vref[np.argmin(np.abs(vdd - 1.15))] = 0.5511
    assert line_reg_ppm_per_v(vdd, vref) == pytest.approx(1.1e-3 / (0.55 * 0.24) * 1e6, rel=1e-6)


@pytest.mark.parametrize(
    "vdd, vref",
    [
        (np.linspace(0.0, 1.2, 13), np.full(13, 0.55)),
        (np.linspace(1.1, 1.32, 12), np.full(12, 0.55)),
        (np.linspace(1.32, 0.0, 133), np.full(133, 0.55)),
        (np.linspace(0.0, 1.32, 133), np.zeros(133)),
        (np.linspace(0.0, 1.32, 133), np.full(132, 0.55)),
    ],
)
def test_line_reg_rejects_bad_input(vdd, vref):
    with pytest.raises(MeasureError):
        line_reg_ppm_per_v(vdd, vref)


# start-up


def test_settle_known_first_order():
    t = np.linspace(0.0, 300e-6, 30001)
    v = 0.55 * (1 - np.exp(-t / 10e-6))
    # 1 % band: t = tau * ln(100)
    assert settle_us(t, v) == pytest.approx(10.0 * np.log(100.0), rel=1e-3)


def test_settle_takes_the_last_entry_from_either_side():
    t = np.linspace(0.0, 100e-6, 101)
    v = np.full_like(t, 0.55)
    v[20] = 0.60
    v[40] = 0.50
    # last sample outside the band is at 40 us, back inside by 41 us
    assert 40.0 < settle_us(t, v) <= 41.0
    v[40] = 0.55
    assert 20.0 < settle_us(t, v) <= 21.0


def test_started_flags():
    t = np.linspace(0.0, 300e-6, 301)
    assert started(t, np.full_like(t, 0.55)) == 1
    assert started(t, np.full_like(t, 0.004)) == 0
    # still moving at the end of the run
    assert started(t, 0.45 + 100.0 * t) == 0


def test_dead_record_reports_the_whole_run():
    record = read_wrdata(CASES / "startup_dead.txt")
    t, v = record.vector("v(vref)")
    # the dead trace settles onto its leakage level early
    assert settle_us(t, v) < 20.0
    figures = startup_figures(t, v, run_end_us=300.0)
    assert figures["started"] == 0
    assert figures["settle_us"] == 300.0
    assert figures["settle_us"] > 100.0
    assert figures["vref"] == pytest.approx(4e-3)


def test_live_record():
    record = read_wrdata(CASES / "startup_live.txt")
    t, v = record.vector("v(vref)")
    figures = startup_figures(t, v, run_end_us=300.0)
    assert figures["started"] == 1
    assert figures["settle_us"] == pytest.approx(10.0 + 8.0 * np.log(100.0), abs=0.1)
    assert figures["vref"] == pytest.approx(0.55, rel=1e-6)


def test_overshoot_of_a_ringing_record():
    t = np.linspace(0.0, 300e-6, 30001)
    v = 0.55 * (1 - np.exp(-t / 10e-6) * np.cos(2 * np.pi * t / 40e-6))
    figures = startup_figures(t, v, run_end_us=300.0)
    # first peak of the damped cosine, where tan(w t) = -1 / (w tau)
    omega, tau = 2 * np.pi / 40e-6, 10e-6
    t_peak = (np.pi - np.arctan(1 / (omega * tau))) / omega
    ring = -np.exp(-t_peak / tau) * np.cos(omega * t_peak)
    assert figures["peak_v"] == pytest.approx(0.55 * (1 + ring), rel=1e-4)
    assert figures["overshoot_pct"] == pytest.approx(100 * ring, rel=1e-3)


def test_monotonic_record_has_no_overshoot():
    record = read_wrdata(CASES / "startup_live.txt")
    t, v = record.vector("v(vref)")
    assert startup_figures(t, v, run_end_us=300.0)["overshoot_pct"] == pytest.approx(0.0, abs=1e-9)


def test_dead_record_reports_full_overshoot():
    record = read_wrdata(CASES / "startup_dead.txt")
    t, v = record.vector("v(vref)")
    assert startup_figures(t, v, run_end_us=300.0)["overshoot_pct"] == 100.0


def test_run_end_in_seconds_is_refused():
    record = read_wrdata(CASES / "startup_dead.txt")
    t, v = record.vector("v(vref)")
    with pytest.raises(MeasureError):
        startup_figures(t, v, run_end_us=300e-6)


@pytest.mark.parametrize("name", ["startup_garbled.txt", "startup_odd_columns.txt", "missing.txt"])
def test_bad_records_fail(name):
    with pytest.raises(MeasureError):
        read_wrdata(CASES / name)


def test_settle_rejects_bad_input():
    with pytest.raises(MeasureError):
        settle_us([0.0, 1e-6, 1e-6], [0.1, 0.2, 0.3])
    with pytest.raises(MeasureError):
        settle_us([0.0, 1e-6], [0.1, np.inf])
    with pytest.raises(MeasureError):
        settle_us([0.0, 1e-6], [0.1, 0.2], band=0.0)


# trim pick


CODES = list(range(8))


def test_two_temperature_pick_least_move():
    cold = np.full(8, 0.55)
    hot = cold + np.array([8, 6, 4, 2, 1, 3, 5, 7]) * 1e-3
    assert two_temperature_pick(CODES, cold, hot) == 4
    # sign of the move does not matter, only its size
    hot2 = cold - np.array([8, 6, 4, 0.5, 1, 3, 5, 7]) * 1e-3
    assert two_temperature_pick(CODES, cold, hot2) == 3


def test_pick_does_not_depend_on_order():
    cold = np.full(8, 0.55)
    move = np.array([5, 4, 3, 2, 2.5, 6, 7, 8]) * 1e-3
    forward = two_temperature_pick(CODES, cold, cold + move)
    backward = two_temperature_pick(CODES[::-1], cold[::-1], (cold + move)[::-1])
    assert forward == backward == 3
    tc = [9.0, 7.0, 5.0, 1.0, 2.0, 3.0, 4.0, 6.0]
    assert best_code(CODES, tc) == 3
    assert best_code(CODES[::-1], tc[::-1]) == 3


def test_ties_go_to_the_code_nearest_the_middle():
    tc = [1.0, 2.0, 2.0, 3.0, 4.0, 1.0, 2.0, 1.0]
    assert best_code(CODES, tc) == 5
    assert best_code(CODES, [1.0] * 8) == 4


def test_steps_ok():
    rising = 0.53 + 0.007 * np.arange(8)
    ok, steps = steps_ok(CODES, rising)
    assert ok and steps == pytest.approx([0.007] * 7)
    assert steps_ok(CODES[::-1], rising[::-1])[0]
    assert not steps_ok(CODES, rising[::-1])[0]
    flat = rising.copy()
    flat[5] = flat[4]
    assert not steps_ok(CODES, flat)[0]


@pytest.mark.parametrize(
    "codes",
    [
        [0, 1, 2, 3, 4, 5, 6],
        [0, 1, 2, 3, 4, 5, 6, 6],
        [0, 1, 2, 3, 4, 5, 6, 8],
        [0, 1, 2, 3.5, 4, 5, 6, 7],
        [],
    ],
)
def test_pick_rejects_bad_codes(codes):
    with pytest.raises(MeasureError):
        best_code(codes, [1.0] * len(codes))


def test_pick_rejects_bad_values():
    with pytest.raises(MeasureError):
        two_temperature_pick(CODES, [0.55] * 8, [0.55] * 7)
    with pytest.raises(MeasureError):
        best_code(CODES, [1.0] * 7 + [np.nan])


def test_add_and_subtract_steps_apart():
    # 7 mV add steps above code 4, 6 mV subtract steps below it
    vref = [0.55 + (k - 4) * (7e-3 if k > 4 else 6e-3) for k in range(8)]
    add, sub = add_sub_steps(list(range(8)), vref)
    assert add == pytest.approx(7e-3, rel=1e-9)
    assert sub == pytest.approx(6e-3, rel=1e-9)


def test_add_and_subtract_steps_in_any_order_and_sign():
    vref = [0.55 + (k - 4) * (7e-3 if k > 4 else 6e-3) for k in range(8)]
    order = [3, 7, 0, 4, 6, 1, 5, 2]
    add, sub = add_sub_steps(order, [vref[k] for k in order])
    assert (add, sub) == (pytest.approx(7e-3), pytest.approx(6e-3))
    falling = [0.55 - (k - 4) * 5e-3 for k in range(8)]
    add, sub = add_sub_steps(list(range(8)), falling)
    assert (add, sub) == (pytest.approx(-5e-3), pytest.approx(-5e-3))


def test_add_and_subtract_steps_take_the_mean():
    # steps of 6, 7 and 8 mV above code 4 average (6 + 7 + 8) / 3 per step of code
    vref = [0.5, 0.51, 0.52, 0.53, 0.55, 0.556, 0.564, 0.574]
    add, _ = add_sub_steps(list(range(8)), vref)
    assert add == pytest.approx((6e-3 + 7e-3 + 8e-3) / 3, rel=1e-9)


@pytest.mark.parametrize(
    "codes, vref",
    [
        (list(range(7)), [0.55] * 7),
        (list(range(8)), [0.55] * 7),
        (list(range(8)), [0.55, np.nan, 0.55, 0.55, 0.55, 0.55, 0.55, 0.55]),
        ([0, 1, 2, 3, 3, 5, 6, 7], [0.55] * 8),
    ],
)
def test_add_and_subtract_steps_reject_bad_input(codes, vref):
    with pytest.raises(MeasureError):
        add_sub_steps(codes, vref)
