import json
import math

import numpy as np
import pytest

from measure import iq
from model import blocks, clock, figures, htf, montecarlo, noise
from model.receiver import ParameterError, Receiver, Tia, from_blocks, gate_timing, load_blocks, switch_offsets

F_LO = 402e6
T = 1 / F_LO
RF = 2000.0


def ideal(r_path=40.0, share=0.25, c_rf=0.0, offset=0.0, edge=0.0):
    """Four equal paths, virtual-ground TIAs of 2 RF transimpedance."""
    return Receiver(F_LO, 100.0, c_rf, [r_path] * 4, [share * T] * 4, [k * T / 4 for k in range(4)],
                    [40e-12] * 2, [Tia.ideal(RF, offset=offset), Tia.ideal(RF)], edge=edge)


def realistic():
    """A finite TIA (one pole, RF || CF feedback, input capacitance) and unequal paths."""
    freq = np.logspace(4, 10.5, 140)
    omega = 2 * np.pi * freq
    gain = 75 / (1 + 1j * freq / 370e3)
    feedback = RF / (1 + 1j * omega * RF * 24e-12)
    admittance = (1 + gain) / feedback + 1j * omega * 5e-12
    transfer = -2 * gain * np.ones_like(freq)
    return Receiver(F_LO, 100.0, 0.25e-12, [36.0, 37.0, 35.5, 36.2], [0.235 * T, 0.238 * T, 0.236 * T, 0.234 * T],
                    [0.0, T / 4 + 1e-12, T / 2, 3 * T / 4 - 0.5e-12], [40.5e-12, 40.7e-12],
                    [Tia(freq, admittance, transfer, 0.3e-3), Tia(freq, admittance * 1.01, transfer * np.exp(0.01j), -0.2e-3)],
                    edge=40e-12)


def irr_of(gain, phase):
    """IRR = (1 + 2g cos p + g^2)/(1 - 2g cos p + g^2)."""
    return 10 * math.log10((1 + 2 * gain * math.cos(phase) + gain ** 2) / (1 - 2 * gain * math.cos(phase) + gain ** 2))


# closed forms of the four-path mixer with a virtual ground

def test_ideal_gain_and_input_resistance():
    # baseband current (2/pi) sin(pi/4) v_rf / R per path pair, into 2 RF of transimpedance
    wanted, image = figures.tone_pair(ideal(), 2e6, harmonics=40)
    closed = 20 * math.log10(2 * math.sqrt(2) / math.pi * 2 * RF / (100 + 40))
    assert figures.conversion_gain_db(wanted) == pytest.approx(closed, abs=0.01)
    assert figures.port_impedance(wanted) == pytest.approx(40.0, abs=0.05)
    assert figures.one_tone_irr_db(wanted) > 150
    assert figures.direct_irr_db(wanted, image) > 150


def test_ideal_noise_factor_folds_every_harmonic():
    # one path always on: source and switch noise fold with 1/sinc^2(1/4)
    factor, parts = noise.noise_factor(ideal(), [0.0, 0.0], 27.0, harmonics=80)
    assert factor == pytest.approx((1 + 40 / 100) / np.sinc(0.25) ** 2, rel=0.005)
    assert parts["tias"] == 0


def test_tia_offset_reaches_port_at_ss():
    # design review case 3: 0.9 x 100/(100 + 2 Ron) of the I TIA's offset, Ron about 20 ohm at ss
    ratio = figures.port_offset_ratio(ideal(r_path=40.0, offset=1e-3))
    assert ratio == pytest.approx(0.9003 * 100 / 140, rel=0.002)
    assert 1e3 * ratio * 1e-3 == pytest.approx(0.64, abs=0.01)


# switch offsets: with a virtual ground and one path on at a time (widths T/4, no edges,
# no port capacitance) the port follows v_rf(t) = Rs/(Rs + R) sum_k s_k e_k p_k(t)

