"""The receiver as the model sees it: source, RF port, four paths and two TIAs.

Every value is differential. A receiver is built from the block simulations of one corner
(model.blocks writes them) and can carry per-path and per-TIA errors on top.
"""

import copy
import json
import math
import os

import numpy as np

from . import htf


class ParameterError(Exception):
    """A parameter file is missing, garbled or lacks a value that the model needs."""


class Tia:
    """A TIA as a one-port: input admittance Y(f) and output H(f) per volt at its input.

    Both are tabulated at positive frequencies and interpolated in log frequency on
    log magnitude and unwrapped phase; a negative frequency takes the conjugate.
    """

    def __init__(self, freq, admittance, transfer, offset=0.0):
        freq = np.asarray(freq, dtype=float)
        if freq.ndim != 1 or len(freq) < 2 or np.any(np.diff(freq) <= 0) or freq[0] <= 0:
            raise ParameterError("TIA frequencies must rise from above zero")
        self.freq = freq
        self.y = np.asarray(admittance, dtype=complex)
        self.h = np.asarray(transfer, dtype=complex)
        if self.y.shape != freq.shape or self.h.shape != freq.shape:
            raise ParameterError("TIA tables and frequencies differ in length")
        if not (np.all(np.isfinite(self.y)) and np.all(np.isfinite(self.h))) or np.any(self.y == 0) \
                or np.any(self.h == 0):
            raise ParameterError("a TIA table holds a zero or a value that is not finite")
        self.offset = float(offset)

    @classmethod
    def ideal(cls, feedback_ohm, admittance=1e3, offset=0.0):
        """Virtual ground of admittance `admittance` with 2 feedback_ohm of transimpedance."""
        freq = np.array([1.0, 1e12])
        y = np.full(2, complex(admittance))
        return cls(freq, y, -2.0 * feedback_ohm * y, offset)

    def _table(self, table, omega):
        omega = np.asarray(omega, dtype=float)
        f = np.abs(omega) / (2 * math.pi)
        logf = np.log(np.clip(f, self.freq[0], self.freq[-1]))
        grid = np.log(self.freq)
        magnitude = np.exp(np.interp(logf, grid, np.log(np.abs(table))))
        phase = np.interp(logf, grid, np.unwrap(np.angle(table)))
        value = magnitude * np.exp(1j * phase)
        # at DC the lowest tabulated point stands in, without its small reactive part
        value = np.where(f < self.freq[0], value.real + 0j, value)
        return np.where(omega < 0, np.conj(value), value)

    def admittance(self, omega):
        return self._table(self.y, omega)

    def transfer(self, omega):
        return self._table(self.h, omega)

    def scaled(self, admittance_factor, transfer_factor, offset):
        other = copy.copy(self)
        other.y = self.y * admittance_factor
        other.h = self.h * transfer_factor
        other.offset = offset
        return other


class Receiver:
    """Source, port and paths: see model.htf for the equations."""

    def __init__(self, f_lo, source_ohm, c_rf, r_path, width, centre, c_pair, tia, switch_offset=None, edge=0.0):
        self.f_lo = float(f_lo)
        self.edge = float(edge)
        self.source_ohm = float(source_ohm)
        self.c_rf = float(c_rf)
        self.r_path = np.asarray(r_path, dtype=float)
        self.width = np.asarray(width, dtype=float)
        self.centre = np.asarray(centre, dtype=float)
        self.c_pair = np.asarray(c_pair, dtype=float)
        self.tia = list(tia)
        self.switch_offset = np.zeros(4) if switch_offset is None else np.asarray(switch_offset, dtype=float)
        for name, value, shape in (("r_path", self.r_path, (4,)), ("width", self.width, (4,)),
                                   ("centre", self.centre, (4,)), ("c_pair", self.c_pair, (2,)),
                                   ("switch_offset", self.switch_offset, (4,))):
            if value.shape != shape or not np.all(np.isfinite(value)):
                raise ParameterError(f"{name} must hold {shape[0]} finite values")
        if np.any(self.r_path <= 0) or np.any(self.width <= 0) or len(self.tia) != 2:
            raise ParameterError("path resistances and widths must be positive, with two TIAs")

    @property
    def period(self):
        return 1.0 / self.f_lo

    def pair_admittance(self, pair, omega):
        return 1j * omega * self.c_pair[pair] + self.tia[pair].admittance(omega)

    def copy(self):
        other = copy.copy(self)
        for name in ("r_path", "width", "centre", "c_pair", "switch_offset"):
            setattr(other, name, getattr(self, name).copy())
        other.tia = list(self.tia)
        return other

    def with_clock(self, duty_error, skew):
        """The clock's effect on the pulses (architecture, Clock input).

        The I paths (1, 3) conduct while CKP is high and the Q paths (2, 4) while CKN is
        high, so a CKP high time longer by duty_error x T_ck widens I's pulses and narrows
        Q's by as much; CKN's edges late by `skew` move Q's pulses later.
        """
        other = self.copy()
        change = duty_error * self.period / 2
        other.width = self.width + change * np.array([1.0, -1.0, 1.0, -1.0])
        other.centre = self.centre + skew * np.array([0.0, 1.0, 0.0, 1.0])
        return other


