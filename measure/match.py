"""Figures of the match bench: input impedance and S11 of the RF port at the wanted tone.

The bench drives one tone at fs plus the IF, where the receiver listens. At fs itself the
tone lands at DC, and the port impedance there depends on its phase against the LO.
"""

import os
import sys

from .rx import check_drift, output_fits, port_impedance, reflection
from .wave import WaveformError, db20, post_main, read, read_params

PARAMS = ["fs", "fw", "arf", "tsettle", "twin"]
COLUMNS = ["v(rfp)", "v(rfn)", "v(srcp)", "v(srcn)", "v(oip)", "v(oin)", "v(oqp)", "v(oqn)"]


def figures(wave, params):
    start = params["tsettle"]
    stop = start + params["twin"]
    intermediate = params["fw"] - params["fs"]
    if intermediate <= 0:
        raise WaveformError("the tone does not sit above fs")
    _, shares = output_fits(wave, [intermediate], start, stop)
    out = {"drift_pct": 100 * max(shares.values())}
    check_drift(shares)
    impedance = port_impedance(wave, params["fw"], params["arf"], start, stop)
    out["s11_db"] = db20(abs(reflection(impedance)))
    out["zin_re"] = impedance.real
    out["zin_im"] = impedance.imag
    return out


def main():
    def compute(folder):
        params = read_params(os.path.join(folder, "match_params.txt"), PARAMS)
        return figures(read(os.path.join(folder, "match.dat"), COLUMNS), params)
    return post_main("match", compute, (WaveformError, ValueError, ZeroDivisionError))


if __name__ == "__main__":
    sys.exit(main())
