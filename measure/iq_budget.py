"""I/Q error budget from the post logs of an rx mismatch run.

Usage: python3 -m measure.iq_budget RUN_FOLDER [TIA_RUN_FOLDER] > doc/iq_budget.rst

RUN_FOLDER holds the rx bench's sample folders at ss (ss_sample_N/post.log), as
`signoff sim signoff/cuniq.toml rx --corner ss --samples 16 --out DIR` writes them under
DIR/spec/rx. For each sample the receiver's gain and phase errors are set against what
the switch-gate pulses alone account for (their widths and centres at the turn-on
level); what is left is the share of the switches and the TIAs. TIA_RUN_FOLDER, where
given, holds the tia bench's samples (DIR/spec/tia), whose I-minus-Q difference of the
closed-loop transimpedance at 2 MHz is the TIAs' share measured apart.
"""

import glob
import math
import os
import re
import sys

import numpy as np

from .wave import WaveformError

LINE = re.compile(r"^(\w+)\s*=\s*(\S+)$")


def read_log(path):
    values = {}
    with open(path) as handle:
        for line in handle:
            match = LINE.match(line.strip())
            if match:
                try:
                    values[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
    return values


def samples(folder, names, log="post.log", corner="ss"):
    """One dict a sample, in sample order; every sample must carry every name.

    A bench with a post script prints its figures in post.log, a plain deck in run.log.
    Only the samples of the given corner count.
    """
    paths = glob.glob(os.path.join(folder, f"{corner}_sample_*", log))
    if not paths:
        raise WaveformError(f"{folder}: no sample logs")
    paths.sort(key=lambda path: int(re.search(r"_sample_(\d+)", path).group(1)))
    rows = []
    for path in paths:
        values = read_log(path)
        missing = [name for name in names if name not in values]
        if missing:
            raise WaveformError(f"{path}: no {' '.join(missing)}")
        rows.append(values)
    return rows


def sigma(values):
    return float(np.std(values, ddof=1))


def slope(x, y):
    """Least-squares slope of y on x through the means, and the correlation."""
    x = np.asarray(x)
    y = np.asarray(y)
    dx = x - x.mean()
    dy = y - y.mean()
    fit = float(np.sum(dx * dy) / np.sum(dx * dx))
    correlation = float(np.sum(dx * dy) / math.sqrt(np.sum(dx * dx) * np.sum(dy * dy)))
    return fit, correlation


def table(rx_folder, tia_folder=None):
    names = ["gain_err_pct", "phase_err_deg", "lo_width_err_pct", "lo_centre_err_deg", "irr_db"]
    rows = samples(rx_folder, names)
    column = {name: [row[name] for row in rows] for name in names}
    gain_on_width, gain_corr = slope(column["lo_width_err_pct"], column["gain_err_pct"])
    phase_on_centre, phase_corr = slope(column["lo_centre_err_deg"], column["phase_err_deg"])
    lines = []
    lines.append(f"From {len(rows)} samples of the rx bench; worst image rejection "
                 f"{min(column['irr_db']):.1f} dB, median {float(np.median(column['irr_db'])):.1f} dB.")
    lines.append("")
    lines.append(".. list-table::")
    lines.append("   :header-rows: 1")
    lines.append("")
    lines.append("   * - contributor")
    lines.append("     - gain error sigma (%)")
    lines.append("     - phase error sigma (deg)")
    lines.append("     - how it was taken")
    lines.append("   * - whole receiver")
    lines.append(f"     - {sigma(column['gain_err_pct']):.2f}")
    lines.append(f"     - {sigma(column['phase_err_deg']):.2f}")
    lines.append("     - I against Q on the wanted tone, fitted with DC and drift")
    lines.append("   * - LO pulse widths and centres")
    lines.append(f"     - {sigma(column['lo_width_err_pct']):.2f} (width)")
    lines.append(f"     - {sigma(column['lo_centre_err_deg']):.2f} (centre)")
    lines.append("     - Q's pulses against I's at the switch turn-on level, from the switch gates")
    residual_gain = np.array(column["gain_err_pct"]) - gain_on_width * np.array(column["lo_width_err_pct"])
    residual_phase = np.array(column["phase_err_deg"]) - phase_on_centre * np.array(column["lo_centre_err_deg"])
    lines.append("   * - switches and TIAs (what the pulses leave)")
    lines.append(f"     - {sigma(residual_gain):.2f}")
    lines.append(f"     - {sigma(residual_phase):.2f}")
    lines.append("     - the receiver's error less its fitted share on the pulse figures")
    if tia_folder:
        tia = samples(tia_folder, ["dtf2m_pct", "dtf2m_deg"], log="run.log")
        lines.append("   * - TIAs alone (tia bench)")
        lines.append(f"     - {sigma([row['dtf2m_pct'] for row in tia]):.2f}")
        lines.append(f"     - {sigma([row['dtf2m_deg'] for row in tia]):.2f}")
        lines.append("     - I-minus-Q closed-loop transimpedance at 2 MHz, both TIAs on one bias branch")
    lines.append("")
    lines.append(f"Gain error against width error: slope {gain_on_width:.2f}, correlation {gain_corr:.2f}. "
                 f"Phase error against centre error: slope {phase_on_centre:.2f}, correlation {phase_corr:.2f}.")
    return "\n".join(lines)


def main():
    if len(sys.argv) not in (2, 3):
        print(__doc__.strip().splitlines()[2], file=sys.stderr)
        return 2
    try:
        print(table(*sys.argv[1:]))
    except (WaveformError, OSError, ValueError, ZeroDivisionError) as error:
        print(f"iq_budget: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
