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
from measure.trimpick import (  # noqa: E402
    add_sub_steps,
    best_code,
    pick_loss_ppm,
    read_error_tc_ppm,
    slope_trim_residual_ppm,
    steps_ok,
    two_temperature_pick,
)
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


CODES = list(range(16))
MOVES = np.abs(np.arange(16) - 8.0)


def test_two_temperature_pick_least_move():
    cold = np.full(16, 0.55)
    hot = cold + (MOVES + 0.5) * 1e-3
    hot[11] = cold[11] + 0.2e-3
    assert two_temperature_pick(CODES, cold, hot, target_v=0.0) == 11
    # aimed at 0 V, the sign of the move does not matter, only its size
    hot2 = cold - (MOVES + 0.5) * 1e-3
    hot2[3] = cold[3] - 0.1e-3
    assert two_temperature_pick(CODES, cold, hot2, target_v=0.0) == 3


def test_pick_aims_at_the_target():
    # codes 7 and 8 move -0.25 and +0.29 mV: aimed at 0 V the pick takes code 7, aimed at the
    # 0.09 mV of the trim flow it takes code 8
    cold = np.full(16, 0.55)
    hot = cold + (np.arange(16) - 8) * 0.54e-3 + 0.29e-3
    assert two_temperature_pick(CODES, cold, hot, target_v=0.0) == 7
    assert two_temperature_pick(CODES, cold, hot) == 8
    with pytest.raises(MeasureError):
        two_temperature_pick(CODES, cold, hot, target_v=np.nan)


def test_pick_does_not_depend_on_order():
    cold = np.full(16, 0.55)
    move = (MOVES + 1.0) * 1e-3
    move[5] = 0.3e-3
    forward = two_temperature_pick(CODES, cold, cold + move)
    backward = two_temperature_pick(CODES[::-1], cold[::-1], (cold + move)[::-1])
    assert forward == backward == 5
    tc = list(MOVES + 3.0)
    tc[12] = 1.0
    assert best_code(CODES, tc) == 12
    assert best_code(CODES[::-1], tc[::-1]) == 12


def test_ties_go_to_the_code_nearest_the_middle():
    tc = [5.0] * 16
    tc[0] = tc[6] = tc[11] = 1.0
    assert best_code(CODES, tc) == 6
    tc[9] = 1.0
    assert best_code(CODES, tc) == 9
    assert best_code(CODES, [1.0] * 16) == 8


def test_steps_ok():
    rising = 0.53 + 0.0016 * np.arange(16)
    ok, steps = steps_ok(CODES, rising)
    assert ok and steps == pytest.approx([0.0016] * 15)
    assert steps_ok(CODES[::-1], rising[::-1])[0]
    assert not steps_ok(CODES, rising[::-1])[0]
    flat = rising.copy()
    flat[9] = flat[8]
    assert not steps_ok(CODES, flat)[0]


@pytest.mark.parametrize(
    "codes",
    [
        list(range(15)),
        list(range(15)) + [14],
        list(range(15)) + [16],
        list(range(8)),
        [0, 1, 2, 3.5] + list(range(4, 16)),
        [],
    ],
)
def test_pick_rejects_bad_codes(codes):
    with pytest.raises(MeasureError):
        best_code(codes, [1.0] * len(codes))


def test_pick_rejects_bad_values():
    with pytest.raises(MeasureError):
        two_temperature_pick(CODES, [0.55] * 16, [0.55] * 15)
    with pytest.raises(MeasureError):
        best_code(CODES, [1.0] * 15 + [np.nan])


def step_vref(add, sub):
    return [0.55 + (k - 8) * (add if k > 8 else sub) for k in range(16)]


def test_add_and_subtract_steps_apart():
    # 1.7 mV add steps above code 8, 1.5 mV subtract steps below it
    add, sub = add_sub_steps(CODES, step_vref(1.7e-3, 1.5e-3))
    assert add == pytest.approx(1.7e-3, rel=1e-9)
    assert sub == pytest.approx(1.5e-3, rel=1e-9)


def test_add_and_subtract_steps_in_any_order_and_sign():
    vref = step_vref(1.7e-3, 1.5e-3)
    order = [3, 15, 0, 8, 12, 1, 9, 2, 14, 4, 5, 6, 7, 10, 11, 13]
    add, sub = add_sub_steps(order, [vref[k] for k in order])
    assert (add, sub) == (pytest.approx(1.7e-3), pytest.approx(1.5e-3))
    add, sub = add_sub_steps(CODES, step_vref(-1.2e-3, -1.2e-3))
    assert (add, sub) == (pytest.approx(-1.2e-3), pytest.approx(-1.2e-3))


