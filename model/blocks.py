"""Block parameters for the receiver model, from short ngspice decks of one corner.

run() fills the deck templates of benches/model/ with the corner's header and netlist,
runs each deck with ngspice in a folder of its own, reads what the decks wrote and returns
the parameters (also written as FOLDER/blocks.json). Any missing, garbled, truncated or
non-finite figure raises BlockError; nothing is substituted.

Decks:
  quad   the whole receiver, clocks low and RST high, LOB nets forced to DC levels. Ron
         of each switch is the real part of the RF node's impedance at 1 kHz with one
         path on (the small-signal resistance at zero drain-source voltage), at baseband
         levels 0.27, 0.30 and 0.33 V. The capacitance matrix of the six signal nodes at
         f_lo, every path off, by driving one node at a time with the others held.
  lo     the whole receiver clocked as on the lo bench, IBIAS open (the TIAs unbiased),
         RF held at 0.30 V +/- dv, baseband held at 0.30 V by ammeters. dv flips sign
         between two windows of whole fs periods, so g(t) = (i_before - i_after) / (2 dv)
         with the gate feedthrough cancelled. The RF sources' currents, less their dv
         part, are the charge that the switches themselves push into the port.
  tia    the whole receiver, clocks low and RST high, so every switch is off: op, then AC
         with a Norton drive at each baseband pair, which holds the TIA, the path
         capacitors and their parasitics together.
  noise  TIA I loaded by 2 x 19.8 pF and a noiseless 2(100 + 2 Ron) across its inputs;
         a lone res_high_po against 4kTR; a noisy=0 resistor that must read zero.
The quad, lo and tia decks place the whole receiver before any other kit device.
Mismatch draws go by the order of the devices, so in a mismatch sample of the
configuration they draw the receiver that the rx run of that seed draws. The own
mismatch runs at a nominal corner use a copy of the header with MC_MM_SWITCH=1 and the
seed replaced.

Layout of the result (SI units; complex numbers as [re, im]):
  corner, vdd, temp, f_lo, lo_clock {duty, skew_s}
  rf_cap_f {rfp, rfn}, bb_cap_f {bip, bin, bqp, bqn}: node to ground (row sums of the
      matrix); bb_diff_cap_f {i, q}: BIP-BIN and BQP-BQN (path capacitors included)
  cap_matrix_f {nodes, c}: Maxwell matrix, row = node whose current is read, column =
      driven node; off-diagonal entries are negative
  switch {1p..4n: ron_ohm (quad deck, 0.30 V), g_on_s, width_s, area_s_s, width_ron_s,
           centre_periods, g_harmonics_s}
      g_on_s: mean of g where g > 0.9 of its peak; width_s: integral(g dt) / g_on;
      area_s_s: integral(g dt) over one pulse; width_ron_s: area_s_s * ron_ohm, the width
      of a pulse at the DC on-conductance with the same area (g peaks above 1/Ron where
      the final inverter's input kicks its output above VDD at the end of a pulse);
      centre_periods: conductance-weighted centre, in fs periods after switch 1p's
      (circular means over the pulses); g_harmonics_s: [re, im] of the Fourier
      coefficients (1/T) integral(g(t) exp(-j 2 pi n t / T) dt), n = 0..8, t from switch
      1p's centre
  ron_vs_vcm {vcm, 1p..4n}
  lo_power_w: LO chain supply (div2, phasegen, final inverters) over whole fs periods
  lo_pulse_spread {centre_s, width_s}: largest pulse-to-pulse spread over the switches
  port_feedthrough_a: [re, im] of the Fourier coefficients, n = 0..40, of the differential
      current (i(vrfp) - i(vrfn)) / 2 that the switches push into the held RF port at
      no signal (charge injection and gate feedthrough), t from switch 1p's centre
  tia {i, q: freq, yin, h, yin2m, h2m, yin20m, h20m, vos_v, vicm_v, vocm_v}
      yin = i_d / v_d at the baseband pair (i_d into BIP and out of BIN, v_d = BIP - BIN,
      path capacitors included), h = (OUTP - OUTN) / v_d;
      vos_v: INP - INN at the op with the inputs open (RF then carries no DC, so it is
      also OUTP - OUTN): the OTA's input offset under unity DC feedback
  noise {freq, tia_out_v2_hz, rbb_ohm, rpoly_ohm, rpoly_ratio_4ktr, quiet_v2_hz}
  mismatch [{seed, switch {1p..4n: as above},
             bb_diff_cap_f, lo_power_w, lo_pulse_spread, port_feedthrough_a,
             tia {i, q: as above}}]
  cpu_s: ngspice CPU time of the whole run
"""

