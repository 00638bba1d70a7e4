"""Comparisons between the register-driven and the directly driven runs of the whole circuit."""
import math

import numpy as np

from twila.measure import MeasureError, _array, _pair


def at_instants(time, values, instants):
    """Values linearly interpolated at the given instants, which must lie inside the record."""
    time, values = _pair(time, values, "time", "signal")
    instants = _array(np.atleast_1d(instants), "instants")
    if len(time) < 2:
        raise MeasureError(f"a record needs at least 2 points, got {len(time)}")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not in increasing order")
    if len(instants) == 0:
        raise MeasureError("no instants given")
    outside = (instants < time[0]) | (instants > time[-1])
    if np.any(outside):
        instant = float(instants[np.flatnonzero(outside)[0]])
        raise MeasureError(f"instant {instant:g} s is outside the record {time[0]:g} to {time[-1]:g} s")
    return np.interp(instants, time, values)


def window_mean(time, values, start, stop):
    """Time average of values from start to stop, which must lie inside the record."""
    if not stop > start:
        raise MeasureError(f"window {start:g} to {stop:g} s is empty")
    time, values = _pair(time, values, "time", "signal")
    edges = at_instants(time, values, [start, stop])
    inside = (time > start) & (time < stop)
    moments = np.concatenate([[start], time[inside], [stop]])
    samples = np.concatenate([[edges[0]], values[inside], [edges[1]]])
    return float(np.sum(np.diff(moments) * (samples[1:] + samples[:-1]) / 2) / (stop - start))


def worst_difference_mv(first, second):
    """Largest magnitude of first - second, in mV."""
    first, second = _pair(np.atleast_1d(first), np.atleast_1d(second), "first", "second")
    if len(first) == 0:
        raise MeasureError("nothing to compare")
    return 1000 * float(np.max(np.abs(first - second)))


def shortfalls(figures, bounds):
    """Messages for each figure that is missing, not finite or outside its bound.

    bounds maps a figure name to ("max", limit) or ("min", limit).
    """
    if not bounds:
        raise MeasureError("no bounds given")
    messages = []
    for name, (kind, limit) in bounds.items():
        if kind not in ("max", "min"):
            raise MeasureError(f"{name}: bound kind {kind!r} is neither max nor min")
        value = figures.get(name)
        if value is None:
            messages.append(f"{name} was not measured")
        elif not math.isfinite(value):
            messages.append(f"{name} = {value} is not finite")
        elif kind == "max" and not value <= limit:
            messages.append(f"{name} = {value:.6g} is above {limit:g}")
        elif kind == "min" and not value >= limit:
            messages.append(f"{name} = {value:.6g} is below {limit:g}")
    return messages
