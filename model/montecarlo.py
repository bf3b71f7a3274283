"""Monte Carlo of image rejection and fs leakage over mismatch draws, compiled with numba.

Each draw moves every switch's resistance, every path's pulse width, centre and offset, and
each TIA's input admittance, transfer and offset, by Gaussian amounts whose sigmas come from
the fixed-seed mismatch runs of the block decks (model.blocks). The node equations are
those of model.htf, rebuilt for every draw; the draws themselves come from numpy's
generator with a fixed seed, so a run repeats exactly.
"""

import math

import numpy as np
from numba import njit

from .htf import HARMONICS, PAIR, SIGN
from .receiver import SWITCHES, ParameterError, from_blocks, gate_timing, number, port_current, switch_offsets

DRAW_SEED = 16
KEYS = ("yin2m", "h2m")


@njit(cache=True)
def _gates(width, centre, period, edge, harmonics):
    count = 4 * harmonics + 1
    gates = np.zeros((4, count), dtype=np.complex128)
    for path in range(4):
        share = width[path] / period
        for index in range(count):
            order = index - 2 * harmonics
            value = share
            if order != 0:
                x = math.pi * order * share
                value = share * math.sin(x) / x
                if edge > 0.0:
                    y = math.pi * order * edge / period
                    value *= math.sin(y) / y
            angle = -2.0 * math.pi * order * centre[path] / period
            gates[path, index] = value * complex(math.cos(angle), math.sin(angle))
    return gates


@njit(cache=True)
def _matrix(gates, r_path, omega, c_rf, source_ohm, pair_admittance, harmonics, pair_of, sign_of):
    size = 2 * harmonics + 1
    matrix = np.zeros((3 * size, 3 * size), dtype=np.complex128)
    for n in range(size):
        matrix[n, n] += 1.0 / source_ohm + 1j * omega[n] * c_rf
        for pair in range(2):
            row = (1 + pair) * size + n
            matrix[row, row] -= pair_admittance[pair, n]
    for path in range(4):
        pair = (1 + pair_of[path]) * size
        sign = sign_of[path]
        for n in range(size):
            for m in range(size):
                value = gates[path, n - m + 2 * harmonics] / r_path[path]
                matrix[n, m] += value
                matrix[n, pair + m] -= sign * value
                matrix[pair + n, m] += sign * value
                matrix[pair + n, pair + m] -= value
    return matrix


@njit(cache=True)
def _irr_db(i_tone, q_tone):
    ratio = 1j * q_tone / i_tone
    return 10.0 * math.log10(abs(1.0 + ratio) ** 2 / abs(1.0 - ratio) ** 2)


@njit(cache=True)
def _draws(r_switch, width, centre, d_ron, d_width, d_centre, y_factor, h_factor, offsets,
           path_offsets, period, edge, c_rf, source_ohm, omega_tone, cap_tone, tia_tone, h_tone,
           omega_dc, cap_dc, tia_dc, harmonics, pair_of, sign_of):
    count = d_ron.shape[0]
    size = 2 * harmonics + 1
    irr_one = np.zeros(count)
    irr_direct = np.zeros(count)
    leak_dbm = np.zeros(count)
    gain_err = np.zeros(count)
    phase_err = np.zeros(count)
    r_path = np.zeros(4)
    widths = np.zeros(4)
    centres = np.zeros(4)
    pair_tone = np.zeros((2, size), dtype=np.complex128)
    pair_dc = np.zeros((2, size), dtype=np.complex128)
    for draw in range(count):
        for path in range(4):
            r_path[path] = (r_switch[2 * path] * (1.0 + d_ron[draw, 2 * path])
                            + r_switch[2 * path + 1] * (1.0 + d_ron[draw, 2 * path + 1]))
            widths[path] = width[path] + d_width[draw, path]
            centres[path] = centre[path] + d_centre[draw, path]
        for pair in range(2):
            for n in range(size):
                pair_tone[pair, n] = cap_tone[pair, n] + y_factor[draw, pair] * tia_tone[pair, n]
                pair_dc[pair, n] = cap_dc[pair, n] + y_factor[draw, pair] * tia_dc[pair, n]
        gates = _gates(widths, centres, period, edge, harmonics)

        # wanted and image tones
        matrix = _matrix(gates, r_path, omega_tone, c_rf, source_ohm, pair_tone, harmonics, pair_of, sign_of)
        rhs = np.zeros((3 * size, 2), dtype=np.complex128)
        rhs[harmonics + 1, 0] = 1.0 / source_ohm
        rhs[harmonics - 1, 1] = 1.0 / source_ohm
        nodes = np.linalg.solve(matrix, rhs)
        outputs = np.zeros((2, 2), dtype=np.complex128)
        for pair in range(2):
            for tone in range(2):
                outputs[pair, tone] = h_factor[draw, pair] * h_tone[pair] * nodes[(1 + pair) * size + harmonics, tone]
        irr_one[draw] = _irr_db(outputs[0, 0], outputs[1, 0])
        wanted = (outputs[0, 0] + 1j * outputs[1, 0]) / 2
        image = (outputs[0, 1] + 1j * outputs[1, 1]) / 2
        irr_direct[draw] = 20.0 * math.log10(abs(wanted) / abs(image))
        ratio = 1j * outputs[1, 0] / outputs[0, 0]
        gain_err[draw] = 100.0 * (abs(ratio) - 1.0)
        phase_err[draw] = math.degrees(math.atan2(ratio.imag, ratio.real))

        # offsets at DC
        matrix = _matrix(gates, r_path, omega_dc, c_rf, source_ohm, pair_dc, harmonics, pair_of, sign_of)
        rhs_dc = np.zeros(3 * size, dtype=np.complex128)
        for path in range(4):
            pair = (1 + pair_of[path]) * size
            for n in range(size):
                injected = path_offsets[draw, path] / r_path[path] * gates[path, n + harmonics]
                rhs_dc[n] += sign_of[path] * injected
                rhs_dc[pair + n] += injected
        for pair in range(2):
            rhs_dc[(1 + pair) * size + harmonics] -= y_factor[draw, pair] * tia_dc[pair, harmonics] * offsets[draw, pair]
        nodes_dc = np.linalg.solve(matrix, rhs_dc)
        amplitude = 2.0 * abs(nodes_dc[harmonics + 1])
        leak_dbm[draw] = -np.inf
        if amplitude > 0.0:
            leak_dbm[draw] = 10.0 * math.log10(amplitude ** 2 / (2.0 * source_ohm) / 1e-3)
    return irr_one, irr_direct, leak_dbm, gain_err, phase_err