import concurrent.futures
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys

import numpy as np

from measure.wave import WaveformError, read

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "benches", "model")

F_LO = 402e6
F_CK = 2 * F_LO
T_LO = 1 / F_LO
T_CK = 1 / F_CK
K_BOLTZMANN = 1.380649e-23

SWITCHES = [f"{path}{side}" for path in range(1, 5) for side in "pn"]
NODES = ["rfp", "rfn", "bip", "bin", "bqp", "bqn"]
# baseband ammeter current = dv (g_plus - g_minus); the minus switch conducts half a period later
BB_SWITCHES = {"bip": ("1p", "3n"), "bin": ("3p", "1n"), "bqp": ("4p", "2n"), "bqn": ("2p", "4n")}
VCMS = (0.27, 0.30, 0.33)
SEEDS = (1001, 1002, 1003, 1004)
NOISE_FREQS = (0.5e6, 1e6, 2e6, 5e6, 10e6, 20e6)
TIA_POINTS_PER_DECADE = 20
MAX_JOBS = 2  # ngspice processes at once on the shared machine
RUN_TIMEOUT_S = 900

# lo deck timing: RST falls 3.25 clock periods after the clocks start (benches/model/lo.sp)
LO_DV = 5e-3
LO_TCK0 = 0.5e-9
LO_TEDGE = 60e-12
# fs periods from the reset release to the first window: the retimer (spice/rstsync.spice)
# releases the divider at the second CKP rise after RST falls, and one period more lets
# it start
LO_SETTLE_PERIODS = 2.0
LO_PERIODS = 2  # fs periods in each window
LO_TMAX = 4e-12  # 2 ps moves widths by 0.04 ps, centres by none
LO_GRID = 0.1e-12
G_MIN_S = 1e-3  # a pulse below this peak conductance is no pulse
HARMONICS = 8  # Fourier coefficients of g(t) kept, orders 0 to 8
# orders of the switches' current into the port kept, as many as the model solves; the fs
# leakage of that current alone moved by up to 0.4 dB from 8 orders to 40, and by under
# 0.01 dB from 32 to 40 (ss nominal, samples 3 and 15)
PORT_HARMONICS = 40


class BlockError(Exception):
    """A block run failed, or its output is missing, garbled or not finite."""


# reading ngspice output

def read_echoes(path, names):
    """'name = value' lines of an ngspice log; each name once, each value a finite number."""
    if not os.path.isfile(path):
        raise BlockError(f"{path}: no such file")
    values = {}
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            match = re.match(r"^(\w[\w.]*) = ?(.*)$", line.strip())
            if not match:
                continue
            name, text = match.group(1), match.group(2).strip()
            if name in values:
                raise BlockError(f"{path}:{number}: {name} given twice")
            try:
                value = float(text)
            except ValueError:
                raise BlockError(f"{path}:{number}: {name} is not a number: '{text}'") from None
            if not math.isfinite(value):
                raise BlockError(f"{path}:{number}: {name} is not finite")
            values[name] = value
    missing = [name for name in names if name not in values]
    if missing:
        raise BlockError(f"{path}: missing {' '.join(missing)}")
    return values


def read_table(path, names):
    """A wrdata file (wr_singlescale, wr_vecnames): the scale column and the named ones."""
    try:
        columns = read(path, names, scales=("time", "frequency"))
    except WaveformError as error:
        raise BlockError(str(error)) from None
    scale = next(iter(columns))
    columns["scale"] = columns.pop(scale)
    return columns


ERROR_LINE = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|error:|simulation\(s\) aborted|Timestep too small|"
                        r"no such command|Unable to open input file|^\s*Undefined parameter|"
                        r"Too (few|many) parameters for subcircuit")


