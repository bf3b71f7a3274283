#!/usr/bin/env python3
"""Parallel-finger reduction of an extracted netlist, as a parasitic extractor's device
reduction does it.

Magic writes every finger of a multi-finger transistor as a device of its own: the drawn
quad's 16-finger switches and 8-finger inverters come out as 260 devices where the
schematic has 18, and every whole-receiver run evaluates each of them at every Newton
iteration. Fingers that share all four nets, the model, the finger width and the length
are one transistor: they are written back as one device with nf = the finger count,
w = the fingers' summed width, and the fingers' own drain and source areas and perimeters
summed (each finger's taken on the side that faces the merged device's drain). The kit's
mismatch term scales with 1/sqrt(w*l*mult) of the whole device, so one draw of the merged
device has the spread of the mean of its fingers' draws. Every other line (the wiring
capacitors, MIM units, devices that are alone) is kept as Magic wrote it.

Usage: reduce.py EXTRACTED.spice OUT.spice
"""

import sys
from collections import OrderedDict

MOS_PREFIX = "sky130_fd_pr__"
MOS_KINDS = ("nfet", "pfet")
GEOMETRY = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    """A line that the reduction can't read."""


def parse_device(line):
    """(name, [d, g, s, b], model, {param: text}) of a transistor line, or None for any
    other line."""
    tokens = line.split()
    if not tokens or tokens[0][0] not in "Xx":
        return None
    models = [k for k, token in enumerate(tokens) if token.startswith(MOS_PREFIX)]
    if len(models) != 1:
        return None
    at = models[0]
    model = tokens[at]
    if not any(kind in model for kind in MOS_KINDS):
        return None
    nets = tokens[1:at]
    if len(nets) != 4:
        raise NetlistError(f"a transistor with {len(nets)} nets: {line.strip()}")
    params = {}
    for token in tokens[at + 1:]:
        if "=" not in token:
            raise NetlistError(f"a transistor parameter without a value: {line.strip()}")
        key, value = token.split("=", 1)
        params[key.lower()] = value
    for key in ("w", "l") + GEOMETRY:
        if key not in params:
            raise NetlistError(f"a transistor without {key}: {line.strip()}")
    if any(key in params for key in ("nf", "m", "mult")):
        raise NetlistError(f"a transistor that is already a multiple: {line.strip()}")
    return tokens[0], nets, model, params


def reduce_lines(lines):
    """The netlist's lines with parallel fingers merged; returns (lines, fingers, devices)."""
    out = []
    groups = None
    fingers = 0
    devices = 0
    for line in lines:
        tokens = line.split()
        keyword = tokens[0].lower() if tokens else ""
        if keyword == ".subckt":
            if groups is not None:
                raise NetlistError("a .subckt inside a .subckt")
            groups = OrderedDict()
            out.append(line)
            continue
        if keyword == ".ends":
            if groups is None:
                raise NetlistError(".ends without .subckt")
            for index, ((nets, model, width, length), members) in enumerate(groups.items()):
                out.append(merged_line(f"XR{index}", nets, model, width, length, members))
                fingers += len(members)
                devices += 1
            groups = None
            out.append(line)
            continue
        device = parse_device(line) if groups is not None else None
        if device is None:
            out.append(line)
            continue
        _, (drain, gate, source, bulk), model, params = device
        key = ((drain, gate, source, bulk), model, params["w"], params["l"])
        flipped = ((source, gate, drain, bulk), model, params["w"], params["l"])
        if key not in groups and flipped in groups:
            # the finger faces the other way: its drain side is the group's source side
            params = dict(params, ad=params["as"], pd=params["ps"], **{"as": params["ad"], "ps": params["pd"]})
            key = flipped
        groups.setdefault(key, []).append(params)
    if groups is not None:
        raise NetlistError("a .subckt without .ends")
    return out, fingers, devices


def merged_line(name, nets, model, width, length, members):
    """One device line for the fingers in `members`."""
    count = len(members)
    sums = {key: sum(float(member[key]) for member in members) for key in GEOMETRY}
    total = float(width) * count
    text = f"{name} {' '.join(nets)} {model} w={total:.6g} l={length}"
    if count > 1:
        text += f" nf={count}"
    return text + "".join(f" {key}={sums[key]:.6g}" for key in GEOMETRY)


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.read().splitlines()
        out, fingers, devices = reduce_lines(lines)
    except (OSError, NetlistError) as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    if fingers == 0:
        print(f"reduce: {argv[1]} holds no transistor", file=sys.stderr)
        return 1
    header = f"* {fingers} transistor fingers reduced to {devices} devices by layout/reduce.py"
    with open(argv[2], "w") as handle:
        handle.write("\n".join([header] + out) + "\n")
    print(f"reduce: {fingers} fingers -> {devices} devices, {argv[2]}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
