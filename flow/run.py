#!/usr/bin/env python3
"""The power-up sequencer through the kit's stock OpenROAD flow: a sign-off command bench.

Runs the stock OpenROAD-flow-scripts Makefile on flow/cuniq_seq/config.mk (sky130hd, slow and
fast Liberty corners) and prints, from the flow's final reports and metrics:

    setup_slack_ns = X   worst max-path slack (setup, recovery, path delays) after routing
    hold_slack_ns = Y    worst min-path slack (hold, removal) after routing
    violations = N       DRC violations after detailed routing plus antenna-violating nets

Each slack is the worst over both corners, from the extracted layout with the SDC's 5%
derates. A figure that was not read is not printed: a missing tool, a failed or timed-out
flow, a missing report, a section that can't be parsed, a corner missing from the report or
two reports that disagree all end the bench with exit status 1 and a reason on stderr.

The flow's output lands in $SIGNOFF_DIR when signoff sets it, else in build/flow; its log is
flow.log there. Run from the project's root: python3 flow/run.py
"""

import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "cuniq_seq" / "config.mk"
PLATFORM = "sky130hd"
DESIGN = "cuniq_seq"
VARIANT = "base"
TOOLS = ("make", "yosys", "openroad", "klayout")  # klayout: the flow's GDS merge
THREADS = 2  # OpenROAD's -threads; make itself runs one step at a time
TIMEOUT_S = 1800  # the flow takes about 1 minute on two cores
SLACK_AGREE_NS = 0.001  # the flow's own worst slack is printed to about 6 digits
NOT_TIMED_NS = 1e6  # OpenSTA's slack where nothing is constrained is 1e30 s


class FlowError(Exception):
    """A check that did not run, or a report that could not be read."""


# parsers: text in, figures out

def corners_from_config(text):
    """The corner names of config.mk's 'export CORNERS = ...' line."""
    found = re.findall(r"^\s*export\s+CORNERS\s*[:?]?=\s*(.*?)\s*$", text, re.MULTILINE)
    if len(found) != 1 or not found[0].split():
        raise FlowError("config.mk: no single 'export CORNERS = ...' line")
    return tuple(found[0].split())


def parse_corner_slacks(text):
    """{(corner, 'setup' or 'hold'): slack in ns} from 6_finish_corners.rpt (corners.tcl)."""
    slacks = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[1] not in ("setup", "hold"):
            raise FlowError(f"corner report, line {number}: {line!r}")
        try:
            slack = float(fields[2])
        except ValueError:
            raise FlowError(f"corner report, line {number}: {line!r}") from None
        if not math.isfinite(slack) or abs(slack) >= NOT_TIMED_NS:
            raise FlowError(f"corner report, line {number}: no path is timed ({fields[2]})")
        key = (fields[0], fields[1])
        if key in slacks:
            raise FlowError(f"corner report, line {number}: {key[0]} {key[1]} twice")
        slacks[key] = slack
    return slacks