def check_log(path):
    """An ngspice log that reports an error fails the run."""
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            if ERROR_LINE.search(line):
                raise BlockError(f"{path}:{number}: {line.strip()}")


# decks

def fill(template, fields):
    """A deck from benches/model/TEMPLATE.sp with its @NAME@ fields filled in."""
    with open(os.path.join(DECKS, template + ".sp")) as handle:
        text = handle.read()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    left = sorted(set(re.findall(r"@[A-Z_0-9]+@", text)))
    if left:
        raise BlockError(f"{template}.sp: fields not filled: {' '.join(left)}")
    return text


def mismatch_header(text, seed):
    """The header with mismatch switched on and another seed."""
    if len(re.findall(r"^\.param\s+MC_MM_SWITCH\s*=\s*0\s*$", text, re.M)) != 1:
        raise BlockError("header: no single '.param MC_MM_SWITCH=0' line to turn mismatch on")
    text = re.sub(r"^(\.param\s+MC_MM_SWITCH\s*=\s*)0\s*$", r"\g<1>1", text, flags=re.M)
    text, count = re.subn(r"^(\.option\s+seed\s*=\s*)\S+", rf"\g<1>{int(seed)}", text,
                          flags=re.M | re.I)
    if count != 1:
        raise BlockError("header: no single '.option seed=' line")
    return text


def lo_timing(ck_duty=0.5):
    """Start of the first window, the flip of dv and the end of the lo run, in seconds."""
    release = LO_TCK0 + (3 + ck_duty / 2) * T_CK + LO_TEDGE / 2
    start = release + LO_SETTLE_PERIODS * T_LO
    flip = start + (LO_PERIODS + 0.4) * T_LO
    stop = start + (2 * LO_PERIODS + 1) * T_LO + 20e-12
    return start, flip, stop


# the start-up lines signoff gives ngspice for sky130, where signoff has not set its own
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]


def spiceinit():
    """Start-up lines for ngspice: signoff's own where it set them, else the same defaults."""
    given = os.environ.get("SPICE_USERINIT_DIR")
    if given and os.path.isfile(os.path.join(given, ".spiceinit")):
        with open(os.path.join(given, ".spiceinit")) as handle:
            lines = handle.read().splitlines()
    else:
        lines = list(SPICEINIT)
    if "set num_threads=1" not in lines:
        lines.insert(0, "set num_threads=1")
    return "\n".join(lines) + "\n"