def port_first_closed(receiver):
    gates = htf.gate_coefficients(receiver.width, receiver.centre, T, 1)[:, 3]
    share = receiver.source_ohm / (receiver.source_ohm + receiver.r_path[0])
    return share * np.sum(htf.SIGN * receiver.switch_offset * gates)


def test_one_path_offset_leaks_through_its_first_harmonic():
    receiver = ideal()
    receiver.switch_offset = np.array([1e-3, 0.0, 0.0, 0.0])
    port = htf.solve_offsets(receiver, 40).port(1)
    # P_1[1] = sin(pi/4)/pi, real with path 1 centred at zero
    amplitude = 2 * 100 / 140 * 1e-3 * math.sin(math.pi / 4) / math.pi
    assert port == pytest.approx(amplitude / 2, rel=1e-4)
    assert figures.leakage_dbm(receiver) == pytest.approx(10 * math.log10(amplitude ** 2 / 200 / 1e-3), abs=1e-3)


@pytest.mark.parametrize("offsets, size", [([1, 0, 1, 0], 2.0), ([1, 0, -1, 0], 0.0), ([0, 1, 0, 0], 1.0),
                                           ([0, -1, 0, 0], 1.0), ([1, 1, 0, 0], math.sqrt(2)),
                                           ([0, 1, 0, 1], 2.0), ([1, 1, -1, -1], 0.0)])
def test_path_offsets_meet_on_the_port_by_their_place(offsets, size):
    # I paths 1 and 3 add in phase, Q paths 2 and 4 in quadrature with them
    receiver = ideal()
    receiver.switch_offset = 1e-3 * np.array(offsets, dtype=float)
    port = htf.solve_offsets(receiver, 40).port(1)
    single = 100 / 140 * 1e-3 * math.sin(math.pi / 4) / math.pi
    assert port == pytest.approx(port_first_closed(receiver), abs=1e-4 * single)
    assert abs(port) == pytest.approx(size * single, abs=1e-4 * single)


def test_port_current_meets_the_port_and_the_paths_in_parallel():
    # a virtual ground behind the one path that is on: the port sees Rs || R at every instant
    receiver = ideal()
    current = [0.0, 2e-7 * np.exp(0.7j), 1e-7, 5e-8j]
    solution = htf.solve_port_current(receiver, current, 40)
    for order in (1, 2, 3):
        assert solution.port(order) == pytest.approx(current[order] * 100 * 40 / 140, rel=1e-4)
        assert solution.port(-order) == pytest.approx(np.conj(current[order]) * 100 * 40 / 140, rel=1e-4)


def test_offsets_from_a_port_current_in_closed_form():
    # Rs/(Rs + R) P (e_1 + e_3 + j(e_2 + e_4)) against J Rs R/(Rs + R): e_i + j e_q = J R / (2 P)
    receiver = ideal()
    current = [0.0, 2e-7 * np.exp(0.7j), 1e-7, 5e-8j]
    offsets = switch_offsets(current, receiver)
    first = math.sin(math.pi / 4) / math.pi
    expected = current[1] * 40 / (2 * first)
    assert offsets == pytest.approx([expected.real, expected.imag, expected.real, expected.imag], rel=1e-4)


def test_offsets_put_the_port_current_tone_on_the_port():
    receiver = realistic()
    current = [1e-9, 1e-7 * np.exp(0.3j), 6e-7 * np.exp(-1.2j), 1.4e-7j, 5e-8]
    offsets = switch_offsets(current, receiver)
    assert offsets[0] == offsets[2] and offsets[1] == offsets[3]
    bare = receiver.copy()
    bare.tia = [tia.scaled(1.0, 1.0, 0.0) for tia in receiver.tia]
    expected = htf.solve_port_current(bare, current).port(1)
    bare.switch_offset = offsets
    assert htf.solve_offsets(bare, 40).port(1) == pytest.approx(expected, rel=1e-9)
    # the receiver's own offsets leave the switch offsets alone
    assert switch_offsets(current, bare) == pytest.approx(offsets, rel=1e-9)


