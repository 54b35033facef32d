"""Clock generator figures in hold"""

import os
import sys

import numpy as np

from nbias import measure, rawfile
from nbias.post import report

BENCH = "nbias_clkgen_hold"
# Expect one comparator decision in this many CLK cycles while hold is high
CYCLES_PER_STROBE = 4
# Allow the pump cycle that was running as hold rose to finish within this many cycles
ENTRY_GRACE_CYCLES = 1.25
# Count the return to every-cycle decisions once this many pulses follow one a cycle apart
RETURN_RUN = 3
# Read an interval between pulses as one cycle within this fraction of the period
PERIOD_TOLERANCE = 0.1
# Read the supply between strobes over the second cycle after a strobe's pump cycle, which the slow
# tail of its last plate edge has left and the next strobe's first cclk pulse has not reached
IDLE_FROM_CYCLES = 2.0
IDLE_TO_CYCLES = 3.0
# Take the normal-mode supply over this many cycles before hold first rises
NORMAL_CYCLES = 8
# Leave this much of each edge out of a dynamic node's hold interval
DROOP_MARGIN_S = 2e-9

CLOCK = "v(clk)"
SUPPLY = "v(vdd_clock)"
SIGNALS = ("v(hold)", "v(bias_en)", "v(cmp_clk)", "v(ph1)", "v(ph2)")
GATE_NODES = ("v(xclkgen.clock)", "v(xclkgen.pump_clock)")
MASTER_NODES = ("v(xclkgen.master1)", "v(xclkgen.master2)")
PRESCALE_CLOCK = "v(xclkgen.prescale_clock)"


def high_pulses(time, values, level):
    """Whole high pulses as (start, end) pairs; a pulse cut by the start or end of the run is left out."""
    rises = measure.crossings(time, values, level, "rising")
    falls = measure.crossings(time, values, level, "falling")
    pulses = []
    for start in rises:
        later = falls[falls > start]
        if len(later):
            pulses.append((float(start), float(later[0])))
    return pulses


def low_pulses(time, values, level):
    """Whole low pulses as (start, end) pairs."""
    return high_pulses(time, -np.asarray(values), -level)


def intervals(time, values, level):
    """Intervals in which a signal is high, the last one closed by the end of the run."""
    rises = measure.crossings(time, values, level, "rising")
    falls = measure.crossings(time, values, level, "falling")
    spans = []
    if values[0] >= level:
        rises = np.concatenate(([time[0]], rises))
    for start in rises:
        later = falls[falls > start]
        spans.append((float(start), float(later[0]) if len(later) else float(time[-1]), len(later) > 0))
    return spans


def edges(time, values, level):
    return np.sort(np.concatenate((measure.crossings(time, values, level, "rising"),
                                   measure.crossings(time, values, level, "falling"))))


def mean_current(time, current, spans):
    """Time-weighted mean of a current over a list of (start, stop) spans."""
    charge = sum(np.trapezoid(*measure.window(time, current, start, stop)[::-1]) for start, stop in spans)
    length = sum(stop - start for start, stop in spans)
    return charge / length


def hold_periods(time, hold, level):
    periods = intervals(time, hold, level)
    if not periods:
        raise measure.MeasureError("hold never rises")
    return periods