def test_add_and_subtract_steps_take_the_mean():
    # code 9 one step of 1 mV, code 10 two of 2 mV, the rest 1.5 mV a step
    vref = step_vref(1.5e-3, 1.5e-3)
    vref[9] = 0.55 + 1e-3
    vref[10] = 0.55 + 4e-3
    add, _ = add_sub_steps(CODES, vref)
    assert add == pytest.approx((1e-3 + 2e-3 + 5 * 1.5e-3) / 7, rel=1e-9)


@pytest.mark.parametrize(
    "codes, vref",
    [
        (list(range(15)), [0.55] * 15),
        (CODES, [0.55] * 15),
        (CODES, [0.55] * 7 + [np.nan] + [0.55] * 8),
        (list(range(15)) + [14], [0.55] * 16),
        (CODES, ["0.55"] * 15 + ["x"]),
    ],
)
def test_add_and_subtract_steps_reject_bad_input(codes, vref):
    with pytest.raises(MeasureError):
        add_sub_steps(codes, vref)


# loss of the pick against the best code


def test_pick_loss_is_the_difference_of_the_two_tcs():
    cold = np.full(16, 0.55)
    move = (MOVES + 1.0) * 1e-3
    move[7] = 0.1e-3
    tc = list(MOVES * 4.0 + 3.0)
    tc[7] = 6.5
    tc[9] = 2.5
    # the pick is code 7 at 6.5 ppm/C, the best code 9 at 2.5 ppm/C
    assert pick_loss_ppm(CODES, cold, cold + move, tc) == pytest.approx(4.0, abs=1e-12)
    tc[9], tc[7] = 6.5, 2.5
    assert pick_loss_ppm(CODES, cold, cold + move, tc) == pytest.approx(0.0, abs=1e-12)


def test_pick_loss_in_any_code_order():
    cold = np.full(16, 0.55)
    hot = cold + (MOVES + 1.0) * 1e-3
    hot[10] = cold[10] + 0.2e-3
    tc = np.full(16, 20.0)
    tc[10] = 5.0
    tc[4] = 1.5
    order = CODES[::-1]
    assert pick_loss_ppm(order, cold[order], hot[order], tc[order]) == pytest.approx(3.5, abs=1e-12)


def test_pick_loss_rejects_bad_input():
    cold = [0.55] * 16
    with pytest.raises(MeasureError):
        pick_loss_ppm(CODES, cold, cold, [1.0] * 15)
    with pytest.raises(MeasureError):
        pick_loss_ppm(CODES, cold, cold, [1.0] * 15 + [np.inf])
    with pytest.raises(MeasureError):
        pick_loss_ppm(CODES, cold, ["a"] * 16, [1.0] * 16)


# pick with reading errors


def reading_case(tc_below, tc_above):
    # code 8 does not move, codes 7 and 9 move 0.5 mV, the others more
    cold = np.full(16, 0.55)
    hot = cold + MOVES * 0.5e-3
    tc = MOVES * 10.0 + 2.0
    tc[7], tc[9] = tc_below, tc_above
    return cold, hot, tc


def test_small_reading_error_keeps_the_pick():
    # the pick moves only once two readings can differ by 0.25 mV, so 0.1 mV never moves it
    cold, hot, tc = reading_case(8.0, 10.0)
    assert read_error_tc_ppm(CODES, cold, hot, tc, 0.0, target_v=0.0) == pytest.approx(2.0)
    assert read_error_tc_ppm(CODES, cold, hot, tc, 0.1e-3, target_v=0.0) == pytest.approx(2.0)


def test_reading_error_with_the_target():
    # aimed at 0.09 mV, code 8 (0 mV) is 0.09 mV off and code 9 (0.5 mV) 0.41 mV, so code 9
    # wins once the two differences are 0.32 mV apart: never with 0.05 mV a reading, but with 0.1 mV
    cold, hot, tc = reading_case(8.0, 10.0)
    assert read_error_tc_ppm(CODES, cold, hot, tc, 0.05e-3) == pytest.approx(2.0)
    assert read_error_tc_ppm(CODES, cold, hot, tc, 0.1e-3) == pytest.approx(10.0)


def test_larger_reading_error_reaches_the_worst_neighbour():
    cold, hot, tc = reading_case(8.0, 10.0)
    assert read_error_tc_ppm(CODES, cold, hot, tc, 0.2e-3, target_v=0.0) == pytest.approx(10.0)
    cold, hot, tc = reading_case(10.0, 8.0)
    assert read_error_tc_ppm(CODES, cold, hot, tc, 0.2e-3, target_v=0.0) == pytest.approx(10.0)


