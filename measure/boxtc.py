import numpy as np

from measure.errors import MeasureError, finite_scalar, finite_vector, same_length

# temperatures closer than this are taken as the same point
TEMP_MATCH_C = 1e-6


def box_tc_ppm(temp_c, vref, t_ref=27.0):
    """Box-method temperature coefficient in ppm/degC, normalised to vref at t_ref."""
    temp = finite_vector("temp_c", temp_c, minimum=3)
    volts = finite_vector("vref", vref, minimum=3)
    same_length(temp_c=temp, vref=volts)
    t_ref = finite_scalar("t_ref", t_ref)
    if np.any(np.diff(temp) <= 0):
        raise MeasureError("temp_c must be strictly increasing (unsorted or duplicate point)")

    match = np.flatnonzero(np.abs(temp - t_ref) <= TEMP_MATCH_C)
    if match.size != 1:
        raise MeasureError(f"t_ref = {t_ref} degC is not a point of the temperature sweep")
    reference = volts[match[0]]
    if reference <= 0:
        raise MeasureError(f"vref at {t_ref} degC is {reference}, must be positive")

    spread = volts.max() - volts.min()
    return spread / (reference * (temp[-1] - temp[0])) * 1e6
