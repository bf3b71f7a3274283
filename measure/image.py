"""Figures of the image bench: the direct wanted-to-image ratio against the one-tone figure.

Run 1 carries the wanted tone alone, run 2 the image tone alone, at the same level. Each
output pair is split into its wanted sequence (Q lagging I) and image sequence at the IF.
The one-tone figure is wanted over image sequence in run 1; the direct figure is the
wanted sequence of run 1 over that of run 2, which is what a receiver sees of an image.
"""

import math
import os
import sys

from .rx import DRIFT_LIMIT, sequences
from .wave import WaveformError, fit, read, read_params

PARAMS = ["fs", "fw", "fi", "arf", "tsettle", "twin"]
OUTPUTS = ["v(oip)", "v(oin)", "v(oqp)", "v(oqn)"]
AGREEMENT_DB = 1.0


def output_sequences(wave, intermediate, start, stop):
    """Wanted and image sequences of one run, after the drift check."""
    phasors = {}
    for name, plus, minus in (("i", "v(oip)", "v(oin)"), ("q", "v(oqp)", "v(oqn)")):
        _, slope, (phasor,) = fit(wave["time"], wave[plus] - wave[minus], [intermediate], start, stop)
        if phasor == 0:
            raise WaveformError(f"the {name} output carries no tone at the IF")
        drift = abs(slope) * (stop - start) / abs(phasor)
        if drift > DRIFT_LIMIT:
            raise WaveformError(
                f"{name} output drifts by {100 * drift:.2f}% of the tone across the window: not settled")
        phasors[name] = phasor
    return sequences(phasors["i"], phasors["q"])


def figures(wanted_run, image_run, params):
    start = params["tsettle"]
    stop = start + params["twin"]
    intermediate = params["fw"] - params["fs"]
    if abs((params["fs"] - params["fi"]) - intermediate) > 1e-6 * intermediate:
        raise WaveformError("the image tone does not sit at fs less the IF")
    w1, m1 = output_sequences(wanted_run, intermediate, start, stop)
    w2, m2 = output_sequences(image_run, intermediate, start, stop)
    if m1 == 0 or w2 == 0:
        raise WaveformError("an image sequence is exactly zero: no figure")
    out = {}
    out["irr_one_tone_db"] = 20 * math.log10(abs(w1) / abs(m1))
    out["irr_direct_db"] = 20 * math.log10(abs(w1) / abs(w2))
    out["irr_image_run_db"] = 20 * math.log10(abs(m2) / abs(w2))
    out["cg_image_seq_db"] = 20 * math.log10(abs(m2) / (params["arf"] / 2))
    out["irr_agree_db"] = abs(out["irr_direct_db"] - out["irr_one_tone_db"])
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("image: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        params = read_params(os.path.join(folder, "image_params.txt"), PARAMS)
        wanted_run = read(os.path.join(folder, "image_wanted.dat"), OUTPUTS)
        image_run = read(os.path.join(folder, "image_image.dat"), OUTPUTS)
        result = figures(wanted_run, image_run, params)
    except (WaveformError, ValueError) as error:
        print(f"image: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
