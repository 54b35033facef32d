"""Device stress against the ratings"""

import itertools
import os
import sys

import numpy as np

from nbias import measure, netlist, rawfile

THIN_LIMIT_V = 1.98
THICK_GATE_LIMIT_V = 5.5
THICK_DRAIN_LIMIT_V = 11.0
CAPACITOR_LIMIT_V = 5.0
JUNCTION_LIMIT_V = 5.0

MOS_TERMINALS = ("d", "g", "s", "b")


def limits(model, nodes, supply):
    """Terminal pairs of one device with their limits, as (node_a, node_b, limit, what)."""
    if "fet" in model:
        terminals = dict(zip(MOS_TERMINALS, nodes))
        pairs = []
        thick = "g5v0d10v5" in model
        for first, second in itertools.combinations(MOS_TERMINALS, 2):
            if not thick:
                limit = THIN_LIMIT_V
            elif "g" in (first, second):
                limit = THICK_GATE_LIMIT_V
            else:
                limit = THICK_DRAIN_LIMIT_V
            pairs.append((terminals[first], terminals[second], limit, f"{first}{second}"))
        # Check the p-well to deep n-well junction of an NMOS whose body is not ground
        if model.startswith("sky130_fd_pr__nfet") and terminals["b"] != "0":
            pairs.append((supply, terminals["b"], JUNCTION_LIMIT_V, "dnw"))
        return pairs
    if "cap_mim" in model:
        return [(nodes[0], nodes[1], CAPACITOR_LIMIT_V, "plates")]
    if "diode" in model:
        return [(nodes[0], nodes[1], JUNCTION_LIMIT_V, "junction")]
    return []


def voltage(vectors, node, length):
    if node == "0":
        return np.zeros(length)
    return rawfile.vector(vectors, f"v({node})")


def analyse(vectors, devices, supply, scope):
    """Least margin to a rating, and the largest forward bias of an n+ to p-well junction."""
    length = len(rawfile.vector(vectors, "time"))
    margins = {}
    forward = {}
    for path, model, nodes in devices:
        if not path.startswith(scope):
            continue
        for first, second, limit, what in limits(model, nodes, supply):
            across = np.max(np.abs(voltage(vectors, first, length) - voltage(vectors, second, length)))
            margins[f"{path} {what}"] = limit - float(across)
        if model.startswith("sky130_fd_pr__nfet"):
            drain, _, source, body = nodes
            for terminal in (drain, source):
                bias = voltage(vectors, body, length) - voltage(vectors, terminal, length)
                forward[f"{path} {terminal}"] = float(np.max(bias))
    if not margins:
        raise measure.MeasureError(f"no rated device under {scope}")
    return margins, forward


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    raw_path = arguments[0] if arguments else os.path.join(folder, "stress.raw")
    deck_path = arguments[1] if len(arguments) > 1 else os.path.join(folder, "run.sp")
    print(f"reading {deck_path} and {raw_path}")
    try:
        text = open(deck_path).read()
        cells = os.path.join(os.path.dirname(deck_path), "cells.spice")
        if os.path.exists(cells):
            text = open(cells).read() + "\n" + text
        devices = netlist.flatten(text, ("sky130_fd_pr__",))
        print(f"checking {len(devices)} kit devices")
        margins, forward = analyse(rawfile.read(raw_path), devices, "vdd", "xdut.")
    except (OSError, netlist.NetlistError, rawfile.RawFileError, measure.MeasureError) as error:
        print(f"error: stress: {error}", file=sys.stderr)
        return 1
    worst_name, worst_margin = measure.worst(margins, "min")
    forward_name, forward_bias = measure.worst(forward, "max")
    print(f"least margin at {worst_name}")
    print(f"largest forward bias at {forward_name}")
    for name, value in sorted(margins.items(), key=lambda item: item[1])[:5]:
        print(f"  {name}: {1e3 * value:.0f} mV")
    print(f"margin_mv = {1e3 * worst_margin:.6g}")
    print(f"forward_mv = {1e3 * forward_bias:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