def run_deck(folder, name, text):
    """Write FOLDER/NAME.sp, run ngspice on it in FOLDER, return the log's path."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(spiceinit())
    env = dict(os.environ, SPICE_USERINIT_DIR=folder)
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, name + ".log")
    # ngspice's notes go to stderr, which would interleave with the echoed figures
    notes = os.path.join(folder, name + ".err")
    with open(log, "w") as out, open(notes, "w") as err:
        try:
            done = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=out,
                                  stderr=err, timeout=RUN_TIMEOUT_S, env=env)
        except subprocess.TimeoutExpired:
            raise BlockError(f"{deck}: ngspice ran over {RUN_TIMEOUT_S} s") from None
        except OSError as error:
            raise BlockError(f"{deck}: ngspice did not start: {error}") from None
    if done.returncode != 0:
        raise BlockError(f"{deck}: ngspice exit status {done.returncode} (see {log})")
    check_log(log)
    check_log(notes)
    return log


# figures

def quad_figures(log, vcms=VCMS):
    """Ron of every switch against the common mode, and the capacitances at f_lo."""
    names = ["quad_done"]
    labels = [f"{vcm:.2f}" for vcm in vcms]
    for label in labels:
        for switch in SWITCHES:
            names += [f"ron_{switch}_{label}", f"map_{switch}_{label}"]
    names += [f"c_{row}_{col}" for row in NODES for col in NODES]
    values = read_echoes(log, names)
    for label in labels:
        for switch in SWITCHES:
            share = values[f"map_{switch}_{label}"]
            if abs(share + 1) > 1e-3:
                raise BlockError(f"{log}: switch {switch} returns {-share:.4f} of its current "
                                 "through its expected baseband node")
            if not 0 < values[f"ron_{switch}_{label}"] < 1e3:
                raise BlockError(f"{log}: switch {switch} Ron {values[f'ron_{switch}_{label}']} ohm")
    matrix = np.array([[values[f"c_{row}_{col}"] for col in NODES] for row in NODES])
    if np.any(np.diag(matrix) <= 0):
        raise BlockError(f"{log}: a node capacitance is not positive")
    to_ground = matrix.sum(axis=1)
    nominal = labels[vcms.index(0.30)] if 0.30 in vcms else labels[len(labels) // 2]
    return {
        "ron_ohm": {s: values[f"ron_{s}_{nominal}"] for s in SWITCHES},
        "ron_vs_vcm": dict({"vcm": list(vcms)},
                           **{s: [values[f"ron_{s}_{label}"] for label in labels] for s in SWITCHES}),
        "rf_cap_f": {n: float(to_ground[NODES.index(n)]) for n in ("rfp", "rfn")},
        "bb_cap_f": {n: float(to_ground[NODES.index(n)]) for n in ("bip", "bin", "bqp", "bqn")},
        "bb_diff_cap_f": {
            "i": -0.5 * float(matrix[2, 3] + matrix[3, 2]),
            "q": -0.5 * float(matrix[4, 5] + matrix[5, 4]),
        },
        "cap_matrix_f": {"nodes": NODES, "c": matrix.tolist()},
    }


def circular_mean(phases):
    """Circular mean of phases in periods, in [0, 1)."""
    angle = np.angle(np.mean(np.exp(2j * np.pi * np.asarray(phases))))
    return float((angle / (2 * np.pi)) % 1.0)


def pulse(time, g, step):
    """On-conductance, effective width and conductance-weighted centre of one pulse."""
    peak = float(np.max(g))
    if not peak > G_MIN_S:
        raise BlockError(f"no conductance pulse (peak {peak:.3g} S)")
    g_on = float(np.mean(g[g > 0.9 * peak]))
    area = float(np.sum(g)) * step
    if not area > 0:
        raise BlockError("pulse of no area")
    centre = float(np.sum(time * g) * step / area)
    return g_on, area / g_on, centre


def lo_windows(table, start, periods, period, step):
    """The lo deck's two windows, [start, start + periods T) and the one (periods + 1) T
    later: the run's time, the later window's start, the grid's count and its offsets."""
    time = table["scale"]
    later = start + (periods + 1) * period
    count = int(round(periods * period / step))
    tau = np.arange(count) * step
    if time[0] > start + 1e-15 or time[-1] < later + count * step - 1e-15:
        raise BlockError(f"the run covers {time[0]:.4g} to {time[-1]:.4g} s, short of the windows")
    return time, later, count, tau


