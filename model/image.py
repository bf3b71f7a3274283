"""The image bench: a real image tone on the transistors against the model of the same
mismatch sample.

The image deck runs twice, with the wanted tone alone and then the image tone alone, and
measure.image gives the one-tone and direct image rejection. The block decks of
model.blocks then draw the same sample (they place the whole receiver first, as the image
deck does), and the model gives both figures from them, so the direct ratio that the model
holds over the sixteen ss samples is checked against the transistors here.
"""

import math
import os
import sys

from measure import image
from measure.wave import post_main

from . import blocks as block_runs
from .bench import ERRORS, environment
from .figures import direct_irr_db, one_tone_irr_db, tone_pair
from .receiver import from_blocks
from .transient import bench_run


def leakage_error_dbc(model_db, transistors_db):
    """How far apart the two image-to-wanted ratios lie, in dB against the wanted tone.

    Two figures near 60 dB differ by many dB while both images sit a thousand times
    below the wanted tone, where the transient's own tolerance lies; against the 30 dB
    limit the difference of the ratios is what counts. A floor of -200 dBc stands for
    equal figures.
    """
    difference = abs(10 ** (-model_db / 20) - 10 ** (-transistors_db / 20))
    return 20 * math.log10(max(difference, 1e-10))


def compute(folder):
    env, _ = environment()
    transistors = os.path.join(folder, "image")
    for tone in (0, 1):
        bench_run("image", transistors, env["header"], env["netlist"],
                  params={"image_tone": tone}, run_name=f"image_{tone}")
    params, out = image.folder_figures(transistors)
    parameters = block_runs.run(os.path.join(folder, "blocks"), env["header"], env["netlist"],
                                env["vdd"], env["temp"], env["corner"], seeds=())
    wanted, mirrored = tone_pair(from_blocks(parameters), params["fw"] - params["fs"])
    out["model_irr_db"] = one_tone_irr_db(wanted)
    out["model_irr_direct_db"] = direct_irr_db(wanted, mirrored)
    out["model_one_tone_error_db"] = abs(out["model_irr_db"] - out["irr_one_tone_db"])
    out["model_direct_error_db"] = abs(out["model_irr_direct_db"] - out["irr_direct_db"])
    out["model_one_tone_error_dbc"] = leakage_error_dbc(out["model_irr_db"], out["irr_one_tone_db"])
    out["model_direct_error_dbc"] = leakage_error_dbc(out["model_irr_direct_db"], out["irr_direct_db"])
    return out


def main():
    return post_main("image", compute, ERRORS)


if __name__ == "__main__":
    sys.exit(main())
