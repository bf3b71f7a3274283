"""Harmonic transfer function of the balanced four-path mixer with its source and TIAs.

The switches are rectangular gates, as in A. L. Jones, "Theory and Performance of N-Path
Filters", Chapter II B: path k conducts for a width w_k around a centre c_k in every LO
period T, so its gate has the Fourier coefficients

    P_k[m] = (w_k / T) sinc(m w_k / T) exp(-j m w_LO c_k),     sinc(x) = sin(pi x)/(pi x).

Every quantity is differential. The source v_s drives the RF port through R_s, the port
carries the shunt capacitance C_rf (Pavan and Klumperink, "Analysis of the Effect of
Source Capacitance and Inductance on N-path Mixers and Filters", Section II), and path k
joins the port to its baseband pair b(k) through R_k (both switches of the path in
series) with the sign s_k:

    path 1: +I   path 2: -Q   path 3: -I   path 4: +Q

A switch offset e_k is a DC source in series with path k. Each baseband pair carries the
path capacitors and its ground parasitics (Y_c) and its TIA, a one-port of input
admittance Y_t whose output is H V_b; an input offset V_os makes the TIA draw
Y_t (V_b - V_os). The path current is

    i_k(t) = p_k(t) / R_k * (s_k v_rf(t) - v_b(t) - e_k),

so the node equations at the RF port and at each baseband pair read

    (v_s - v_rf) / R_s = C_rf dv_rf/dt + sum_k s_k i_k
    sum_{k in b} i_k = Y_c v_b + Y_t (v_b - V_os).

A tone exp(j w0 t) at the input makes every node a sum over the harmonics
w_n = w0 + n w_LO, n = -N..N, and the gates mix them through the Toeplitz matrices
P_k[n - m]. Solving one linear system gives every node at every harmonic.
"""

import numpy as np

# harmonics each side of w0: with the gates' edges and the RF node's capacitance, 40 read
# gain within 0.02 dB of 80 (tests/test_model.py)
HARMONICS = 40

# paths in the order they conduct: baseband pair (0 = I, 1 = Q) and sign on the RF port
PAIR = np.array([0, 1, 0, 1])
SIGN = np.array([1.0, -1.0, -1.0, 1.0])


def gate_coefficients(width, centre, period, harmonics, edge=0.0):
    """P_k[m] for m = -2N..2N of every path, shape (4, 4N + 1).

    A gate whose edges take `edge` seconds is the rectangle convolved with a rectangle of
    that length, which multiplies the coefficients by sinc(m edge / T) and keeps the width
    and centre; its harmonics fall as 1/m^2, so the series converges sooner.
    """
    orders = np.arange(-2 * harmonics, 2 * harmonics + 1)
    share = np.asarray(width)[:, None] / period
    phase = np.exp(-2j * np.pi * orders[None, :] * np.asarray(centre)[:, None] / period)
    return share * np.sinc(orders[None, :] * share) * np.sinc(orders * edge / period)[None, :] * phase


def toeplitz(coefficients, harmonics):
    """Matrix T[n, m] = c[n - m] for n, m = -N..N, from c over -2N..2N."""
    size = 2 * harmonics + 1
    index = np.arange(size)
    return coefficients[(index[:, None] - index[None, :]) + 2 * harmonics]


def system(receiver, w0, harmonics):
    """The matrix of the node equations at w_n = w0 + n w_LO, unknowns [v_rf, v_i, v_q]."""
    period = 1.0 / receiver.f_lo
    size = 2 * harmonics + 1
    omega = w0 + 2 * np.pi * receiver.f_lo * np.arange(-harmonics, harmonics + 1)
    gates = gate_coefficients(receiver.width, receiver.centre, period, harmonics, receiver.edge)
    matrix = np.zeros((3 * size, 3 * size), dtype=complex)
    rf = slice(0, size)
    pairs = [slice(size, 2 * size), slice(2 * size, 3 * size)]
    matrix[rf, rf] += np.diag(1.0 / receiver.source_ohm + 1j * omega * receiver.c_rf)
    for pair in (0, 1):
        admittance = receiver.pair_admittance(pair, omega)
        matrix[pairs[pair], pairs[pair]] -= np.diag(admittance)
    for path in range(4):
        mixing = toeplitz(gates[path], harmonics) / receiver.r_path[path]
        pair = pairs[PAIR[path]]
        matrix[rf, rf] += mixing
        matrix[rf, pair] -= SIGN[path] * mixing
        matrix[pair, rf] += SIGN[path] * mixing
        matrix[pair, pair] -= mixing
    return matrix, omega, gates


class Solution:
    """Every node at every harmonic for one excitation, and the outputs at w0."""

    def __init__(self, receiver, w0, harmonics, nodes, source):
        size = 2 * harmonics + 1
        self.harmonics = harmonics
        self.rf = nodes[:size]
        self.pair = (nodes[size:2 * size], nodes[2 * size:])
        self.source = source
        self.source_ohm = receiver.source_ohm
        centre = harmonics
        self.baseband = (self.pair[0][centre], self.pair[1][centre])
        self.output = (receiver.tia[0].transfer(w0) * self.baseband[0],
                       receiver.tia[1].transfer(w0) * self.baseband[1])

    def port(self, order):
        """RF port voltage at harmonic `order`."""
        return self.rf[self.harmonics + order]


def solve_tone(receiver, w0, order, harmonics):
    """Response to a unit source phasor at w0 + order w_LO."""
    matrix, _, _ = system(receiver, w0, harmonics)
    size = 2 * harmonics + 1
    source = np.zeros(size, dtype=complex)
    source[harmonics + order] = 1.0
    rhs = np.zeros(3 * size, dtype=complex)
    rhs[:size] = source / receiver.source_ohm
    return Solution(receiver, w0, harmonics, np.linalg.solve(matrix, rhs), source)


def solve_offsets(receiver, harmonics):
    """DC response to the TIA offsets and the switch offsets, with the source at zero."""
    matrix, omega, gates = system(receiver, 0.0, harmonics)
    size = 2 * harmonics + 1
    rhs = np.zeros(3 * size, dtype=complex)
    centre = harmonics
    orders = slice(harmonics, 3 * harmonics + 1)
    for path in range(4):
        injected = receiver.switch_offset[path] / receiver.r_path[path] * gates[path][orders]
        rhs[:size] += SIGN[path] * injected
        start = (1 + PAIR[path]) * size
        rhs[start:start + size] += injected
    for pair in (0, 1):
        rhs[(1 + pair) * size + centre] -= receiver.tia[pair].admittance(0.0) * receiver.tia[pair].offset
    return Solution(receiver, 0.0, harmonics, np.linalg.solve(matrix, rhs), np.zeros(size))


def solve_port_current(receiver, current, harmonics=HARMONICS):
    """DC response to a periodic current pushed into the RF port, with the source, the
    offsets and the switch offsets at zero. current[m] is its coefficient at m w_LO for
    m = 0..M; the current is real, so order -m carries the conjugate."""
    matrix, _, _ = system(receiver, 0.0, harmonics)
    size = 2 * harmonics + 1
    rhs = np.zeros(3 * size, dtype=complex)
    highest = min(len(current) - 1, harmonics)
    for order in range(-highest, highest + 1):
        rhs[harmonics + order] += current[order] if order >= 0 else np.conj(current[-order])
    return Solution(receiver, 0.0, harmonics, np.linalg.solve(matrix, rhs), np.zeros(size))
