"""Crossings, charges and tables."""

import bisect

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


def worst(values):
    """(key, value) of the largest value, the first key on a tie."""
    if not values:
        raise MeasureError("no values to take the worst of")
    key = max(values, key=lambda name: values[name])
    return key, values[key]


def position(index, value):
    """The grid position of value in an ascending index, refusing a value outside it."""
    if list(index) != sorted(index) or len(set(index)) != len(index):
        raise MeasureError(f"index {list(index)} is not strictly ascending")
    if not index[0] <= value <= index[-1]:
        raise MeasureError(f"{value:g} lies outside the table's index {index[0]:g} to {index[-1]:g}")
    upper = min(bisect.bisect_right(index, value), len(index) - 1)
    return upper - 1, (value - index[upper - 1]) / (index[upper] - index[upper - 1])


def lookup(index_1, index_2, values, first, second):
    """Bilinear interpolation in a table of rows over index_1 and columns over index_2."""
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise MeasureError(f"a table of {len(index_1)} by {len(index_2)} holds {[len(row) for row in values]}")
    i, u = position(index_1, first)
    j, w = position(index_2, second)
    return ((1 - u) * (1 - w) * values[i][j] + u * (1 - w) * values[i + 1][j]
            + (1 - u) * w * values[i][j + 1] + u * w * values[i + 1][j + 1])


def grid_point(index_1, index_2, values, first, second):
    """The table's value at exactly one of its grid points."""
    if first not in index_1 or second not in index_2:
        raise MeasureError(f"({first:g}, {second:g}) is not a grid point of the table")
    return values[list(index_1).index(first)][list(index_2).index(second)]
