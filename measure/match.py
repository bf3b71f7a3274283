"""Figures of the match bench: input impedance and S11 of the RF port at two tones."""

import math
import os
import sys

from .rx import check_drift, output_fits
from .wave import WaveformError, db20, post_main, read, read_params, tone

PARAMS = ["fs", "f1", "f2", "arf", "tsettle", "ncyc"]
COLUMNS = ["v(rfp)", "v(rfn)", "v(srcp)", "v(srcn)", "v(oip)", "v(oin)", "v(oqp)", "v(oqn)"]

REFERENCE_OHM = 100.0
LEG_OHM = 50.0
SOURCE_TOLERANCE = 0.02


def reflection(impedance, reference=REFERENCE_OHM):
    return (impedance - reference) / (impedance + reference)


def port_impedance(wave, frequency, amplitude, start, stop):
    """Differential impedance V/I of the port at one tone.

    The current is the differential one, half the difference of the two legs' currents,
    each taken across its 50 ohm source resistor.
    """
    time = wave["time"]
    source = tone(time, wave["v(srcp)"] - wave["v(srcn)"], frequency, start, stop)
    if abs(abs(source) - amplitude) > SOURCE_TOLERANCE * amplitude:
        raise WaveformError(
            f"source tone at {frequency:.6g} Hz is {abs(source):.4g} V, the deck set {amplitude:.4g} V")
    voltage = tone(time, wave["v(rfp)"] - wave["v(rfn)"], frequency, start, stop)
    leg_p = wave["v(srcp)"] - wave["v(rfp)"]
    leg_n = wave["v(srcn)"] - wave["v(rfn)"]
    current = tone(time, (leg_p - leg_n) / (2 * LEG_OHM), frequency, start, stop)
    if abs(current) * REFERENCE_OHM < 1e-3 * amplitude:
        raise WaveformError(f"no port current at {frequency:.6g} Hz")
    return voltage / current


def drift(wave, params, start, stop):
    """Drift of the I and Q outputs across the window, as a share of the tone that the
    second RF tone puts at its IF; the first sits at fs and gives DC."""
    _, shares = output_fits(wave, [abs(params["f2"] - params["fs"])], start, stop)
    return shares


def figures(wave, params):
    start = params["tsettle"]
    stop = start + params["ncyc"] / params["f1"]
    shares = drift(wave, params, start, stop)
    out = {"drift_pct": 100 * max(shares.values())}
    check_drift(shares)
    worst = -math.inf
    for frequency in (params["f1"], params["f2"]):
        impedance = port_impedance(wave, frequency, params["arf"], start, stop)
        s11_db = db20(abs(reflection(impedance)))
        label = f"{frequency / 1e6:.0f}"
        out[f"s11_{label}_db"] = s11_db
        out[f"zin_{label}_re"] = impedance.real
        out[f"zin_{label}_im"] = impedance.imag
        worst = max(worst, s11_db)
    out["s11_db"] = worst
    return out


def main():
    def compute(folder):
        params = read_params(os.path.join(folder, "match_params.txt"), PARAMS)
        return figures(read(os.path.join(folder, "match.dat"), COLUMNS), params)
    return post_main("match", compute, (WaveformError, ValueError, ZeroDivisionError))


if __name__ == "__main__":
    sys.exit(main())
