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


def pulse_timing(time, values, level, start, stop, period):
    """Mean width (s) of the pulses above level and the phase of their centres.

    The centre phase is the circular mean of (rise + fall)/2 modulo the period, as a share
    of the period in [0, 1). Only pulses that rise and fall inside the window count.
    """
    clipped_time, clipped = window(time, values, start, stop)
    rises = crossings(clipped_time, clipped, level, rising=True)
    falls = crossings(clipped_time, clipped, level, rising=False)
    widths = []
    centres = []
    for rise in rises:
        later = falls[falls > rise]
        if len(later) == 0:
            break
        widths.append(later[0] - rise)
        centres.append((rise + later[0]) / 2)
    if len(widths) < 2:
        raise WaveformError(f"{len(widths)} whole pulses above {level:.3g} V in the window")
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.array(centres) / period)))
    return float(np.mean(widths)), float(np.mod(angle / (2 * np.pi), 1.0))


def iq_timing_errors(time, gates, level, start, stop, period):
    """I/Q errors that the four switch-gate pulses set, from their widths and centres.

    gates holds the four phases in path order. Paths 1 and 3 drive I, 2 and 4 drive Q.
    Returns (width error in %, Q's pulses against I's, and centre error in degrees, how
    much later the Q centres sit than a quarter period after the I centres).
    """
    timing = [pulse_timing(time, gate, level, start, stop, period) for gate in gates]
    width_i = timing[0][0] + timing[2][0]
    width_q = timing[1][0] + timing[3][0]
    width_err = 100.0 * (width_q - width_i) / ((width_q + width_i) / 2)

    def centre(first, second):
        # the second path of a pair is centred half a period after the first
        pair = np.exp(2j * np.pi * np.array([first, second - 0.5]))
        return np.angle(np.mean(pair)) / (2 * np.pi)

    lag = centre(timing[1][1], timing[3][1]) - centre(timing[0][1], timing[2][1]) - 0.25
    lag = (lag + 0.5) % 1.0 - 0.5
    return width_err, 360.0 * lag