def current_for(table, offsets):
    """The fs port current whose tone on the port these series path offsets give."""
    table = dict(table, port_feedthrough_a=[[0.0, 0.0]] * 2)
    receiver = from_blocks(table)
    receiver.tia = [tia.scaled(1.0, 1.0, 0.0) for tia in receiver.tia]
    receiver.switch_offset = np.asarray(offsets, dtype=float)
    target = htf.solve_offsets(receiver, 40).port(1)
    receiver.switch_offset = np.zeros(4)
    columns = [htf.solve_port_current(receiver, [0.0, unit]).port(1) for unit in (1.0, 1j)]
    matrix = np.array([[c.real for c in columns], [c.imag for c in columns]])
    real, imag = np.linalg.solve(matrix, [target.real, target.imag])
    return [[0.0, 0.0], [real, imag]]


def test_blocks_feed_each_path_its_offset():
    table = blocks_table()
    table["port_feedthrough_a"] = current_for(table, [30e-6, -12e-6, 30e-6, -12e-6])
    assert from_blocks(table).switch_offset == pytest.approx([30e-6, -12e-6, 30e-6, -12e-6], rel=1e-6)
    # unequal paths of a pair: only the sum reaches the port, so it is split evenly
    table["port_feedthrough_a"] = current_for(table, [50e-6, 0.0, 10e-6, 0.0])
    assert from_blocks(table).switch_offset == pytest.approx([30e-6, 0.0, 30e-6, 0.0], abs=1e-12)


def test_port_feedthrough_takes_the_part_blind_to_dv():
    start, flip, stop = blocks.lo_timing()
    time = np.arange(start - 30e-12, stop, 1.3e-12)
    reference = 0.3
    phase = 2 * np.pi * ((time - start) / T - reference)
    current = 3e-7 * np.cos(phase + 0.4) + 1e-7 * np.cos(3 * phase - 1.0)
    dv = blocks.LO_DV * np.interp(time, [flip, flip + 50e-12], [1.0, -1.0])
    conduction = dv * 0.05 * (1 + np.cos(4 * phase))
    common = 2e-3 * np.sin(4 * phase) ** 8
    table = {"scale": time, "i(vrfp)": current - conduction + common, "i(vrfn)": -current + conduction + common}
    harmonics = blocks.port_feedthrough(table, start, blocks.LO_PERIODS, reference)
    assert abs(harmonics[0]) < 1e-12
    assert harmonics[1] == pytest.approx(1.5e-7 * np.exp(0.4j), abs=1e-10)
    assert abs(harmonics[2]) < 1e-10
    assert harmonics[3] == pytest.approx(0.5e-7 * np.exp(-1.0j), abs=1e-10)


def test_lo_port_needs_the_rf_currents(tmp_path):
    start, _, stop = blocks.lo_timing()
    time = np.arange(start - 30e-12, stop, 2e-12)
    names = ["time"] + [f"i(v{node})" for node in blocks.BB_SWITCHES]
    with open(tmp_path / "lo.dat", "w") as handle:
        handle.write(" ".join(names) + "\n")
        for value in time:
            handle.write(f"{value:.12e}" + " 1e-6" * 4 + "\n")
    with pytest.raises(blocks.BlockError, match="no column i\\(vrfp\\)"):
        blocks.lo_port(str(tmp_path / "lo.dat"))


def test_missing_port_current_fails():
    table = blocks_table()
    del table["port_feedthrough_a"]
    with pytest.raises(ParameterError, match="port_feedthrough_a"):
        from_blocks(table)
    table["port_feedthrough_a"] = [[0.0, 0.0]]
    with pytest.raises(ParameterError, match="no fs coefficient"):
        from_blocks(table)


# sidebands

def test_wanted_tone_has_q_lagging_i():
    wanted, image = figures.tone_pair(realistic(), 2e6)
    assert iq.q_lag_deg(*wanted.output) == pytest.approx(90, abs=10)
    assert iq.q_lag_deg(*image.output) == pytest.approx(-90, abs=10)


