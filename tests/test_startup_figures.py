import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import MeasureError  # noqa: E402
from measure.settle import fall_below_peak_mv, recovery_figures  # noqa: E402


def ramp_with_dip(dip_v):
    # rises to 0.3 V, falls by dip_v, then rises to 0.55 V
    time = np.linspace(0, 100e-6, 1001)
    volts = np.interp(time, [0, 10e-6, 20e-6, 30e-6, 40e-6, 100e-6], [0, 0.3, 0.3 - dip_v, 0.5, 0.55, 0.55])
    return time, volts


def test_fall_is_the_dip_below_the_running_peak():
    time, volts = ramp_with_dip(0.05)
    assert fall_below_peak_mv(time, volts) == pytest.approx(50.0, abs=0.5)


def test_a_monotonic_rise_has_no_fall():
    time = np.linspace(0, 1e-4, 101)
    assert fall_below_peak_mv(time, 0.55 * time / time[-1]) == pytest.approx(0.0, abs=1e-9)


def test_fall_before_the_start_level_does_not_count():
    time = np.linspace(0, 1e-4, 101)
    volts = np.interp(time, [0, 10e-6, 20e-6, 30e-6, 1e-4], [0, 0.08, 0.02, 0.55, 0.55])
    assert fall_below_peak_mv(time, volts, from_v=0.1) == pytest.approx(0.0, abs=1e-9)


def test_fall_of_a_trace_that_never_starts_fails():
    time = np.linspace(0, 1e-4, 101)
    with pytest.raises(MeasureError):
        fall_below_peak_mv(time, np.full(101, 0.01))


def test_fall_of_a_garbled_trace_fails():
    time, volts = ramp_with_dip(0.05)
    volts[500] = np.nan
    with pytest.raises(MeasureError):
        fall_below_peak_mv(time, volts)


def test_recovery_settles_and_overshoots_as_drawn():
    time = np.linspace(0, 200e-6, 2001)
    # supply back at 100 us, 5 % overshoot at 102 us, within 1 % from 110 us on
    volts = np.interp(time, [0, 100e-6, 102e-6, 110e-6, 200e-6], [0.55, 0.2, 0.5775, 0.55 * 1.01, 0.55])
    figures = recovery_figures(time, volts, 100e-6)
    assert figures["overshoot_pct"] == pytest.approx(5.0, abs=0.05)
    assert figures["settle_us"] == pytest.approx(10.0, abs=0.2)


def test_recovery_outside_the_record_fails():
    time = np.linspace(0, 200e-6, 201)
    with pytest.raises(MeasureError):
        recovery_figures(time, np.full(201, 0.55), 300e-6)