def lo_switches(table, start, periods, dv, period=T_LO, step=LO_GRID):
    """Per switch: g_on, width, area and centre (phase after switch 1p), means over the
    pulses, and the Fourier coefficients of g(t) with the time origin at switch 1p's centre.

    The window [start, start + periods T) and the one (periods + 1) T later carry +dv
    and -dv; both are taken as periodic, so a pulse that crosses the window's end is
    joined from its two ends. Returns the switches, the pulses' spread, and switch 1p's
    centre in periods after `start`, the time origin of the coefficients.
    """
    time, later, count, tau = lo_windows(table, start, periods, period, step)
    half = int(round(period / 4 / step))
    offsets = np.arange(-half, half)
    raw, alone = {}, {}
    for node, (plus, minus) in BB_SWITCHES.items():
        current = table[f"i(v{node})"]
        g = (np.interp(start + tau, time, current) - np.interp(later + tau, time, current)) / (2 * dv)
        weight = np.clip(g, 0, None)
        if not np.sum(weight) > 0:
            raise BlockError(f"no conductance into {node}")
        phase = np.angle(np.sum(weight * np.exp(2j * np.pi * tau / period))) / (2 * np.pi)
        for switch, sign, shift in ((plus, 1.0, 0.0), (minus, -1.0, 0.5)):
            pulses = []
            alone[switch] = np.zeros(count)
            for m in range(periods):
                centre_index = int(round(((phase % 1.0) + shift + m) * period / step))
                index = centre_index + offsets
                try:
                    pulses.append(pulse(index * step, sign * g[index % count], step))
                except BlockError as error:
                    raise BlockError(f"switch {switch}: {error}") from None
                alone[switch][index % count] = sign * g[index % count]
            raw[switch] = np.array(pulses)
    reference = circular_mean(raw["1p"][:, 2] / period)
    orders = np.arange(HARMONICS + 1)
    rotor = np.exp(-2j * np.pi * np.outer(orders, tau / period - reference))
    result = {}
    spread_centre = spread_width = 0.0
    for switch in SWITCHES:
        g_on, width, centre = raw[switch].T
        nominal = (int(switch[0]) - 1) / 4
        relative = (circular_mean(centre / period) - reference - nominal + 0.5) % 1.0 - 0.5
        if abs(relative) > 0.125:
            raise BlockError(f"switch {switch} conducts {relative:+.3f} periods off its place "
                             "in the order 1, 2, 3, 4")
        deviation = (centre / period - circular_mean(centre / period) + 0.5) % 1.0 - 0.5
        spread_centre = max(spread_centre, float(np.ptp(deviation)) * period)
        spread_width = max(spread_width, float(np.ptp(width)))
        harmonics = rotor @ alone[switch] / count
        result[switch] = {"g_on_s": float(np.mean(g_on)), "width_s": float(np.mean(width)),
                          "area_s_s": float(np.mean(g_on * width)),
                          "centre_periods": nominal + relative,
                          "g_harmonics_s": [[float(c.real), float(c.imag)] for c in harmonics]}
    return result, {"centre_s": spread_centre, "width_s": spread_width}, reference


def port_feedthrough(table, start, periods, reference, period=T_LO, step=LO_GRID):
    """Fourier coefficients of the current that the switches push into the held RF port
    at no signal, orders 0 to PORT_HARMONICS, with the time origin at switch 1p's centre.

    The current is the differential one, (i(vrfp) - i(vrfn)) / 2, so a charge that reaches
    RFP and RFN alike is left out. Its part blind to dv is the mean of the two windows,
    whose dv parts cancel.
    """
    time, later, count, tau = lo_windows(table, start, periods, period, step)
    differential = (table["i(vrfp)"] - table["i(vrfn)"]) / 2
    current = (np.interp(start + tau, time, differential) + np.interp(later + tau, time, differential)) / 2
    orders = np.arange(PORT_HARMONICS + 1)
    rotor = np.exp(-2j * np.pi * np.outer(orders, tau / period - reference))
    return rotor @ current / count


def lo_figures(path, vdd, ck_duty=0.5, dv=LO_DV):
    """Switch conduction and supply power from the lo deck's wrdata file."""
    names = ["i(vsup)"] + [f"i(v{node})" for node in BB_SWITCHES]
    table = read_table(path, names)
    start, _, _ = lo_timing(ck_duty)
    switches, spread, _ = lo_switches(table, start, LO_PERIODS, dv)
    time = table["scale"]
    stop = start + LO_PERIODS * T_LO
    grid = np.linspace(start, stop, 20001)
    supply = np.interp(grid, time, table["i(vsup)"])
    power = -vdd * float(np.mean(supply[:-1] + supply[1:]) / 2)
    if not power > 0:
        raise BlockError(f"{path}: LO chain power {power:.3g} W")
    return switches, spread, power


def lo_port(path, ck_duty=0.5, dv=LO_DV):
    """The switches' differential current into the held RF port (port_feedthrough) from
    the lo deck's wrdata file, as [re, im] pairs."""
    names = [f"i(v{node})" for node in BB_SWITCHES] + ["i(vrfp)", "i(vrfn)"]
    table = read_table(path, names)
    start, _, _ = lo_timing(ck_duty)
    _, _, reference = lo_switches(table, start, LO_PERIODS, dv)
    harmonics = port_feedthrough(table, start, LO_PERIODS, reference)
    return [[float(c.real), float(c.imag)] for c in harmonics]


