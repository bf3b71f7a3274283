import math
import os

import numpy as np
import pytest

from model import blocks
from model.blocks import BlockError

VDD = 1.5
T = blocks.T_LO
SHIFT_S = {"2p": 3e-12, "3n": -2e-12}  # pulse centres moved from their places
WIDE_S = {"4n": 10e-12}  # pulses made wider
G_ON = {"1p": 0.09, "1n": 0.091, "2p": 0.092, "2n": 0.093, "3p": 0.094, "3n": 0.095, "4p": 0.096, "4n": 0.097}
FLAT_S = 500e-12
RAMP_S = 20e-12


def write_table(path, names, columns):
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<20}" for name in names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{value: .12e}" for value in row) + "\n")


def trapezoid(time, centre, flat, ramp):
    """1 over flat, linear ramps, 0 outside; repeated every T."""
    offset = (time - centre + T / 2) % T - T / 2
    return np.clip((flat / 2 + ramp - np.abs(offset)) / ramp, 0, 1)


def synthetic_lo(path, stop_early=False):
    """Baseband currents of known switch pulses with dv flipping, plus a smooth stand-in
    for the gate feedthrough: periodic, blind to dv and four times the signal."""
    start, flip, stop = blocks.lo_timing()
    time = np.arange(start - 30e-12, stop, 1.7e-12)
    if stop_early:
        time = time[time < stop - T]
    dv = blocks.LO_DV * np.interp(time, [flip, flip + 50e-12], [1.0, -1.0])
    first = start + 0.1 * T
    g = {}
    for switch in blocks.SWITCHES:
        centre = first + (int(switch[0]) - 1) * T / 4 + SHIFT_S.get(switch, 0.0)
        g[switch] = G_ON[switch] * trapezoid(time, centre, FLAT_S + WIDE_S.get(switch, 0.0), RAMP_S)
    columns = [time, np.full_like(time, -2e-3)]
    for node, (plus, minus) in blocks.BB_SWITCHES.items():
        phase = 2 * np.pi * time / T
        feedthrough = 2e-3 * (np.sin(4 * phase + len(node)) + 0.5 * np.cos(12 * phase))
        columns.append(dv * (g[plus] - g[minus]) + feedthrough)
    names = ["time", "i(vsup)"] + [f"i(v{node})" for node in blocks.BB_SWITCHES]
    write_table(path, names, columns)


# lo deck

def test_lo_known_pulses(tmp_path):
    path = tmp_path / "lo.dat"
    synthetic_lo(path)
    switches, spread, power = blocks.lo_figures(str(path), VDD)
    assert power == pytest.approx(VDD * 2e-3, rel=1e-6)
    for switch in blocks.SWITCHES:
        found = switches[switch]
        flat = FLAT_S + WIDE_S.get(switch, 0.0)
        # g_on takes in the ramps above 0.9 of the peak, at 0.95 on average
        top = (flat + 0.2 * RAMP_S * 0.95) / (flat + 0.2 * RAMP_S)
        assert found["g_on_s"] == pytest.approx(G_ON[switch] * top, rel=1e-4)
        assert found["width_s"] == pytest.approx((flat + RAMP_S) / top, abs=0.05e-12)
        place = (int(switch[0]) - 1) / 4 + (SHIFT_S.get(switch, 0.0) - SHIFT_S.get("1p", 0.0)) / T
        assert found["centre_periods"] == pytest.approx(place, abs=0.1e-12 / T)
        area = G_ON[switch] * (flat + RAMP_S)
        assert found["area_s_s"] == pytest.approx(area, rel=1e-4)
        harmonics = np.array(found["g_harmonics_s"])
        assert harmonics[0] == pytest.approx([area / T, 0], abs=1e-4 * area / T)
        first = complex(*harmonics[1])
        assert np.angle(first * np.exp(2j * np.pi * place)) == pytest.approx(0, abs=1e-3)
    assert spread["centre_s"] < 0.1e-12
    assert spread["width_s"] < 0.1e-12


def test_lo_truncated_run_fails(tmp_path):
    path = tmp_path / "lo.dat"
    synthetic_lo(path, stop_early=True)
    with pytest.raises(BlockError, match="short of the windows"):
        blocks.lo_figures(str(path), VDD)


def test_lo_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(BlockError, match="no such file"):
        blocks.lo_figures(str(tmp_path / "lo.dat"), VDD)
    path = tmp_path / "lo.dat"
    synthetic_lo(path)
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BlockError, match="not a number"):
        blocks.lo_figures(str(path), VDD)
    lines[100] = " ".join(lines[100].split()[:3])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(BlockError, match="fields"):
        blocks.lo_figures(str(path), VDD)


