"""The model bench: block simulations at the corner, the model's figures, and the rx deck's
own transient for the conversion gain that the model is held to.

At a nominal corner it runs the block decks with a few fixed-seed mismatch draws of their
own (for the Monte Carlo sigmas), the model, the clock sweep and the transient. In a
mismatch sample of the configuration the block decks draw that sample, and the model
gives that sample's figures; no transient is run there. Figures are printed as
'name = value'; anything that fails prints nothing on stdout and exits non-zero.
"""

import math
import os
import sys

import numpy as np

from measure.wave import WaveformError, post_main

from . import blocks as block_runs
from . import clock, montecarlo, noise
from .figures import corner_figures, port_offset_ratio
from .receiver import ParameterError, from_blocks
from .transient import SimulationError, receiver_run

# The receiver's stated clock tolerance: CKP's high share of the 804 MHz period within
# 0.5 +/- CLOCK_DUTY_ERROR and CKN's edges within CLOCK_SKEW_S of CKP's. The skew is half
# of what the model allows at ss (clock_skew_reach_ps); the duty is a quarter of its reach
# (clock_duty_reach_pct), so that the pulse-width difference that it adds (about 4.4% per
# 1% of duty) leaves the lo bench within the I/Q budget's 3% in every sample.
CLOCK_DUTY_ERROR = 0.0025
CLOCK_SKEW_S = 8e-12
MC_DRAWS = 2000


def environment():
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ParameterError(f"not set: {' '.join(missing)}")
    return {name[8:].lower(): os.environ[name] for name in names}, os.environ.get("SIGNOFF_SEED", "")


def model_figures(parameters):
    """The model's figures at the corner of one block run."""
    receiver = from_blocks(parameters)
    out = {f"model_{name}": value for name, value in corner_figures(receiver).items()
           if name != "leak_dbm" or math.isfinite(value)}
    out["switch_offset_i_uv"] = 1e6 * receiver.switch_offset[0]
    out["switch_offset_q_uv"] = 1e6 * receiver.switch_offset[1]
    tia_noise = [float(np.interp(2e6, parameters["noise"]["freq"], parameters["noise"]["tia_out_v2_hz"]))] * 2
    out["nf_db"], parts = noise.noise_figure_db(receiver, tia_noise, float(parameters["temp"]))
    for name, share in parts.items():
        out[f"nf_share_{name}"] = share
    out["rpoly_noise_ratio"] = float(parameters["noise"]["rpoly_ratio_4ktr"])
    return receiver, out


def statistics(receiver, parameters):
    """Monte Carlo over fixed-seed draws, the clock sweep and the stated clock tolerance."""
    out = {}
    sigmas = montecarlo.sigmas_from_blocks(parameters)
    out["sigma_ron_pct"] = 100 * sigmas.ron
    out["sigma_width_ps"] = 1e12 * sigmas.width
    out["sigma_centre_ps"] = 1e12 * sigmas.centre
    out["sigma_tia_y_pct"] = 100 * sigmas.tia_y
    out["sigma_tia_z_pct"] = 100 * sigmas.tia_z
    out["sigma_tia_vos_mv"] = 1e3 * sigmas.offset
    out["sigma_switch_offset_uv"] = 1e6 * sigmas.switch_offset
    r_switch = montecarlo.switch_resistances(parameters)
    errors = montecarlo.draw_errors(sigmas, MC_DRAWS)
    result = montecarlo.run(receiver, r_switch, errors)
    first = {name: values[:clock.SAMPLES] for name, values in result.items()}
    out["mc16_irr_db"] = float(np.min(first["irr_db"]))
    out["mc16_irr_direct_db"] = float(np.min(first["irr_direct_db"]))
    out["mc16_leak_dbm"] = float(np.max(first["leak_dbm"]))
    out["mc_irr_p1_db"] = float(np.percentile(result["irr_db"], 1))
    out["mc_irr_direct_p1_db"] = float(np.percentile(result["irr_direct_db"], 1))
    out["mc_leak_p99_dbm"] = float(np.percentile(result["leak_dbm"], 99))
    out["mc_gain_err_sigma_pct"] = float(np.std(result["gain_err_pct"]))
    out["mc_phase_err_sigma_deg"] = float(np.std(result["phase_err_deg"]))

    sixteen = tuple(array[:clock.SAMPLES] for array in errors)
    out["clock_duty_reach_pct"] = 100 * clock.reach(receiver, r_switch, sixteen, "duty", 0.05)
    out["clock_skew_reach_ps"] = 1e12 * clock.reach(receiver, r_switch, sixteen, "skew", 100e-12)
    out["irr_clock_tol_db"] = clock.box_worst(receiver, r_switch, sixteen, CLOCK_DUTY_ERROR, CLOCK_SKEW_S)
    return out


ERRORS = (ParameterError, block_runs.BlockError, SimulationError, WaveformError, ValueError, KeyError, TypeError)


def compute(folder):
    env, seed = environment()
    sample = bool(seed)
    parameters = block_runs.run(os.path.join(folder, "blocks"), env["header"], env["netlist"],
                                env["vdd"], env["temp"], env["corner"],
                                seeds=() if sample else block_runs.SEEDS)
    receiver, out = model_figures(parameters)
    if sample:
        # a sample's offsets put a tone at fs; model_figures leaves out only a leakage of
        # exactly nothing
        if "model_leak_dbm" not in out:
            raise ValueError("the sample's leakage at fs is not finite")
        return out
    out.update(statistics(receiver, parameters))
    with_offset = receiver.copy()
    with_offset.tia = [receiver.tia[0].scaled(1.0, 1.0, 1e-3), receiver.tia[1].scaled(1.0, 1.0, 0.0)]
    with_offset.switch_offset[:] = 0.0
    out["port_per_tia_offset"] = port_offset_ratio(with_offset)
    transistors = receiver_run(os.path.join(folder, "rx"), env["header"], env["netlist"])
    out["cg_tr_db"] = transistors["cg_db"]
    out["irr_tr_db"] = transistors["irr_db"]
    out["blocker_tr_db"] = transistors["blocker_db"]
    out["s11_tr_db"] = transistors["s11_db"]
    out["drift_tr_pct"] = max(transistors["drift_i_pct"], transistors["drift_q_pct"])
    out["cg_error_db"] = abs(out["model_cg_db"] - out["cg_tr_db"])
    return out


def main():
    return post_main("model", compute, ERRORS)


if __name__ == "__main__":
    sys.exit(main())
