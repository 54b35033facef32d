"""Bench figures from ngspice raw files"""

import os
import sys

import numpy as np

from nbias import measure, netlist, rawfile, supply

TARGET_V = -1.000
WAKE_BAND_V = 0.060
RELEASE_BAND_V = 0.050
REGULATE_WINDOW_S = 10e-6
POWERDOWN_WINDOW_S = 2e-6
NOLOAD_WINDOW_S = 20e-6
RELEASE_FROM_S = 1e-6


def supply_current(vectors, source="vdd"):
    """Current drawn from a bench supply, which ngspice reports as flowing into the source."""
    return -rawfile.vector(vectors, f"i({source})")


def half_supply(vectors):
    return 0.5 * float(np.max(rawfile.vector(vectors, "v(vdd)")))


def enable_edge(vectors, edge):
    time = rawfile.vector(vectors, "time")
    return measure.first_crossing(time, rawfile.vector(vectors, "v(en)"), half_supply(vectors), edge)


def regulate(vectors):
    time = rawfile.vector(vectors, "time")
    output = rawfile.vector(vectors, "v(vneg)")
    stop = float(time[-1])
    start = stop - REGULATE_WINDOW_S
    clock = rawfile.vector(vectors, "v(clk)")
    instants = measure.crossings(time, clock, half_supply(vectors), "falling")
    instants = instants[(instants >= start) & (instants <= stop)]
    if len(instants) == 0:
        raise measure.MeasureError("no clock falling edge in the regulation window")
    sampled = measure.sample_at(time, output, instants)
    return {
        "vout_mean_v": measure.time_mean(time, output, start, stop),
        "ripple_mv": 1e3 * measure.peak_to_peak(time, output, start, stop),
        "idd_ua": 1e6 * measure.time_mean(time, supply_current(vectors), start, stop),
        "vout_sampled_v": float(np.mean(sampled)),
        "vout_sampled_min_v": float(np.min(sampled)),
        "vout_sampled_max_v": float(np.max(sampled)),
    }


def wake_time(vectors, enabled):
    """Time from EN rising until the output stays within the wake-up band of the target."""
    time = rawfile.vector(vectors, "time")
    output = rawfile.vector(vectors, "v(vneg)")
    return measure.settle_time(time, output, TARGET_V, WAKE_BAND_V, enabled)


def wakeup(vectors):
    time = rawfile.vector(vectors, "time")
    output = rawfile.vector(vectors, "v(vneg)")
    enabled = enable_edge(vectors, "rising")

    # Report READY first, so a run that never settles still shows it
    report(ready_figures(vectors, enabled))

    settled = wake_time(vectors, enabled)
    after = time >= enabled + settled
    return {
        "t_wake_us": 1e6 * settled,
        "vout_low_v": float(np.min(output[after])),
        "vout_high_v": float(np.max(output[after])),
    }


def ready_figures(vectors, enabled):
    time = rawfile.vector(vectors, "time")
    ready = rawfile.vector(vectors, "v(ready)")
    rises = measure.crossings(time, ready, half_supply(vectors), "rising")
    rises = rises[rises >= enabled]
    figures = {"ready_rose": float(len(rises) > 0)}
    if len(rises):
        figures["t_ready_us"] = 1e6 * (float(rises[0]) - enabled)
    return figures


def release(vectors):
    time = rawfile.vector(vectors, "time")
    output = rawfile.vector(vectors, "v(vneg)")
    level = half_supply(vectors)
    falls = {}
    for control in ("en", "rst_n"):
        edges = measure.crossings(time, rawfile.vector(vectors, f"v({control})"), level, "falling")
        edges = edges[edges > RELEASE_FROM_S]
        if len(edges):
            falls[control] = float(edges[0])
    if not falls:
        raise measure.MeasureError("neither EN nor RST_N falls")
    control, disabled = measure.worst(falls, "min")
    clamped = measure.first_crossing(time, rawfile.vector(vectors, "v(xdut.clamp_on)"), level, "rising", after=disabled)
    phase_edges = np.concatenate([
        measure.crossings(time, rawfile.vector(vectors, f"v(xdut.{phase})"), level, edge)
        for phase in ("ph1", "ph2") for edge in ("rising", "falling")
    ])
    phase_edges = phase_edges[phase_edges < clamped]
    if len(phase_edges) == 0:
        raise measure.MeasureError("no pump phase edge before the clamp turned on")
    return {
        "t_release_us": 1e6 * measure.settle_time(time, output, 0.0, RELEASE_BAND_V, disabled),
        "released_by_reset": float(control == "rst_n"),
        "break_before_make_ns": 1e9 * (clamped - float(phase_edges.max())),
    }


