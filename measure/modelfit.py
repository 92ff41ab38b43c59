"""Fits of the real-number model's parameters to block simulations, and its parameter file."""

import math
import re
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar

from measure.errors import MeasureError, finite_scalar, finite_vector, same_length

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
T_NOM_C = 27.0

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


def share_table(x, current, grid, saturated):
    """Share of a branch's saturated current at each grid point, from a sweep of its compliance.

    x is what the branch's compliance depends on (its supply or its headroom). A straight line
    through the points with x within saturated (low, high) gives the saturated current. The share is
    the current over that line, clipped to 0..1, one from saturated[0] up, zero at x = 0 when the
    sweep stops above it, and made non-decreasing, so that a node balance built from it keeps one
    root.
    """
    position = finite_vector("x", x, minimum=4)
    amps = finite_vector("current", current, minimum=4)
    points = finite_vector("grid", grid, minimum=2)
    same_length(x=position, current=amps)
    low, high = (finite_scalar("saturated", value) for value in saturated)
    order = np.argsort(position)
    position, amps = position[order], amps[order]
    if np.any(np.diff(position) <= 0):
        raise MeasureError("x repeats a value")
    if np.any(np.diff(points) <= 0):
        raise MeasureError("grid must be strictly increasing")
    inside = (position >= low) & (position <= high)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {low} and {high}")

    slope, intercept = np.polyfit(position[inside], amps[inside], 1)
    line = intercept + slope * position
    if np.any(line[position >= 0] <= 0):
        raise MeasureError("the saturated line crosses zero within the sweep")
    share = np.clip(amps / line, 0.0, 1.0)
    share[position >= low] = 1.0
    if position[0] > 0:
        position = np.concatenate([[0.0], position])
        share = np.concatenate([[0.0], share])
    return np.maximum.accumulate(np.interp(points, position, share))


def share_surface(supply, ratio, saturated, supply_grid, valid=None, live=None):
    """Share of a mirror's saturated ratio at each swept supply and each headroom of its copies.

    ratio[i, j] is the mirror's current over I1 at supply[i] and the j-th headroom. The saturated ratio
    is a straight line in supply through the last headroom's column within saturated (low, high). A point
    that valid marks False (its node could not be held at that headroom) takes the value of the nearest
    valid point of its row, and a row that live marks False (too little current to divide) that of the
    nearest live row. The shares are clipped to 0..1, made non-decreasing along the headroom, and read
    at the supplies of supply_grid. Returns an array [supply_grid, headroom].
    """
    position = finite_vector("supply", supply, minimum=4)
    grid = finite_vector("supply_grid", supply_grid, minimum=2)
    values = np.asarray(ratio, dtype=float)
    if values.ndim != 2 or values.shape[0] != position.size or values.shape[1] < 2:
        raise MeasureError(f"ratio has shape {values.shape}, expected ({position.size}, at least 2)")
    if np.any(np.diff(position) <= 0):
        raise MeasureError("supply must be strictly increasing")
    if np.any(np.diff(grid) <= 0):
        raise MeasureError("supply_grid must be strictly increasing")
    valid = np.ones(values.shape, bool) if valid is None else np.asarray(valid, dtype=bool)
    live = np.ones(position.size, bool) if live is None else np.asarray(live, dtype=bool)
    if valid.shape != values.shape or live.shape != position.shape:
        raise MeasureError("valid or live does not match the sweep")
    if not np.all(np.isfinite(values[live][valid[live]])):
        raise MeasureError("ratio is not finite at a valid point")
    low, high = (finite_scalar("saturated", value) for value in saturated)
    inside = live & (position >= low) & (position <= high) & valid[:, -1]
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points between {low} and {high}")
    if not np.any(live):
        raise MeasureError("no live row")

    slope, intercept = np.polyfit(position[inside], values[inside, -1], 1)
    line = intercept + slope * position
    if np.any(line[live] <= 0):
        raise MeasureError("the saturated line crosses zero within the sweep")
    share = np.zeros(values.shape)
    columns = np.arange(values.shape[1])
    for row in np.flatnonzero(live):
        kept = valid[row]
        if not np.any(kept):
            raise MeasureError(f"no valid point at {position[row]:g} V")
        share[row] = np.interp(columns, columns[kept], values[row, kept] / line[row])
    rows = np.flatnonzero(live)
    for row in np.flatnonzero(~live):
        share[row] = share[rows[np.argmin(np.abs(rows - row))]]
    share = np.maximum.accumulate(np.clip(share, 0.0, 1.0), axis=1)
    return np.column_stack([np.interp(grid, position, share[:, column]) for column in columns])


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
