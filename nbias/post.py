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
# Judge a power-on run only where the supply starts below this share of its final level
POWERON_START_SHARE = 0.1
# Read a decision only where the run lasts this long after its evaluation
COMPARATOR_SPAN_MIN_S = 40e-9
# Read the input of a divider-fed evaluation this long before the comparator clock rises
COMPARATOR_LEAD_S = 2e-9
# Read the kick of an evaluation this long after the comparator clock rises
COMPARATOR_KICK_S = 2e-9
# Ask an input at least this far from zero for an expected decision
COMPARATOR_OVERDRIVE_MIN_V = 0.25e-3
# Read go as a decision only beyond these fractions of the supply
COMPARATOR_HIGH = 0.8
COMPARATOR_LOW = 0.2
LOADSTEP_A = 1e-6
LOADSTEP_DROOP_S = 0.5e-6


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

    # Sample at each comparator clock rising edge
    # In hold the comparator decides on every fourth CLK cycle only, at the CLK falling edges
    # where its clock rises.
    clock = rawfile.vector(vectors, "v(xdut.cmp_clk)")
    instants = measure.crossings(time, clock, half_supply(vectors), "rising")
    instants = instants[(instants >= start) & (instants <= stop)]
    if len(instants) == 0:
        raise measure.MeasureError("no comparator clock edge in the regulation window")
    sampled = measure.sample_at(time, output, instants)
    return {
        "vout_mean_v": measure.time_mean(time, output, start, stop),
        "ripple_mv": 1e3 * measure.peak_to_peak(time, output, start, stop),
        "idd_ua": 1e6 * measure.time_mean(time, supply_current(vectors), start, stop),
        "vout_sampled_v": float(np.mean(sampled)),
        "vout_sampled_min_v": float(np.min(sampled)),
        "vout_sampled_max_v": float(np.max(sampled)),
        "decisions": float(len(instants)),
    }


def wake_time(vectors, enabled):
    """Time from EN rising until the output stays within the wake-up band of the target."""
    time = rawfile.vector(vectors, "time")
    output = rawfile.vector(vectors, "v(vneg)")
    return measure.settle_time(time, output, TARGET_V, WAKE_BAND_V, enabled)


def wakeup(vectors):
    time = rawfile.vector(vectors, "time")
    output = rawfile.vector(vectors, "v(vneg)")

    # Time the wake from the last EN rising edge
    # A run that drops EN in the middle of a release wakes again from its second edge.
    rises = measure.crossings(time, rawfile.vector(vectors, "v(en)"), half_supply(vectors), "rising")
    if len(rises) == 0:
        raise measure.MeasureError("EN never rises")
    enabled = float(rises[-1])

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


def loadstep(vectors):
    """Output excursion from the target while the sink steps from 0 to 1 uA in hold."""
    time = rawfile.vector(vectors, "time")
    output = rawfile.vector(vectors, "v(vneg)")
    sink = rawfile.vector(vectors, "i(@istep[current])")
    level = half_supply(vectors)
    steps = measure.crossings(time, sink, 0.5 * LOADSTEP_A, "rising")
    if len(steps) == 0:
        raise measure.MeasureError("the sink never steps")
    start = float(steps[0])
    stop = float(time[-1])

    # Require READY and hold through every step
    # A run whose generator never entered hold, or left it, would judge another mode.
    inside = time >= start
    for signal in ("v(ready)", "v(xdut.hold)"):
        if np.any(rawfile.vector(vectors, signal)[inside] < level):
            raise measure.MeasureError(f"{signal} is not high from the first step on")

    _, cut = measure.window(time, output, start, stop)
    droops = [
        float(np.max(measure.window(time, output, float(step), min(float(step) + LOADSTEP_DROOP_S, stop))[1])
              - np.interp(step, time, output))
        for step in steps
    ]
    return {
        "steps": float(len(steps)),
        "vneg_low_v": float(cut.min()),
        "vneg_high_v": float(cut.max()),
        "excursion_mv": 1e3 * float(np.max(np.abs(cut - TARGET_V))),
        "droop_mv": 1e3 * max(droops),
    }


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
    supply = rawfile.vector(vectors, "v(vdd)")
    final = float(np.max(supply))
    if supply[0] > POWERON_START_SHARE * final:
        raise measure.MeasureError(f"the supply starts at {supply[0]:.3g} V of {final:.3g} V: no ramp to judge")
    peak = int(np.argmax(np.abs(output)))
    return {
        "vneg_peak_mv": 1e3 * float(abs(output[peak])),
        "vneg_peak_signed_mv": 1e3 * float(output[peak]),
        "vdd_at_peak_v": float(supply[peak]),
    }


