import numpy as np

from measure.errors import MeasureError, finite_vector, same_length

CODES = tuple(range(8))
MID_CODE = 4

# figures this close are a tie, so float noise from the subtraction cannot
# decide between codes that are equal in practice
TIE_TOLERANCE = 1e-12


def _codes(codes, expected):
    try:
        array = np.asarray(codes)
    except (TypeError, ValueError):
        raise MeasureError(f"codes are not a list of integers: {codes!r}") from None
    if array.ndim != 1 or array.size == 0:
        raise MeasureError("codes must be a non-empty list")
    if not np.issubdtype(array.dtype, np.integer):
        if not (np.issubdtype(array.dtype, np.floating) and np.all(array == np.round(array))):
            raise MeasureError(f"codes must be integers, got {codes!r}")
    values = [int(code) for code in array]

    duplicates = sorted({code for code in values if values.count(code) > 1})
    if duplicates:
        raise MeasureError(f"duplicate codes {duplicates}")
    missing = sorted(set(expected) - set(values))
    if missing:
        raise MeasureError(f"missing codes {missing}")
    extra = sorted(set(values) - set(expected))
    if extra:
        raise MeasureError(f"unexpected codes {extra}")
    return values


def _pick(codes, figure):
    best = min(figure)
    tied = [code for code, value in zip(codes, figure) if value <= best + TIE_TOLERANCE]
    return min(tied, key=lambda code: (abs(code - MID_CODE), code))


def two_temperature_pick(codes, v_cold, v_hot, expected=CODES):
    """Code whose output moves least between the cold and the hot trim temperature."""
    codes = _codes(codes, expected)
    cold = finite_vector("v_cold", v_cold)
    hot = finite_vector("v_hot", v_hot)
    same_length(codes=codes, v_cold=cold, v_hot=hot)
    return _pick(codes, np.abs(hot - cold))


def best_code(codes, tc_ppm, expected=CODES):
    """Code with the least box TC."""
    codes = _codes(codes, expected)
    tc = finite_vector("tc_ppm", tc_ppm)
    same_length(codes=codes, tc_ppm=tc)
    return _pick(codes, tc)


def steps_ok(codes, vref_27, expected=CODES):
    """Whether vref rises with every code step, and the steps in code order."""
    codes = _codes(codes, expected)
    volts = finite_vector("vref_27", vref_27)
    same_length(codes=codes, vref_27=volts)
    order = np.argsort(codes)
    steps = [float(step) for step in np.diff(volts[order])]
    return all(step > 0 for step in steps), steps


def add_sub_steps(codes, vref_27, expected=CODES):
    """Mean add step of the codes above the middle code and mean subtract step of those below.

    Each code k is compared with the middle code and divided by k - 4, so
    both steps are positive when vref rises with the code.
    """
    codes = np.asarray(_codes(codes, expected))
    volts = finite_vector("vref_27", vref_27)
    same_length(codes=codes, vref_27=volts)
    if MID_CODE not in codes or codes.min() >= MID_CODE or codes.max() <= MID_CODE:
        raise MeasureError(f"codes must hold {MID_CODE} and codes on both sides of it")
    others = codes != MID_CODE
    per_code = (volts[others] - volts[~others][0]) / (codes[others] - MID_CODE)
    above = codes[others] > MID_CODE
    return float(per_code[above].mean()), float(per_code[~above].mean())
