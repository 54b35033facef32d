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

# Count a level once it is held this long
# Edges overshoot a rail-to-rail node by tens of mV for well under a nanosecond, and at
# 1.98 V any such node would then read over the 1.98 V rating. The raw peaks are
# printed too, as margin_raw_mv and forward_raw_mv.
HOLD_S = 1e-9
GRID_S = 0.05e-9
SCREEN_V = 0.3


def is_diode(path, model):
    """A kit diode instance, or a primitive diode element of the deck."""
    return "diode" in model or path.rsplit(".", 1)[-1].startswith("d")


def deep_nwells(devices):
    """Deep n-well nodes of each isolated p-well, read from its p-well to deep n-well diodes."""
    wells = {}
    for path, model, nodes in devices:
        if is_diode(path, model) and "pw2dn" in model:
            anode, cathode = nodes[:2]
            wells.setdefault(anode, set()).add(cathode)
    return wells


def limits(path, model, nodes, wells):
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
        # An isolated p-well needs a deep n-well, so one that the netlist does not give fails.
        if model.startswith("sky130_fd_pr__nfet") and terminals["b"] != "0":
            if terminals["b"] not in wells:
                raise measure.MeasureError(f"{path}: p-well {terminals['b']} has no deep n-well diode in the netlist")
            for well in sorted(wells[terminals["b"]]):
                pairs.append((well, terminals["b"], JUNCTION_LIMIT_V, f"dnw {well}"))
        return pairs
    if "cap_mim" in model:
        return [(nodes[0], nodes[1], CAPACITOR_LIMIT_V, "plates")]
    if is_diode(path, model):
        return [(nodes[0], nodes[1], JUNCTION_LIMIT_V, "junction")]
    return []


def junctions(path, model, nodes):
    """Junctions of one device that can forward-bias, as (p node, n node, name).

    NMOS n+ drain and source against their p-well, PMOS p+ drain and source against their
    n-well, and every diode from anode to cathode: the deep n-well diodes give the p-well
    to deep n-well and substrate to deep n-well junctions.
    """
    if model.startswith("sky130_fd_pr__nfet"):
        drain, _, source, body = nodes
        return [(body, drain, f"{path} {drain}"), (body, source, f"{path} {source}")]
    if model.startswith("sky130_fd_pr__pfet"):
        drain, _, source, body = nodes
        return [(drain, body, f"{path} {drain}"), (source, body, f"{path} {source}")]
    if is_diode(path, model):
        return [(nodes[0], nodes[1], f"{path} junction")]
    return []


def held_peak(time, values, hold):
    """Largest level that a waveform holds for at least the hold time."""
    from scipy.ndimage import minimum_filter1d

    if hold <= 0:
        return float(np.max(values))
    grid = np.arange(time[0], time[-1], GRID_S)
    samples = np.interp(grid, time, values)
    width = max(int(round(hold / GRID_S)), 1)
    held = minimum_filter1d(samples, size=width, origin=-(width // 2), mode="nearest")
    return float(np.max(held))


def analyse(vectors, devices, scope, hold=HOLD_S):
    """Least margin to a rating, and the largest forward bias of any junction.

    Each figure comes back twice: as the level held for the hold time, and as the raw peak.
    """
    time = rawfile.vector(vectors, "time")
    length = len(time)
    wells = deep_nwells(devices)
    margins, margins_raw, forward, forward_raw = {}, {}, {}, {}
    for path, model, nodes in devices:
        if not path.startswith(scope):
            continue
        for first, second, limit, what in limits(path, model, nodes, wells):
            across = np.abs(
                rawfile.node_voltage(vectors, first, length) - rawfile.node_voltage(vectors, second, length)
            )
            name = f"{path} {what}"
            margins_raw[name] = limit - float(np.max(across))
            margins[name] = margins_raw[name]
            if margins_raw[name] < SCREEN_V:
                margins[name] = limit - held_peak(time, across, hold)
        for anode, cathode, name in junctions(path, model, nodes):
            bias = rawfile.node_voltage(vectors, anode, length) - rawfile.node_voltage(vectors, cathode, length)
            forward_raw[name] = float(np.max(bias))
            forward[name] = held_peak(time, bias, hold) if forward_raw[name] > 0 else forward_raw[name]
    if not margins:
        raise measure.MeasureError(f"no rated device under {scope}")
    return {"margin": margins, "margin_raw": margins_raw, "forward": forward, "forward_raw": forward_raw}


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    raw_path = arguments[0] if arguments else os.path.join(folder, "stress.raw")
    deck_path = arguments[1] if len(arguments) > 1 else os.path.join(folder, "run.sp")
    print(f"reading {deck_path} and {raw_path}")
    try:
        devices = netlist.read_run(deck_path)
        print(f"checking {len(devices)} kit devices")
        wells = deep_nwells(devices)
        print(f"deep n-wells: {', '.join(f'{well} in {sorted(dnw)}' for well, dnw in sorted(wells.items())) or 'none'}")
        figures = analyse(rawfile.read(raw_path), devices, "xdut.")
    except (OSError, netlist.NetlistError, rawfile.RawFileError, measure.MeasureError) as error:
        print(f"error: stress: {error}", file=sys.stderr)
        return 1
    for kind, sense in (("margin", "min"), ("margin_raw", "min"), ("forward", "max"), ("forward_raw", "max")):
        name, value = measure.worst(figures[kind], sense)
        print(f"{kind} worst at {name}")
        ranked = sorted(figures[kind].items(), key=lambda item: item[1], reverse=(sense == "max"))
        for entry, level in ranked[:4]:
            print(f"  {entry}: {1e3 * level:.0f} mV")
        print(f"{kind}_mv = {1e3 * value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
