"""Reading wrdata files and taking tones out of transient waveforms."""

import math
import os
import sys

import numpy as np


class WaveformError(Exception):
    """A waveform file is missing, garbled or does not cover what is asked of it."""


def read(path, names, scales=("time",)):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of arrays keyed by the requested column names, plus the scale (the
    first column, which must be one of `scales` and rise) under its own name.
    """
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such file")
    with open(path, errors="replace") as handle:
        header = handle.readline().split()
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise WaveformError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a number: {line.strip()}") from None
    if not header or header[0] not in scales:
        raise WaveformError(f"{path}: the first column is not {' or '.join(scales)}")
    if len(rows) < 2:
        raise WaveformError(f"{path}: {len(rows)} data rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not finite")
    scale = table[:, 0]
    if np.any(np.diff(scale) <= 0):
        raise WaveformError(f"{path}: {header[0]} does not increase")
    columns = {header[0]: scale}
    for name in names:
        if name not in header[1:]:
            raise WaveformError(f"{path}: no column {name} (has {' '.join(header)})")
        columns[name] = table[:, header.index(name)]
    return columns


def read_params(path, names):
    """Read 'name value' lines that a deck echoed; every requested name must be there once."""
    if not os.path.isfile(path):
        raise WaveformError(f"{path}: no such file")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise WaveformError(f"{path}:{number}: expected 'name value': {line.strip()}")
            try:
                value = float(fields[1])
            except ValueError:
                raise WaveformError(f"{path}:{number}: not a number: {fields[1]}") from None
            if fields[0] in values:
                raise WaveformError(f"{path}:{number}: {fields[0]} given twice")
            values[fields[0]] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise WaveformError(f"{path}: missing {' '.join(missing)}")
    return values


def window(time, values, start, stop):
    """The samples of values in [start, stop], with the end points interpolated in.

    Fails where the waveform does not reach both ends: a truncated run gives no figure.
    """
    span = stop - start
    if span <= 0:
        raise WaveformError(f"empty window {start} to {stop}")
    slack = 1e-6 * span
    if time[0] > start + slack or time[-1] < stop - slack:
        raise WaveformError(
            f"waveform covers {time[0]:.4g} to {time[-1]:.4g} s, window is {start:.4g} to {stop:.4g} s")
    inside = (time > start) & (time < stop)
    clipped_time = np.concatenate(([start], time[inside], [stop]))
    clipped = np.concatenate(([np.interp(start, time, values)], values[inside],
                              [np.interp(stop, time, values)]))
    return clipped_time, clipped


def whole_periods(frequency, start, stop):
    """Number of periods of the tone in the window, which must be a whole number."""
    cycles = frequency * (stop - start)
    if frequency <= 0 or abs(cycles - round(cycles)) > 1e-6 * max(cycles, 1) or round(cycles) < 1:
        raise WaveformError(f"{frequency:.6g} Hz has {cycles:.6g} periods in the window, not a whole number")
    return round(cycles)


def tone(time, values, frequency, start, stop):
    """Complex amplitude A of the tone, so that values ~ Re(A exp(j 2 pi f t)).

    The window must hold whole periods of the tone. The integral is trapezoidal over the
    simulator's own points, which suits the uneven time step of a transient.
    """
    cycles = whole_periods(frequency, start, stop)
    clipped_time, clipped = window(time, values, start, stop)
    if len(clipped_time) < 8 * cycles:
        raise WaveformError(f"{len(clipped_time)} points for {cycles} periods of {frequency:.6g} Hz")
    phasor = np.exp(-2j * math.pi * frequency * clipped_time)
    return 2.0 / (stop - start) * np.trapezoid(clipped * phasor, clipped_time)


def fit(time, values, frequencies, start, stop):
    """Least-squares fit of DC, a straight drift and the given tones over the window.

    values ~ dc + slope (t - t_mid) + sum Re(A_k exp(j 2 pi f_k t)). Each tone must have
    whole periods in the window. A drift that the fit did not carry would leak into the
    lowest tone's bin, so it is fitted together with the tones. The squares are weighted by
    the trapezoid rule over the simulator's own, uneven points.
    Returns (dc, slope in units per second, list of complex A_k).
    """
    bins = [whole_periods(frequency, start, stop) for frequency in frequencies]
    if len(set(bins)) != len(bins):
        raise WaveformError("two tones share one bin")
    clipped_time, clipped = window(time, values, start, stop)
    most = max(bins + [1])
    if len(clipped_time) < 8 * most:
        raise WaveformError(f"{len(clipped_time)} points for {most} periods in the window")
    span = stop - start
    middle = (start + stop) / 2
    weight = np.zeros_like(clipped_time)
    steps = np.diff(clipped_time)
    weight[:-1] += steps / 2
    weight[1:] += steps / 2
    columns = [np.ones_like(clipped_time), (clipped_time - middle) / span]
    for frequency in frequencies:
        angle = 2 * math.pi * frequency * clipped_time
        columns += [np.cos(angle), np.sin(angle)]
    basis = np.stack(columns, axis=1)
    root = np.sqrt(weight)
    solution, _, rank, _ = np.linalg.lstsq(basis * root[:, None], clipped * root, rcond=None)
    if rank < basis.shape[1]:
        raise WaveformError("the fit is singular")
    tones = [complex(solution[2 + 2 * k], -solution[3 + 2 * k]) for k in range(len(frequencies))]
    return float(solution[0]), float(solution[1]) / span, tones


def mean(time, values, start, stop):
    """Time average over the window."""
    clipped_time, clipped = window(time, values, start, stop)
    return np.trapezoid(clipped, clipped_time) / (stop - start)


def positive_mean(time, values, start, stop):
    """Time average over the window of the positive part of values, taken as linear between
    the points: a step that crosses zero counts only its positive side."""
    clipped_time, clipped = window(time, values, start, stop)
    left, right = clipped[:-1], clipped[1:]
    step = np.diff(clipped_time)
    both = (left > 0) & (right > 0)
    area = np.sum(step[both] * (left[both] + right[both]) / 2)
    rise = (left <= 0) & (right > 0)
    area += np.sum(step[rise] * right[rise] ** 2 / (right[rise] - left[rise]) / 2)
    fall = (left > 0) & (right <= 0)
    area += np.sum(step[fall] * left[fall] ** 2 / (left[fall] - right[fall]) / 2)
    return float(area) / (stop - start)


def db20(ratio):
    return 20.0 * math.log10(ratio)


def post_main(label, compute, errors=(WaveformError, ValueError)):
    """Entry of a bench's post script: compute(folder) reads what the deck wrote in
    $SIGNOFF_DIR and returns its figures, printed as 'name = value'. An error, or a figure
    that is not finite, prints nothing on stdout and exits non-zero, so the run gives no
    figure."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print(f"{label}: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        result = compute(folder)
    except errors as error:
        print(f"{label}: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        if not math.isfinite(value):
            print(f"{label}: {name} is not finite", file=sys.stderr)
            return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0
