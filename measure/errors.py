import numpy as np


class MeasureError(ValueError):
    """Raised when a record or an argument cannot give a trustworthy figure."""


def finite_vector(name, values, minimum=1):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} is not numeric: {error}") from None
    if array.ndim != 1:
        raise MeasureError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < minimum:
        raise MeasureError(f"{name} has {array.size} points, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{name} contains non-finite values")
    return array


def same_length(**arrays):
    lengths = {name: len(array) for name, array in arrays.items()}
    if len(set(lengths.values())) > 1:
        listed = ", ".join(f"{name}={length}" for name, length in lengths.items())
        raise MeasureError(f"lengths differ: {listed}")


def finite_scalar(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise MeasureError(f"{name} is not finite: {value!r}")
    return number
