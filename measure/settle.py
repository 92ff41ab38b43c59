import numpy as np

from measure.errors import MeasureError, finite_scalar, finite_vector, same_length


def _trace(t_s, v):
    time = finite_vector("t_s", t_s, minimum=2)
    volts = finite_vector("v", v, minimum=2)
    same_length(t_s=time, v=volts)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("t_s must be strictly increasing")
    return time, volts


def _settle(time, volts, band):
    final = volts[-1]
    limit = band * abs(final)
    outside = np.flatnonzero(np.abs(volts - final) > limit)
    if outside.size == 0:
        return 0.0

    # interpolate the crossing of the band edge between the last sample
    # outside and the first sample inside
    last = outside[-1]
    edge = final + np.sign(volts[last] - final) * limit
    fraction = (edge - volts[last]) / (volts[last + 1] - volts[last])
    crossing = time[last] + fraction * (time[last + 1] - time[last])
    return float(crossing) * 1e6


def _started(time, volts, vmin, window_s, max_move):
    if time[-1] - time[0] < window_s:
        raise MeasureError(
            f"record spans {time[-1] - time[0]:.3g} s, shorter than the {window_s:.3g} s window"
        )
    final = volts[-1]
    if not final > vmin:
        return 0

    start = time[-1] - window_s
    window = np.append(volts[time >= start], np.interp(start, time, volts))
    move = (window.max() - window.min()) / abs(final)
    return int(move < max_move)


def settle_us(t_s, v, band=0.01):
    """Time in us of the last entry into |v - v_final| <= band * |v_final|."""
    time, volts = _trace(t_s, v)
    band = finite_scalar("band", band)
    if band <= 0:
        raise MeasureError(f"band must be positive, got {band}")
    return _settle(time, volts, band)


def started(t_s, v, vmin=0.4, window_s=50e-6, max_move=1e-3):
    """1 when the trace ends above vmin and is still within max_move over the last window."""
    time, volts = _trace(t_s, v)
    vmin = finite_scalar("vmin", vmin)
    window_s = finite_scalar("window_s", window_s)
    max_move = finite_scalar("max_move", max_move)
    if window_s <= 0 or max_move <= 0:
        raise MeasureError("window_s and max_move must be positive")
    return _started(time, volts, vmin, window_s, max_move)


def startup_figures(t_s, v, run_end_us, band=0.01, vmin=0.4, window_s=50e-6, max_move=1e-3):
    """Settling time, final value, start flag and overshoot of one start-up record.

    A record that never started reports the whole run as its settling time and
    100 % overshoot, because a dead output settles early onto its own leakage level.
    """
    time, volts = _trace(t_s, v)
    run_end_us = finite_scalar("run_end_us", run_end_us)

    # catches a run length passed in seconds, which would pass any limit
    if run_end_us < time[-1] * 1e6 * (1 - 1e-9):
        raise MeasureError(
            f"run_end_us = {run_end_us} is before the last sample at {time[-1] * 1e6} us"
        )

    flag = started(time, volts, vmin=vmin, window_s=window_s, max_move=max_move)
    settle = settle_us(time, volts, band=band) if flag else run_end_us
    final = float(volts[-1])
    peak = float(volts.max())
    return {
        "settle_us": settle,
        "vref": final,
        "started": flag,
        "peak_v": peak,
        "overshoot_pct": 100.0 * (peak - final) / abs(final) if flag else 100.0,
    }


def fall_below_peak_mv(t_s, v, from_v=0.1):
    """Largest fall of v below its running peak, in mV, once v has passed from_v."""
    time, volts = _trace(t_s, v)
    from_v = finite_scalar("from_v", from_v)
    above = np.flatnonzero(volts > from_v)
    if above.size == 0:
        raise MeasureError(f"the trace never passes {from_v} V")
    rest = volts[above[0]:]
    return float(np.max(np.maximum.accumulate(rest) - rest)) * 1e3


def recovery_figures(t_s, v, t_return_s, band=0.01):
    """Settling time in us from t_return_s and overshoot in % over the final value, after a supply dip."""
    time, volts = _trace(t_s, v)
    t_return_s = finite_scalar("t_return_s", t_return_s)
    after = time >= t_return_s
    if np.count_nonzero(after) < 2 or time[0] >= t_return_s:
        raise MeasureError(f"the record does not span the supply's return at {t_return_s:.4g} s")
    final = float(volts[-1])
    settle = settle_us(time[after] - t_return_s, volts[after], band=band)
    peak = float(volts[after].max())
    return {"settle_us": settle, "overshoot_pct": 100.0 * max(0.0, peak - final) / abs(final)}
