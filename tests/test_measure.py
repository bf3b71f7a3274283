import math
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import iq, lo, rx
from measure.wave import WaveformError, read, read_params, tone, window

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def uneven_grid(start, stop, points, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    grid = np.concatenate(([0.0], np.cumsum(steps)))
    return start + (stop - start) * grid / grid[-1]


# tones

def test_tone_amplitude_and_phase_on_uneven_grid():
    time = uneven_grid(0.0, 1e-6, 20000)
    values = 0.3 * np.cos(2 * math.pi * 5e6 * time + math.radians(30)) + 0.1
    found = tone(time, values, 5e6, 0.0, 1e-6)
    assert abs(abs(found) - 0.3) < 1e-4
    assert abs(math.degrees(np.angle(found)) - 30) < 0.05


def test_tone_sign_of_phase():
    time = uneven_grid(0.0, 1e-6, 20000)
    lead = tone(time, np.cos(2 * math.pi * 2e6 * time + 0.5), 2e6, 0.0, 1e-6)
    lag = tone(time, np.cos(2 * math.pi * 2e6 * time - 0.5), 2e6, 0.0, 1e-6)
    assert np.angle(lead) == pytest.approx(0.5, abs=1e-3)
    assert np.angle(lag) == pytest.approx(-0.5, abs=1e-3)


def test_tone_rejects_part_periods():
    time = np.linspace(0, 1e-6, 5001)
    with pytest.raises(WaveformError):
        tone(time, np.sin(2 * math.pi * 2.5e6 * time), 2.5e6, 0.0, 0.9e-6 + 0.1e-6 / 3)


def test_window_rejects_truncated_waveform():
    time = np.linspace(0.4e-6, 0.8e-6, 1000)
    with pytest.raises(WaveformError):
        window(time, np.zeros_like(time), 0.4e-6, 0.9e-6)


# files

def write(path, text):
    path.write_text(text)
    return str(path)


def test_read_columns(tmp_path):
    path = write(tmp_path / "w.dat", " time v(a) v(b)\n 0 1 2\n 1e-9 3 4\n")
    data = read(path, ["v(b)"])
    assert list(data["v(b)"]) == [2, 4]


@pytest.mark.parametrize("text", [
    "",
    " time v(a)\n",
    " time v(a)\n 0 1\n 1e-9 x\n",
    " time v(a)\n 0 1\n 1e-9 2\n 2e-9\n",
    " time v(b)\n 0 1\n 1e-9 2\n",
    " v(a) time\n 0 1\n 1e-9 2\n",
    " time v(a)\n 0 1\n 0 2\n",
    " time v(a)\n 0 1\n 1e-9 nan\n",
])
def test_read_refuses_garbled(tmp_path, text):
    with pytest.raises(WaveformError):
        read(write(tmp_path / "w.dat", text), ["v(a)"])


def test_read_refuses_missing_file(tmp_path):
    with pytest.raises(WaveformError):
        read(str(tmp_path / "none.dat"), ["v(a)"])


def test_params_need_every_name(tmp_path):
    assert read_params(write(tmp_path / "p.txt", "fs 4.02e8\nvdd 1.5\n"), ["fs", "vdd"])["vdd"] == 1.5
    for text in ["fs 4.02e8\n", "fs x\nvdd 1\n", "fs 1\nfs 2\nvdd 1\n", "fs\nvdd 1\n"]:
        with pytest.raises(WaveformError):
            read_params(write(tmp_path / "p.txt", text), ["fs", "vdd"])


# I and Q

def test_balanced_quadrature():
    i_tone = 0.5 * np.exp(0.3j)
    q_tone = i_tone * np.exp(-0.5j * math.pi)
    assert iq.q_lag_deg(i_tone, q_tone) == pytest.approx(90)
    assert iq.gain_error_pct(i_tone, q_tone) == pytest.approx(0, abs=1e-9)


def test_irr_of_three_percent_and_two_degrees():
    # 3% gain and 2 degrees phase error: (1 + 2g cos p + g^2)/(1 - 2g cos p + g^2) is 32.81 dB
    i_tone = 1.0
    q_tone = 1.03 * np.exp(-1j * math.radians(90 - 2))
    assert iq.irr_db(i_tone, q_tone) == pytest.approx(32.81, abs=0.01)
    assert iq.phase_error_deg(i_tone, q_tone) == pytest.approx(2, abs=1e-9)
    assert iq.gain_error_pct(i_tone, q_tone) == pytest.approx(3, abs=1e-9)


def test_swapping_i_and_q_inverts_irr():
    i_tone = 0.8 * np.exp(0.1j)
    q_tone = 0.78 * np.exp(0.1j - 1j * math.radians(88.5))
    assert iq.irr_db(q_tone, i_tone) == pytest.approx(-iq.irr_db(i_tone, q_tone))
    assert iq.q_lag_deg(q_tone, i_tone) == pytest.approx(-iq.q_lag_deg(i_tone, q_tone))


def test_silent_channel_fails():
    with pytest.raises(ValueError):
        iq.irr_db(1.0, 0.0)


# LO phases

def pulses(time, period, start, width, edge, high=1.5):
    """Trapezoid pulses: rising edge from start, flat top of width, linear edges."""
    phase = np.mod(time - start, period)
    rising = np.clip(phase / edge, 0, 1)
    falling = np.clip((width + edge - phase) / edge, 0, 1)
    return high * np.minimum(rising, falling)


def test_duty_and_toggles():
    period = 1 / 402e6
    time = np.linspace(0, 100 * period, 200001)
    gate = pulses(time, period, 0.1 * period, 0.25 * period - 20e-12, 20e-12)
    # half-level width is the flat top plus one edge
    assert lo.duty(time, gate, 0.75, 0, 100 * period) == pytest.approx(0.25 - 20e-12 / period, abs=1e-4)
    assert lo.toggles(time, gate, 0.75, 0, 100 * period) == 100


def test_overlap_takes_the_longest_in_either_order():
    time = np.linspace(0, 10e-9, 100001)
    first = np.where((time > 1e-9) & (time < 3e-9), 1.5, 0.0)
    second = np.where((time > 2.9e-9) & (time < 5e-9), 1.5, 0.0)
    third = np.where((time > 4.7e-9) & (time < 7e-9), 1.5, 0.0)
    # 100 ps between first and second, 300 ps between second and third
    short = lo.longest_overlap(time, first, second, 0.6, 0, 10e-9)
    long = lo.longest_overlap(time, second, third, 0.6, 0, 10e-9)
    assert short == pytest.approx(100e-12, abs=2e-13)
    assert long == pytest.approx(300e-12, abs=2e-13)
    both = np.maximum(first, third)
    assert lo.longest_overlap(time, both, second, 0.6, 0, 10e-9) == pytest.approx(300e-12, abs=2e-13)
    assert lo.longest_overlap(time, second, both, 0.6, 0, 10e-9) == pytest.approx(300e-12, abs=2e-13)
    assert lo.longest_overlap(time, first, third, 0.6, 0, 10e-9) == 0.0


def test_gap_takes_the_longest():
    time = np.linspace(0, 10e-9, 100001)
    phases = np.array([np.where((time > 1e-9) & (time < 3e-9), 1.5, 0.0),
                       np.where((time > 3.2e-9) & (time < 5e-9), 1.5, 0.0)])
    assert lo.largest_gap(time, phases, 0.75, 0.5e-9, 5.5e-9) == pytest.approx(500e-12, abs=2e-13)
    assert lo.largest_gap(time, phases[::-1], 0.75, 0.5e-9, 5.5e-9) == pytest.approx(500e-12, abs=2e-13)


# the whole rx figure set

PARAMS = {"vdd": 1.5, "fs": 402e6, "fw": 404e6, "fb": 422e6, "arf_w": 2e-3, "arf_b": 2e-3,
          "tsettle": 0.4e-6, "twin": 0.5e-6, "von": 0.6}


def synthetic_rx(gain=16.0, q_ratio=1.02, q_lag=88.0, blocker_gain=0.8, leak_v=1e-3):
    p = PARAMS
    start, stop = p["tsettle"], p["tsettle"] + p["twin"]
    time = np.linspace(start - 1e-9, stop + 1e-9, 400001)
    period = 1 / p["fs"]
    wave = {"time": time}
    for k in range(4):
        wave[f"v(xdut.xq.lo{k + 1})"] = pulses(time, period, k * period / 4 + 10e-12, period / 4 - 40e-12, 20e-12)
    angle = 2 * math.pi * (p["fw"] - p["fs"]) * time
    blocker_angle = 2 * math.pi * (p["fb"] - p["fs"]) * time
    i_diff = gain * p["arf_w"] / 2 * np.cos(angle) + blocker_gain * p["arf_b"] / 2 * np.cos(blocker_angle)
    q_diff = q_ratio * gain * p["arf_w"] / 2 * np.cos(angle - math.radians(q_lag))
    for name, diff in (("i", i_diff), ("q", q_diff)):
        wave[f"v(o{name}p)"] = 0.3 + diff / 2
        wave[f"v(o{name}n)"] = 0.3 - diff / 2
        wave[f"v(xdut.b{name}p)"] = 0.3 + 0 * time
        wave[f"v(xdut.b{name}n)"] = 0.3 + 0 * time
    port = leak_v * np.cos(2 * math.pi * p["fs"] * time)
    wave["v(rfp)"] = 0.3 + port / 2
    wave["v(rfn)"] = 0.3 - port / 2
    wave["i(vvdd)"] = -2e-3 + 0 * time
    wave["i(vibias)"] = -40e-6 + 0 * time
    return wave


def test_rx_figures_with_known_answers():
    out = rx.figures(synthetic_rx(), PARAMS)
    assert out["function"] == 1
    assert out["cg_db"] == pytest.approx(20 * math.log10(16), abs=0.01)
    assert out["blocker_db"] == pytest.approx(20 * math.log10(16 / 0.8), abs=0.01)
    assert out["irr_db"] == pytest.approx(iq.irr_db(1.0, 1.02 * np.exp(-1j * math.radians(88))), abs=0.01)
    assert out["q_lag_deg"] == pytest.approx(88, abs=0.01)
    # 1 mV peak into 100 ohm is 5 nW, -53 dBm
    assert out["leak_dbm"] == pytest.approx(10 * math.log10(5e-9 / 1e-3), abs=0.01)
    assert out["power_mw"] == pytest.approx(1.5 * 2.04, abs=1e-6)
    for k in range(1, 5):
        assert out[f"lo{k}_duty"] == pytest.approx(0.25 - 40e-12 * 402e6, abs=1e-4)
    assert out["overlap_ps"] == 0.0
    assert out["cm_out_i"] == pytest.approx(0.3, abs=1e-6)


def test_rx_swapped_i_and_q_swaps_wanted_and_image():
    wave = synthetic_rx()
    straight = rx.figures(wave, PARAMS)
    for a, b in (("v(oip)", "v(oqp)"), ("v(oin)", "v(oqn)")):
        wave[a], wave[b] = wave[b], wave[a]
    swapped = rx.figures(wave, PARAMS)
    assert swapped["irr_db"] == pytest.approx(-straight["irr_db"], abs=1e-6)
    assert swapped["q_lag_deg"] == pytest.approx(-88, abs=0.01)
    assert swapped["function"] == 0


def test_rx_overlap_fails_function():
    wave = synthetic_rx()
    period = 1 / PARAMS["fs"]
    wave["v(xdut.xq.lo2)"] = pulses(wave["time"], period, period / 4 - 60e-12, period / 4, 20e-12)
    out = rx.figures(wave, PARAMS)
    assert out["overlap_ps"] > 0
    assert out["function"] == 0


def test_rx_output_near_rail_fails_function():
    wave = synthetic_rx()
    wave["v(oqn)"] = wave["v(oqn)"] - 0.25
    assert rx.figures(wave, PARAMS)["function"] == 0


def test_rx_truncated_waveform_fails():
    wave = synthetic_rx()
    keep = wave["time"] < 0.85e-6
    with pytest.raises(WaveformError):
        rx.figures({name: values[keep] for name, values in wave.items()}, PARAMS)


def run_rx(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "measure.rx"], cwd=ROOT, env=env,
                          capture_output=True, text=True)


def test_rx_script_prints_nothing_on_missing_or_garbled_files(tmp_path):
    result = run_rx(tmp_path)
    assert result.returncode != 0 and "=" not in result.stdout
    (tmp_path / "rx_params.txt").write_text("".join(f"{k} {v}\n" for k, v in PARAMS.items()))
    (tmp_path / "rx.dat").write_text(" time v(rfp)\n 0 0.3\n 1e-9 garbled\n")
    result = run_rx(tmp_path)
    assert result.returncode != 0 and "=" not in result.stdout
