"""The sequencer's logic bench: compile the RTL and its self-checking bench with Icarus, run
it, and print what it found as sign-off figures.

Run from the project's root as `python3 benches/logic/run.py`; sign-off runs it once as the
command bench `logic` (no corner bears on an RTL simulation). It works in $SIGNOFF_DIR when
that is set, else in build/logic. It exits non-zero, printing no figures, when a tool is
missing, the compile or the simulation fails or times out, or the bench's report can't be
read.
"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
SOURCES = [ROOT / "rtl" / "cuniq_seq.sv", ROOT / "benches" / "logic" / "tb_cuniq_seq.sv"]
TOP = "tb_cuniq_seq"
# the bench simulates about 0.23 ms of a 24 MHz clock, which takes well under a second
TIMEOUT_S = 300

# every count that the bench reports; failures is the one that the sign-off judges
FIGURES = ("checks", "ready_rises", "short_pulses", "short_pulses_never_sampled",
           "en_falls_mid_count", "resets_mid_sequence", "en_rises_in_reset", "failures")

_LINE = re.compile(r"^(\w+) = (\S+)\s*$")


class BenchError(RuntimeError):
    """The bench did not run to its report."""


def parse_report(text):
    """The bench's counts from its printed report, as a dict of ints.

    Every name in FIGURES must appear exactly once as "name = N" with N a whole number
    of at least zero, and the simulation must have reached $finish.
    """
    found = {}
    for line in text.splitlines():
        match = _LINE.match(line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        name, value = match.groups()
        if name in found:
            raise BenchError(f"'{name}' is reported twice")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"'{name} = {value}' is not a count")
        found[name] = int(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError("the report lacks " + ", ".join(missing))
    if "$finish called" not in text:
        raise BenchError("the simulation did not reach $finish")
    return found


def run(workdir):
    """Compile and simulate in workdir; the bench's counts."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not installed")
    for source in SOURCES:
        if not source.is_file():
            raise BenchError(f"{source} is missing")
    workdir.mkdir(parents=True, exist_ok=True)
    image = workdir / "tb_cuniq_seq.vvp"
    compile_cmd = ["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", str(image)]
    compile_cmd += [str(source) for source in SOURCES]
    done = subprocess.run(compile_cmd, capture_output=True, text=True, timeout=TIMEOUT_S)
    (workdir / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError("iverilog failed:\n" + done.stderr)
    try:
        done = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True,
                              timeout=TIMEOUT_S, cwd=workdir)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"vvp ran past {TIMEOUT_S} s") from error
    (workdir / "sim.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise BenchError(f"vvp exited with {done.returncode}:\n" + done.stderr)
    return parse_report(done.stdout), done.stdout


def main():
    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    try:
        counts, log = run(workdir)
    except (BenchError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic bench: {error}", file=sys.stderr)
        return 1
    for line in log.splitlines():
        if line.startswith("FAIL"):
            print(line)
    for name in FIGURES:
        print(f"{name} = {counts[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