def tia_figures(folder, log):
    """Per TIA: the AC grid and spot values of Y_in and H, offset and common modes."""
    names = ["tia_done"] + [f"{k}_{t}" for k in ("vos", "vicm", "vocm") for t in "iq"]
    values = read_echoes(log, names)
    result = {}
    columns = ["yin_re", "yin_im", "h_re", "h_im"]
    for t in "iq":
        grid = read_table(os.path.join(folder, f"tia_{t}.dat"), columns)
        spot = read_table(os.path.join(folder, f"tia_{t}_spot.dat"), columns)
        freq = grid["scale"]
        decades = math.log10(20e9 / 10e3)
        if abs(freq[0] - 10e3) > 1 or abs(freq[-1] / 20e9 - 1) > 1e-6 \
                or len(freq) < int(decades * TIA_POINTS_PER_DECADE):
            raise BlockError(f"{folder}/tia_{t}.dat: the grid does not run 10 kHz to 20 GHz")
        entry = {
            "freq": freq.tolist(),
            "yin": np.column_stack([grid["yin_re"], grid["yin_im"]]).tolist(),
            "h": np.column_stack([grid["h_re"], grid["h_im"]]).tolist(),
        }
        for label, f in (("2m", 2e6), ("20m", 20e6)):
            hits = np.flatnonzero(np.abs(spot["scale"] / f - 1) < 1e-9)
            if len(hits) != 1:
                raise BlockError(f"{folder}/tia_{t}_spot.dat: no point at {f:g} Hz")
            k = hits[0]
            entry["yin" + label] = [float(spot["yin_re"][k]), float(spot["yin_im"][k])]
            entry["h" + label] = [float(spot["h_re"][k]), float(spot["h_im"][k])]
        entry["vos_v"] = values[f"vos_{t}"]
        entry["vicm_v"] = values[f"vicm_{t}"]
        entry["vocm_v"] = values[f"vocm_{t}"]
        if abs(entry["vicm_v"] - 0.30) > 0.05 or abs(entry["vocm_v"] - 0.30) > 0.05:
            raise BlockError(f"{log}: TIA {t} op at {entry['vicm_v']:.3f} V in, "
                             f"{entry['vocm_v']:.3f} V out: not its working point")
        result[t] = entry
    return result


def noise_label(f):
    return f"{f / 1e6:g}meg"


def noise_figures(log, temp, rbb):
    names = ["noise_done", "rpoly_v2_hz", "rpoly_ohm", "rquiet_v2_hz"]
    names += [f"tia_noise_{noise_label(f)}" for f in NOISE_FREQS]
    values = read_echoes(log, names)
    kt4 = 4 * K_BOLTZMANN * (temp + 273.15)
    if not values["rpoly_ohm"] > 0:
        raise BlockError(f"{log}: poly resistor of {values['rpoly_ohm']} ohm")
    if values["rquiet_v2_hz"] > 1e-6 * kt4 * rbb:
        raise BlockError(f"{log}: the noisy=0 resistor makes noise ({values['rquiet_v2_hz']:.3g} V2/Hz)")
    density = [values[f"tia_noise_{noise_label(f)}"] for f in NOISE_FREQS]
    if min(density) <= 0:
        raise BlockError(f"{log}: TIA output noise not positive")
    return {
        "freq": list(NOISE_FREQS),
        "tia_out_v2_hz": density,
        "rbb_ohm": rbb,
        "rpoly_ohm": values["rpoly_ohm"],
        "rpoly_ratio_4ktr": values["rpoly_v2_hz"] / (kt4 * values["rpoly_ohm"]),
        "quiet_v2_hz": values["rquiet_v2_hz"],
    }


def header_temp(text):
    found = re.findall(r"^\.temp\s+(\S+)", text, re.M | re.I)
    if len(found) != 1:
        raise BlockError("header: no single .temp line")
    return float(found[0])


# the run

