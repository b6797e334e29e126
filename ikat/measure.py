"""Waveform measurements on sampled transient data."""

import numpy as np


def crossings(time, values, level, direction):
    """Times at which values cross level, rising (+1) or falling (-1), by linear interpolation."""
    above = values > level
    if direction > 0:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = values[index], values[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, values, level, direction, start, stop=np.inf):
    """First crossing in [start, stop), or None."""
    found = crossings(time, values, level, direction)
    found = found[(found >= start) & (found < stop)]
    return float(found[0]) if found.size else None


def last_crossing(time, values, level, direction, start, stop):
    found = crossings(time, values, level, direction)
    found = found[(found >= start) & (found < stop)]
    return float(found[-1]) if found.size else None


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise ValueError(f"{when:g} s lies outside the record ({time[0]:g} to {time[-1]:g} s)")
    return float(np.interp(when, time, values))


def average(time, values, start, stop):
    """Time average of values over [start, stop], trapezoidal."""
    if not stop > start:
        raise ValueError("empty averaging window")
    if start < time[0] or stop > time[-1]:
        raise ValueError("averaging window outside the record")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.concatenate(([value_at(time, values, start)], values[inside], [value_at(time, values, stop)]))
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (stop - start))