def test_lo_dead_chain_fails(tmp_path):
    start, _, stop = blocks.lo_timing()
    time = np.arange(start - 30e-12, stop, 2e-12)
    names = ["time", "i(vsup)"] + [f"i(v{node})" for node in blocks.BB_SWITCHES]
    write_table(tmp_path / "lo.dat", names, [time] + [np.full_like(time, -1e-6)] * 5)
    with pytest.raises(BlockError):
        blocks.lo_figures(str(tmp_path / "lo.dat"), VDD)


# quad deck

def quad_log(path, ron, cap, drop=None, mapped=-1.0):
    lines = ["noise before", "Note: Compatibility modes selected: hs a"]
    for vcm in blocks.VCMS:
        for switch in blocks.SWITCHES:
            lines.append(f"ron_{switch}_{vcm:.2f} = {ron[switch] * (1 + (vcm - 0.3)):.6g}")
            lines.append(f"map_{switch}_{vcm:.2f} = {mapped}")
    for i, row in enumerate(blocks.NODES):
        for j, col in enumerate(blocks.NODES):
            lines.append(f"c_{row}_{col} = {cap[i][j]:.6e}")
    lines.append("quad_done = 1")
    if drop:
        lines = [line for line in lines if not line.startswith(drop)]
    path.write_text("\n".join(lines) + "\n")


def known_caps():
    # to ground: 270 fF on RF, 310 fF on baseband; 41 pF across each pair; 30 fF RF to baseband
    ground = [270e-15, 270e-15, 310e-15, 310e-15, 310e-15, 310e-15]
    coupling = np.zeros((6, 6))
    coupling[2, 3] = coupling[3, 2] = coupling[4, 5] = coupling[5, 4] = 41e-12
    for rf in (0, 1):
        for bb in range(2, 6):
            coupling[rf, bb] = coupling[bb, rf] = 30e-15
    matrix = -coupling
    for i in range(6):
        matrix[i, i] = ground[i] + coupling[i].sum()
    return matrix


def test_quad_known_values(tmp_path):
    ron = {s: 10 + 0.1 * k for k, s in enumerate(blocks.SWITCHES)}
    quad_log(tmp_path / "quad.log", ron, known_caps())
    found = blocks.quad_figures(str(tmp_path / "quad.log"))
    for switch in blocks.SWITCHES:
        assert found["ron_ohm"][switch] == pytest.approx(ron[switch])
        assert found["ron_vs_vcm"][switch][0] == pytest.approx(ron[switch] * 0.97)
    assert found["rf_cap_f"]["rfp"] == pytest.approx(270e-15)
    assert found["bb_cap_f"]["bqn"] == pytest.approx(310e-15)
    assert found["bb_diff_cap_f"]["i"] == pytest.approx(41e-12)
    assert found["bb_diff_cap_f"]["q"] == pytest.approx(41e-12)


def test_quad_missing_figure_or_wrong_path_fails(tmp_path):
    ron = {s: 10.0 for s in blocks.SWITCHES}
    quad_log(tmp_path / "quad.log", ron, known_caps(), drop="c_bqn_bip")
    with pytest.raises(BlockError, match="missing c_bqn_bip"):
        blocks.quad_figures(str(tmp_path / "quad.log"))
    quad_log(tmp_path / "quad.log", ron, known_caps(), drop="quad_done")
    with pytest.raises(BlockError, match="missing quad_done"):
        blocks.quad_figures(str(tmp_path / "quad.log"))
    quad_log(tmp_path / "quad.log", ron, known_caps(), mapped=-0.5)
    with pytest.raises(BlockError, match="expected baseband node"):
        blocks.quad_figures(str(tmp_path / "quad.log"))


# echoed figures

