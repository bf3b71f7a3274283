"""Figures of the rx bench: function, gain, image rejection, fs leakage, blocker, S11 and power.

The baseband outputs are fitted with DC, a straight drift and the tones together. A window
whose outputs still drift by more than DRIFT_LIMIT of the wanted tone gives no figure:
a ramp across the window would land in the IF bin and read as an I/Q error.
"""

import math
import os
import sys

import numpy as np

from . import iq, lo
from .wave import WaveformError, db20, fit, mean, positive_mean, post_main, read, read_params, tone, whole_periods

PARAMS = ["vdd", "fs", "fw", "fi", "fb", "arf_w", "arf_i", "arf_b", "tsettle", "twin", "von"]
PORT = ["v(rfp)", "v(rfn)", "v(srcp)", "v(srcn)"]
OUTPUTS = ["v(oip)", "v(oin)", "v(oqp)", "v(oqn)"]
INPUTS = ["v(xdut.bip)", "v(xdut.bin)", "v(xdut.bqp)", "v(xdut.bqn)"]
GATES = [f"v(xdut.xq.lo{k})" for k in range(1, 5)]
SUPPLY = ["i(vvdd)", "i(vibias)"]
CLOCK = ["v(ckp_s)", "v(ckn_s)", "i(vckp)", "i(vckn)"]
COLUMNS = PORT + OUTPUTS + INPUTS + GATES + SUPPLY + CLOCK

SOURCE_OHM = 100.0
LEG_OHM = SOURCE_OHM / 2
SOURCE_TOLERANCE = 0.02
DUTY_RANGE = (0.20, 0.30)
LAG_RANGE = (80.0, 100.0)
RAIL_MARGIN = 0.1
DRIFT_LIMIT = 0.01
# The leakage row counts the differential part at the port. The common mode at fs reaches
# the antenna only through the balun's imbalance; BALUN_CMRR_DB is the rejection that the
# datasheet states for it, and leak_balun_dbm adds that share in phase, as a worst case.
BALUN_CMRR_DB = 20.0


def output_fits(wave, frequencies, start, stop):
    """Fitted tones of the differential I and Q outputs, and their drift.

    Returns ({'i': [A...], 'q': [A...]}, {'i': share, 'q': share}), the tones in the order of
    frequencies and the drift being the change of the fitted straight line across the
    window as a share of the channel's first tone.
    """
    tones = {}
    drift = {}
    for name, plus, minus in (("i", "v(oip)", "v(oin)"), ("q", "v(oqp)", "v(oqn)")):
        _, slope, fitted = fit(wave["time"], wave[plus] - wave[minus], frequencies, start, stop)
        if fitted[0] == 0:
            raise WaveformError(f"the {name} output carries no tone at the IF")
        tones[name] = fitted
        drift[name] = abs(slope) * (stop - start) / abs(fitted[0])
    return tones, drift


def reflection(impedance, reference=SOURCE_OHM):
    return (impedance - reference) / (impedance + reference)


def port_impedance(wave, frequency, amplitude, start, stop):
    """Differential impedance V/I of the RF port at one tone.

    The current is the differential one, half the difference of the two legs' currents,
    each taken across its 50 ohm source resistor from the source side (v(srcp), v(srcn))
    to the port. The source's own tone must be the one that the deck set.
    """
    time = wave["time"]
    source = tone(time, wave["v(srcp)"] - wave["v(srcn)"], frequency, start, stop)
    if abs(abs(source) - amplitude) > SOURCE_TOLERANCE * amplitude:
        raise WaveformError(
            f"source tone at {frequency:.6g} Hz is {abs(source):.4g} V, the deck set {amplitude:.4g} V")
    voltage = tone(time, wave["v(rfp)"] - wave["v(rfn)"], frequency, start, stop)
    leg_p = wave["v(srcp)"] - wave["v(rfp)"]
    leg_n = wave["v(srcn)"] - wave["v(rfn)"]
    current = tone(time, (leg_p - leg_n) / (2 * LEG_OHM), frequency, start, stop)
    if abs(current) * SOURCE_OHM < 1e-3 * amplitude:
        raise WaveformError(f"no port current at {frequency:.6g} Hz")
    return voltage / current


