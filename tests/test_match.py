import math
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import match
from measure.wave import WaveformError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = {"fs": 402e6, "fw": 404e6, "arf": 20e-3, "tsettle": 0.2e-6, "twin": 0.5e-6}


def port_wave(load, points=400001, leak=1e-3, mirror=2e-3):
    """The tone from the 100 ohm balun stand-in into a load (complex ohm), with fs leaking
    out of the port and the mirror tone at fs less the IF that the mixer sends back."""
    p = PARAMS
    time = np.linspace(p["tsettle"] - 1e-9, p["tsettle"] + p["twin"] + 1e-9, points)
    phasor = np.exp(2j * math.pi * p["fw"] * time)
    port = p["arf"] * load / (load + 100.0) * phasor
    port = port + leak * np.exp(2j * math.pi * p["fs"] * time)
    port = port + mirror * np.exp(2j * math.pi * (2 * p["fs"] - p["fw"]) * time + 0.7j)
    # the leak and the mirror are driven by the port itself, so they reach the source
    # resistors and the leg currents but not the source voltage
    wave = {"time": time,
            "v(srcp)": np.real(p["arf"] / 2 * phasor), "v(srcn)": -np.real(p["arf"] / 2 * phasor),
            "v(rfp)": 0.3 + np.real(port) / 2, "v(rfn)": 0.3 - np.real(port) / 2}
    # outputs: the tone lands at the IF, I and Q in quadrature
    carrier = np.exp(2j * math.pi * (p["fw"] - p["fs"]) * time)
    for name, output in (("i", 0.1), ("q", -0.1j)):
        wave[f"v(o{name}p)"] = 0.3 + 0.02 + np.real(output * carrier) / 2
        wave[f"v(o{name}n)"] = 0.3 - np.real(output * carrier) / 2
    return wave


@pytest.mark.parametrize("load, gamma", [(50.0, 1 / 3), (150.0, 1 / 5), (100.0 + 100.0j, abs(100j / (200 + 100j)))])
def test_known_loads_give_known_s11(load, gamma):
    out = match.figures(port_wave(load), PARAMS)
    assert out["s11_db"] == pytest.approx(20 * math.log10(gamma), abs=0.01)
    assert out["zin_re"] == pytest.approx(load.real, rel=1e-3)
    assert out["zin_im"] == pytest.approx(np.imag(load), abs=0.1)


def test_reactance_sign():
    assert match.figures(port_wave(100 + 40j), PARAMS)["zin_im"] == pytest.approx(40, rel=1e-3)
    assert match.figures(port_wave(100 - 40j), PARAMS)["zin_im"] == pytest.approx(-40, rel=1e-3)


def test_wrong_source_level_fails():
    with pytest.raises(WaveformError):
        match.figures(port_wave(50.0), dict(PARAMS, arf=40e-3))


def test_tone_below_fs_fails():
    with pytest.raises(WaveformError):
        match.figures(port_wave(50.0), dict(PARAMS, fw=400e6))


def test_unsettled_outputs_fail():
    wave = port_wave(50.0)
    wave["v(oqn)"] = wave["v(oqn)"] + 0.003 * np.exp(-(wave["time"] - PARAMS["tsettle"]) / 0.2e-6)
    with pytest.raises(WaveformError, match="settled"):
        match.figures(wave, PARAMS)
    assert match.figures(port_wave(50.0), PARAMS)["drift_pct"] < 1e-3


def test_truncated_wave_fails():
    wave = port_wave(50.0)
    keep = wave["time"] < PARAMS["tsettle"] + 0.3e-6
    with pytest.raises(WaveformError):
        match.figures({name: values[keep] for name, values in wave.items()}, PARAMS)


def test_part_periods_fail():
    with pytest.raises(WaveformError):
        match.figures(port_wave(50.0), dict(PARAMS, twin=0.4e-6))


def run_match(folder):
    return subprocess.run([sys.executable, "-m", "measure.match"], cwd=ROOT,
                          env=dict(os.environ, SIGNOFF_DIR=str(folder)), capture_output=True, text=True)


def test_match_script_prints_nothing_on_missing_or_garbled_files(tmp_path):
    result = run_match(tmp_path)
    assert result.returncode != 0 and "=" not in result.stdout
    (tmp_path / "match_params.txt").write_text("".join(f"{k} {v}\n" for k, v in PARAMS.items()))
    (tmp_path / "match.dat").write_text(" time v(rfp) v(rfn) v(srcp) v(srcn) v(oip) v(oin) v(oqp) v(oqn)\n"
                                        " 0 0.3 0.3 0 0 0.3 0.3 0.3 0.3\n 1e-9 0.3 garbled 0 0 0.3 0.3 0.3 0.3\n")
    result = run_match(tmp_path)
    assert result.returncode != 0 and "=" not in result.stdout
