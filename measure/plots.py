"""The datasheet's plots, drawn from one `signoff run signoff/cuniq.toml` folder.

Usage: python3 -m measure.plots RUN_FOLDER LABEL [OUT_FOLDER]

LABEL names the run in every picture (for example "CI on 1a2b3c4"). The model's curve
and Monte Carlo are solved again from the parameter files that the run's model bench
wrote (spec/model/CORNER/blocks/blocks.json), with the bench's own draw seed, so they are
that run's model; the transistor points and the LO waveforms are the run's own.
"""

import math
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from model import montecarlo  # noqa: E402
from model.bench import MC_DRAWS  # noqa: E402
from model.figures import conversion_gain_db, tone_pair  # noqa: E402
from model.receiver import from_blocks, load_blocks  # noqa: E402

from . import wave  # noqa: E402
from .datasheet import RunError, read_values, run_figures  # noqa: E402

OUT = os.path.join("doc", "plots")
CORNERS = ("tt", "ss", "ff")
COLOURS = {"tt": "tab:green", "ss": "tab:blue", "ff": "tab:red"}
F_LO = 402e6
SIZE = (6.4, 3.6)


def blocks_of(folder, corner):
    return load_blocks(os.path.join(folder, "spec", "model", corner, "blocks", "blocks.json"))


def gain_curve(receiver, offsets):
    return np.array([conversion_gain_db(tone_pair(receiver, offset)[0]) for offset in offsets])


def transistor_gain(folder, corner):
    """The rx run's gain at 2 MHz and, through its blocker figure, at 20 MHz."""
    figures = run_figures(folder, "rx", corner)
    for name in ("cg_db", "blocker_db"):
        if name not in figures:
            raise RunError(f"rx at {corner}: no figure {name}")
    return figures["cg_db"], figures["cg_db"] - figures["blocker_db"]


def plot_gain(folder, label, out):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        blocks = blocks_of(folder, corner)
        receiver = from_blocks(blocks)
        top = min(40e6, 0.9 * max(blocks["tia"]["i"]["freq"]))
        offsets = np.logspace(5, math.log10(top), 40)
        axes.semilogx(offsets / 1e6, gain_curve(receiver, offsets), color=COLOURS[corner], label=f"model, {corner}")
        at_2, at_20 = transistor_gain(folder, corner)
        axes.semilogx([2, 20], [at_2, at_20], "o", color=COLOURS[corner], label=f"transistors, {corner}")
    axes.set_xlabel("baseband frequency (MHz), tone above fs")
    axes.set_ylabel("conversion gain (dB)")
    axes.set_title(f"Conversion gain: model and extracted-quad transistor runs ({label})", fontsize=9)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "gain.png"), dpi=110)
    plt.close(figure)


def monte_carlo_irr(blocks):
    receiver = from_blocks(blocks)
    sigmas = montecarlo.sigmas_from_blocks(blocks)
    errors = montecarlo.draw_errors(sigmas, MC_DRAWS)
    return montecarlo.run(receiver, montecarlo.switch_resistances(blocks), errors)["irr_db"]


def sample_irr(values):
    """The rx image rejection of each ss mismatch sample, in sample order."""
    found = []
    for where, value, _ in values.get("image_rejection", []):
        fields = where.split()
        if len(fields) == 3 and fields[0] == "ss" and fields[1] == "sample":
            found.append((int(fields[2]), value))
    if not found:
        raise RunError("no ss samples of image_rejection in the run")
    return [value for _, value in sorted(found)]


def plot_image_rejection(folder, label, out):
    transistors = sample_irr(read_values(folder))
    model = monte_carlo_irr(blocks_of(folder, "ss"))
    figure, axes = plt.subplots(figsize=SIZE)
    bins = np.arange(math.floor(min(model.min(), min(transistors))) - 1, 80, 1.0)
    weights = np.full(len(model), len(transistors) / len(model))
    axes.hist(model, bins=bins, weights=weights, color="tab:gray", alpha=0.6,
              label=f"model, {len(model)} draws (scaled to {len(transistors)})")
    axes.plot(transistors, np.full(len(transistors), 0.3), "v", color="tab:blue",
              label=f"transistors, {len(transistors)} samples")
    axes.axvline(30, color="tab:red", linestyle="--", label="limit 30 dB")
    axes.set_xlabel("image rejection at ss, 1.3 V, 0 C (dB)")
    axes.set_ylabel("samples per dB")
    axes.set_title(f"Image rejection over mismatch ({label})", fontsize=9)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "image_rejection.png"), dpi=110)
    plt.close(figure)


def plot_lo(folder, label, out, periods=2.5):
    path = os.path.join(folder, "spec", "rx", "ss", "rx.dat")
    names = [f"v(xdut.xq.lo{n})" for n in range(1, 5)]
    data = wave.read(path, names)
    params = wave.read_params(os.path.join(folder, "spec", "rx", "ss", "rx_params.txt"), ["tsettle"])
    start = params["tsettle"]
    stop = start + periods / F_LO
    keep = (data["time"] >= start) & (data["time"] <= stop)
    if np.count_nonzero(keep) < 20:
        raise RunError(f"{path}: too few points in the plotted window")
    figure, axes = plt.subplots(figsize=SIZE)
    for n, name in enumerate(names, start=1):
        axes.plot(1e9 * (data["time"][keep] - start), data[name][keep], label=f"LO{n}")
    axes.axhline(0.78, color="k", linestyle=":", linewidth=0.8, label="switch turn-on, 0.78 V")
    axes.set_xlabel("time in the analysis window (ns)")
    axes.set_ylabel("switch gate (V)")
    axes.set_title(f"The four LO phases at ss, 1.3 V, 0 C, extracted quad ({label})", fontsize=9)
    top = max(float(np.max(data[name][keep])) for name in names)
    axes.set_ylim(-0.1, 1.3 * top)
    axes.legend(fontsize=7, loc="upper center", ncol=5)
    figure.tight_layout()
    figure.savefig(os.path.join(out, "lo_phases.png"), dpi=110)
    plt.close(figure)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not 2 <= len(argv) <= 3:
        print("usage: python3 -m measure.plots RUN_FOLDER LABEL [OUT_FOLDER]", file=sys.stderr)
        return 2
    folder, label = argv[0], argv[1]
    out = argv[2] if len(argv) == 3 else OUT
    os.makedirs(out, exist_ok=True)
    try:
        plot_gain(folder, label, out)
        plot_image_rejection(folder, label, out)
        plot_lo(folder, label, out)
    except (RunError, wave.WaveformError, OSError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
