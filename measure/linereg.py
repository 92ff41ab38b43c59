import numpy as np

from measure.errors import MeasureError, finite_scalar, finite_vector, same_length

# slack for supply grids written with rounding error
VDD_MATCH_V = 1e-9


def line_reg_ppm_per_v(vdd, vref, lo=1.08, hi=1.32, nominal=1.2):
    """Line regulation in ppm/V over lo..hi, normalised to vref at the nominal supply.

    The spread is taken on the piecewise-linear trace between lo and hi, which
    equals the spread of the samples when the grid lands on lo and hi.
    """
    supply = finite_vector("vdd", vdd, minimum=3)
    volts = finite_vector("vref", vref, minimum=3)
    same_length(vdd=supply, vref=volts)
    lo = finite_scalar("lo", lo)
    hi = finite_scalar("hi", hi)
    nominal = finite_scalar("nominal", nominal)
    if not lo < hi:
        raise MeasureError(f"lo = {lo} V must be below hi = {hi} V")
    if not lo <= nominal <= hi:
        raise MeasureError(f"nominal = {nominal} V is outside {lo}..{hi} V")
    if np.any(np.diff(supply) <= 0):
        raise MeasureError("vdd must be strictly increasing")
    if supply[0] > lo + VDD_MATCH_V or supply[-1] < hi - VDD_MATCH_V:
        raise MeasureError(
            f"sweep {supply[0]}..{supply[-1]} V does not cover {lo}..{hi} V"
        )

    inside = (supply >= lo - VDD_MATCH_V) & (supply <= hi + VDD_MATCH_V)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"fewer than 3 points between {lo} and {hi} V")

    window = np.concatenate([volts[inside], np.interp([lo, hi], supply, volts)])
    reference = float(np.interp(nominal, supply, volts))
    if reference <= 0:
        raise MeasureError(f"vref at {nominal} V is {reference}, must be positive")

    return (window.max() - window.min()) / (reference * (hi - lo)) * 1e6
