"""The image bench: a real image tone on the transistors against the model of the same
mismatch sample.

The image deck runs twice, with the wanted tone alone and then the image tone alone, and
measure.image gives the one-tone and direct image rejection. The block decks of
model.blocks then draw the same sample (they place the whole receiver first, as the image
deck does), and the model gives both figures from them, so the direct ratio that the model
holds over the sixteen ss samples is checked against the transistors here.

The bench runs at the corner of the receiver's stated clock tolerance where CKP is high
longest and CKN is late (model.bench). There the image comes up from near 60 dB to near
37 dB in ss samples 1 and 2, so the -50 dBc bar on the difference of the two ratios holds
the model within about 2 dB either way; with the ideal clock both images lie under the
bar and any model figure above about 47 dB passes. SIGNOFF_CK_DUTY and
SIGNOFF_CK_SKEW, where a row sets them, take the place of that clock. The image deck and
the lo block deck both run at the clock, so the model's figures carry the same clock error
as the transistors'. Away from the ideal clock the model also gives, on the side, the
direct ratio of the nominal clock's blocks with the clock error applied to the pulses
(Receiver.with_clock), as model.clock does.
"""

import math
import os
import sys

from measure import image
from measure.wave import post_main, read_params

from . import blocks as block_runs
from .bench import CLOCK_DUTY_ERROR, CLOCK_SKEW_S, ERRORS, environment
from .figures import direct_irr_db, one_tone_irr_db, tone_pair
from .receiver import from_blocks
from .transient import bench_run

# the bound of the row image_direct_model_error
DIRECT_BAR_DBC = -50.0
NOMINAL_DUTY = 0.5


def leakage_error_dbc(model_db, transistors_db):
    """How far apart the two image-to-wanted ratios lie, in dB against the wanted tone.

    Two figures near 60 dB differ by many dB while both images sit a thousand times
    below the wanted tone, where the transient's own tolerance lies; against the 30 dB
    limit the difference of the ratios is what counts. A floor of -200 dBc stands for
    equal figures.
    """
    difference = abs(10 ** (-model_db / 20) - 10 ** (-transistors_db / 20))
    return 20 * math.log10(max(difference, 1e-10))


def accepted_interval(transistors_db, bar_dbc=DIRECT_BAR_DBC):
    """The model figures, in dB, that lie within bar_dbc of the transistors' figure by
    leakage_error_dbc. Where the transistors' image ratio is itself under the bar, every
    figure above the lower end passes, and the upper end is infinite."""
    ratio = 10 ** (-transistors_db / 20)
    band = 10 ** (bar_dbc / 20)
    low = -20 * math.log10(ratio + band)
    high = -20 * math.log10(ratio - band) if ratio > band else math.inf
    return low, high


def clock_setting(env=None):
    """CKP's high share of the period and CKN's delay in seconds: the row's values where
    it sets them, else the stated tolerance's corner."""
    env = os.environ if env is None else env
    duty = float(env.get("SIGNOFF_CK_DUTY", NOMINAL_DUTY + CLOCK_DUTY_ERROR))
    skew = float(env.get("SIGNOFF_CK_SKEW", CLOCK_SKEW_S))
    if not (math.isfinite(duty) and math.isfinite(skew)) or not 0.4 < duty < 0.6 or abs(skew) > 100e-12:
        raise ValueError(f"clock duty {duty} and skew {skew} s are outside what the bench can run")
    return duty, skew


def check_clock(folder, duty, skew):
    """Both runs of the image deck report the clock that was asked for."""
    for name in ("image_params.txt", "image_image_params.txt"):
        ran = read_params(os.path.join(folder, name), ["ck_duty", "ck_skew"])
        if abs(ran["ck_duty"] - duty) > 1e-9 or abs(ran["ck_skew"] - skew) > 1e-15:
            raise ValueError(f"{name}: the deck ran at duty {ran['ck_duty']} and skew {ran['ck_skew']} s, "
                             f"not {duty} and {skew} s")


def compute(folder):
    env, _ = environment()
    duty, skew = clock_setting()
    clock = {"ck_duty": f"{duty:.6g}", "ck_skew": f"{skew:.6g}"}
    transistors = os.path.join(folder, "image")
    for tone in (0, 1):
        bench_run("image", transistors, env["header"], env["netlist"],
                  params=dict(clock, image_tone=tone), run_name=f"image_{tone}")
    check_clock(transistors, duty, skew)
    params, out = image.folder_figures(transistors)
    out["ck_duty"] = duty
    out["ck_skew_ps"] = 1e12 * skew

    parameters = block_runs.run(os.path.join(folder, "blocks"), env["header"], env["netlist"],
                                env["vdd"], env["temp"], env["corner"], seeds=(), ck_duty=duty, ck_skew=skew)
    offset = params["fw"] - params["fs"]
    wanted, mirrored = tone_pair(from_blocks(parameters), offset)
    out["model_irr_db"] = one_tone_irr_db(wanted)
    out["model_irr_direct_db"] = direct_irr_db(wanted, mirrored)
    out["model_one_tone_error_db"] = abs(out["model_irr_db"] - out["irr_one_tone_db"])
    out["model_direct_error_db"] = abs(out["model_irr_direct_db"] - out["irr_direct_db"])
    out["model_one_tone_error_dbc"] = leakage_error_dbc(out["model_irr_db"], out["irr_one_tone_db"])
    out["model_direct_error_dbc"] = leakage_error_dbc(out["model_irr_direct_db"], out["irr_direct_db"])
    low, high = accepted_interval(out["irr_direct_db"])
    out["model_direct_accept_min_db"] = low
    if math.isfinite(high):
        out["model_direct_accept_max_db"] = high

    if duty != NOMINAL_DUTY or skew != 0.0:
        nominal = block_runs.run(os.path.join(folder, "blocks_nominal_clock"), env["header"], env["netlist"],
                                 env["vdd"], env["temp"], env["corner"], seeds=())
        clocked = from_blocks(nominal).with_clock(duty - NOMINAL_DUTY, skew)
        wanted, mirrored = tone_pair(clocked, offset)
        out["model_clock_irr_direct_db"] = direct_irr_db(wanted, mirrored)
        out["model_clock_direct_error_dbc"] = leakage_error_dbc(out["model_clock_irr_direct_db"],
                                                                 out["irr_direct_db"])
    return out


def main():
    return post_main("image", compute, ERRORS)


if __name__ == "__main__":
    sys.exit(main())