def powerdown(vectors, devices):
    time = rawfile.vector(vectors, "time")
    stop = float(time[-1])
    start = stop - POWERDOWN_WINDOW_S
    total = measure.time_mean(time, supply_current(vectors), start, stop)
    figures = {"idd_na": 1e9 * total}

    # Break the current down by block, largest first
    shares = supply.shares(vectors, devices, "vdd", "xdut.", start, stop, total)
    for block, current in sorted(shares.items(), key=lambda item: -item[1]):
        figures[f"idd_{block.removeprefix('x')}_na"] = 1e9 * current
    return figures


def noload(vectors):
    time = rawfile.vector(vectors, "time")
    stop = float(time[-1])
    output = rawfile.vector(vectors, "v(vneg)")
    start = stop - NOLOAD_WINDOW_S
    return {
        "idd_ua": 1e6 * measure.time_mean(time, supply_current(vectors), start, stop),
        "vout_mean_v": measure.time_mean(time, output, start, stop),
    }


def poweron(vectors):
    output = rawfile.vector(vectors, "v(vneg)")
    return {"vneg_peak_mv": 1e3 * float(np.max(np.abs(output)))}


def comparator(vectors):
    time = rawfile.vector(vectors, "time")
    clock = rawfile.vector(vectors, "v(cmp_clk)")
    decision = rawfile.vector(vectors, "v(go)")
    level = half_supply(vectors)
    evaluations = measure.crossings(time, clock, level, "rising")
    delays = {}
    for edge in ("rising", "falling"):
        moves = measure.crossings(time, decision, level, edge)
        for instant in evaluations:
            later = moves[(moves > instant) & (moves < instant + 50e-9)]
            if len(later):
                delays.setdefault(edge, []).append(float(later[0] - instant))
    if set(delays) != {"rising", "falling"}:
        raise measure.MeasureError(f"go moved only on {sorted(delays) or 'no'} edges after an evaluation")
    worst_edge, worst_delay = measure.worst({edge: max(values) for edge, values in delays.items()}, "max")
    stop = float(time[-1])
    start = float(evaluations[0])
    return {
        "t_resolve_ns": 1e9 * worst_delay,
        "t_resolve_rising_ns": 1e9 * max(delays["rising"]),
        "t_resolve_falling_ns": 1e9 * max(delays["falling"]),
        "idd_ua": 1e6 * measure.time_mean(time, supply_current(vectors, "vcomparator"), start, stop),
    }


# Give these benches the run's devices as well
NEEDS_DEVICES = {"powerdown"}

BENCHES = {
    "regulate": regulate,
    "wakeup": wakeup,
    "release": release,
    "powerdown": powerdown,
    "noload": noload,
    "poweron": poweron,
    "comparator": comparator,
}


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(arguments):
    if len(arguments) not in (1, 2) or arguments[0] not in BENCHES:
        print(f"usage: python3 -m nbias.post {{{'|'.join(BENCHES)}}} [RAWFILE]", file=sys.stderr)
        return 2
    bench = arguments[0]
    path = arguments[1] if len(arguments) == 2 else os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{bench}.raw")
    print(f"reading {path}")
    try:
        inputs = [rawfile.read(path)]
        if bench in NEEDS_DEVICES:
            deck = os.path.join(os.path.dirname(path), "run.sp")
            print(f"reading {deck}")
            inputs.append(netlist.read_run(deck))
        figures = BENCHES[bench](*inputs)
    except (OSError, netlist.NetlistError, rawfile.RawFileError, measure.MeasureError) as error:
        print(f"error: {bench}: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
