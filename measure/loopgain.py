from dataclasses import dataclass

import numpy as np

from measure.errors import MeasureError, finite_vector, same_length
from measure.wrdata import read_wrdata

# Tv and Ti at the lowest frequency must both exceed this and lie this close to 0 degrees,
# otherwise the injection is wired backwards or the loop is not closed at DC. The floor is
# low because the follower loop keeps only 18 to 30 dB at ff and 90 C.
LOW_GAIN_MIN = 3.0
LOW_PHASE_MAX_DEG = 30.0


@dataclass(frozen=True)
class LoopFigures:
    gain_db: float
    crossover_hz: float
    pm_deg: float


def loop_gain(tv, ti):
    """Loop gain from the voltage and current injection ratios (Middlebrook)."""
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    denominator = tv + ti + 2.0
    if np.any(denominator == 0):
        raise MeasureError("Tv + Ti + 2 is zero, loop gain undefined")
    return (tv * ti - 1.0) / denominator


def _complex_vector(name, real, imag):
    real = finite_vector(f"{name} real part", real, minimum=2)
    imag = finite_vector(f"{name} imaginary part", imag, minimum=2)
    same_length(**{f"{name}_re": real, f"{name}_im": imag})
    return real + 1j * imag


def _check_low_end(name, ratio):
    magnitude = abs(ratio)
    phase = np.degrees(np.angle(ratio))
    if magnitude < LOW_GAIN_MIN:
        raise MeasureError(f"{name} is {magnitude:.3g} at the lowest frequency, not a closed loop")
    if abs(phase) > LOW_PHASE_MAX_DEG:
        raise MeasureError(
            f"{name} is at {phase:.1f} degrees at the lowest frequency, not near 0: "
            "injection reversed or loop not negative"
        )


def loop_figures(freq, tv, ti):
    """Low-frequency gain, first crossover and phase margin of the loop."""
    freq = finite_vector("frequency", freq, minimum=3)
    tv = np.asarray(tv, dtype=complex)
    ti = np.asarray(ti, dtype=complex)
    if tv.ndim != 1 or ti.ndim != 1:
        raise MeasureError("Tv and Ti must be one-dimensional")
    same_length(frequency=freq, tv=tv, ti=ti)
    if not (np.all(np.isfinite(tv)) and np.all(np.isfinite(ti))):
        raise MeasureError("Tv or Ti contains non-finite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency must be positive and strictly rising")

    _check_low_end("Tv", tv[0])
    _check_low_end("Ti", ti[0])

    loop = loop_gain(tv, ti)
    magnitude_db = 20.0 * np.log10(np.maximum(np.abs(loop), 1e-300))
    phase_deg = np.degrees(np.unwrap(np.angle(loop)))
    if magnitude_db[0] <= 0:
        raise MeasureError(f"loop gain is {magnitude_db[0]:.1f} dB at the lowest frequency")

    below = np.nonzero(magnitude_db <= 0)[0]
    if below.size == 0:
        raise MeasureError(f"no crossover up to {freq[-1]:.3g} Hz")
    last = below[0]
    if np.any(magnitude_db[last:] > 0):
        again = freq[last + np.argmax(magnitude_db[last:] > 0)]
        raise MeasureError(f"loop gain rises above 0 dB again at {again:.3g} Hz")

    # interpolate on log frequency between the points either side of 0 dB
    first = last - 1
    share = magnitude_db[first] / (magnitude_db[first] - magnitude_db[last])
    log_f = np.log10(freq[first]) + share * (np.log10(freq[last]) - np.log10(freq[first]))
    phase = phase_deg[first] + share * (phase_deg[last] - phase_deg[first])
    return LoopFigures(
        gain_db=float(magnitude_db[0]),
        crossover_hz=float(10.0**log_f),
        pm_deg=float(180.0 + phase),
    )


def read_injection(voltage_file, current_file):
    """Loop figures from the wrdata files of the two injection runs.

    The voltage run holds tv_re and tv_im, the current run ti_re and ti_im.
    """
    voltage = read_wrdata(voltage_file)
    current = read_wrdata(current_file)
    freq_v, tv_re = voltage.vector("tv_re")
    _, tv_im = voltage.vector("tv_im")
    freq_i, ti_re = current.vector("ti_re")
    _, ti_im = current.vector("ti_im")
    if not np.allclose(voltage.scale, current.scale, rtol=1e-9, atol=0):
        raise MeasureError(f"{voltage_file} and {current_file} do not share one frequency scale")
    same_length(tv=freq_v, ti=freq_i)
    tv = _complex_vector("Tv", tv_re, tv_im)
    ti = _complex_vector("Ti", ti_re, ti_im)
    return loop_figures(freq_v, tv, ti)
