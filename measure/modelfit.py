"""Fits of the real-number model's parameters to block simulations, and its parameter file."""

import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from measure.errors import MeasureError, finite_scalar, finite_vector, same_length

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T_NOM_C = 27.0

# the supply share of the ptat current counts as collapsed under 1 % of its full value
COLLAPSED = 0.01

NAME = re.compile(r"^[a-z][a-z0-9_]*$")


def thermal_voltage(temp_c):
    return BOLTZMANN * (np.asarray(temp_c, dtype=float) + KELVIN) / CHARGE


def fit_npn_law(temp_c, current, ve):
    """is_27, nf, xti and eg of ve = nf·VT·ln(I/IS(T)), IS(T) = is_27·r^(xti/nf)·exp((r - 1)·eg/(nf·VT)).

    r is T/300.15 K. The law is linear in nf, nf·ln(is_27), xti and eg, so one least-squares
    solve gives them. The largest residual in volts is returned beside the parameters.
    """
    temp = finite_vector("temp_c", temp_c, minimum=4)
    amps = finite_vector("current", current, minimum=4)
    volts = finite_vector("ve", ve, minimum=4)
    same_length(temp_c=temp, current=amps, ve=volts)
    if np.any(amps <= 0):
        raise MeasureError("current must be positive")
    if np.unique(temp).size < 3:
        raise MeasureError("the npn law needs at least three temperatures")

    vt = thermal_voltage(temp)
    ratio = (temp + KELVIN) / (T_NOM_C + KELVIN)
    columns = np.column_stack([vt * np.log(amps), -vt, -vt * np.log(ratio), 1.0 - ratio])
    solution, _, rank, _ = np.linalg.lstsq(columns, volts, rcond=None)
    if rank < 4:
        raise MeasureError("the npn law is not determined by these points (vary current and temperature)")
    nf, nf_ln_is, xti, eg = solution
    if nf <= 0:
        raise MeasureError(f"fitted nf = {nf} is not positive")
    residual = float(np.max(np.abs(volts - columns @ solution)))
    return {"is_27": math.exp(nf_ln_is / nf), "nf": nf, "xti": xti, "eg": eg}, residual


def npn_ve(params, temp_c, current):
    """ve of the fitted law, for checks and tests."""
    vt = thermal_voltage(temp_c)
    ratio = (np.asarray(temp_c, dtype=float) + KELVIN) / (T_NOM_C + KELVIN)
    nf = params["nf"]
    saturation = params["is_27"] * ratio ** (params["xti"] / nf) * np.exp((ratio - 1.0) * params["eg"] / (nf * vt))
    return nf * vt * np.log(np.asarray(current, dtype=float) / saturation)


def fit_temperature(temp_c, values, order):
    """value at 27 C and c1..c_order of value = v27·(1 + c1·dT + c2·dT² + ...), dT = T - 27 C."""
    temp = finite_vector("temp_c", temp_c, minimum=order + 1)
    data = finite_vector("values", values, minimum=order + 1)
    same_length(temp_c=temp, values=data)
    if np.unique(temp).size < order + 1:
        raise MeasureError(f"an order-{order} fit needs {order + 1} distinct temperatures")
    coefficients = np.polynomial.polynomial.polyfit(temp - T_NOM_C, data, order)
    at_nominal = coefficients[0]
    if at_nominal == 0:
        raise MeasureError("the fitted value at 27 C is zero")
    return at_nominal, list(coefficients[1:] / at_nominal)


def temperature_value(at_nominal, coefficients, temp_c):
    delta = np.asarray(temp_c, dtype=float) - T_NOM_C
    return at_nominal * (1.0 + sum(c * delta ** (k + 1) for k, c in enumerate(coefficients)))


