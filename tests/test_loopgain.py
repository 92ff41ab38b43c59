import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import MeasureError  # noqa: E402
from measure.loopgain import loop_figures, loop_gain, read_injection  # noqa: E402

CASES = ROOT / "tests" / "cases"

# two-pole loop, 1 kHz and 1 MHz, with the gain that puts the crossover exactly on the second pole
F1 = 1e3
F2 = 1e6
A0 = math.sqrt(2.0) * math.sqrt(1.0 + (F2 / F1) ** 2)
PM_DEG = 180.0 - math.degrees(math.atan(F2 / F1)) - 45.0
GAIN_DB = 20.0 * math.log10(A0)


def two_pole(freq, a0=A0, f1=F1, f2=F2):
    s = 1j * freq
    return a0 / ((1 + s / f1) * (1 + s / f2))


def injection_ratios(freq, loop):
    # driver of 1 Mohm, load of 1 Gohm and a gate capacitance, G chosen to give the loop
    z_driver = 1e6 * np.ones_like(freq, dtype=complex)
    z_load = 1.0 / (1e-9 + 2j * np.pi * freq * 1e-13)
    transconductance = loop * (1 / z_driver + 1 / z_load)
    tv = transconductance * z_driver + z_driver / z_load
    ti = z_load / z_driver + transconductance * z_load
    return tv, ti


FREQ = np.logspace(-1, 9, 801)


# loop gain formula


def test_loop_gain_known_values():
    assert loop_gain(3.0, 3.0) == pytest.approx(1.0)
    assert loop_gain(3.0, 1.0) == pytest.approx(1.0 / 3.0)
    assert loop_gain(1e6, 1e6) == pytest.approx((1e12 - 1) / (2e6 + 2))


def test_loop_gain_recovers_the_loop_from_loaded_injections():
    loop = two_pole(FREQ)
    tv, ti = injection_ratios(FREQ, loop)
    assert np.allclose(loop_gain(tv, ti), loop, rtol=1e-9, atol=1e-12)
    # neither run alone is the loop gain
    assert not np.allclose(tv, loop, rtol=1e-3)
    assert not np.allclose(ti, loop, rtol=1e-3)


# margin of a two-pole loop


def test_two_pole_margin():
    tv, ti = injection_ratios(FREQ, two_pole(FREQ))
    figures = loop_figures(FREQ, tv, ti)
    assert PM_DEG == pytest.approx(45.057, abs=1e-3)
    assert figures.pm_deg == pytest.approx(PM_DEG, abs=0.05)
    assert figures.crossover_hz == pytest.approx(F2, rel=2e-3)
    assert figures.gain_db == pytest.approx(GAIN_DB, abs=0.01)


def test_half_the_gain_moves_crossover_and_margin():
    tv, ti = injection_ratios(FREQ, two_pole(FREQ, a0=A0 / 2))
    figures = loop_figures(FREQ, tv, ti)
    # |T| = 1 where (f/F1) * sqrt(1 + (f/F2)^2) = A0/2 for f >> F1
    crossover = F2 * math.sqrt((math.sqrt(1 + (A0 / 2 * F1 / F2) ** 2 * 4) - 1) / 2)
    expected = 180.0 - math.degrees(math.atan(crossover / F1) + math.atan(crossover / F2))
    assert figures.crossover_hz == pytest.approx(crossover, rel=2e-3)
    assert figures.pm_deg == pytest.approx(expected, abs=0.05)
    assert figures.pm_deg > PM_DEG + 10
    assert figures.gain_db == pytest.approx(GAIN_DB - 20 * math.log10(2), abs=0.01)


def test_third_pole_takes_margin():
    loop = two_pole(FREQ) / (1 + 1j * FREQ / 3e6)
    tv, ti = injection_ratios(FREQ, loop)
    figures = loop_figures(FREQ, tv, ti)
    assert figures.pm_deg < PM_DEG - 10


# sign and range checks


def test_swapped_voltage_sign_fails():
    tv, ti = injection_ratios(FREQ, two_pole(FREQ))
    with pytest.raises(MeasureError, match="Tv"):
        loop_figures(FREQ, -tv, ti)


