import numpy as np

from measure.errors import MeasureError, finite_scalar, finite_vector, same_length
from measure.settle import _trace


def codes_of(bits, threshold):
    """Code at every sample from the bit traces, least significant bit first."""
    threshold = finite_scalar("threshold", threshold)
    if not bits:
        raise MeasureError("no code bits")
    arrays = [finite_vector(f"bit {index}", bit, minimum=2) for index, bit in enumerate(bits)]
    same_length(**{f"bit{index}": array for index, array in enumerate(arrays)})
    code = np.zeros(arrays[0].size, dtype=int)
    for index, array in enumerate(arrays):
        code += (array > threshold).astype(int) << index
    return code


def code_changes(t_s, code, merge_s=100e-9):
    """List of (time, old code, new code) for every change of code.

    The time is that of the first sample with the new code. Bits that switch
    together cross the threshold a sample or two apart, so changes closer
    than merge_s are taken as one change.
    """
    time = finite_vector("t_s", t_s, minimum=2)
    code = np.asarray(code)
    same_length(t_s=time, code=code)
    changes = []
    for index in np.flatnonzero(np.diff(code) != 0) + 1:
        if changes and time[index] - changes[-1][0] < merge_s:
            changes[-1] = (changes[-1][0], changes[-1][1], int(code[index]))
        else:
            changes.append((float(time[index]), int(code[index - 1]), int(code[index])))
    return [change for change in changes if change[1] != change[2]]


def _settled(time, volts, start, end, tolerance, what):
    window = (time >= start) & (time <= end)
    if np.count_nonzero(window) < 2:
        raise MeasureError(f"{what}: fewer than two samples from {start:.4g} to {end:.4g} s")
    move = volts[window].max() - volts[window].min()
    if move > tolerance:
        raise MeasureError(
            f"{what}: VREF moves {move * 1e3:.3f} mV from {start:.4g} to {end:.4g} s, not settled"
        )


def change_figures(t_s, v, t_edge, t_end, band=1e-3, quiet_s=5e-6):
    """Kick and settling time of one code change at t_edge, with the new value at t_end.

    The kick is how far v goes outside the interval between its old and new
    settled values, in mV. Settling is the time in us from the edge until v
    stays within band * |new| of the new value. Both ends must have been
    quiet, within a quarter of the band, for quiet_s.
    """
    time, volts = _trace(t_s, v)
    t_edge = finite_scalar("t_edge", t_edge)
    t_end = finite_scalar("t_end", t_end)
    band = finite_scalar("band", band)
    quiet_s = finite_scalar("quiet_s", quiet_s)
    if band <= 0 or quiet_s <= 0:
        raise MeasureError("band and quiet_s must be positive")
    if not time[0] + quiet_s <= t_edge < t_end - quiet_s or t_end > time[-1]:
        raise MeasureError(f"edge at {t_edge:.4g} s and end at {t_end:.4g} s do not fit the record")

    old = float(np.interp(t_edge, time, volts))
    new = float(np.interp(t_end, time, volts))
    tolerance = band * abs(new) / 4
    _settled(time, volts, t_edge - quiet_s, t_edge, tolerance, "before the edge")
    _settled(time, volts, t_end - quiet_s, t_end, tolerance, "at the end")

    after = (time > t_edge) & (time <= t_end)
    segment_t = np.concatenate(([t_edge], time[after]))
    segment_v = np.concatenate(([old], volts[after]))
    low, high = min(old, new), max(old, new)
    kick = max(0.0, segment_v.max() - high, low - segment_v.min())

    # last exit from the band, interpolated at the band edge
    limit = band * abs(new)
    outside = np.flatnonzero(np.abs(segment_v - new) > limit)
    if outside.size == 0:
        settle = 0.0
    else:
        last = outside[-1]
        edge = new + np.sign(segment_v[last] - new) * limit
        fraction = (edge - segment_v[last]) / (segment_v[last + 1] - segment_v[last])
        settle = segment_t[last] + fraction * (segment_t[last + 1] - segment_t[last]) - t_edge
    return {"old": old, "new": new, "kick_mv": float(kick) * 1e3, "settle_us": float(settle) * 1e6}


def codestep_figures(t_s, v, bits, threshold, band=1e-3, quiet_s=5e-6, lead_s=20e-9):
    """Figures of every code change in one record, keyed by 'OLDtoNEW'.

    Each change is judged from lead_s before its bits cross the threshold,
    which must be before they start to move, to lead_s before the next
    change or to the end of the record.
    """
    time, volts = _trace(t_s, v)
    changes = code_changes(time, codes_of(bits, threshold))
    if not changes:
        raise MeasureError("the code never changes")
    figures = {}
    lead_s = finite_scalar("lead_s", lead_s)
    ends = [change[0] - lead_s for change in changes[1:]] + [time[-1]]
    for (edge, old, new), end in zip(changes, ends):
        name = f"{old}to{new}"
        if name in figures:
            raise MeasureError(f"code change {old} to {new} appears twice")
        figures[name] = change_figures(time, volts, edge - lead_s, end, band=band, quiet_s=quiet_s)
    return figures


def worst_change(figures, key):
    """Name and value of the change with the largest figure under key."""
    if not figures:
        raise MeasureError("no code changes to compare")
    name = max(figures, key=lambda change: figures[change][key])
    return name, figures[name][key]
