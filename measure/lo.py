"""Duty, toggling and overlap of the four switch-gate phases."""

import numpy as np

from .wave import WaveformError, window


def crossings(time, values, level, rising=True):
    """Times where values cross level in one direction, linearly interpolated."""
    above = values > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def time_above(time, values, level):
    """Total time that a piecewise-linear waveform spends above level."""
    excess = values - level
    left, right = excess[:-1], excess[1:]
    step = np.diff(time)
    both = (left > 0) & (right > 0)
    total = np.sum(step[both])
    rise = (left <= 0) & (right > 0)
    total += np.sum(step[rise] * right[rise] / (right[rise] - left[rise]))
    fall = (left > 0) & (right <= 0)
    total += np.sum(step[fall] * left[fall] / (left[fall] - right[fall]))
    return float(total)


def duty(time, values, level, start, stop):
    """Share of the window that the phase spends above level."""
    clipped_time, clipped = window(time, values, start, stop)
    return time_above(clipped_time, clipped, level) / (stop - start)


def toggles(time, values, level, start, stop):
    """Number of rising crossings of level in the window."""
    clipped_time, clipped = window(time, values, start, stop)
    return len(crossings(clipped_time, clipped, level, rising=True))


def longest_overlap(time, first, second, level, start, stop):
    """Longest single stretch in which both phases sit above level (0 when they never do)."""
    clipped_time, low = window(time, np.minimum(first, second), start, stop)
    excess = low - level
    if not np.any(excess > 0):
        return 0.0
    ups = crossings(clipped_time, excess, 0.0, rising=True)
    downs = crossings(clipped_time, excess, 0.0, rising=False)
    if excess[0] > 0:
        ups = np.concatenate(([clipped_time[0]], ups))
    if excess[-1] > 0:
        downs = np.concatenate((downs, [clipped_time[-1]]))
    if len(ups) != len(downs):
        raise WaveformError("overlap intervals do not pair up")
    return float(np.max(downs - ups))


def largest_gap(time, phases, level, start, stop):
    """Longest stretch in which no phase sits above level."""
    clipped_time, high = window(time, np.max(phases, axis=0), start, stop)
    excess = high - level
    if not np.any(excess <= 0):
        return 0.0
    downs = crossings(clipped_time, excess, 0.0, rising=False)
    ups = crossings(clipped_time, excess, 0.0, rising=True)
    if excess[0] <= 0:
        downs = np.concatenate(([clipped_time[0]], downs))
    if excess[-1] <= 0:
        ups = np.concatenate((ups, [clipped_time[-1]]))
    if len(ups) != len(downs):
        raise WaveformError("gaps do not pair up")
    return float(np.max(ups - downs))