def clock_power(time, currents, vdd, frequency, start, stop):
    """VDD times the charge that the clock sources deliver out of their + terminals, counted
    where positive, over whole clock cycles. currents are the sources' branch currents,
    which ngspice counts into the + terminal."""
    whole_periods(frequency, start, stop)
    return vdd * sum(positive_mean(time, -current, start, stop) for current in currents)


def baseband(wave, params, start, stop):
    """Fitted IF phasors of the differential I and Q outputs, and their drift.

    Returns {'i': {freq: A}, 'q': {...}, 'drift': {'i': share, 'q': share}}.
    """
    intermediates = if_tones(params)
    tones, drift = output_fits(wave, intermediates, start, stop)
    return {"i": dict(zip(intermediates, tones["i"])), "q": dict(zip(intermediates, tones["q"])),
            "drift": drift}


def intermediate_frequency(params):
    """The IF, at which the wanted tone (fs + IF) and the image tone (fs - IF) both land."""
    intermediate = params["fw"] - params["fs"]
    if abs((params["fs"] - params["fi"]) - intermediate) > 1e-6 * intermediate:
        raise WaveformError("the image tone does not sit at fs less the IF")
    return intermediate


def if_tones(params):
    """Baseband frequencies in the run: the IF first (wanted and image share it), then the blocker's."""
    tones = [intermediate_frequency(params)]
    if params["arf_b"] > 0:
        tones.append(params["fb"] - params["fs"])
    return tones


def sequences(i_tone, q_tone):
    """Wanted and image parts of the I/Q pair at the IF: Q lags I on the wanted tone."""
    return (i_tone + 1j * q_tone) / 2, (i_tone - 1j * q_tone) / 2


def check_drift(drift):
    worst = max(drift.values())
    if worst > DRIFT_LIMIT:
        raise WaveformError(
            f"outputs drift by {100 * worst:.2f}% of the tone across the window "
            f"(limit {100 * DRIFT_LIMIT:.0f}%): not settled")


