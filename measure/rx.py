"""Figures of the rx bench: function, gain, image rejection, fs leakage, blocker and power."""

import math
import os
import sys

import numpy as np

from . import iq, lo
from .wave import WaveformError, db20, mean, read, read_params, tone

PARAMS = ["vdd", "fs", "fw", "fb", "arf_w", "arf_b", "tsettle", "twin", "von"]
PORT = ["v(rfp)", "v(rfn)"]
OUTPUTS = ["v(oip)", "v(oin)", "v(oqp)", "v(oqn)"]
INPUTS = ["v(xdut.bip)", "v(xdut.bin)", "v(xdut.bqp)", "v(xdut.bqn)"]
GATES = [f"v(xdut.xq.lo{k})" for k in range(1, 5)]
SUPPLY = ["i(vvdd)", "i(vibias)"]

SOURCE_OHM = 100.0
DUTY_RANGE = (0.20, 0.30)
LAG_RANGE = (80.0, 100.0)
RAIL_MARGIN = 0.1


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

    # baseband tones
    i_diff = wave["v(oip)"] - wave["v(oin)"]
    q_diff = wave["v(oqp)"] - wave["v(oqn)"]
    intermediate = params["fw"] - params["fs"]
    blocker_intermediate = params["fb"] - params["fs"]
    i_tone = tone(time, i_diff, intermediate, start, stop)
    q_tone = tone(time, q_diff, intermediate, start, stop)
    i_blocker = tone(time, i_diff, blocker_intermediate, start, stop)
    available = params["arf_w"] / 2
    out["cg_db"] = db20(abs(i_tone) / available)
    out["cg_q_db"] = db20(abs(q_tone) / available)
    out["blocker_db"] = out["cg_db"] - db20(abs(i_blocker) / (params["arf_b"] / 2))
    out["irr_db"] = iq.irr_db(i_tone, q_tone)
    out["q_lag_deg"] = iq.q_lag_deg(i_tone, q_tone)
    out["gain_err_pct"] = iq.gain_error_pct(i_tone, q_tone)
    out["phase_err_deg"] = iq.phase_error_deg(i_tone, q_tone)

    # fs at the port, into the source
    port = wave["v(rfp)"] - wave["v(rfn)"]
    leak = abs(tone(time, port, params["fs"], start, stop))
    out["leak_dbm"] = 10.0 * math.log10(leak ** 2 / (2 * SOURCE_OHM) / 1e-3)

    # levels
    out["dc_i_mv"] = 1e3 * mean(time, i_diff, start, stop)
    out["dc_q_mv"] = 1e3 * mean(time, q_diff, start, stop)
    out["cm_out_i"] = mean(time, (wave["v(oip)"] + wave["v(oin)"]) / 2, start, stop)
    out["cm_out_q"] = mean(time, (wave["v(oqp)"] + wave["v(oqn)"]) / 2, start, stop)
    out["cm_in_i"] = mean(time, (wave["v(xdut.bip)"] + wave["v(xdut.bin)"]) / 2, start, stop)
    out["cm_in_q"] = mean(time, (wave["v(xdut.bqp)"] + wave["v(xdut.bqn)"]) / 2, start, stop)
    inside = (time >= start) & (time <= stop)
    out["out_min"] = min(float(np.min(wave[name][inside])) for name in OUTPUTS)
    out["out_max"] = max(float(np.max(wave[name][inside])) for name in OUTPUTS)

    # power: VDD and the IBIAS feed
    current = -sum(mean(time, wave[name], start, stop) for name in SUPPLY)
    out["power_mw"] = 1e3 * vdd * current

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
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("rx: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        params = read_params(os.path.join(folder, "rx_params.txt"), PARAMS)
        wave = read(os.path.join(folder, "rx.dat"), PORT + OUTPUTS + INPUTS + GATES + SUPPLY)
        result = figures(wave, params)
    except (WaveformError, ValueError) as error:
        print(f"rx: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
