import math
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import image, iq
from measure.wave import WaveformError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = {"fs": 402e6, "fw": 404e6, "fi": 400e6, "arf": 2e-3, "tsettle": 0.9e-6, "twin": 0.5e-6}


def outputs(i_phasor, q_phasor, points=20001):
    """Differential I and Q at the 2 MHz IF, split over the four output pins."""
    p = PARAMS
    time = np.linspace(p["tsettle"] - 1e-9, p["tsettle"] + p["twin"] + 1e-9, points)
    carrier = np.exp(2j * math.pi * 2e6 * time)
    i_diff = np.real(i_phasor * carrier)
    q_diff = np.real(q_phasor * carrier)
    return {"time": time, "v(oip)": 0.3 + i_diff / 2, "v(oin)": 0.3 - i_diff / 2,
            "v(oqp)": 0.3 + q_diff / 2, "v(oqn)": 0.3 - q_diff / 2}


def pair(gain=16.0, g=1.03, p_deg=2.0):
    """A receiver with Q gain g and phase error p: I = a, Q = g e^{jp} (-j a) on the wanted
    tone; the image tone (the negative IF) comes out as the conjugate arrangement."""
    a = gain * PARAMS["arf"] / 2
    error = g * np.exp(1j * math.radians(p_deg))
    wanted = outputs(a, -1j * a * error)
    # the image at fs - IF is the wanted tone's mirror: its IF phasor sees the conjugate error
    image_tone = outputs(a, 1j * a * np.conj(error))
    return wanted, image_tone


def test_direct_and_one_tone_agree_for_a_known_error():
    wanted, image_tone = pair()
    out = image.figures(wanted, image_tone, PARAMS)
    expected = iq.irr_db(1.0, -1j * 1.03 * np.exp(1j * math.radians(2.0)))
    assert out["irr_one_tone_db"] == pytest.approx(expected, abs=0.01)
    assert out["irr_direct_db"] == pytest.approx(expected, abs=0.01)
    assert out["irr_agree_db"] < 0.01
    # 3% and 2 degrees: 32.7 dB by the design review's arithmetic
    assert expected == pytest.approx(32.7, abs=0.2)


def test_swapping_i_and_q_swaps_wanted_and_image():
    wanted, image_tone = pair()
    straight = image.figures(wanted, image_tone, PARAMS)
    for run in (wanted, image_tone):
        run["v(oip)"], run["v(oqp)"] = run["v(oqp)"], run["v(oip)"]
        run["v(oin)"], run["v(oqn)"] = run["v(oqn)"], run["v(oin)"]
    swapped = image.figures(wanted, image_tone, PARAMS)
    assert swapped["irr_one_tone_db"] == pytest.approx(-straight["irr_one_tone_db"], abs=1e-6)


def test_a_leaky_image_run_shows_as_disagreement():
    wanted, _ = pair()
    # twice the leakage of the consistent case
    _, consistent = pair()
    w2, m2 = image.output_sequences(consistent, 2e6, 0.9e-6, 1.4e-6)
    leaky = outputs(m2 + 2 * w2, 1j * (m2 - 2 * w2))
    out = image.figures(wanted, leaky, PARAMS)
    assert out["irr_agree_db"] == pytest.approx(20 * math.log10(2), abs=0.05)


def test_unsettled_image_run_fails():
    wanted, image_tone = pair()
    ramp = 0.05 * 16e-3 * (image_tone["time"] - PARAMS["tsettle"]) / PARAMS["twin"]
    image_tone["v(oqp)"] = image_tone["v(oqp)"] + ramp
    with pytest.raises(WaveformError, match="settled"):
        image.figures(wanted, image_tone, PARAMS)


def test_truncated_run_fails():
    wanted, image_tone = pair()
    keep = image_tone["time"] < 1.2e-6
    with pytest.raises(WaveformError):
        image.figures(wanted, {k: v[keep] for k, v in image_tone.items()}, PARAMS)


def test_image_script_fails_without_its_files(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "measure.image"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "=" not in result.stdout
