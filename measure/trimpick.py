import numpy as np

from measure.errors import MeasureError, finite_scalar, finite_vector, same_length

CODES = tuple(range(16))
MID_CODE = 8

# figures this close are a tie, so float noise from the subtraction cannot
# decide between codes that are equal in practice
TIE_TOLERANCE = 1e-12

# tester reading errors: every reading gets its own error, drawn uniformly
# between -amplitude and +amplitude, from a fixed seed and a fixed count of draws
READ_SEED = 20240
READ_DRAWS = 1000

# the hot-minus-cold reading the pick aims at. What an ideal slope trim leaves of the nominal tt
# curve peaks at 20 C, below the middle of -10 to 90 C, so a tilt that raises the hot end widens
# the box less than one that lowers it. With that curve's 0.52 mV a code in the ends difference,
# the codes on either side of zero tie in box TC where the higher one reads 0.35 mV and the lower
# one -0.17 mV, and the middle between them, 0.09 mV, is the target
TRIM_TARGET_V = 0.09e-3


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


def two_temperature_pick(codes, v_cold, v_hot, expected=CODES, target_v=TRIM_TARGET_V):
    """Code whose output moves between the cold and the hot trim temperature nearest target_v."""
    codes = _codes(codes, expected)
    cold = finite_vector("v_cold", v_cold)
    hot = finite_vector("v_hot", v_hot)
    same_length(codes=codes, v_cold=cold, v_hot=hot)
    target = finite_scalar("target_v", target_v)
    return _pick(codes, np.abs(hot - cold - target))


def best_code(codes, tc_ppm, expected=CODES):
    """Code with the least box TC."""
    codes = _codes(codes, expected)
    tc = finite_vector("tc_ppm", tc_ppm)
    same_length(codes=codes, tc_ppm=tc)
    return _pick(codes, tc)


def pick_loss_ppm(codes, v_cold, v_hot, tc_ppm, expected=CODES, target_v=TRIM_TARGET_V):
    """Box TC of the two-temperature pick less that of the best code."""
    picked = two_temperature_pick(codes, v_cold, v_hot, expected, target_v)
    best = best_code(codes, tc_ppm, expected)
    tc = dict(zip(_codes(codes, expected), finite_vector("tc_ppm", tc_ppm)))
    return float(tc[picked] - tc[best])


def read_error_tc_ppm(codes, v_cold, v_hot, tc_ppm, amplitude_v, draws=READ_DRAWS, seed=READ_SEED,
                      expected=CODES, target_v=TRIM_TARGET_V):
    """Worst box TC that the pick reaches when every reading carries an error.

    Each draw adds its own error to each of the readings (every code at both
    temperatures), uniform between -amplitude_v and +amplitude_v, and picks again.
    """
    target = finite_scalar("target_v", target_v)
    codes = _codes(codes, expected)
    cold = finite_vector("v_cold", v_cold)
    hot = finite_vector("v_hot", v_hot)
    tc = finite_vector("tc_ppm", tc_ppm)
    same_length(codes=codes, v_cold=cold, v_hot=hot, tc_ppm=tc)
    amplitude = finite_scalar("amplitude_v", amplitude_v)
    if amplitude < 0:
        raise MeasureError(f"amplitude_v must not be negative, got {amplitude_v!r}")
    if isinstance(draws, bool) or not isinstance(draws, (int, np.integer)) or draws < 1:
        raise MeasureError(f"draws must be a positive integer, got {draws!r}")

    rng = np.random.default_rng(seed)
    errors = rng.uniform(-amplitude, amplitude, size=(draws, 2, len(codes)))
    tc_of = dict(zip(codes, tc))
    picks = [_pick(codes, np.abs((hot + error[1]) - (cold + error[0]) - target)) for error in errors]
    return float(max(tc_of[code] for code in picks))


def slope_trim_residual_ppm(temp_c, vref, t_cold=-10.0, t_hot=90.0, t_ref=27.0):
    """Box TC of what an ideal slope trim leaves, ppm/C.

    The residual is vref less the straight line through its values at t_cold
    and t_hot. Its spread between the two is divided by vref at t_ref and by
    t_hot - t_cold.
    """
    temp = finite_vector("temp_c", temp_c, minimum=3)
    volts = finite_vector("vref", vref, minimum=3)
    same_length(temp_c=temp, vref=volts)
    if np.any(np.diff(temp) <= 0):
        raise MeasureError("temp_c must be strictly increasing (unsorted or duplicate point)")
    t_cold, t_hot, t_ref = (finite_scalar(name, value) for name, value in
                            (("t_cold", t_cold), ("t_hot", t_hot), ("t_ref", t_ref)))
    if not t_cold < t_ref < t_hot:
        raise MeasureError(f"need t_cold < t_ref < t_hot, got {t_cold}, {t_ref}, {t_hot}")

    def at(point):
        match = np.flatnonzero(np.isclose(temp, point, rtol=0, atol=1e-6))
        if match.size != 1:
            raise MeasureError(f"{point} degC is not a point of the temperature sweep")
        return match[0]

    cold, hot, ref = at(t_cold), at(t_hot), at(t_ref)
    if volts[ref] <= 0:
        raise MeasureError(f"vref at {t_ref} degC is {volts[ref]}, must be positive")
    inside = slice(cold, hot + 1)
    line = volts[cold] + (volts[hot] - volts[cold]) * (temp[inside] - t_cold) / (t_hot - t_cold)
    residual = volts[inside] - line
    return float((residual.max() - residual.min()) / (volts[ref] * (t_hot - t_cold)) * 1e6)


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

    Each code k is compared with the middle code and divided by k - 8, so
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
