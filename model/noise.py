"""Noise figure estimate: source and switch noise folded through the harmonic transfer
function, the TIAs' own noise from .noise.

ngspice has no periodic noise analysis, so this is an estimate. The source resistance
and each path's switch resistance are white noise sources, present at every harmonic
w0 + m w_LO; the four-path mixer folds each of them onto the IF (A. L. Jones, "Theory and
Performance of N-Path Filters", Chapter II B: every harmonic of the gate reaches the
output). A resistor of R in series with an ideal switch is exact for a switch that is
either R or open, so each path's noise is a stationary source 4kT R_k in series with it.
The TIAs add their own output noise, taken from .noise of one TIA with a noiseless
baseband equivalent of the mixer as its source.

The output is the wanted sequence W = (I + jQ)/2, and the noise factor is W's noise over
the part that the source's noise at the wanted frequency alone makes.
"""

import math

import numpy as np

from .htf import HARMONICS, PAIR, SIGN, system

BOLTZMANN = 1.380649e-23


def noise_factor(receiver, tia_output_psd, temperature_c, offset_hz=2e6, harmonics=HARMONICS):
    """Noise factor of the wanted sequence and its parts, one-sided densities in V^2/Hz.

    tia_output_psd holds the I and Q TIAs' own output noise densities at the IF.
    Returns (factor, dict of the parts' shares of the output noise).
    """
    kt4 = 4 * BOLTZMANN * (temperature_c + 273.15)
    w0 = 2 * math.pi * offset_hz
    matrix, _, gates = system(receiver, w0, harmonics)
    size = 2 * harmonics + 1
    centre = harmonics

    # W = c . x, so the transfer from any right-hand side b is y . b with A^T y = c
    selector = np.zeros(3 * size, dtype=complex)
    selector[size + centre] = receiver.tia[0].transfer(w0) / 2
    selector[2 * size + centre] = 1j * receiver.tia[1].transfer(w0) / 2
    adjoint = np.linalg.solve(matrix.T, selector)
    rf = adjoint[:size]
    pairs = (adjoint[size:2 * size], adjoint[2 * size:])

    # source: a unit voltage at harmonic m enters the RF rows as 1/R_s
    source = np.abs(rf / receiver.source_ohm) ** 2
    wanted = source[centre + 1]
    parts = {"source_folded": kt4 * receiver.source_ohm * (source.sum() - wanted) / 2,
             "source_wanted": kt4 * receiver.source_ohm * wanted / 2}

    # switches: a series source e at harmonic m enters as P_k[n - m] e / R_k
    index = np.arange(size)
    switch_total = 0.0
    for path in range(4):
        mixing = gates[path][(index[:, None] - index[None, :]) + 2 * harmonics] / receiver.r_path[path]
        transfer = (SIGN[path] * rf + pairs[PAIR[path]]) @ mixing
        switch_total += kt4 * receiver.r_path[path] * np.sum(np.abs(transfer) ** 2) / 2
    parts["switches"] = switch_total

    # TIAs: each one's own output noise, real, into W = (I + jQ)/2
    parts["tias"] = (tia_output_psd[0] + tia_output_psd[1]) / 2 / 4
    total = sum(parts.values())
    return total / parts["source_wanted"], {name: value / total for name, value in parts.items()}


def noise_figure_db(receiver, tia_output_psd, temperature_c, offset_hz=2e6, harmonics=HARMONICS):
    factor, parts = noise_factor(receiver, tia_output_psd, temperature_c, offset_hz, harmonics)
    return 10 * math.log10(factor), parts