def test_reading_error_is_repeatable_and_grows_with_the_amplitude():
    cold, hot, tc = reading_case(8.0, 10.0)
    first = read_error_tc_ppm(CODES, cold, hot, tc, 0.5e-3, target_v=0.0)
    assert first == read_error_tc_ppm(CODES, cold, hot, tc, 0.5e-3, target_v=0.0)
    # two readings of 0.5 mV move a difference by up to 1 mV, so codes up to three away
    # (1.5 mV) can win against code 8, and the worst of them is 32 ppm/C
    assert first == pytest.approx(32.0)


@pytest.mark.parametrize(
    "amplitude, draws",
    [(-0.1e-3, 100), (np.nan, 100), ("x", 100), (0.1e-3, 0), (0.1e-3, 2.5), (0.1e-3, True)],
)
def test_reading_error_rejects_bad_arguments(amplitude, draws):
    cold, hot, tc = reading_case(8.0, 10.0)
    with pytest.raises(MeasureError):
        read_error_tc_ppm(CODES, cold, hot, tc, amplitude, draws=draws)


def test_reading_error_rejects_bad_records():
    cold, hot, tc = reading_case(8.0, 10.0)
    with pytest.raises(MeasureError):
        read_error_tc_ppm(CODES, cold, hot[:15], tc, 0.1e-3)
    hot[3] = np.nan
    with pytest.raises(MeasureError):
        read_error_tc_ppm(CODES, cold, hot, tc, 0.1e-3)


# residual after an ideal slope trim

SWEEP = np.arange(-10.0, 91.0, 1.0)


def test_residual_of_a_bow():
    # a bow c (T + 10)(T - 90) is what the chord leaves of c (T - 40)^2, 2500 c deep at 40 C
    bow = 1e-7
    vref = 0.55 + bow * (SWEEP - 40.0) ** 2
    expected = 2500 * bow / ((0.55 + bow * 13.0**2) * 100.0) * 1e6
    assert slope_trim_residual_ppm(SWEEP, vref) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(4.545, rel=1e-3)


def test_residual_ignores_the_slope_and_the_sign_of_the_bow():
    bow = 1e-7
    base = 0.55 + bow * (SWEEP - 40.0) ** 2
    tilted = base + 30e-6 * (SWEEP - 27.0)
    assert slope_trim_residual_ppm(SWEEP, tilted) == pytest.approx(slope_trim_residual_ppm(SWEEP, base), rel=1e-9)
    flipped = 0.55 - bow * (SWEEP - 40.0) ** 2
    assert slope_trim_residual_ppm(SWEEP, flipped) == pytest.approx(
        2500 * bow / ((0.55 - bow * 169.0) * 100.0) * 1e6, rel=1e-9
    )


def test_residual_of_a_straight_line_is_zero():
    assert slope_trim_residual_ppm(SWEEP, 0.55 - 20e-6 * SWEEP) == pytest.approx(0.0, abs=1e-9)


def test_residual_of_a_cubic():
    # (T - 40)^3 less its chord is (T + 10)(T - 40)(T - 90), extremes at 40 -+ 50/sqrt(3) C
    cube = 1e-9
    temp = np.arange(-10.0, 90.01, 0.5)
    temp = np.sort(np.append(temp[temp != 27.0], 27.0))
    vref = 0.55 + cube * (temp - 40.0) ** 3
    shape = (temp + 10.0) * (temp - 40.0) * (temp - 90.0)
    expected = cube * (shape.max() - shape.min()) / ((0.55 + cube * (-13.0) ** 3) * 100.0) * 1e6
    assert slope_trim_residual_ppm(temp, vref) == pytest.approx(expected, rel=1e-9)
    assert cube * (shape.max() - shape.min()) == pytest.approx(2 * 125000 / (3 * np.sqrt(3)) * 2 * cube, rel=1e-3)


@pytest.mark.parametrize(
    "temps, vref",
    [
        (SWEEP[:2], [0.55, 0.55]),
        (SWEEP, np.append(np.full(100, 0.55), np.nan)),
        (SWEEP, np.full(100, 0.55)),
        (SWEEP[::-1], np.full(101, 0.55)),
        (SWEEP[SWEEP != 27.0], np.full(100, 0.55)),
        (SWEEP[SWEEP != 90.0], np.full(100, 0.55)),
        (SWEEP[1:], np.full(100, 0.55)),
        (SWEEP, np.where(SWEEP == 27.0, 0.0, 0.55)),
        (SWEEP, ["0.55"] * 100 + ["x"]),
    ],
)
def test_residual_rejects_bad_input(temps, vref):
    with pytest.raises(MeasureError):
        slope_trim_residual_ppm(temps, vref)
