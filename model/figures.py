"""Receiver figures from the harmonic transfer function, with the definitions of the rx bench.

Conversion gain is the differential I output over half the source's open-circuit voltage.
The one-tone image rejection comes from I against Q on the wanted tone (measure.iq). The
direct ratio is the wanted-sequence output of the wanted tone over that of an image tone
of the same level. Leakage is the power at fs delivered into the 100 ohm source.
"""

import math

import numpy as np

from measure import iq
from measure.rx import reflection, sequences

from .htf import HARMONICS, solve_offsets, solve_tone


def tone_pair(receiver, offset_hz, harmonics=HARMONICS):
    """Solutions for the wanted tone (f_LO + offset) and the image tone (f_LO - offset)."""
    w0 = 2 * math.pi * offset_hz
    return solve_tone(receiver, w0, +1, harmonics), solve_tone(receiver, w0, -1, harmonics)


def conversion_gain_db(solution):
    """Differential I output over the available voltage, half the source's open-circuit one."""
    return 20 * math.log10(abs(solution.output[0]) / 0.5)


def one_tone_irr_db(solution):
    return iq.irr_db(*solution.output)


def direct_irr_db(wanted, image):
    wanted_sequence, _ = sequences(*wanted.output)
    image_sequence, _ = sequences(*image.output)
    return 20 * math.log10(abs(wanted_sequence) / abs(image_sequence))


def port_impedance(solution):
    """Differential impedance of the RF port at the input tone."""
    order = int(np.flatnonzero(solution.source)[0]) - solution.harmonics
    voltage = solution.port(order)
    current = (solution.source[solution.harmonics + order] - voltage) / solution.source_ohm
    return voltage / current


def s11_db(solution):
    return 20 * math.log10(abs(reflection(port_impedance(solution))))


def leakage_dbm(receiver, harmonics=HARMONICS):
    """Power at fs in the source from the TIA and switch offsets."""
    solution = solve_offsets(receiver, harmonics)
    amplitude = 2 * abs(solution.port(1))
    if amplitude == 0:
        return -math.inf
    return 10 * math.log10(amplitude ** 2 / (2 * receiver.source_ohm) / 1e-3)


def port_offset_ratio(receiver, harmonics=HARMONICS):
    """Amplitude at fs on the port per volt of the I TIA's offset (design review case 3)."""
    solution = solve_offsets(receiver, harmonics)
    return 2 * abs(solution.port(1)) / abs(receiver.tia[0].offset)


def corner_figures(receiver, wanted_offset=2e6, blocker_offset=20e6, harmonics=HARMONICS):
    """The model's figures at one corner, as an ordered dict."""
    wanted, image = tone_pair(receiver, wanted_offset, harmonics)
    blocker = solve_tone(receiver, 2 * math.pi * blocker_offset, +1, harmonics)
    out = {}
    out["cg_db"] = conversion_gain_db(wanted)
    out["cg_q_db"] = 20 * math.log10(abs(wanted.output[1]) / 0.5)
    out["irr_db"] = one_tone_irr_db(wanted)
    out["irr_direct_db"] = direct_irr_db(wanted, image)
    out["blocker_db"] = out["cg_db"] - conversion_gain_db(blocker)
    impedance = port_impedance(wanted)
    out["zin_re"] = impedance.real
    out["zin_im"] = impedance.imag
    out["s11_db"] = s11_db(wanted)
    out["leak_dbm"] = leakage_dbm(receiver, harmonics)
    return out