def test_swapping_i_and_q_swaps_wanted_and_image():
    wanted, image = figures.tone_pair(realistic(), 2e6)
    i_tone, q_tone = wanted.output
    assert iq.irr_db(q_tone, i_tone) == pytest.approx(-iq.irr_db(i_tone, q_tone), rel=1e-9)
    # Q paths conducting in the other order: the wanted tone lands in the image sequence
    swapped = realistic()
    swapped.centre = swapped.centre[[0, 3, 2, 1]] + np.array([0, -T, 0, T])
    reversed_wanted, reversed_image = figures.tone_pair(swapped, 2e6)
    assert figures.one_tone_irr_db(reversed_wanted) < -30
    assert figures.direct_irr_db(reversed_wanted, reversed_image) < -30


def test_lo_and_baseband_phase_errors_add_in_one_figure_and_cancel_in_the_other():
    theta_only = ideal(share=0.23, c_rf=0.3e-12, edge=30e-12)
    theta_only.centre = theta_only.centre + np.array([0, 1, 0, 1]) * math.radians(2) / (2 * math.pi) * T
    # the LO error alone: its own gain ratio g and phase error theta, equal in both figures
    wanted, image = figures.tone_pair(theta_only, 2e6)
    gain = 1 + iq.gain_error_pct(*wanted.output) / 100
    theta = math.radians(iq.phase_error_deg(*wanted.output))
    assert theta > math.radians(1)
    assert figures.direct_irr_db(wanted, image) == pytest.approx(figures.one_tone_irr_db(wanted), abs=0.05)
    phi = math.radians(0.6)
    both = theta_only.copy()
    both.tia = [theta_only.tia[0], theta_only.tia[1].scaled(1.0, np.exp(1j * phi), 0.0)]
    wanted, image = figures.tone_pair(both, 2e6)
    assert figures.one_tone_irr_db(wanted) == pytest.approx(irr_of(gain, theta + phi), abs=0.05)
    assert figures.direct_irr_db(wanted, image) == pytest.approx(irr_of(gain, theta - phi), abs=0.05)


# clock

def test_longer_ckp_high_time_widens_i_and_lowers_q_against_i():
    receiver = ideal(share=0.23, c_rf=0.3e-12, edge=30e-12)
    wider = receiver.with_clock(0.01, 0.0)
    assert wider.width[0] - receiver.width[0] == pytest.approx(0.01 * T / 2)
    assert wider.width[1] - receiver.width[1] == pytest.approx(-0.01 * T / 2)
    wanted, _ = figures.tone_pair(wider, 2e6)
    assert iq.gain_error_pct(*wanted.output) < -1
    late = receiver.with_clock(0.0, 5e-12)
    assert late.centre[1] - receiver.centre[1] == pytest.approx(5e-12)
    assert late.centre[0] == receiver.centre[0]


def test_clock_reach_brackets_the_limit():
    receiver = realistic()
    r_switch = np.repeat(receiver.r_path / 2, 2)
    errors = montecarlo.draw_errors(montecarlo.Sigmas(0.005, 1e-12, 0.5e-12, 0.002, 0.002, 0.3e-3), 16)
    reach = clock.reach(receiver, r_switch, errors, "duty", 0.05)
    assert 0 < reach < 0.05
    assert min(clock.worst(receiver, r_switch, errors, reach * 0.98, 0.0)) >= clock.LIMIT_DB
    assert min(min(clock.worst(receiver, r_switch, errors, s * reach * 1.05, 0.0)) for s in (1, -1)) < clock.LIMIT_DB


# Monte Carlo kernel against the direct solution