def lookup(table, *keys):
    """table[key0][key1]...; a missing key fails with the path that was asked for."""
    value = table
    for depth, key in enumerate(keys):
        try:
            value = value[key]
        except (KeyError, IndexError, TypeError):
            raise ParameterError(f"missing {'.'.join(map(str, keys[:depth + 1]))}") from None
    return value


def number(table, *keys):
    value = lookup(table, *keys)
    name = ".".join(map(str, keys))
    try:
        value = float(value)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} is not a number") from None
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite")
    return value


def complex_table(table, *keys):
    value = lookup(table, *keys)
    name = ".".join(map(str, keys))
    try:
        pairs = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{name} is not a table of numbers") from None
    if pairs.ndim != 2 or pairs.shape[1] != 2 or not np.all(np.isfinite(pairs)):
        raise ParameterError(f"{name} must hold finite [re, im] pairs")
    return pairs[:, 0] + 1j * pairs[:, 1]


SWITCHES = [f"{path}{side}" for path in range(1, 5) for side in "pn"]


def gate_timing(switch, period):
    """Width, centre and edge time of one switch's rectangular gate, from its conductance.

    The lo deck gives the conductance g(t) and its Fourier coefficients G_m over the fs
    period. The gate of width w = integral(g dt) R_on carries the same charge at the DC
    on-resistance; its centre is where G_1's phase puts it; its edge is the one whose
    sinc(m edge / T) factor (model.htf.gate_coefficients) gives G_1 / G_0 its measured size.
    """
    width = number(switch, "width_ron_s")
    harmonics = complex_table(switch, "g_harmonics_s")
    if len(harmonics) < 2 or harmonics[0].real <= 0:
        raise ParameterError("a switch's conductance harmonics are missing")
    centre = -np.angle(harmonics[1]) / (2 * math.pi) * period
    share = width / period
    smoothing = abs(harmonics[1]) / harmonics[0].real / np.sinc(share)
    edge = 0.0
    if smoothing < 1:
        # sinc falls monotonically to zero at 1
        low, high = 0.0, 1.0
        for _ in range(60):
            middle = (low + high) / 2
            low, high = (middle, high) if np.sinc(middle) > smoothing else (low, middle)
        edge = low * period
    return width, centre, edge


