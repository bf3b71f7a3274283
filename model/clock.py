"""Image rejection against the bench clock's duty and CKP-to-CKN skew, and the clock
tolerance that keeps the worst of sixteen mismatch draws at 30 dB.

The phase generator times the I pulses by CKP's high half and the Q pulses by CKN's
(Receiver.with_clock), so a duty error is an I/Q gain error and a skew an I/Q phase
error. Both signs are searched, since each adds to the circuit's own errors in one
direction and cancels them in the other.
"""

import numpy as np

from . import montecarlo

LIMIT_DB = 30.0
SAMPLES = 16


def worst(receiver, r_switch, errors, duty_error, skew):
    """Lowest one-tone and direct image rejection over the draws, at one clock."""
    result = montecarlo.run(receiver, r_switch, errors, duty_error=duty_error, skew=skew)
    return float(np.min(result["irr_db"])), float(np.min(result["irr_direct_db"]))


def reach(receiver, r_switch, errors, axis, largest, steps=24):
    """The largest clock error on one axis ('duty' or 'skew'), either sign, at which the
    worst draw still holds LIMIT_DB in both forms; bisection between 0 and `largest`."""
    def holds(value):
        for sign in (1.0, -1.0):
            duty, skew = (sign * value, 0.0) if axis == "duty" else (0.0, sign * value)
            if min(worst(receiver, r_switch, errors, duty, skew)) < LIMIT_DB:
                return False
        return True

    if not holds(0.0):
        return 0.0
    if holds(largest):
        return largest
    low, high = 0.0, largest
    for _ in range(steps):
        middle = (low + high) / 2
        if holds(middle):
            low = middle
        else:
            high = middle
        if high - low < largest / 200:
            break
    return low


def box_worst(receiver, r_switch, errors, duty_error, skew):
    """Lowest image rejection, either form, at the four corners of a duty and skew box."""
    values = [min(worst(receiver, r_switch, errors, a * duty_error, b * skew))
              for a in (1.0, -1.0) for b in (1.0, -1.0)]
    return min(values)