def test_swapped_current_sign_fails():
    tv, ti = injection_ratios(FREQ, two_pole(FREQ))
    with pytest.raises(MeasureError, match="Ti"):
        loop_figures(FREQ, tv, -ti)


def test_small_low_frequency_ratio_fails():
    tv, ti = injection_ratios(FREQ, two_pole(FREQ, a0=1.5))
    with pytest.raises(MeasureError):
        loop_figures(FREQ, tv, ti)


def test_no_crossover_fails():
    stop = FREQ <= 1e5
    tv, ti = injection_ratios(FREQ[stop], two_pole(FREQ[stop]))
    with pytest.raises(MeasureError, match="no crossover"):
        loop_figures(FREQ[stop], tv, ti)


def test_second_crossing_fails():
    loop = two_pole(FREQ) + 2.0 * (FREQ > 1e8)
    tv, ti = injection_ratios(FREQ, loop)
    with pytest.raises(MeasureError, match="again"):
        loop_figures(FREQ, tv, ti)


@pytest.mark.parametrize(
    "freq, tv, ti",
    [
        (FREQ[::-1], None, None),
        (np.where(FREQ == FREQ[5], np.nan, FREQ), None, None),
        (FREQ[:-1], None, None),
        (FREQ[:2], "short", None),
        (FREQ, "nan", None),
    ],
)
def test_bad_vectors_fail(freq, tv, ti):
    good_tv, good_ti = injection_ratios(FREQ, two_pole(FREQ))
    if tv == "short":
        good_tv, good_ti = good_tv[:2], good_ti[:2]
    if tv == "nan":
        good_tv = good_tv.copy()
        good_tv[10] = np.nan
    with pytest.raises(MeasureError):
        loop_figures(freq, good_tv, good_ti)


# wrdata records of the two runs


def write_run(path, name, freq, ratio):
    lines = [f" frequency {name}_re frequency {name}_im"]
    lines += [f" {f:.9e} {r.real:.12e} {f:.9e} {r.imag:.12e}" for f, r in zip(freq, ratio)]
    path.write_text("\n".join(lines) + "\n")


def test_records_give_the_margin(tmp_path):
    tv, ti = injection_ratios(FREQ, two_pole(FREQ))
    write_run(tmp_path / "tv.txt", "tv", FREQ, tv)
    write_run(tmp_path / "ti.txt", "ti", FREQ, ti)
    figures = read_injection(tmp_path / "tv.txt", tmp_path / "ti.txt")
    assert figures.pm_deg == pytest.approx(PM_DEG, abs=0.05)
    assert figures.crossover_hz == pytest.approx(F2, rel=2e-3)


def test_records_swapped_between_runs_fail(tmp_path):
    tv, ti = injection_ratios(FREQ, two_pole(FREQ))
    write_run(tmp_path / "tv.txt", "tv", FREQ, tv)
    write_run(tmp_path / "ti.txt", "ti", FREQ, ti)
    with pytest.raises(MeasureError, match="no vector"):
        read_injection(tmp_path / "ti.txt", tmp_path / "tv.txt")


def test_records_on_different_scales_fail(tmp_path):
    tv, ti = injection_ratios(FREQ, two_pole(FREQ))
    write_run(tmp_path / "tv.txt", "tv", FREQ, tv)
    write_run(tmp_path / "ti.txt", "ti", FREQ * 1.01, ti)
    with pytest.raises(MeasureError, match="scale"):
        read_injection(tmp_path / "tv.txt", tmp_path / "ti.txt")


def test_missing_record_fails(tmp_path):
    tv, _ = injection_ratios(FREQ, two_pole(FREQ))
    write_run(tmp_path / "tv.txt", "tv", FREQ, tv)
    with pytest.raises(MeasureError, match="not found"):
        read_injection(tmp_path / "tv.txt", tmp_path / "ti.txt")


def test_garbled_record_fails(tmp_path):
    tv, _ = injection_ratios(FREQ, two_pole(FREQ))
    write_run(tmp_path / "tv.txt", "tv", FREQ, tv)
    with pytest.raises(MeasureError, match="non-numeric"):
        read_injection(tmp_path / "tv.txt", CASES / "injection_garbled.txt")