def switch_offsets(current, receiver, harmonics=htf.HARMONICS):
    """Each path's offset, the DC source in series with it, from the current that the
    switches push into the held RF port (the lo deck's port_feedthrough_a, orders 0..M).

    The offsets put on the port the fs tone that this current puts there when it is pushed
    into the receiver's own network (htf.solve_port_current). At fs paths 1 and 3 reach
    the port in phase and paths 2 and 4 in quadrature with them, so the one complex tone
    fixes e_1 + e_3 and e_2 + e_4 and nothing else; we split each sum evenly over its two
    paths. The receiver's own offsets are left out.
    """
    bare = receiver.copy()
    bare.tia = [tia.scaled(1.0, 1.0, 0.0) for tia in receiver.tia]
    bare.switch_offset = np.zeros(4)
    target = htf.solve_port_current(bare, current, harmonics).port(1)
    columns = []
    for offsets in ([1.0, 0.0, 1.0, 0.0], [0.0, 1.0, 0.0, 1.0]):
        trial = bare.copy()
        trial.switch_offset = np.array(offsets)
        columns.append(htf.solve_offsets(trial, harmonics).port(1))
    matrix = np.array([[column.real for column in columns], [column.imag for column in columns]])
    offset_i, offset_q = np.linalg.solve(matrix, [target.real, target.imag])
    return np.array([offset_i, offset_q, offset_i, offset_q])


def port_current(table, name):
    """A table's port_feedthrough_a, the lo deck's current into the held port."""
    harmonics = complex_table(table, "port_feedthrough_a")
    if len(harmonics) < 2:
        raise ParameterError(f"{name}: port_feedthrough_a holds no fs coefficient")
    return harmonics


def from_blocks(blocks, source_ohm=100.0):
    """A receiver from the block simulations of one corner (the dict of model.blocks).

    Path k's resistance is its two switches in series; its gate is the mean of its two
    switches' (one gate line drives both), and the model takes one edge time for all. Each
    baseband pair is the tia deck's table, taken in the whole receiver with every switch
    off: the TIA, the path capacitors and their parasitics together.
    """
    f_lo = number(blocks, "f_lo")
    period = 1.0 / f_lo
    r_path, width, centre, edges = [], [], [], []
    for path in range(1, 5):
        sides = [f"{path}p", f"{path}n"]
        r_path.append(sum(number(blocks, "switch", side, "ron_ohm") for side in sides))
        timing = []
        for side in sides:
            try:
                timing.append(gate_timing(blocks["switch"][side], period))
            except (KeyError, TypeError):
                raise ParameterError(f"missing switch.{side}") from None
        width.append(np.mean([t[0] for t in timing]))
        centre.append(period * np.angle(np.mean([np.exp(2j * math.pi * t[1] / period) for t in timing]))
                      / (2 * math.pi))
        edges.extend(t[2] for t in timing)
    # the pulses follow in the order 1, 2, 3, 4; unwrap the centres onto that order
    centre = np.array(centre)
    for path in range(1, 4):
        target = centre[0] + path * period / 4
        centre[path] = target + ((centre[path] - target + period / 2) % period - period / 2)
    edge = float(np.mean(edges))
    c_rf = (number(blocks, "rf_cap_f", "rfp") + number(blocks, "rf_cap_f", "rfn")) / 4
    # the tia deck measures each pair in the receiver with the switches off, so its table
    # holds the path capacitors and parasitics with the TIA
    c_pair = [0.0, 0.0]
    tia = []
    for pair in ("i", "q"):
        try:
            freq = np.asarray(blocks["tia"][pair]["freq"], dtype=float)
        except (KeyError, TypeError, ValueError):
            raise ParameterError(f"missing or garbled tia.{pair}.freq") from None
        tia.append(Tia(freq, complex_table(blocks, "tia", pair, "yin"), complex_table(blocks, "tia", pair, "h"),
                       number(blocks, "tia", pair, "vos_v")))
    receiver = Receiver(f_lo, source_ohm, c_rf, r_path, width, centre, c_pair, tia, edge=edge)
    receiver.switch_offset = switch_offsets(port_current(blocks, "blocks"), receiver)
    return receiver


def load_blocks(path):
    """The parameter file that model.blocks writes; a missing or garbled file fails."""
    if not os.path.isfile(path):
        raise ParameterError(f"{path}: no such file")
    try:
        with open(path) as handle:
            blocks = json.load(handle)
    except (OSError, ValueError) as error:
        raise ParameterError(f"{path}: {error}") from None
    if not isinstance(blocks, dict):
        raise ParameterError(f"{path}: not a table of parameters")
    return blocks