def worst_slacks(slacks, corners):
    """(setup, hold): the worst of each over the corners, all of which must be reported."""
    missing = [f"{corner} {check}" for corner in corners for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise FlowError("corner report lacks " + ", ".join(missing))
    extra = sorted({corner for corner, _ in slacks} - set(corners))
    if extra:
        raise FlowError("corner report has corners that the flow does not define: "
                        + ", ".join(extra))
    return (min(slacks[corner, "setup"] for corner in corners),
            min(slacks[corner, "hold"] for corner in corners))


def parse_metrics(text, name):
    """The flow's metrics file (JSON object) as a dict."""
    try:
        metrics = json.loads(text)
    except ValueError as error:
        raise FlowError(f"{name}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise FlowError(f"{name}: not a JSON object")
    return metrics


def metric(metrics, key, name):
    """One number from a metrics dict; a missing or non-numeric entry is an error."""
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowError(f"{name}: no number under {key}")
    return value


def count_drc_report(text):
    """Violations in the detailed router's final report (5_route_drc.rpt): empty when clean."""
    count = 0
    for number, line in enumerate(text.splitlines(), 1):
        if re.match(r"\s*violation type:", line):
            count += 1
        elif line.strip() and not re.match(r"\s*(srcs:|bbox\s*=|comment:)", line):
            raise FlowError(f"DRC report, line {number}: {line!r}")
    return count


def agree(name, counted, reported, tolerance=0.0):
    """Two readings of one figure must agree; returns the reading."""
    if abs(counted - reported) > tolerance:
        raise FlowError(f"{name}: the reports disagree ({counted} against {reported})")
    return counted


# the run's files

def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowError(f"missing report {path} ({error.strerror})") from None


def figures(reports, logs, corners):
    """The three figures from a finished run's reports and metrics folders."""
    slacks = parse_corner_slacks(read_text(Path(reports) / "6_finish_corners.rpt"))
    setup, hold = worst_slacks(slacks, corners)
    final = parse_metrics(read_text(Path(logs) / "6_report.json"), "6_report.json")
    # the flow's own worst over all corners must be the worst of the corners read
    agree("setup slack", setup, metric(final, "finish__timing__setup__ws", "6_report.json"),
          SLACK_AGREE_NS)
    agree("hold slack", hold, metric(final, "finish__timing__hold__ws", "6_report.json"),
          SLACK_AGREE_NS)
    route = parse_metrics(read_text(Path(logs) / "5_2_route.json"), "5_2_route.json")
    drc = agree("DRC violations", count_drc_report(read_text(Path(reports) / "5_route_drc.rpt")),
                metric(route, "detailedroute__route__drc_errors", "5_2_route.json"))
    antenna = metric(route, "detailedroute__antenna__violating__nets", "5_2_route.json")
    if antenna == 0 and read_text(Path(reports) / "drt_antennas.log").strip():
        raise FlowError("antenna report lists violations that the metrics do not count")
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": int(drc + antenna)}


def format_figures(found):
    return [f"setup_slack_ns = {found['setup_slack_ns']:.4f}",
            f"hold_slack_ns = {found['hold_slack_ns']:.4f}",
            f"violations = {found['violations']}"]


# the flow

def tool_paths():
    search = without_venvs(os.environ.get("PATH", ""))
    paths = {tool: shutil.which(tool, path=search) for tool in TOOLS}
    missing = [tool for tool, path in paths.items() if path is None]
    if missing:
        raise FlowError("not installed: " + ", ".join(missing))
    return paths


def flow_home():
    home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (home / "Makefile").is_file():
        raise FlowError(f"no OpenROAD-flow-scripts Makefile in {home} (set FLOW_HOME)")
    return home


def check_liberty(config_text):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise FlowError("PDK_ROOT is not set")
    for name in re.findall(r"(sky130_fd_sc_hd__\w+\.lib)", config_text):
        path = Path(pdk_root) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / name
        if not path.is_file():
            raise FlowError(f"missing Liberty {path}")


def clean(work):
    """Removes this design's earlier results, so that every figure comes from this run."""
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind / PLATFORM / DESIGN / VARIANT, ignore_errors=True)


def without_venvs(path):
    """PATH without virtual environments' folders: the flow's Python scripts need the
    machine's python3 and its PyYAML, which a project's venv first on PATH would hide."""
    return os.pathsep.join(entry for entry in path.split(os.pathsep)
                           if entry and not (Path(entry).parent / "pyvenv.cfg").is_file())


def flow_env():
    # a calling make's job server and flags stay out of the flow's own make
    env = {key: value for key, value in os.environ.items()
           if key not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES", "VIRTUAL_ENV")}
    env["PATH"] = without_venvs(env.get("PATH", ""))
    # The flow runs its scripts with PYTHON_EXE where that is set (a caller may have set it
    # for the klayout module), so it is set here to the python3 that was checked
    python = shutil.which("python3", path=env["PATH"])
    if python is None:
        raise FlowError("not installed: python3")
    check = subprocess.run([python, "-c", "import yaml"], env=env, capture_output=True)
    if check.returncode != 0:
        raise FlowError(f"the flow's {python} lacks PyYAML (Debian: python3-yaml)")
    env["PYTHON_EXE"] = python
    return env


def run_flow(home, work, tools, log):
    command = ["make", "-C", str(home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_VARIANT={VARIANT}", f"NUM_CORES={THREADS}",
               f"OPENROAD_EXE={tools['openroad']}", f"YOSYS_EXE={tools['yosys']}", "all"]
    env = flow_env()
    with open(log, "w") as out:
        out.write(" ".join(command) + "\n")
        out.flush()
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=env, start_new_session=True)
        try:
            status = process.wait(timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            try:
                process.wait(timeout=30)
            except subprocess.TimeoutExpired:
                os.killpg(process.pid, signal.SIGKILL)
                process.wait()
            raise FlowError(f"the flow took over {TIMEOUT_S} s; log: {log}") from None
    if status != 0:
        tail = "".join(Path(log).read_text().splitlines(True)[-30:])
        raise FlowError(f"the flow failed (make exit {status}); log: {log}\n{tail}")


def main():
    try:
        tools = tool_paths()
        home = flow_home()
        config_text = read_text(CONFIG)
        corners = corners_from_config(config_text)
        check_liberty(config_text)
        work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
        work.mkdir(parents=True, exist_ok=True)
        clean(work)
        start = time.monotonic()
        run_flow(home, work, tools, work / "flow.log")
        print(f"flow: finished in {time.monotonic() - start:.0f} s; log in {work / 'flow.log'}",
              file=sys.stderr)
        found = figures(work / "reports" / PLATFORM / DESIGN / VARIANT,
                        work / "logs" / PLATFORM / DESIGN / VARIANT, corners)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(format_figures(found)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
