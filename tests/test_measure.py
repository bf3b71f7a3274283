import math
import os
import subprocess
import sys

import numpy as np
import pytest

from measure import iq, lo, rx
from measure.wave import WaveformError, fit, positive_mean, read, read_params, tone, window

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


def test_iq_timing_errors_from_widths_and_centres():
    period = 1 / 402e6
    time = np.linspace(0, 40 * period, 400001)
    width = period / 4 - 40e-12
    # Q's pulses 2% wider, and path 2 and 4 centres 5 ps late: both shifts are Q's
    wide = width * 1.02
    gates = [pulses(time, period, 0.0, width, 20e-12),
             pulses(time, period, period / 4 + 5e-12 - (wide - width) / 2, wide, 20e-12),
             pulses(time, period, period / 2, width, 20e-12),
             pulses(time, period, 3 * period / 4 + 5e-12 - (wide - width) / 2, wide, 20e-12)]
    width_err, centre_err = lo.iq_timing_errors(time, gates, 0.75, period, 39 * period, period)
    # at half level each pulse is as wide as its flat top
    expected = 100 * (wide - width) / ((wide + width) / 2)
    assert width_err == pytest.approx(expected, rel=1e-3)
    assert centre_err == pytest.approx(360 * 5e-12 / period, rel=1e-3)
    # I late instead: the sign turns
    swapped = [gates[1], gates[0], gates[3], gates[2]]
    width_back, centre_back = lo.iq_timing_errors(time, swapped, 0.75, period, 39 * period, period)
    assert width_back == pytest.approx(-expected, rel=1e-3)
    # Q now leads I by a quarter period less 5 ps: half a period off the expected lag
    assert centre_back == pytest.approx(180 - 360 * 5e-12 / period, abs=1e-3)


def test_gap_takes_the_longest():
    time = np.linspace(0, 10e-9, 100001)
    phases = np.array([np.where((time > 1e-9) & (time < 3e-9), 1.5, 0.0),
                       np.where((time > 3.2e-9) & (time < 5e-9), 1.5, 0.0)])
    assert lo.largest_gap(time, phases, 0.75, 0.5e-9, 5.5e-9) == pytest.approx(500e-12, abs=2e-13)
    assert lo.largest_gap(time, phases[::-1], 0.75, 0.5e-9, 5.5e-9) == pytest.approx(500e-12, abs=2e-13)


# the whole rx figure set

PARAMS = {"vdd": 1.5, "fs": 402e6, "fw": 404e6, "fi": 400e6, "fb": 422e6, "arf_w": 2e-3, "arf_i": 0.0,
          "arf_b": 2e-3, "tsettle": 0.4e-6, "twin": 0.5e-6, "von": 0.6}


def synthetic_rx(gain=16.0, q_ratio=1.02, q_lag=88.0, blocker_gain=0.8, leak_v=1e-3, port_ohm=80.0 - 30.0j):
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
    # the source: wanted tone and blocker; the port: the wanted tone across port_ohm, and fs
    source = p["arf_w"] * np.cos(angle + 2 * math.pi * p["fs"] * time) \
        + p["arf_b"] * np.cos(blocker_angle + 2 * math.pi * p["fs"] * time)
    divider = port_ohm / (port_ohm + 100.0)
    port = np.real(p["arf_w"] * divider * np.exp(1j * (angle + 2 * math.pi * p["fs"] * time))) \
        + leak_v * np.cos(2 * math.pi * p["fs"] * time)
    wave["v(srcp)"] = source / 2
    wave["v(srcn)"] = -source / 2
    wave["v(rfp)"] = 0.3 + port / 2
    wave["v(rfn)"] = 0.3 - port / 2
    wave["i(vvdd)"] = -2e-3 + 0 * time
    wave["i(vibias)"] = -40e-6 + 0 * time
    clock = 0.75 + 0.75 * np.sign(np.sin(2 * math.pi * 2 * p["fs"] * time))
    wave["v(ckp_s)"] = clock
    wave["v(ckn_s)"] = 1.5 - clock
    wave["i(vckp)"] = -1e-4 * clock / 1.5
    wave["i(vckn)"] = -1e-4 * (1.5 - clock) / 1.5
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
    # 0.1 mA at 1.5 V into each pin for half the time
    assert out["clock_mw"] == pytest.approx(0.15, rel=0.01)
    assert out["clock_net_mw"] == pytest.approx(0.15, rel=0.01)
    assert out["drift_i_pct"] < 1e-6 and out["drift_q_pct"] < 1e-6
    for k in range(1, 5):
        assert out[f"lo{k}_duty"] == pytest.approx(0.25 - 40e-12 * 402e6, abs=1e-4)
    assert out["overlap_ps"] == 0.0
    assert out["cm_out_i"] == pytest.approx(0.3, abs=1e-6)
    # 80 - 30j ohm on 100 ohm
    gamma = abs((80 - 30j - 100) / (80 - 30j + 100))
    assert out["s11_db"] == pytest.approx(20 * math.log10(gamma), abs=0.01)
    assert out["zin_re"] == pytest.approx(80, rel=1e-3)
    assert out["zin_im"] == pytest.approx(-30, rel=1e-3)