def run(folder, header, netlist, vdd, temp, corner, seeds=SEEDS, jobs=1, ck_duty=0.5, ck_skew=0.0):
    """Run every block deck of one corner in FOLDER and return its parameters."""
    folder = os.path.abspath(folder)
    header = os.path.abspath(header)
    netlist = os.path.abspath(netlist)
    for path in (header, netlist):
        if not os.path.isfile(path):
            raise BlockError(f"{path}: no such file")
    if shutil.which("ngspice") is None:
        raise BlockError("ngspice is not on the path")
    with open(header) as handle:
        header_text = handle.read()
    if abs(header_temp(header_text) - float(temp)) > 1e-9:
        raise BlockError(f"header: .temp {header_temp(header_text)} against temp {temp}")
    os.makedirs(folder, exist_ok=True)
    vdd, temp = float(vdd), float(temp)
    start, flip, stop = lo_timing(ck_duty)
    cpu_before = resource.getrusage(resource.RUSAGE_CHILDREN)

    headers = {None: header}
    for seed in seeds:
        path = os.path.join(folder, f"mm{seed}", "header.spice")
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as handle:
            handle.write(mismatch_header(header_text, seed))
        headers[seed] = path

    def where(seed, deck):
        return os.path.join(folder, deck if seed is None else os.path.join(f"mm{seed}", deck))

    def common(seed):
        return {"HEADER": headers[seed], "NETLIST": netlist, "ROOT": ROOT}

    def quad(seed):
        text = fill("quad", dict(common(seed), VCMS=" ".join(f"{v:.2f}" for v in VCMS)))
        return quad_figures(run_deck(where(seed, "quad"), "quad", text))

    def lo(seed):
        out = where(seed, "lo")
        text = fill("lo", dict(common(seed), CK_DUTY=f"{ck_duty:.6g}", CK_SKEW=f"{ck_skew:.6g}",
                               DV=f"{LO_DV:.6g}", TFLIP=f"{flip:.6e}", TSTART=f"{start - 20e-12:.6e}",
                               TSTOP=f"{stop:.6e}", TMAX=f"{LO_TMAX:.3e}", OUT=out))
        log = run_deck(out, "lo", text)
        read_echoes(log, ["lo_done"])
        data = os.path.join(out, "lo.dat")
        return lo_figures(data, vdd, ck_duty) + (lo_port(data, ck_duty),)

    def tia(seed):
        out = where(seed, "tia")
        text = fill("tia", dict(common(seed), PPD=TIA_POINTS_PER_DECADE, OUT=out))
        return tia_figures(out, run_deck(out, "tia", text))

    def noise(rbb):
        out = where(None, "noise")
        freqs = " ".join(noise_label(f) for f in NOISE_FREQS)
        text = fill("noise", dict(common(None), RBB=f"{rbb:.6g}", FREQS=freqs))
        return noise_figures(run_deck(out, "noise", text), temp, rbb)

    jobs = max(1, min(int(jobs), MAX_JOBS))
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        # the longest first; noise waits for the nominal Ron
        futures = {("lo", None): pool.submit(lo, None)}
        for seed in seeds:
            futures[("lo", seed)] = pool.submit(lo, seed)
        futures[("quad", None)] = pool.submit(quad, None)
        futures[("tia", None)] = pool.submit(tia, None)
        for seed in seeds:
            futures[("quad", seed)] = pool.submit(quad, seed)
            futures[("tia", seed)] = pool.submit(tia, seed)
        quad_nominal = futures[("quad", None)].result()
        rbb = 2 * (100 + 2 * float(np.mean(list(quad_nominal["ron_ohm"].values()))))
        futures[("noise", None)] = pool.submit(noise, rbb)
        results = {key: future.result() for key, future in futures.items()}

    switches, spread, power, port = results[("lo", None)]
    blocks = {
        "corner": corner, "vdd": vdd, "temp": temp, "f_lo": F_LO,
        "lo_clock": {"duty": ck_duty, "skew_s": ck_skew},
        "rf_cap_f": quad_nominal["rf_cap_f"],
        "bb_cap_f": quad_nominal["bb_cap_f"],
        "bb_diff_cap_f": quad_nominal["bb_diff_cap_f"],
        "cap_matrix_f": quad_nominal["cap_matrix_f"],
        "switch": {s: switch_entry(quad_nominal["ron_ohm"][s], switches[s]) for s in SWITCHES},
        "ron_vs_vcm": quad_nominal["ron_vs_vcm"],
        "lo_power_w": power,
        "lo_pulse_spread": spread,
        "port_feedthrough_a": port,
        "tia": results[("tia", None)],
        "noise": results[("noise", None)],
        "mismatch": [],
    }
    for seed in seeds:
        q = results[("quad", seed)]
        s, sp, p, pf = results[("lo", seed)]
        blocks["mismatch"].append({
            "seed": seed,
            "switch": {k: switch_entry(q["ron_ohm"][k], s[k]) for k in SWITCHES},
            "bb_diff_cap_f": q["bb_diff_cap_f"],
            "lo_power_w": p,
            "lo_pulse_spread": sp,
            "port_feedthrough_a": pf,
            "tia": results[("tia", seed)],
        })
    check_drawn(blocks)
    cpu_after = resource.getrusage(resource.RUSAGE_CHILDREN)
    blocks["cpu_s"] = (cpu_after.ru_utime + cpu_after.ru_stime) - (cpu_before.ru_utime + cpu_before.ru_stime)
    check_finite(blocks)
    with open(os.path.join(folder, "blocks.json"), "w") as handle:
        json.dump(blocks, handle, indent=1)
    return blocks


