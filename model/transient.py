"""The whole receiver's own transient for the model bench: the rx deck at the same corner.

The model bench shares no result with the rx bench, so it runs the rx deck itself, through
the corner's header and netlist, and measures it with the rx bench's measurement code.
"""

import os
import re
import subprocess

from measure import rx
from measure.wave import read, read_params

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INCLUDE = re.compile(r"^\.include\s+\$ROOT/(\S+)\s*$", re.IGNORECASE)


class SimulationError(Exception):
    """ngspice failed or left no result."""


def expand(path, root=ROOT):
    """The deck's text with every `.include $ROOT/...` file written in, itself expanded,
    and $ROOT elsewhere (the RTL's compile line) spelt out, since ngspice outside signoff
    knows no $ROOT."""
    lines = []
    with open(path) as handle:
        for line in handle:
            match = INCLUDE.match(line.strip())
            if match:
                lines.append(expand(os.path.join(root, match.group(1)), root))
            else:
                lines.append(line.replace("$ROOT", root))
    if lines and not lines[-1].endswith("\n"):
        lines[-1] += "\n"
    return "".join(lines)


def run_ngspice(deck, folder, name, timeout):
    """Run one batch ngspice deck in `folder`; fails on any error or a missing end."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    log = os.path.join(folder, f"{name}.log")
    with open(log, "w") as output:
        try:
            finished = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=output,
                                      stderr=subprocess.STDOUT, timeout=timeout)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{path}: ngspice did not finish in {timeout} s") from None
    with open(log) as handle:
        text = handle.read()
    if finished.returncode != 0 or re.search(r"^\s*Error", text, re.MULTILINE | re.IGNORECASE):
        raise SimulationError(f"{path}: ngspice failed, see {log}")
    return text


def set_params(body, params):
    """The deck's text with each NAME of `params` given a new value where a `.param` line
    assigns it (alone, or beside others as in `.param ck_duty=0.5 ck_skew=0`); each name
    must be assigned exactly once."""
    for name, value in params.items():
        assignment = re.compile(rf"^(\.param\s(?:.*\s)?){re.escape(name)}\s*=\s*(?:{{[^}}\n]*}}|[^\s{{}}]+)(?=\s|$)",
                                re.MULTILINE)
        body, count = assignment.subn(lambda match: f"{match.group(1)}{name}={value}", body)
        if count != 1:
            raise SimulationError(f"the deck assigns '{name}' in {count} .param lines, not one")
    return body


def bench_run(name, folder, header, netlist, timeout=1800, params=None, run_name=None):
    """A bench deck of benches/ at the corner of `header`, run in `folder` as `run_name`
    (the deck's name unless given), with the `.param` lines named in `params` set."""
    body = set_params(expand(os.path.join(ROOT, "benches", f"{name}.sp")), params or {})
    title, rest = body.split("\n", 1)
    deck = f"{title}\n.include {header}\n.include {netlist}\n{rest}"
    run_ngspice(deck, folder, run_name or name, timeout)


# The model's own transient opens its window at 0.55 us, before READY (0.80 us): the gain
# that the model is held to needs settled outputs, not READY, and the rx bench's drift gate
# (measure.rx) refuses a window whose outputs drift by more than 1% of the tone across it.
# From 0.55 us the nominal runs drifted by 0.50% (tt) and 0.07% (ss), and the gain moved
# under 0.05 dB from 0.35 us on (rx deck, window starts swept on 612b4d1's circuits).
RECEIVER_SETTLE = "0.55u"


def receiver_run(folder, header, netlist):
    """The rx deck at the corner of `header`, its window opened at RECEIVER_SETTLE;
    returns the rx bench's figures."""
    bench_run("rx", folder, header, netlist, params={"tsettle": RECEIVER_SETTLE})
    params = read_params(os.path.join(folder, "rx_params.txt"), rx.PARAMS)
    return rx.figures(read(os.path.join(folder, "rx.dat"), rx.COLUMNS), params)