def test_rx_s11_of_matched_and_open_ports():
    matched = rx.figures(synthetic_rx(port_ohm=100.0 + 1.0j), PARAMS)
    assert matched["s11_db"] < -40
    high = rx.figures(synthetic_rx(port_ohm=1e4), PARAMS)
    assert high["s11_db"] == pytest.approx(20 * math.log10(9900 / 10100), abs=0.01)


def test_rx_s11_refuses_a_source_that_is_not_the_decks():
    with pytest.raises(WaveformError, match="source tone"):
        rx.figures(synthetic_rx(), dict(PARAMS, arf_w=3e-3))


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


# settling: drift fitted with the tones

def test_fit_separates_a_ramp_from_the_tone():
    start, stop = 0.0, 0.5e-6
    time = uneven_grid(start, stop, 40000)
    ramp = 3.2e-3 * (time - start) / (stop - start)
    values = 0.3 + ramp + 12.4e-3 * np.cos(2 * math.pi * 2e6 * time - 0.4)
    dc, slope, (found,) = fit(time, values, [2e6], start, stop)
    assert abs(found) == pytest.approx(12.4e-3, rel=1e-4)
    assert np.angle(found) == pytest.approx(-0.4, abs=1e-4)
    assert slope * (stop - start) == pytest.approx(3.2e-3, rel=1e-4)
    assert dc == pytest.approx(0.3 + 1.6e-3, abs=1e-7)
    # the plain projection takes the ramp into the IF bin
    assert abs(abs(tone(time, values, 2e6, start, stop)) - 12.4e-3) > 1e-4


def test_fit_needs_whole_periods_and_distinct_bins():
    time = np.linspace(0, 0.5e-6, 20001)
    with pytest.raises(WaveformError):
        fit(time, np.sin(time), [3e6 + 1e5], 0, 0.5e-6)
    with pytest.raises(WaveformError):
        fit(time, np.sin(time), [2e6, 2e6], 0, 0.5e-6)


def with_decay(wave, amplitude, tau, start):
    decay = amplitude * np.exp(-(wave["time"] - start) / tau)
    wave = dict(wave)
    wave["v(oip)"] = wave["v(oip)"] + decay / 2
    wave["v(oin)"] = wave["v(oin)"] - decay / 2
    return wave


def test_rx_refuses_a_window_that_still_drifts():
    # 16 x 1 mV = 16 mV of tone; a 3 mV step decaying with 0.3 us is about 2.4 mV
    # of drift across the window, 15% of the tone
    wave = with_decay(synthetic_rx(), 3e-3, 0.3e-6, PARAMS["tsettle"])
    with pytest.raises(WaveformError, match="drift"):
        rx.figures(wave, PARAMS)


def test_rx_accepts_a_settled_decay_and_keeps_the_gain():
    # the same step decaying with 0.03 us has left the window
    wave = with_decay(synthetic_rx(), 3e-3, 0.03e-6, PARAMS["tsettle"] - 0.3e-6)
    out = rx.figures(wave, PARAMS)
    assert out["drift_i_pct"] < 1.0
    assert out["cg_db"] == pytest.approx(20 * math.log10(16), abs=0.01)


def test_rx_drift_is_judged_on_q_too():
    wave = synthetic_rx()
    slope = 0.05 * 16e-3 * (wave["time"] - PARAMS["tsettle"]) / PARAMS["twin"]
    wave["v(oqp)"] = wave["v(oqp)"] + slope
    with pytest.raises(WaveformError, match="drift"):
        rx.figures(wave, PARAMS)


def test_rx_clock_power_counts_only_charge_drawn():
    wave = synthetic_rx()
    # the pin pushes as much charge back as it drew, while the source is still high:
    # no net energy, yet a driver that keeps none of it back spends the charge drawn
    high = wave["v(ckp_s)"] > 0.75
    pushback = np.where(np.mod(wave["time"] * 8 * PARAMS["fs"], 2) < 1, -2e-4, 2e-4)
    for branch in ("i(vckp)", "i(vckn)"):
        wave[branch] = np.where(high if branch == "i(vckp)" else ~high, pushback, 0.0)
    out = rx.figures(wave, PARAMS)
    assert abs(out["clock_net_mw"]) < 0.005
    # 0.2 mA for half of the high time, on each pin: 1.5 V x 0.2 mA x 1/4 x 2
    assert out["clock_mw"] == pytest.approx(0.15, rel=0.03)