def test_kernel_repeats_the_direct_solution():
    receiver = realistic()
    direct = figures.corner_figures(receiver, harmonics=40)
    r_switch = np.repeat(receiver.r_path / 2, 2)
    errors = montecarlo.draw_errors(montecarlo.Sigmas(0, 0, 0, 0, 0, 0), 2)
    result = montecarlo.run(receiver, r_switch, errors, harmonics=40)
    assert result["irr_db"][0] == pytest.approx(direct["irr_db"], abs=1e-6)
    assert result["irr_direct_db"][0] == pytest.approx(direct["irr_direct_db"], abs=1e-6)
    assert result["leak_dbm"][0] == pytest.approx(direct["leak_dbm"], abs=1e-6)
    receiver.switch_offset = np.array([30e-6, -20e-6, 10e-6, 40e-6])
    direct = figures.corner_figures(receiver, harmonics=40)
    result = montecarlo.run(receiver, r_switch, errors, harmonics=40)
    assert result["leak_dbm"][0] == pytest.approx(direct["leak_dbm"], abs=1e-6)
    assert result["irr_db"][0] == pytest.approx(direct["irr_db"], abs=1e-6)


def test_drawn_path_offsets_leak_by_their_sigma():
    # |sum_k s_k e_k P_k[1]|^2 = P^2 ((e_1 + e_3)^2 + (e_2 + e_4)^2), 4 sigma^2 P^2 on average
    receiver = ideal()
    sigma = 20e-6
    errors = montecarlo.draw_errors(montecarlo.Sigmas(0, 0, 0, 0, 0, 0, sigma), 2000)
    result = montecarlo.run(receiver, np.full(8, 20.0), errors, harmonics=40)
    amplitude_squared = 10 ** (result["leak_dbm"] / 10) * 1e-3 * 2 * 100
    first = 100 / 140 * math.sin(math.pi / 4) / math.pi
    assert np.mean(amplitude_squared) == pytest.approx(4 * first ** 2 * 4 * sigma ** 2, rel=0.08)


def test_truncation_is_converged():
    receiver = realistic()
    coarse = figures.corner_figures(receiver, harmonics=40)
    fine = figures.corner_figures(receiver, harmonics=80)
    assert coarse["cg_db"] == pytest.approx(fine["cg_db"], abs=0.02)
    assert coarse["irr_db"] == pytest.approx(fine["irr_db"], abs=0.3)


# parameters

def gate(ron, width, centre, edge):
    """A switch of the lo deck whose conductance is a rectangle with finite edges."""
    share = width / T
    harmonics = [share / ron * np.sinc(m * share) * np.sinc(m * edge / T) * np.exp(-2j * math.pi * m * centre / T)
                 for m in range(4)]
    return {"ron_ohm": ron, "width_ron_s": width, "g_harmonics_s": [[h.real, h.imag] for h in harmonics]}


def test_gate_timing_recovers_a_rectangle_with_edges():
    width, centre, edge = gate_timing(gate(18.0, 0.22 * T, 0.3 * T, 60e-12), T)
    assert width == pytest.approx(0.22 * T)
    assert centre == pytest.approx(0.3 * T, abs=1e-15)
    assert edge == pytest.approx(60e-12, rel=1e-3)


def blocks_table():
    freq = [1e4, 1e6, 1e8, 1e10]
    tia = {"freq": freq, "yin": [[0.04, 0.0], [0.04, 0.001], [0.05, 0.1], [0.1, 10.0]],
           "h": [[-150.0, 0.0], [-140.0, -20.0], [-1.0, -5.0], [-0.001, 0.0]], "vos_v": 0.0}
    switch = {f"{p}{s}": gate(18.0, 0.235 * T, (p - 1) * T / 4, 50e-12) for p in range(1, 5) for s in "pn"}
    return {"f_lo": F_LO, "rf_cap_f": {"rfp": 0.5e-12, "rfn": 0.5e-12},
            "bb_cap_f": {"bip": 0.4e-12, "bin": 0.4e-12, "bqp": 0.4e-12, "bqn": 0.4e-12},
            "bb_diff_cap_f": {"i": 40e-12, "q": 40e-12}, "switch": switch, "tia": {"i": tia, "q": dict(tia)},
            "port_feedthrough_a": [[0.0, 0.0]] * 9}


