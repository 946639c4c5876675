# ==============================================================================
# waveform.py    crossings, samples and settling of sampled waveforms
# ==============================================================================

import numpy as np


def crossings(time, value, level, direction):
    """Times at which value passes level, linearly interpolated.

    direction is "rise" or "fall".
    """
    above = value > level
    if direction == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif direction == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise ValueError(f"direction must be rise or fall, not {direction!r}")
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_crossing(time, value, level, direction, start, stop=np.inf):
    """First crossing in [start, stop), or None."""
    found = crossings(time, value, level, direction)
    found = found[(found >= start) & (found < stop)]
    return float(found[0]) if found.size else None


def value_at(time, value, when):
    if not time[0] <= when <= time[-1]:
        raise ValueError(f"time {when:g} lies outside the waveform ({time[0]:g} to {time[-1]:g})")
    return float(np.interp(when, time, value))


def window_max(time, value, start, stop):
    """Largest value in [start, stop], counting the interpolated end points."""
    inside = (time > start) & (time < stop)
    ends = np.interp([start, stop], time, value)
    return float(max(ends.max(), value[inside].max() if inside.any() else -np.inf))


def settle_time(time, value, low, high, start, stop):
    """Time after which value stays inside [low, high] up to stop.

    Returns start when it never leaves the band in [start, stop], and None when
    it is outside the band at stop.
    """
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError("settling window lies outside the waveform")
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    outside = (v < low) | (v > high)
    if outside[-1]:
        return None
    if not outside.any():
        return start
    last = np.nonzero(outside)[0][-1]
    v0, v1 = v[last], v[last + 1]
    level = low if v0 < low else high
    return float(t[last] + (level - v0) * (t[last + 1] - t[last]) / (v1 - v0))


def integral(time, value, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    v = np.interp(t, time, value)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2)
