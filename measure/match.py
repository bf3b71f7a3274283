"""Figures of the match bench: input impedance and S11 of the RF port at two tones."""

import math
import os
import sys

from .rx import DRIFT_LIMIT
from .wave import WaveformError, db20, fit, read, read_params, tone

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
    """Largest drift of the I and Q outputs across the window, as a share of the tone that
    the second RF tone puts at its IF; the first sits at fs and gives DC."""
    intermediate = abs(params["f2"] - params["fs"])
    worst = 0.0
    for plus, minus in (("v(oip)", "v(oin)"), ("v(oqp)", "v(oqn)")):
        _, slope, (phasor,) = fit(wave["time"], wave[plus] - wave[minus], [intermediate], start, stop)
        if phasor == 0:
            raise WaveformError("an output carries no tone at the IF")
        worst = max(worst, abs(slope) * (stop - start) / abs(phasor))
    return worst


def figures(wave, params):
    start = params["tsettle"]
    stop = start + params["ncyc"] / params["f1"]
    out = {"drift_pct": 100 * drift(wave, params, start, stop)}
    if out["drift_pct"] > 100 * DRIFT_LIMIT:
        raise WaveformError(f"outputs drift by {out['drift_pct']:.2f}% of the tone across the window: not settled")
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
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("match: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        params = read_params(os.path.join(folder, "match_params.txt"), PARAMS)
        wave = read(os.path.join(folder, "match.dat"), COLUMNS)
        result = figures(wave, params)
    except (WaveformError, ValueError, ZeroDivisionError) as error:
        print(f"match: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
