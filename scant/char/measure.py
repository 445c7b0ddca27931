"""Crossings, charges and tables."""

import numpy as np


class MeasureError(Exception):
    """A waveform or table that gives no figure."""


def crossing(time, volts, level, rising, after=0.0):
    """The first time after `after` at which volts pass level in the given sense, by linear interpolation."""
    time, volts = np.asarray(time, float), np.asarray(volts, float)
    if len(time) != len(volts) or len(time) < 2:
        raise MeasureError(f"a waveform needs at least two points of time and value, not {len(time)} and {len(volts)}")
    below = volts < level if rising else volts > level
    for index in range(max(1, int(np.searchsorted(time, after))), len(time)):
        if below[index - 1] and not below[index]:
            t0, t1, v0, v1 = time[index - 1], time[index], volts[index - 1], volts[index]
            at = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
            if at >= after:
                return float(at)
    raise MeasureError(f"the waveform never {'rises' if rising else 'falls'} through {level:.4g} V after {after:.4g} s")


def edge(time, volts, vdd, rising, after=0.0, low=0.2, high=0.8):
    """(50 % crossing, low-to-high transition time) of one edge, as shares of vdd."""
    middle = crossing(time, volts, 0.5 * vdd, rising, after)
    first, last = (low, high) if rising else (high, low)
    start = crossing(time, volts, first * vdd, rising, after)
    end = crossing(time, volts, last * vdd, rising, start)
    return middle, end - start


def charge(time, amps, start=None, stop=None):
    """The integral of a current from start to stop by the trapezoid rule."""
    time, amps = np.asarray(time, float), np.asarray(amps, float)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not time[0] <= start <= stop <= time[-1]:
        raise MeasureError(f"the window {start:.4g} to {stop:.4g} s is outside the run, {time[0]:.4g} to {time[-1]:.4g} s")
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, amps)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2)


def settled(volts, level, vdd, share=0.01):
    """Whether a waveform ends within share of vdd of level."""
    return abs(float(volts[-1]) - level) <= share * vdd
