"""I/Q balance and image rejection from the I and Q tones of one wanted input.

Convention: on the wanted tone (above fs) Q lags I by 90 degrees, so Q = -j I when balanced.
"""

import cmath
import math


def imbalance(i_tone, q_tone):
    """r = j Q / I = g exp(jp): g is the Q-to-I amplitude ratio and p the phase error."""
    if i_tone == 0 or q_tone == 0:
        raise ValueError("a channel carries no tone")
    return 1j * q_tone / i_tone


def q_lag_deg(i_tone, q_tone):
    """How far Q lags I, in degrees, within (-180, 180]."""
    lag = math.degrees(cmath.phase(i_tone) - cmath.phase(q_tone))
    lag = (lag + 180.0) % 360.0 - 180.0
    return 180.0 if lag == -180.0 else lag


def gain_error_pct(i_tone, q_tone):
    return 100.0 * (abs(imbalance(i_tone, q_tone)) - 1.0)


def phase_error_deg(i_tone, q_tone):
    return math.degrees(cmath.phase(imbalance(i_tone, q_tone)))


def irr_db(i_tone, q_tone):
    """IRR = (1 + 2g cos p + g^2) / (1 - 2g cos p + g^2), in dB.

    Swapping I and Q turns r into -1/r, which inverts the ratio.
    """
    r = imbalance(i_tone, q_tone)
    wanted = abs(1 + r) ** 2
    image = abs(1 - r) ** 2
    if image == 0:
        raise ValueError("perfect balance: image rejection is unbounded")
    return 10.0 * math.log10(wanted / image)