def test_blocks_give_a_receiver():
    receiver = from_blocks(blocks_table())
    assert receiver.r_path == pytest.approx([36.0] * 4)
    assert receiver.c_rf == pytest.approx(0.25e-12)
    assert np.diff(receiver.centre) == pytest.approx([T / 4] * 3)
    assert receiver.edge == pytest.approx(50e-12, rel=1e-3)


def test_tia_conjugate_at_negative_frequency():
    tia = from_blocks(blocks_table()).tia[0]
    omega = 2 * math.pi * 3e7
    assert tia.admittance(-omega) == pytest.approx(np.conj(tia.admittance(omega)))


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ParameterError):
        load_blocks(str(tmp_path / "blocks.json"))


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text('{"f_lo": 402e6, "switch": ')
    with pytest.raises(ParameterError):
        load_blocks(str(path))


@pytest.mark.parametrize("damage", ["drop", "text", "nan"])
def test_damaged_parameter_fails(damage):
    table = blocks_table()
    if damage == "drop":
        del table["switch"]["3n"]["ron_ohm"]
    elif damage == "text":
        table["switch"]["3n"]["ron_ohm"] = "eighteen"
    else:
        table["rf_cap_f"]["rfn"] = float("nan")
    with pytest.raises(ParameterError):
        from_blocks(table)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(blocks_table()))
    assert from_blocks(load_blocks(str(path))).f_lo == F_LO


def seed_entry(table, ron_scale, width_shift, centre_shift, q_transfer=1.0, offsets=(0.0, 0.0)):
    """A mismatch run that moves every switch alike, path 2 by centre_shift, and the Q TIA."""
    switch = {}
    for name, nominal in table["switch"].items():
        path = int(name[0])
        width, centre, edge = gate_timing(nominal, T)
        switch[name] = gate(nominal["ron_ohm"] * ron_scale, width + width_shift,
                            centre + (centre_shift if path == 2 else 0.0), edge)
    tia = {pair: {"yin2m": [0.04, 0.001], "h2m": [-140.0, -20.0], "vos_v": offsets[k]}
           for k, pair in enumerate(("i", "q"))}
    h = complex(-140.0, -20.0) * q_transfer
    tia["q"]["h2m"] = [h.real, h.imag]
    return {"switch": switch, "tia": tia, "port_feedthrough_a": [[0.0, 0.0]] * 9}


def test_common_moves_give_no_sigma_and_one_path_does():
    table = blocks_table()
    for pair in ("i", "q"):
        table["tia"][pair].update({"yin2m": [0.04, 0.001], "h2m": [-140.0, -20.0]})
    table["mismatch"] = [seed_entry(table, 1.02, 3e-12, 0.0), seed_entry(table, 0.98, -3e-12, 0.0)]
    sigmas = montecarlo.sigmas_from_blocks(table)
    assert sigmas.ron == pytest.approx(0, abs=1e-12)
    assert sigmas.width == pytest.approx(0, abs=1e-18)
    assert sigmas.tia_z == pytest.approx(0, abs=1e-12)
    # path 2 alone 4 ps late in both seeds: centres less their mean, back to one path's spread
    table["mismatch"] = [seed_entry(table, 1.0, 0.0, 4e-12, 1.01, (1e-3, -1e-3)),
                         seed_entry(table, 1.0, 0.0, 4e-12, 1.01, (1e-3, -1e-3))]
    sigmas = montecarlo.sigmas_from_blocks(table)
    assert sigmas.centre == pytest.approx(4e-12 * math.sqrt(3 / 4 * 4 / 3) / 2, rel=1e-6)
    assert sigmas.switch_offset == pytest.approx(0, abs=1e-15)
    # real part 0.01, imaginary part 0, pooled
    assert sigmas.tia_z == pytest.approx(0.01 / math.sqrt(2), rel=1e-6)
    assert sigmas.offset == pytest.approx(1e-3)


