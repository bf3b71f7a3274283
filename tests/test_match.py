import math

import numpy as np
import pytest

from measure import match
from measure.wave import WaveformError

PARAMS = {"fs": 402e6, "f1": 402e6, "f2": 405e6, "arf": 20e-3, "tsettle": 0.0, "ncyc": 134}


def port_wave(load_1, load_2, points=400001):
    """Two tones from the 100 ohm balun stand-in into a load given per tone (complex ohm)."""
    p = PARAMS
    time = np.linspace(-1e-9, p["ncyc"] / p["f1"] + 1e-9, points)
    wave = {"time": time, "v(srcp)": 0 * time, "v(srcn)": 0 * time, "v(rfp)": 0 * time, "v(rfn)": 0 * time}
    for frequency, load in ((p["f1"], load_1), (p["f2"], load_2)):
        phasor = np.exp(2j * math.pi * frequency * time)
        port = p["arf"] * load / (load + 100.0)
        wave["v(srcp)"] = wave["v(srcp)"] + np.real(p["arf"] / 2 * phasor)
        wave["v(srcn)"] = wave["v(srcn)"] - np.real(p["arf"] / 2 * phasor)
        wave["v(rfp)"] = wave["v(rfp)"] + np.real(port / 2 * phasor)
        wave["v(rfn)"] = wave["v(rfn)"] - np.real(port / 2 * phasor)
    # outputs: 405 MHz lands at 3 MHz, I and Q in quadrature; 402 MHz gives DC
    carrier = np.exp(2j * math.pi * (p["f2"] - p["fs"]) * time)
    for name, phasor in (("i", 0.1), ("q", -0.1j)):
        wave[f"v(o{name}p)"] = 0.3 + 0.02 + np.real(phasor * carrier) / 2
        wave[f"v(o{name}n)"] = 0.3 - np.real(phasor * carrier) / 2
    return wave


def test_matched_and_known_loads():
    out = match.figures(port_wave(50.0, 150.0 + 0j), PARAMS)
    # 50 ohm on 100: |S11| = 1/3; 150 ohm: 1/5
    assert out["s11_402_db"] == pytest.approx(20 * math.log10(1 / 3), abs=0.01)
    assert out["s11_405_db"] == pytest.approx(20 * math.log10(1 / 5), abs=0.01)
    assert out["zin_402_re"] == pytest.approx(50, rel=1e-3)


def test_worst_of_the_two_in_either_order():
    first = match.figures(port_wave(50.0, 150.0), PARAMS)
    second = match.figures(port_wave(150.0, 50.0), PARAMS)
    assert first["s11_db"] == pytest.approx(20 * math.log10(1 / 3), abs=0.01)
    assert second["s11_db"] == pytest.approx(20 * math.log10(1 / 3), abs=0.01)


def test_reactance_sign():
    out = match.figures(port_wave(100 + 40j, 100 - 40j), PARAMS)
    assert out["zin_402_im"] == pytest.approx(40, rel=1e-3)
    assert out["zin_405_im"] == pytest.approx(-40, rel=1e-3)


def test_wrong_source_level_fails():
    with pytest.raises(WaveformError):
        match.figures(port_wave(50.0, 50.0), dict(PARAMS, arf=40e-3))


def test_unsettled_outputs_fail():
    wave = port_wave(50.0, 50.0)
    wave["v(oqn)"] = wave["v(oqn)"] + 0.003 * np.exp(-wave["time"] / 0.2e-6)
    with pytest.raises(WaveformError, match="settled"):
        match.figures(wave, PARAMS)
    assert match.figures(port_wave(50.0, 50.0), PARAMS)["drift_pct"] < 1e-3


def test_truncated_wave_fails():
    wave = port_wave(50.0, 50.0)
    keep = wave["time"] < 0.3e-6
    with pytest.raises(WaveformError):
        match.figures({name: values[keep] for name, values in wave.items()}, PARAMS)


def test_match_script_prints_nothing_without_its_files(tmp_path):
    import os
    import subprocess
    import sys
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    result = subprocess.run([sys.executable, "-m", "measure.match"], cwd=root,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)), capture_output=True, text=True)
    assert result.returncode != 0 and "=" not in result.stdout