def rc_clock(vdd, frequency, edge, ohm, farad, start, stop, step=0.1e-12, duty=0.5):
    """A trapezoid clock source with linear edges into R and C to ground, solved exactly for
    each linear piece. Returns the time, the source voltage and its branch current, which
    flows into the + terminal as ngspice counts it."""
    time = np.arange(start, stop + step / 2, step)
    period = 1 / frequency
    phase = np.mod(time, period)
    high = duty * period - edge
    source = vdd * np.clip(np.minimum(phase / edge, (high + 2 * edge - phase) / edge), 0, 1)
    tau = ohm * farad
    decay = math.exp(-step / tau)
    cap = np.zeros_like(time)
    for k in range(1, len(time)):
        slope = (source[k] - source[k - 1]) / step
        cap[k] = source[k] - tau * slope + (cap[k - 1] - source[k - 1] + tau * slope) * decay
    return time, source, -(source - cap) / ohm


def test_clock_power_of_an_rc_load_with_finite_edges_is_c_v2_f():
    # 200 fF through 50 ohm, 60 ps edges at 804 MHz: each cycle draws C VDD from the
    # source, so VDD times the charge is C VDD^2 f, though half of it flows below VDD/2
    vdd, frequency, farad = 1.5, 804e6, 200e-15
    cycles = 6
    time, source, branch = rc_clock(vdd, frequency, 60e-12, 50.0, farad, 0.0, (cycles + 2) / frequency)
    start, stop = 1 / frequency, (cycles + 1) / frequency
    power = rx.clock_power(time, [branch], vdd, frequency, start, stop)
    assert power == pytest.approx(farad * vdd ** 2 * frequency, rel=2e-3)
    # counted only while the source is above VDD/2, the charge falls well short
    while_high = vdd * positive_mean(time, np.where(source > vdd / 2, -branch, 0.0), start, stop)
    assert while_high < 0.8 * power
    # at a duty of 40% the same charge flows
    time, source, branch = rc_clock(vdd, frequency, 60e-12, 50.0, farad, 0.0, (cycles + 2) / frequency, duty=0.4)
    assert rx.clock_power(time, [branch], vdd, frequency, start, stop) == pytest.approx(power, rel=2e-3)


def test_clock_power_needs_whole_cycles():
    time, _, branch = rc_clock(1.5, 804e6, 60e-12, 50.0, 200e-15, 0.0, 8 / 804e6)
    with pytest.raises(WaveformError):
        rx.clock_power(time, [branch], 1.5, 804e6, 1 / 804e6, 6.5 / 804e6)


def test_positive_mean_counts_the_positive_side_of_each_step():
    # a triangle from -1 to 1 and back: the positive part averages 1/4, exactly on two points a side
    time = np.array([0.0, 1.0, 2.0])
    assert positive_mean(time, np.array([-1.0, 1.0, -1.0]), 0.0, 2.0) == pytest.approx(0.25)
    assert positive_mean(time, np.array([1.0, 1.0, 1.0]), 0.0, 2.0) == pytest.approx(1.0)
    assert positive_mean(time, np.array([-1.0, -2.0, -1.0]), 0.0, 2.0) == 0.0


def test_rx_common_mode_at_the_port():
    wave = synthetic_rx()
    common = 4e-3 * np.cos(2 * math.pi * PARAMS["fs"] * wave["time"]) \
        + 0.1 * np.cos(2 * math.pi * 2 * PARAMS["fs"] * wave["time"]) \
        + 0.03 * np.sin(2 * math.pi * 4 * PARAMS["fs"] * wave["time"])
    wave["v(rfp)"] = wave["v(rfp)"] + common
    wave["v(rfn)"] = wave["v(rfn)"] + common
    out = rx.figures(wave, PARAMS)
    assert out["rf_cm_fs_mv"] == pytest.approx(4.0, rel=1e-3)
    assert out["rf_cm_2fs_mv"] == pytest.approx(100.0, rel=1e-3)
    assert out["rf_cm_4fs_mv"] == pytest.approx(30.0, rel=1e-3)
    # 1 mV differential plus 4 mV common mode through 20 dB of balun rejection
    assert out["leak_balun_dbm"] == pytest.approx(10 * math.log10(1.4e-3 ** 2 / 200 / 1e-3), abs=0.01)
    # the common mode leaves the differential leakage alone
    assert out["leak_dbm"] == pytest.approx(10 * math.log10(5e-9 / 1e-3), abs=0.01)