class Sigmas:
    """Sigmas of the per-switch, per-path and per-TIA errors.

    ron: relative, of each switch's resistance; width, centre: seconds, of each path's
    pulse; tia_y, tia_z: of the real and of the imaginary part of the Q TIA's relative
    input admittance and transimpedance against the I TIA's; offset: volts, of each TIA's
    input offset; switch_offset: volts, of each path's series offset.
    """

    def __init__(self, ron, width, centre, tia_y, tia_z, offset, switch_offset=0.0):
        self.ron = float(ron)
        self.width = float(width)
        self.centre = float(centre)
        self.tia_y = float(tia_y)
        self.tia_z = float(tia_z)
        self.offset = float(offset)
        self.switch_offset = float(switch_offset)
        for name in ("ron", "width", "centre", "tia_y", "tia_z", "offset", "switch_offset"):
            value = getattr(self, name)
            if not math.isfinite(value) or value < 0:
                raise ValueError(f"sigma {name} must be finite and not negative")


def draw_errors(sigmas, count, seed=DRAW_SEED):
    """Fixed-seed Gaussian draws of every error, as arrays for the compiled kernel."""
    generator = np.random.default_rng(seed)
    d_ron = sigmas.ron * generator.standard_normal((count, 8))
    d_width = sigmas.width * generator.standard_normal((count, 4))
    d_centre = sigmas.centre * generator.standard_normal((count, 4))
    # the I TIA is the reference; the Q TIA carries the difference, and its transfer moves
    # with its admittance times its transimpedance
    y_factor = np.ones((count, 2), dtype=complex)
    h_factor = np.ones((count, 2), dtype=complex)
    y_factor[:, 1] += sigmas.tia_y * (generator.standard_normal(count) + 1j * generator.standard_normal(count))
    h_factor[:, 1] = y_factor[:, 1] * (1 + sigmas.tia_z * (generator.standard_normal(count)
                                                           + 1j * generator.standard_normal(count)))
    offsets = sigmas.offset * generator.standard_normal((count, 2))
    # drawn last, so that the draws above stay those of the model without switch offsets
    path_offsets = sigmas.switch_offset * generator.standard_normal((count, 4))
    return d_ron, d_width, d_centre, y_factor, h_factor, offsets, path_offsets


def run(receiver, r_switch, errors, offset_hz=2e6, harmonics=HARMONICS, duty_error=0.0, skew=0.0):
    """Image rejection (one-tone and direct), leakage, gain and phase error of every draw.

    r_switch holds the eight switch resistances in the order 1p 1n 2p 2n 3p 3n 4p 4n; the
    receiver gives the rest, and its path resistances are not used. duty_error and skew
    set the clock as Receiver.with_clock does.
    """
    clocked = receiver.with_clock(duty_error, skew)
    period = receiver.period
    orders = np.arange(-harmonics, harmonics + 1)
    omega_tone = 2 * math.pi * (offset_hz + orders * receiver.f_lo)
    omega_dc = 2 * math.pi * orders * receiver.f_lo
    cap_tone = np.array([1j * omega_tone * c for c in receiver.c_pair])
    cap_dc = np.array([1j * omega_dc * c for c in receiver.c_pair])
    tia_tone = np.array([tia.admittance(omega_tone) for tia in receiver.tia])
    tia_dc = np.array([tia.admittance(omega_dc) for tia in receiver.tia])
    h_tone = np.array([tia.transfer(2 * math.pi * offset_hz) for tia in receiver.tia], dtype=complex)
    offsets = errors[5] + np.array([tia.offset for tia in receiver.tia])[None, :]
    path_offsets = errors[6] + receiver.switch_offset[None, :]
    results = _draws(np.asarray(r_switch, dtype=float), clocked.width, clocked.centre,
                     errors[0], errors[1], errors[2], errors[3], errors[4], offsets,
                     path_offsets, period, receiver.edge, receiver.c_rf, receiver.source_ohm,
                     omega_tone, cap_tone, tia_tone, h_tone, omega_dc, cap_dc, tia_dc,
                     harmonics, PAIR, SIGN)
    names = ("irr_db", "irr_direct_db", "leak_dbm", "gain_err_pct", "phase_err_deg")
    return dict(zip(names, results))