def fit_supply(vdd, values, vdd_nom):
    """value at vdd_nom and its fractional slope per volt, from a straight line through the points."""
    supply = finite_vector("vdd", vdd, minimum=2)
    data = finite_vector("values", values, minimum=2)
    same_length(vdd=supply, values=data)
    vdd_nom = finite_scalar("vdd_nom", vdd_nom)
    if np.unique(supply).size < 2:
        raise MeasureError("a supply slope needs two distinct supplies")
    slope, intercept = np.polyfit(supply - vdd_nom, data, 1)
    if intercept == 0:
        raise MeasureError(f"the value at {vdd_nom} V is zero")
    return intercept, slope / intercept


def collapse_share(vdd, vdd_off, vdd_full, knee):
    """Supply share of the model: zero up to vdd_off, 1 - (1 - rise)^knee up to vdd_full, then one."""
    rise = np.clip((np.asarray(vdd, dtype=float) - vdd_off) / (vdd_full - vdd_off), 0.0, 1.0)
    return np.where(rise > 0.0, 1.0 - (1.0 - rise) ** knee, 0.0)


def fit_collapse(vdd, current, full_current):
    """vdd_off, vdd_full and the knee exponent of the supply share of a current.

    full_current is what the current would be at each supply if it had not collapsed (its line
    fit). vdd_off is the last supply of the sweep at which the share is still under 1 %, and
    vdd_full and the knee are fitted by least squares to the share above it.
    """
    supply = finite_vector("vdd", vdd, minimum=4)
    amps = finite_vector("current", current, minimum=4)
    full = finite_vector("full_current", full_current, minimum=4)
    same_length(vdd=supply, current=amps, full_current=full)
    if np.any(np.diff(supply) <= 0):
        raise MeasureError("vdd must be strictly increasing")
    if np.any(full <= 0):
        raise MeasureError("full_current must be positive")

    share = amps / full
    if share[0] >= COLLAPSED:
        raise MeasureError("the current has not collapsed at the lowest supply of the sweep")
    if abs(share[-1] - 1.0) > COLLAPSED:
        raise MeasureError("the current does not reach its full value at the top of the sweep")
    off_index = int(np.flatnonzero(share >= COLLAPSED)[0]) - 1
    vdd_off = float(supply[off_index])
    above = slice(off_index + 1, None)

    def misfit(values):
        return collapse_share(supply[above], vdd_off, values[0], values[1]) - share[above]

    first_full = float(supply[np.flatnonzero(np.abs(share - 1.0) > COLLAPSED)[-1] + 1])
    best = least_squares(
        misfit, x0=[first_full, 2.0],
        bounds=([supply[off_index + 1], 0.1], [supply[-1], 50.0]),
        xtol=1e-12, ftol=1e-12,
    )
    if not best.success:
        raise MeasureError(f"the collapse fit did not converge: {best.message}")
    return vdd_off, float(best.x[0]), float(best.x[1])


def worst_difference(model, reference):
    """Largest absolute difference of two equal-length sets of values, and its index."""
    first = finite_vector("model", model)
    second = finite_vector("reference", reference)
    same_length(model=first, reference=second)
    gaps = np.abs(first - second)
    index = int(np.argmax(gaps))
    return float(gaps[index]), index


def write_parameters(path, values):
    """Lines "name value", in the order given."""
    lines = []
    for name, value in values.items():
        if not NAME.match(name):
            raise MeasureError(f"parameter name {name!r} is not a plain lower-case identifier")
        lines.append(f"{name} {finite_scalar(name, value):.12g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    """The name-value pairs of a parameter file; # starts a comment."""
    path = Path(path)
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: cannot read: {error}") from None
    values = {}
    for number, raw in enumerate(text.splitlines(), start=1):
        tokens = raw.split("#", 1)[0].split()
        if not tokens:
            continue
        if len(tokens) != 2 or not NAME.match(tokens[0]):
            raise MeasureError(f"{path}:{number}: expected 'name value', got {raw.strip()!r}")
        if tokens[0] in values:
            raise MeasureError(f"{path}:{number}: {tokens[0]} given twice")
        try:
            values[tokens[0]] = finite_scalar(tokens[0], tokens[1])
        except MeasureError as error:
            raise MeasureError(f"{path}:{number}: {error}") from None
    if not values:
        raise MeasureError(f"{path}: no parameters")
    return values