def comparator_decisions(time, clock, decision, inputs, supply, lead=0.0):
    """Each evaluation's expected and read decision and its resolve time.

    An evaluation starts at a rising edge of the comparator clock and ends at the next one,
    or at the end of the run. go high asks for a pump cycle, which is right while the input
    (vfb - vzero) is above zero lead seconds before the evaluation starts. Returns a list of dicts with
    start, span, overdrive, kick, expected, read, wrong and delay; kick is how far the input
    moves from then until COMPARATOR_KICK_S after the start. A wrong or missing decision has
    the whole span as its delay, and a right one that go already held has no delay.
    """
    level = 0.5 * supply
    starts = measure.crossings(time, clock, level, "rising")
    if len(starts) == 0:
        raise measure.MeasureError("the comparator clock never rises")
    ends = np.append(starts[1:], time[-1])
    if ends[-1] - starts[-1] < COMPARATOR_SPAN_MIN_S:
        raise measure.MeasureError(
            f"the run ends {1e9 * (ends[-1] - starts[-1]):.3g} ns after the last evaluation, "
            f"too soon to read its decision"
        )
    overdrives = measure.sample_at(time, inputs, starts - lead)
    kicks = measure.sample_at(time, inputs, starts + COMPARATOR_KICK_S) - overdrives
    before = measure.sample_at(time, decision, starts)
    after = measure.sample_at(time, decision, ends)
    rising = measure.crossings(time, decision, level, "rising")
    falling = measure.crossings(time, decision, level, "falling")
    evaluations = []
    for start, end, overdrive, kick, was, read_level in zip(starts, ends, overdrives, kicks, before, after):
        if abs(overdrive) < COMPARATOR_OVERDRIVE_MIN_V:
            raise measure.MeasureError(
                f"input {1e3 * overdrive:.3g} mV at the evaluation at {1e9 * start:.4g} ns: "
                f"too close to zero for an expected decision"
            )
        expected = bool(overdrive > 0)
        # Read go at the evaluation's end
        if read_level > COMPARATOR_HIGH * supply:
            read = True
        elif read_level < COMPARATOR_LOW * supply:
            read = False
        else:
            read = None
        wrong = read is not expected
        delay = None
        if wrong:
            delay = float(end - start)
        else:
            # Time the last move of go into the expected level
            moves = rising if expected else falling
            moves = moves[(moves > start) & (moves <= end)]
            if len(moves):
                delay = float(moves[-1] - start)
            elif bool(was > level) != expected:
                raise measure.MeasureError(f"go reached its level after {1e9 * start:.4g} ns without a crossing")
        evaluations.append({
            "start": float(start),
            "span": float(end - start),
            "overdrive": float(overdrive),
            "kick": float(kick),
            "expected": expected,
            "read": read,
            "wrong": wrong,
            "delay": delay,
        })
    return evaluations


