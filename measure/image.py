"""Figures of the image bench: the one-tone figure and the direct ratio of a real image tone.

Run 1 carries the wanted tone alone, run 2 the image tone alone, at the same level. Each
output pair is split into its wanted sequence (Q lagging I) and image sequence at the IF.
The one-tone figure is wanted over image sequence in run 1; the direct figure is the
wanted sequence of run 1 over that of run 2, which is what a receiver sees of an image.
An LO quadrature error and a baseband phase difference add in one of the two figures and
cancel in the other, so they differ, and either can be the lower.
"""

import math
import os

from .rx import check_drift, intermediate_frequency, output_fits, sequences
from .wave import WaveformError, read, read_params

PARAMS = ["fs", "fw", "fi", "arf", "tsettle", "twin"]
OUTPUTS = ["v(oip)", "v(oin)", "v(oqp)", "v(oqn)"]
RUNS = ("image_wanted.dat", "image_image.dat")


def output_sequences(wave, intermediate, start, stop):
    """Wanted and image sequences of one run, after the drift check."""
    tones, drift = output_fits(wave, [intermediate], start, stop)
    check_drift(drift)
    return sequences(tones["i"][0], tones["q"][0])


def figures(wanted_run, image_run, params):
    start = params["tsettle"]
    stop = start + params["twin"]
    intermediate = intermediate_frequency(params)
    w1, m1 = output_sequences(wanted_run, intermediate, start, stop)
    w2, m2 = output_sequences(image_run, intermediate, start, stop)
    if m1 == 0 or w2 == 0:
        raise WaveformError("an image sequence is exactly zero: no figure")
    out = {}
    out["irr_one_tone_db"] = 20 * math.log10(abs(w1) / abs(m1))
    out["irr_direct_db"] = 20 * math.log10(abs(w1) / abs(w2))
    out["irr_image_run_db"] = 20 * math.log10(abs(m2) / abs(w2))
    out["cg_image_seq_db"] = 20 * math.log10(abs(m2) / (params["arf"] / 2))
    return out


def folder_figures(folder):
    """The deck's parameters and the figures of the two runs that it wrote in `folder`."""
    params = read_params(os.path.join(folder, "image_params.txt"), PARAMS)
    runs = [read(os.path.join(folder, name), OUTPUTS) for name in RUNS]
    return params, figures(*runs, params)