def figures(wave, params):
    """Every figure of the run, as an ordered dict of name to value."""
    vdd = params["vdd"]
    start = params["tsettle"]
    stop = start + params["twin"]
    time = wave["time"]
    out = {}

    # LO phases
    period = 1.0 / params["fs"]
    cycles = round(params["fs"] * params["twin"])
    duties = []
    toggled = True
    for k, gate in enumerate(GATES, start=1):
        duties.append(lo.duty(time, wave[gate], vdd / 2, start, stop))
        out[f"lo{k}_duty"] = duties[-1]
        count = lo.toggles(time, wave[gate], vdd / 2, start, stop)
        toggled &= abs(count - cycles) <= 1
    overlaps = [lo.longest_overlap(time, wave[GATES[k]], wave[GATES[(k + 1) % 4]], params["von"], start, stop)
                for k in range(4)]
    out["overlap_ps"] = max(overlaps) * 1e12
    phases = np.array([wave[gate] for gate in GATES])
    out["gap_pct"] = 100.0 * lo.largest_gap(time, phases, vdd / 2, start, stop) / period
    width_err, centre_err = lo.iq_timing_errors(time, [wave[gate] for gate in GATES], params["von"],
                                                start, stop, period)
    out["lo_width_err_pct"] = width_err
    out["lo_centre_err_deg"] = centre_err

    # baseband tones, settled windows only
    band = baseband(wave, params, start, stop)
    out["drift_i_pct"] = 100 * band["drift"]["i"]
    out["drift_q_pct"] = 100 * band["drift"]["q"]
    check_drift(band["drift"])
    intermediate = params["fw"] - params["fs"]
    i_tone = band["i"][intermediate]
    q_tone = band["q"][intermediate]
    if params["arf_w"] <= 0:
        raise WaveformError("the rx run needs the wanted tone")
    available = params["arf_w"] / 2
    out["cg_db"] = db20(abs(i_tone) / available)
    out["cg_q_db"] = db20(abs(q_tone) / available)
    if params["arf_b"] > 0:
        i_blocker = band["i"][params["fb"] - params["fs"]]
        out["blocker_db"] = out["cg_db"] - db20(abs(i_blocker) / (params["arf_b"] / 2))
    out["irr_db"] = iq.irr_db(i_tone, q_tone)
    out["q_lag_deg"] = iq.q_lag_deg(i_tone, q_tone)
    out["gain_err_pct"] = iq.gain_error_pct(i_tone, q_tone)
    out["phase_err_deg"] = iq.phase_error_deg(i_tone, q_tone)

    # fs at the port, into the source, and the port's common mode at fs and 2fs
    port_tones = [params["fs"], params["fw"]] + ([params["fb"]] if params["arf_b"] > 0 else [])
    _, _, port = fit(time, wave["v(rfp)"] - wave["v(rfn)"], port_tones, start, stop)
    out["leak_dbm"] = 10.0 * math.log10(abs(port[0]) ** 2 / (2 * SOURCE_OHM) / 1e-3)
    common_wave = (wave["v(rfp)"] + wave["v(rfn)"]) / 2
    _, _, common = fit(time, common_wave, [params["fs"], 2 * params["fs"], 4 * params["fs"]], start, stop)
    out["rf_cm_fs_mv"] = 1e3 * abs(common[0])
    out["rf_cm_2fs_mv"] = 1e3 * abs(common[1])
    out["rf_cm_4fs_mv"] = 1e3 * abs(common[2])
    inside = (time >= start) & (time <= stop)
    out["rf_cm_pp_mv"] = 1e3 * float(np.ptp(common_wave[inside]))
    through_balun = abs(port[0]) + abs(common[0]) * 10 ** (-BALUN_CMRR_DB / 20)
    out["leak_balun_dbm"] = 10.0 * math.log10(through_balun ** 2 / (2 * SOURCE_OHM) / 1e-3)

    # S11 at the wanted tone, where the receiver listens
    impedance = port_impedance(wave, params["fw"], params["arf_w"], start, stop)
    out["s11_db"] = db20(abs(reflection(impedance)))
    out["zin_re"] = impedance.real
    out["zin_im"] = impedance.imag

    # levels
    i_diff = wave["v(oip)"] - wave["v(oin)"]
    q_diff = wave["v(oqp)"] - wave["v(oqn)"]
    out["dc_i_mv"] = 1e3 * mean(time, i_diff, start, stop)
    out["dc_q_mv"] = 1e3 * mean(time, q_diff, start, stop)
    out["cm_out_i"] = mean(time, (wave["v(oip)"] + wave["v(oin)"]) / 2, start, stop)
    out["cm_out_q"] = mean(time, (wave["v(oqp)"] + wave["v(oqn)"]) / 2, start, stop)
    out["cm_in_i"] = mean(time, (wave["v(xdut.bip)"] + wave["v(xdut.bin)"]) / 2, start, stop)
    out["cm_in_q"] = mean(time, (wave["v(xdut.bqp)"] + wave["v(xdut.bqn)"]) / 2, start, stop)
    out["out_min"] = min(float(np.min(wave[name][inside])) for name in OUTPUTS)
    out["out_max"] = max(float(np.max(wave[name][inside])) for name in OUTPUTS)

    # power: VDD and the IBIAS feed. The clock apart: the charge that the two bench clock
    # sources deliver out of their + terminals over whole cycles, times VDD, which is what a
    # driver of the CKP and CKN pins takes from its rail when none of the charge that the
    # pins push back returns to it. The sources' net energy is printed too.
    current = -sum(mean(time, wave[name], start, stop) for name in SUPPLY)
    out["power_mw"] = 1e3 * vdd * current
    out["clock_mw"] = 1e3 * clock_power(time, [wave["i(vckp)"], wave["i(vckn)"]], vdd, 2 * params["fs"],
                                        start, stop)
    out["clock_net_mw"] = -1e3 * sum(mean(time, wave[source] * wave[branch], start, stop)
                                     for source, branch in (("v(ckp_s)", "i(vckp)"), ("v(ckn_s)", "i(vckn)")))

    works = (
        toggled
        and all(DUTY_RANGE[0] <= value <= DUTY_RANGE[1] for value in duties)
        and out["overlap_ps"] == 0.0
        and LAG_RANGE[0] <= out["q_lag_deg"] <= LAG_RANGE[1]
        and out["cg_db"] >= 0.0 and out["cg_q_db"] >= 0.0
        and out["out_min"] >= RAIL_MARGIN and out["out_max"] <= vdd - RAIL_MARGIN
    )
    out["function"] = 1 if works else 0
    return out


def main():
    def compute(folder):
        params = read_params(os.path.join(folder, "rx_params.txt"), PARAMS)
        return figures(read(os.path.join(folder, "rx.dat"), COLUMNS), params)
    return post_main("rx", compute)


if __name__ == "__main__":
    sys.exit(main())