def switch_entry(ron, lo):
    """One switch: DC Ron, its pulse figures, and the width of a pulse at 1/Ron of equal area."""
    entry = dict({"ron_ohm": ron}, **lo)
    entry["width_ron_s"] = lo["area_s_s"] * ron
    return entry


def check_drawn(blocks):
    """Each seed drew a sample of its own: a TIA offset well off the nominal one, and no
    two seeds alike."""
    offsets = []
    for sample in blocks["mismatch"]:
        pair = tuple(sample["tia"][t]["vos_v"] for t in "iq")
        if max(abs(v) for v in pair) < 1e-6:
            raise BlockError(f"seed {sample['seed']}: TIA offsets {pair} V; no mismatch was drawn")
        if pair in offsets:
            raise BlockError(f"seed {sample['seed']}: the same draw as another seed")
        offsets.append(pair)


def check_finite(value, where="blocks"):
    """Every number in the result is finite."""
    if isinstance(value, dict):
        for key, item in value.items():
            check_finite(item, f"{where}.{key}")
    elif isinstance(value, (list, tuple)):
        for index, item in enumerate(value):
            check_finite(item, f"{where}[{index}]")
    elif isinstance(value, (int, float)) and not isinstance(value, bool):
        if not math.isfinite(value):
            raise BlockError(f"{where} is not finite")


def main(argv=None):
    """Run from the SIGNOFF_* environment into SIGNOFF_DIR; print a few figures.

    python3 -m model.blocks [-j N]: N ngspice runs at once (1 by default, 2 at most).
    """
    argv = sys.argv[1:] if argv is None else argv
    jobs = 1
    if argv[:1] == ["-j"] and len(argv) == 2 and argv[1].isdigit():
        jobs = int(argv[1])
    elif argv:
        print("usage: python3 -m model.blocks [-j N]", file=sys.stderr)
        return 2
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP",
             "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        print(f"model.blocks: {' '.join(missing)} not set", file=sys.stderr)
        return 2
    env = os.environ
    try:
        blocks = run(env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                     float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]), env["SIGNOFF_CORNER"],
                     jobs=jobs)
    except (BlockError, ValueError, OSError) as error:
        print(f"model.blocks: {error}", file=sys.stderr)
        return 1
    sw = blocks["switch"]
    figures = {
        "ron_max_ohm": max(sw[s]["ron_ohm"] for s in SWITCHES),
        "width_min_pct": 100 * min(sw[s]["width_s"] for s in SWITCHES) / T_LO,
        "lo_power_mw": 1e3 * blocks["lo_power_w"],
        "rpoly_ratio_4ktr": blocks["noise"]["rpoly_ratio_4ktr"],
        "cpu_s": blocks["cpu_s"],
    }
    if blocks["mismatch"]:
        figures["tia_vos_max_mv"] = 1e3 * max(abs(m["tia"][t]["vos_v"])
                                              for m in blocks["mismatch"] for t in "iq")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
