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


def pair(gain=16.0, g=1.03, p_deg=2.0, baseband_deg=0.0):
    """A receiver with Q gain g, LO quadrature error p and baseband phase difference phi:
    I = a, Q = g e^{j(p + phi)} (-j a) on the wanted tone. The image tone (the negative IF)
    sees the LO error conjugated and the baseband one as it is."""
    a = gain * PARAMS["arf"] / 2
    phi = math.radians(baseband_deg)
    error = g * np.exp(1j * (math.radians(p_deg) + phi))
    mirrored = g * np.exp(1j * (math.radians(p_deg) - phi))
    wanted = outputs(a, -1j * a * error)
    image_tone = outputs(a, 1j * a * np.conj(mirrored))
    return wanted, image_tone


def test_direct_and_one_tone_agree_for_a_known_error():
    wanted, image_tone = pair()
    out = image.figures(wanted, image_tone, PARAMS)
    expected = iq.irr_db(1.0, -1j * 1.03 * np.exp(1j * math.radians(2.0)))
    assert out["irr_one_tone_db"] == pytest.approx(expected, abs=0.01)
    assert out["irr_direct_db"] == pytest.approx(expected, abs=0.01)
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


def test_a_leaky_image_run_lowers_the_direct_ratio():
    wanted, _ = pair()
    # twice the leakage of the consistent case
    _, consistent = pair()
    w2, m2 = image.output_sequences(consistent, 2e6, 0.9e-6, 1.4e-6)
    leaky = outputs(m2 + 2 * w2, 1j * (m2 - 2 * w2))
    out = image.figures(wanted, leaky, PARAMS)
    assert out["irr_one_tone_db"] - out["irr_direct_db"] == pytest.approx(20 * math.log10(2), abs=0.05)


def irr_of(gain, phase_deg):
    cosine = math.cos(math.radians(phase_deg))
    return 10 * math.log10((1 + 2 * gain * cosine + gain ** 2) / (1 - 2 * gain * cosine + gain ** 2))


@pytest.mark.parametrize("lo_deg, baseband_deg", [(1.0, 2.0), (1.0, -2.0)])
def test_lo_and_baseband_errors_add_in_one_figure_and_cancel_in_the_other(lo_deg, baseband_deg):
    wanted, image_tone = pair(g=1.01, p_deg=lo_deg, baseband_deg=baseband_deg)
    out = image.figures(wanted, image_tone, PARAMS)
    assert out["irr_one_tone_db"] == pytest.approx(irr_of(1.01, lo_deg + baseband_deg), abs=0.01)
    assert out["irr_direct_db"] == pytest.approx(irr_of(1.01, lo_deg - baseband_deg), abs=0.01)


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


def test_image_figures_fail_without_their_files(tmp_path):
    with pytest.raises(WaveformError):
        image.folder_figures(str(tmp_path))


def test_image_bench_fails_without_its_environment(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, "-m", "model.image"], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode != 0 and "=" not in result.stdout


# the model's bar at the clock tolerance

def test_accepted_interval_ends_on_the_bar():
    from model.image import accepted_interval, leakage_error_dbc

    low, high = accepted_interval(33.0)
    assert low < 33.0 < high
    assert leakage_error_dbc(low, 33.0) == pytest.approx(-50.0, abs=1e-9)
    assert leakage_error_dbc(high, 33.0) == pytest.approx(-50.0, abs=1e-9)
    # 0.0224 of image against a band of 0.00316: 31.8 to 34.3 dB
    assert (low, high) == pytest.approx((31.85, 34.32), abs=0.01)
    for inside in (low + 0.05, high - 0.05):
        assert leakage_error_dbc(inside, 33.0) < -50
    for outside in (low - 0.1, high + 0.1, 200.0):
        assert leakage_error_dbc(outside, 33.0) > -50


def test_an_image_under_the_bar_accepts_any_model_above_its_low_end():
    from model.image import accepted_interval, leakage_error_dbc

    low, high = accepted_interval(60.0)
    assert high == math.inf
    assert leakage_error_dbc(200.0, 60.0) < -50
    assert low == pytest.approx(-20 * math.log10(1e-3 + 10 ** -2.5), abs=1e-9)


def test_clock_setting_from_the_row():
    from model.image import clock_setting

    # CKP high for 50.25% of the period and CKN 8 ps late unless the row says otherwise
    assert clock_setting({}) == pytest.approx((0.5025, 8e-12), abs=1e-15)
    assert clock_setting({"SIGNOFF_CK_DUTY": "0.5", "SIGNOFF_CK_SKEW": "0"}) == (0.5, 0.0)
    assert clock_setting({"SIGNOFF_CK_DUTY": "0.4975", "SIGNOFF_CK_SKEW": "-8e-12"}) == (0.4975, -8e-12)
    for env in ({"SIGNOFF_CK_DUTY": "half"}, {"SIGNOFF_CK_SKEW": "nan"}, {"SIGNOFF_CK_DUTY": "0.7"},
                {"SIGNOFF_CK_SKEW": "1e-9"}):
        with pytest.raises(ValueError):
            clock_setting(env)


def test_deck_must_report_the_clock_it_was_given(tmp_path):
    from model.image import check_clock

    (tmp_path / "image_params.txt").write_text("fs 4.02e8\nck_duty 0.5025\nck_skew 8e-12\n")
    (tmp_path / "image_image_params.txt").write_text("ck_duty 0.5025\nck_skew 8e-12\n")
    check_clock(str(tmp_path), 0.5025, 8e-12)
    (tmp_path / "image_image_params.txt").write_text("ck_duty 0.5\nck_skew 0\n")
    with pytest.raises(ValueError, match="image_image_params"):
        check_clock(str(tmp_path), 0.5025, 8e-12)
    (tmp_path / "image_image_params.txt").unlink()
    with pytest.raises(WaveformError):
        check_clock(str(tmp_path), 0.5025, 8e-12)