def sigmas_from_blocks(blocks):
    """Pooled sigmas from the fixed-seed mismatch runs of the block decks.

    Every seed's deviation from the nominal run is one draw: of the 8 switch resistances,
    the 4 path widths and the 4 path centres, each less the seed's common move, which
    shifts no path against another; of the Q TIA's input admittance and transimpedance
    (transfer over admittance) at 2 MHz against the I TIA's, since the shared bias branch
    moves both TIAs alike and the OTA's gain moves admittance and transfer together while
    the transimpedance rests on the feedback network; of each TIA's offset; and of the
    path offsets' sums e_1 + e_3 and e_2 + e_4 (model.receiver.switch_offsets), against
    the nominal run's, each taken in the nominal receiver, since the port sees nothing else
    of them. A path's own sigma is that of a sum over the square root of two. Correlations
    between paths are not kept.
    """
    seeds = blocks.get("mismatch")
    if not isinstance(seeds, list) or len(seeds) < 2:
        raise ParameterError("the mismatch runs are missing: at least two seeds are needed")
    period = 1.0 / number(blocks, "f_lo")

    def timing(table, name):
        try:
            return gate_timing(table["switch"][name], period)
        except (KeyError, TypeError):
            raise ParameterError(f"missing switch.{name}") from None

    nominal = {name: timing(blocks, name) for name in SWITCHES}
    receiver = from_blocks(blocks)
    offsets_nominal = receiver.switch_offset
    try:
        ratio = {key: complex(*blocks["tia"]["q"][key]) / complex(*blocks["tia"]["i"][key]) for key in KEYS}
    except (KeyError, TypeError, ValueError, ZeroDivisionError):
        raise ParameterError("missing or garbled tia figures at 2 MHz") from None
    ron, width, centre, tia_y, tia_z, offset, sums = [], [], [], [], [], [], []
    for index, seed in enumerate(seeds):
        label = f"mismatch.{index}"
        moved = [number(seed, "switch", name, "ron_ohm") / number(blocks, "switch", name, "ron_ohm") - 1
                 for name in SWITCHES]
        ron.extend(np.array(moved) - np.mean(moved))
        drawn = {name: timing(seed, name) for name in SWITCHES}
        widths, shifts = [], []
        for path in range(1, 5):
            sides = [f"{path}{side}" for side in "pn"]
            widths.append(np.mean([drawn[s][0] - nominal[s][0] for s in sides]))
            shifts.append(np.mean([((drawn[s][1] - nominal[s][1]) / period + 0.5) % 1.0 - 0.5 for s in sides])
                          * period)
        width.extend(np.array(widths) - np.mean(widths))
        centre.extend(np.array(shifts) - np.mean(shifts))
        try:
            drawn_ratio = {key: complex(*seed["tia"]["q"][key]) / complex(*seed["tia"]["i"][key]) for key in KEYS}
        except (KeyError, TypeError, ValueError, ZeroDivisionError):
            raise ParameterError(f"{label}: missing or garbled tia figures at 2 MHz") from None
        admittance = drawn_ratio["yin2m"] / ratio["yin2m"]
        transimpedance = drawn_ratio["h2m"] / drawn_ratio["yin2m"] / (ratio["h2m"] / ratio["yin2m"])
        tia_y.extend([admittance.real - 1, admittance.imag])
        tia_z.extend([transimpedance.real - 1, transimpedance.imag])
        offset.extend(number(seed, "tia", pair, "vos_v") for pair in ("i", "q"))
        moved = switch_offsets(port_current(seed, label), receiver) - offsets_nominal
        sums.extend([moved[0] + moved[2], moved[1] + moved[3]])

    def rms(values, count=None):
        # a set of `count` values less its mean keeps (count - 1)/count of the variance
        scale = 1.0 if count is None else count / (count - 1)
        return float(np.sqrt(np.mean(np.square(values)) * scale))

    return Sigmas(rms(ron, 8), rms(width, 4), rms(centre, 4), rms(tia_y), rms(tia_z), rms(offset),
                  rms(sums) / math.sqrt(2))


def switch_resistances(blocks):
    """The eight nominal switch resistances in the order 1p 1n 2p 2n 3p 3n 4p 4n."""
    return np.array([number(blocks, "switch", name, "ron_ohm") for name in SWITCHES])