def test_path_offset_sigma_is_pooled_from_the_seeds():
    # seeds moving e_1 + e_3 by 2d and e_2 + e_4 by 2d: sums of rms sqrt(2) d, a path's d
    table = blocks_table()
    for pair in ("i", "q"):
        table["tia"][pair].update({"yin2m": [0.04, 0.001], "h2m": [-140.0, -20.0]})
    table["port_feedthrough_a"] = current_for(table, [5e-6, 5e-6, 5e-6, 5e-6])
    d = 7e-6
    table["mismatch"] = [seed_entry(table, 1.0, 0.0, 0.0), seed_entry(table, 1.0, 0.0, 0.0)]
    table["mismatch"][0]["port_feedthrough_a"] = current_for(table, [5e-6 + d, 5e-6, 5e-6 + d, 5e-6])
    table["mismatch"][1]["port_feedthrough_a"] = current_for(table, [5e-6, 5e-6 - d, 5e-6, 5e-6 - d])
    assert montecarlo.sigmas_from_blocks(table).switch_offset == pytest.approx(d, rel=1e-6)
    del table["mismatch"][1]["port_feedthrough_a"]
    with pytest.raises(ParameterError):
        montecarlo.sigmas_from_blocks(table)


def test_sigmas_need_mismatch_runs():
    with pytest.raises(ParameterError):
        montecarlo.sigmas_from_blocks(blocks_table())


def test_leakage_error_against_the_wanted_tone():
    from model.image import leakage_error_dbc

    # 40 dB and 46 dB: image ratios of 0.01 and 0.005, 0.005 apart
    assert leakage_error_dbc(40.0, 20 * math.log10(200)) == pytest.approx(20 * math.log10(0.005), abs=1e-9)
    assert leakage_error_dbc(20 * math.log10(200), 40.0) == pytest.approx(20 * math.log10(0.005), abs=1e-9)
    assert leakage_error_dbc(50.0, 50.0) == pytest.approx(-200.0)


def test_model_bench_fails_without_its_environment(tmp_path):
    import os
    import subprocess
    import sys

    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, "-m", "model.bench"], cwd=root, env=env, capture_output=True, text=True)
    assert result.returncode != 0 and "=" not in result.stdout


def test_deck_parameters_are_set_on_their_own_lines():
    from model.transient import SimulationError, set_params
    deck = "title\n.param image_tone=0\n.param arf_level=2m\n.param arf_i={arf_level*image_tone}\n"
    out = set_params(deck, {"image_tone": 1})
    assert ".param image_tone=1\n" in out
    assert ".param arf_i={arf_level*image_tone}" in out
    with pytest.raises(SimulationError):
        set_params(deck, {"missing": 1})
    with pytest.raises(SimulationError):
        set_params(deck + ".param image_tone=0\n", {"image_tone": 1})


def test_deck_parameters_are_set_beside_others():
    from model.transient import SimulationError, set_params
    deck = "title\n.param ck_duty=0.5 ck_skew=0\n.param tdn_ck={ck_skew < 0 ? ck_skew + tck : ck_skew}\n"
    out = set_params(deck, {"ck_duty": 0.5025, "ck_skew": "8e-12"})
    assert ".param ck_duty=0.5025 ck_skew=8e-12\n" in out
    assert ".param tdn_ck={ck_skew < 0 ? ck_skew + tck : ck_skew}\n" in out
    with pytest.raises(SimulationError):
        set_params(deck + ".param ck_skew=1p\n", {"ck_skew": 0})


def test_expand_spells_out_root_outside_includes(tmp_path):
    from model.transient import expand
    (tmp_path / "part.inc").write_text("* part\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include $ROOT/part.inc\nshell iverilog -o x $ROOT/rtl/a.sv\n")
    text = expand(str(deck), root=str(tmp_path))
    assert "* part\n" in text
    assert f"shell iverilog -o x {tmp_path}/rtl/a.sv" in text
    assert "$ROOT" not in text