def test_echoes_garbled_empty_twice_or_not_finite(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("a = 1.5\nb = 2e-3\n")
    assert blocks.read_echoes(str(path), ["a", "b"]) == {"a": 1.5, "b": 2e-3}
    for text, message in (("a = \n", "not a number"), ("a = 1x\n", "not a number"),
                          ("a = 1\na = 2\n", "twice"), ("a = nan\n", "not finite"),
                          ("b = 1\n", "missing a")):
        path.write_text(text)
        with pytest.raises(BlockError, match=message):
            blocks.read_echoes(str(path), ["a"])
    with pytest.raises(BlockError, match="no such file"):
        blocks.read_echoes(str(tmp_path / "none.log"), ["a"])


def test_log_with_an_error_fails(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("Checking parameters\nFatal error: detected during BSIM4v5 parameter checking\n")
    with pytest.raises(BlockError, match="Fatal"):
        blocks.check_log(str(path))
    path.write_text("Warning: Pdibl2 = -0.0045 is negative.\nx = 1\n")
    blocks.check_log(str(path))


# tia deck

def tia_files(folder, spot_freqs=(2e6, 11e6, 20e6), vicm=0.302):
    freq = np.logspace(4, math.log10(20e9), 127)
    for t in "iq":
        for name, grid in ((f"tia_{t}.dat", freq), (f"tia_{t}_spot.dat", np.array(spot_freqs))):
            y = 1 / (4.0 + 1j * grid / 1e6)
            h = -1000 / (1 + 1j * grid / 1e5)
            write_table(folder / name, ["frequency", "yin_re", "yin_im", "h_re", "h_im"],
                        [grid, y.real, y.imag, h.real, h.imag])
    lines = ["vos_i = 1e-4", "vos_q = -2e-4", f"vicm_i = {vicm}", f"vicm_q = {vicm}",
             "vocm_i = 0.301", "vocm_q = 0.301", "tia_done = 1"]
    (folder / "tia.log").write_text("\n".join(lines) + "\n")


def test_tia_known_values(tmp_path):
    tia_files(tmp_path)
    found = blocks.tia_figures(str(tmp_path), str(tmp_path / "tia.log"))
    y2 = 1 / (4.0 + 2j)
    assert found["i"]["yin2m"] == pytest.approx([y2.real, y2.imag])
    h20 = -1000 / (1 + 200j)
    assert found["q"]["h20m"] == pytest.approx([h20.real, h20.imag])
    assert found["q"]["vos_v"] == pytest.approx(-2e-4)
    assert len(found["i"]["freq"]) == 127 and len(found["i"]["yin"][0]) == 2


def test_tia_missing_spot_or_wrong_op_fails(tmp_path):
    tia_files(tmp_path, spot_freqs=(2e6, 11e6))
    with pytest.raises(BlockError, match="no point at 2e"):
        blocks.tia_figures(str(tmp_path), str(tmp_path / "tia.log"))
    tia_files(tmp_path, vicm=0.45)
    with pytest.raises(BlockError, match="working point"):
        blocks.tia_figures(str(tmp_path), str(tmp_path / "tia.log"))
    tia_files(tmp_path)
    os.remove(tmp_path / "tia_q.dat")
    with pytest.raises(BlockError, match="no such file"):
        blocks.tia_figures(str(tmp_path), str(tmp_path / "tia.log"))


# noise deck

def noise_log(path, quiet=0.0):
    kt4r = 4 * blocks.K_BOLTZMANN * 300.15 * 2000.0
    lines = [f"tia_noise_{blocks.noise_label(f)} = {1e-14 / (1 + f / 2e6):.6e}" for f in blocks.NOISE_FREQS]
    lines += [f"rpoly_v2_hz = {1.01 * kt4r:.6e}", "rpoly_ohm = 2000", f"rquiet_v2_hz = {quiet}", "noise_done = 1"]
    path.write_text("\n".join(lines) + "\n")


def test_noise_known_values_and_a_noisy_quiet_resistor(tmp_path):
    noise_log(tmp_path / "noise.log")
    found = blocks.noise_figures(str(tmp_path / "noise.log"), 27.0, 243.0)
    assert found["rpoly_ratio_4ktr"] == pytest.approx(1.01, rel=1e-5)
    assert found["tia_out_v2_hz"][2] == pytest.approx(0.5e-14)
    noise_log(tmp_path / "noise.log", quiet=1e-18)
    with pytest.raises(BlockError, match="noisy=0"):
        blocks.noise_figures(str(tmp_path / "noise.log"), 27.0, 243.0)


# mismatch header

def test_mismatch_header():
    header = ".param MC_MM_SWITCH=0\n.param MC_PR_SWITCH=0\n.option seed=1 reltol=1e-4\n.temp 27\n"
    derived = blocks.mismatch_header(header, 1003)
    assert ".param MC_MM_SWITCH=1\n" in derived
    assert ".param MC_PR_SWITCH=0\n" in derived
    assert ".option seed=1003 reltol=1e-4\n" in derived
    with pytest.raises(BlockError, match="MC_MM_SWITCH"):
        blocks.mismatch_header(derived, 1004)
    with pytest.raises(BlockError, match="seed"):
        blocks.mismatch_header(".param MC_MM_SWITCH=0\n", 1004)


def test_unfilled_field_fails():
    with pytest.raises(BlockError, match="not filled"):
        blocks.fill("quad", {"HEADER": "h", "NETLIST": "n"})


def test_seeds_that_drew_nothing_fail():
    def sample(seed, vos):
        return {"seed": seed, "tia": {"i": {"vos_v": vos[0]}, "q": {"vos_v": vos[1]}}}
    blocks.check_drawn({"mismatch": [sample(1001, (1e-4, -2e-4)), sample(1002, (3e-4, 1e-5))]})
    with pytest.raises(BlockError, match="no mismatch"):
        blocks.check_drawn({"mismatch": [sample(1001, (1e-13, -2e-13))]})
    with pytest.raises(BlockError, match="same draw"):
        blocks.check_drawn({"mismatch": [sample(1001, (1e-4, 2e-4)), sample(1002, (1e-4, 2e-4))]})
