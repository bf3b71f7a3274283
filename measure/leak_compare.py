"""The model's fs leakage beside the transistors' in each mismatch sample of a sign-off run.

Benches share no results inside signoff, so the model bench (model_leak_dbm in
spec/model/ss_sample_K/command.log) and the rx bench (leak_dbm in
spec/rx/ss_sample_K/post.log) are read back from the run's folder:

    python3 -m measure.leak_compare RUN_FOLDER

Every line of either log must read 'name = number'. A missing sample, a missing or
repeated figure, a garbled line or a value that is not finite stops it with no table.
"""

import math
import os
import re
import sys

SAMPLES = 16
CORNER = "ss"
LINE = re.compile(r"^([A-Za-z_][\w.]*) = (\S+)$")
MODEL = ("model", "command.log", "model_leak_dbm")
TRANSISTORS = ("rx", "post.log", "leak_dbm")


class CompareError(Exception):
    """A log is missing, garbled, or lacks the figure."""


def read_figures(path):
    """The 'name = number' lines of a bench's log, each name once, each value finite."""
    if not os.path.isfile(path):
        raise CompareError(f"{path}: no such file")
    values = {}
    with open(path, errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            text = line.strip()
            if not text:
                continue
            match = LINE.match(text)
            if not match:
                raise CompareError(f"{path}:{number}: not 'name = number': {text}")
            name, value = match.groups()
            try:
                value = float(value)
            except ValueError:
                raise CompareError(f"{path}:{number}: {name} is not a number: {match.group(2)}") from None
            if not math.isfinite(value):
                raise CompareError(f"{path}:{number}: {name} is not finite")
            if name in values:
                raise CompareError(f"{path}:{number}: {name} given twice")
            values[name] = value
    return values


def sample_figure(run, sample, bench, corner=CORNER):
    folder, log, name = bench
    path = os.path.join(run, "spec", folder, f"{corner}_sample_{sample}", log)
    values = read_figures(path)
    if name not in values:
        raise CompareError(f"{path}: no {name}")
    return values[name]


def compare(run, samples=SAMPLES, corner=CORNER):
    """Rows (sample, model dBm, transistors dBm, model less transistors in dB)."""
    if not os.path.isdir(run):
        raise CompareError(f"{run}: no such folder")
    rows = []
    for sample in range(1, samples + 1):
        model = sample_figure(run, sample, MODEL, corner)
        transistors = sample_figure(run, sample, TRANSISTORS, corner)
        rows.append((sample, model, transistors, model - transistors))
    return rows


def worst(rows):
    """The row whose difference is largest in size; the first of equals."""
    return max(rows, key=lambda row: (abs(row[3]), -row[0]))


def report(rows):
    lines = ["| sample | model (dBm) | transistors (dBm) | difference (dB) |", "|---|---|---|---|"]
    for sample, model, transistors, difference in rows:
        lines.append(f"| {sample} | {model:.2f} | {transistors:.2f} | {difference:+.2f} |")
    sample, _, _, difference = worst(rows)
    lines.append("")
    lines.append(f"leak_worst_difference_db = {difference:.6g}")
    lines.append(f"leak_worst_difference_sample = {sample}")
    return "\n".join(lines)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m measure.leak_compare RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        rows = compare(argv[0])
    except CompareError as error:
        print(f"leak_compare: {error}", file=sys.stderr)
        return 1
    print(report(rows))
    return 0


if __name__ == "__main__":
    sys.exit(main())