def strobe_figures(vectors):
    """Figures of the clock generator's hold mode from one run of the hold bench."""
    time = rawfile.vector(vectors, "time")
    level = 0.5 * float(np.median(rawfile.vector(vectors, SUPPLY)))
    clock = rawfile.vector(vectors, CLOCK)
    hold, bias_en, cmp_clk, ph1, ph2 = (rawfile.vector(vectors, name) for name in SIGNALS)

    falls = measure.crossings(time, clock, level, "falling")
    rises = measure.crossings(time, clock, level, "rising")
    if len(falls) < 2 * CYCLES_PER_STROBE:
        raise measure.MeasureError(f"CLK falls only {len(falls)} times")
    period = float(np.median(np.diff(falls)))
    settled = measure.first_crossing(time, bias_en, level, "rising") + period

    pulses = [pulse for pulse in high_pulses(time, cmp_clk, level) if pulse[0] > settled]
    if not pulses:
        raise measure.MeasureError("cmp_clk never pulses once bias_en is high")
    starts = np.array([start for start, _ in pulses])
    widths = np.array([end - start for start, end in pulses])

    phase_edges = edges(time, ph1, level), edges(time, ph2, level)
    ph1_rises = measure.crossings(time, ph1, level, "rising")
    gate_edges = [edges(time, rawfile.vector(vectors, name), level) for name in GATE_NODES]

    counts, spacing, first_delays, uncovered, returns = [], [], [], [], []
    strobe_widths, stray_phase, stray_gate, partial = [], 0, 0, 0
    pumping = skipping = 0
    windows, idle = [], []
    for hold_rise, hold_fall, fell in hold_periods(time, hold, level):
        inside = (starts > hold_rise) & (starts < hold_fall)
        strobes = starts[inside]
        strobe_widths.extend(widths[inside])
        if len(strobes) == 0:
            counts.append(0)
            continue
        first_delays.append((strobes[0] - hold_rise) / period)
        spacing.extend(np.diff(strobes) / period)

        # Count pulses in whole windows of four cycles from the first strobe
        window_start = strobes[0] - 0.5 * period
        while window_start + CYCLES_PER_STROBE * period <= hold_fall:
            window_stop = window_start + CYCLES_PER_STROBE * period
            counts.append(int(np.count_nonzero((starts >= window_start) & (starts < window_stop))))
            windows.append((window_start, window_stop))
            window_start = window_stop

        # Check that each strobe covers the whole low half of CLK that it starts in
        for start, width in zip(strobes, widths[inside]):
            fall = falls[np.argmin(np.abs(falls - start))]
            later = rises[rises > fall]
            rise = later[0] if len(later) else fall + 0.5 * period
            uncovered.append(max(0.0, start - fall) + max(0.0, rise - (start + width)))

        # Allow phase and gate edges only in the cycle that follows each strobe
        allowed = [(start, start + 1.5 * period) for start in strobes]
        quiet_from = hold_rise + ENTRY_GRACE_CYCLES * period

        def stray(found):
            found = found[(found > quiet_from) & (found < hold_fall)]
            return int(sum(not any(low <= edge <= high for low, high in allowed) for edge in found))

        stray_phase += sum(stray(found) for found in phase_edges)
        stray_gate += sum(stray(found) for found in gate_edges)

        # Sort strobes into pumping and skipping, and find cut pump cycles
        for start in strobes:
            low, high = start + 0.5 * period, start + 1.5 * period
            if high > time[-1]:
                continue
            if np.any((ph1_rises >= low) & (ph1_rises <= high)):
                pumping += 1
                whole = all(np.count_nonzero((found >= low) & (found <= high)) == 2 for found in phase_edges)
                partial += 0 if whole else 1
            else:
                skipping += 1
            if start + IDLE_TO_CYCLES * period < hold_fall:
                idle.append((start + IDLE_FROM_CYCLES * period, start + IDLE_TO_CYCLES * period))

        # Find the return to a decision every cycle after hold falls
        if fell:
            after = starts[starts > hold_fall]
            found = None
            for index in range(len(after) - RETURN_RUN + 1):
                gaps = np.diff(after[index:index + RETURN_RUN]) / period
                if np.all(np.abs(gaps - 1.0) < PERIOD_TOLERANCE):
                    found = after[index]
                    break
            returns.append(((found if found is not None else time[-1]) - hold_fall) / period)

    if not windows:
        raise measure.MeasureError("no whole strobe window while hold is high")
    if not idle:
        raise measure.MeasureError("no interval between strobes while hold is high")

    ph1_high = [end - start for start, end in high_pulses(time, ph1, level) if start > settled]
    ph2_low = [end - start for start, end in low_pulses(time, ph2, level) if start > settled]
    if not ph1_high or not ph2_low:
        raise measure.MeasureError("the pump phases never move")

    current = -rawfile.vector(vectors, "i(vdd_clock)")
    pump_current = -rawfile.vector(vectors, "i(vdd_pump)")
    first_rise = hold_periods(time, hold, level)[0][0]
    normal = (first_rise - NORMAL_CYCLES * period, first_rise)
    if normal[0] < settled:
        raise measure.MeasureError(f"hold rises {NORMAL_CYCLES} cycles too early for a normal-mode supply")
    between = mean_current(time, current, idle)
    pump_between = mean_current(time, pump_current, idle)
    window_charge = mean_current(time, current, windows) * CYCLES_PER_STROBE * period

    droop = 0.0
    prescale = rawfile.vector(vectors, PRESCALE_CLOCK)
    for start, end in low_pulses(time, prescale, level):
        start, end = start + DROOP_MARGIN_S, end - DROOP_MARGIN_S
        if end <= start:
            continue
        for name in MASTER_NODES:
            _, held = measure.window(time, rawfile.vector(vectors, name), start, end)
            droop = max(droop, float(np.max(np.abs(held - held[0]))))

    return {
        "strobes": len(strobe_widths),
        "pulses_per_window_min": min(counts),
        "pulses_per_window_max": max(counts),
        "strobe_interval_min_cycles": min(spacing) if spacing else 0.0,
        "strobe_interval_max_cycles": max(spacing) if spacing else 0.0,
        "first_strobe_max_cycles": max(first_delays),
        "strobe_shortest_ns": min(strobe_widths) * 1e9,
        "strobe_uncovered_ns": max(uncovered) * 1e9,
        "cmp_clk_shortest_ns": float(widths.min()) * 1e9,
        "phase_edges_between_strobes": stray_phase,
        "gate_edges_between_strobes": stray_gate,
        "pump_cycles_partial": partial,
        "strobes_pumping": pumping,
        "strobes_skipping": skipping,
        "ph1_shortest_ns": min(ph1_high) * 1e9,
        "ph2_shortest_ns": min(ph2_low) * 1e9,
        "return_max_cycles": max(returns) if returns else 0.0,
        "hold_supply_ua": mean_current(time, current, windows) * 1e6,
        "normal_supply_ua": mean_current(time, current, [normal]) * 1e6,
        "between_strobes_ua": between * 1e6,
        "pump_between_strobes_ua": pump_between * 1e6,
        "idle_total_ua": (between + pump_between) * 1e6,
        "strobe_charge_pc": (window_charge - between * CYCLES_PER_STROBE * period) * 1e12,
        "master_droop_mv": droop * 1e3,
    }


def main(arguments):
    if len(arguments) > 1:
        print("usage: python3 -m nbias.strobe [RAWFILE]", file=sys.stderr)
        return 2
    path = arguments[0] if arguments else os.path.join(os.environ.get("SIGNOFF_DIR", "."), f"{BENCH}.raw")
    print(f"reading {path}")
    try:
        figures = strobe_figures(rawfile.read(path))
    except (rawfile.RawFileError, measure.MeasureError) as error:
        print(f"error: {BENCH}: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