def back_to_back(evaluations):
    """Start and end of the longest run of evaluations one shortest span apart."""
    shortest = min(evaluation["span"] for evaluation in evaluations)
    runs, current = [], []
    for evaluation in evaluations:
        if evaluation["span"] <= 1.5 * shortest:
            current.append(evaluation)
            continue
        if current:
            runs.append(current)
        current = []
    if current:
        runs.append(current)
    if not runs:
        raise measure.MeasureError("no back-to-back decisions")
    longest = max(runs, key=len)
    return longest[0]["start"], longest[-1]["start"] + longest[-1]["span"]


def comparator(vectors, lead=0.0):
    time = rawfile.vector(vectors, "time")
    clock = rawfile.vector(vectors, "v(cmp_clk)")
    decision = rawfile.vector(vectors, "v(go)")
    inputs = rawfile.vector(vectors, "v(vfb)") - rawfile.vector(vectors, "v(vzero)")
    supply = 2 * half_supply(vectors)
    evaluations = comparator_decisions(time, clock, decision, inputs, supply, lead)

    # List every evaluation
    for number, evaluation in enumerate(evaluations):
        read = {True: "high", False: "low", None: "none"}[evaluation["read"]]
        timed = "held" if evaluation["delay"] is None else f"{1e9 * evaluation['delay']:.3f} ns"
        mark = "  WRONG" if evaluation["wrong"] else ""
        print(
            f"evaluation {number} at {1e9 * evaluation['start']:.1f} ns: "
            f"input {1e3 * evaluation['overdrive']:+.3f} mV, go {read}, {timed}{mark}"
        )

    # Take the worst resolve time of each direction
    # A wrong or missing decision counts as unresolved over its whole evaluation.
    delays = {}
    for evaluation in evaluations:
        if evaluation["delay"] is not None:
            edge = "rising" if evaluation["expected"] else "falling"
            delays.setdefault(edge, []).append(evaluation["delay"])
    missing = {"rising", "falling"} - set(delays)
    if missing:
        raise measure.MeasureError(f"no timed decision on the {' or '.join(sorted(missing))} edge of go")
    delayed = {number: evaluation["delay"] for number, evaluation in enumerate(evaluations) if evaluation["delay"] is not None}
    worst_number, worst_delay = measure.worst(delayed, "max")
    print(f"worst decision: evaluation {worst_number} at {1e9 * evaluations[worst_number]['start']:.1f} ns")
    # Average the current over back-to-back decisions
    start, stop = back_to_back(evaluations)
    return {
        "t_resolve_ns": 1e9 * worst_delay,
        "t_resolve_rising_ns": 1e9 * max(delays["rising"]),
        "t_resolve_falling_ns": 1e9 * max(delays["falling"]),
        "decisions": float(len(evaluations)),
        "decisions_timed": float(sum(evaluation["delay"] is not None and not evaluation["wrong"] for evaluation in evaluations)),
        "decisions_wrong": float(sum(evaluation["wrong"] for evaluation in evaluations)),
        "overdrive_min_mv": 1e3 * min(abs(evaluation["overdrive"]) for evaluation in evaluations),
        "overdrive_max_mv": 1e3 * max(abs(evaluation["overdrive"]) for evaluation in evaluations),
        "kick_apart_mv": 1e3 * max(abs(evaluation["kick"]) for evaluation in evaluations),
        "idd_ua": 1e6 * measure.time_mean(time, supply_current(vectors, "vcomparator"), start, stop),
    }


def comparator_divider(vectors):
    """The comparator bench with the divider's own nodes as inputs.

    The kick of an evaluation moves vfb and vzero within its first nanoseconds, so the input
    is read COMPARATOR_LEAD_S before the comparator clock rises.
    """
    return comparator(vectors, COMPARATOR_LEAD_S)


# Give these benches the run's devices as well
NEEDS_DEVICES = {"powerdown"}

BENCHES = {
    "regulate": regulate,
    "wakeup": wakeup,
    "release": release,
    "powerdown": powerdown,
    "noload": noload,
    "loadstep": loadstep,
    "poweron": poweron,
    "comparator": comparator,
    "comparator_divider": comparator_divider,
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
