"""Bench figure tests"""

import numpy as np
import pytest

from nbias import measure, post, rawfile
from tests import rawfiles

SUPPLY = 1.8
PERIOD = 100e-9
STEP = 0.05e-9


def edge(time, at, rising, width=1e-9):
    """A logic edge of the given width as a 0-to-1 ramp."""
    ramp = np.clip((time - at) / width, 0.0, 1.0)
    return ramp if rising else 1.0 - ramp


def comparator_run(inputs_mv, decisions, delays_ns, first_go=None, tail=PERIOD):
    """A comparator bench: evaluations every PERIOD from 50 ns, go moving after each delay.

    decisions holds the level go takes after each evaluation (None leaves go where it is).
    """
    count = len(inputs_mv)
    stop = 50e-9 + (count - 1) * PERIOD + tail
    time = np.arange(0.0, stop + STEP / 2, STEP)
    starts = 50e-9 + PERIOD * np.arange(count)
    clock = np.zeros_like(time)
    for start in starts:
        clock = np.maximum(clock, edge(time, start - 0.5e-9, True) * edge(time, start + 0.5 * PERIOD, False))
    inputs = np.full_like(time, 1e-3 * inputs_mv[0])
    for start, value in zip(starts, inputs_mv):
        inputs = np.where(time >= start - 25e-9, 1e-3 * value, inputs)
    level = (not decisions[0]) if first_go is None else first_go
    go = np.full_like(time, float(level))
    for start, decision, delay in zip(starts, decisions, delays_ns):
        if decision is None or decision == level:
            continue
        moved = edge(time, start + 1e-9 * delay - 0.5e-9, decision)
        go = np.where(time >= start, moved, go)
        level = decision
    return {
        "time": time,
        "v(cmp_clk)": SUPPLY * clock,
        "v(go)": SUPPLY * go,
        "v(vfb)": inputs,
        "v(vzero)": np.zeros_like(time),
        "v(vdd)": np.full_like(time, SUPPLY),
        "i(vcomparator)": np.full_like(time, -2e-6),
    }


def alternating(count):
    inputs = [1.0 if number % 2 == 0 else -1.0 for number in range(count)]
    return inputs, [value > 0 for value in inputs]


def test_right_decisions_give_worst_delay_and_no_wrong():
    inputs, decisions = alternating(6)
    delays = [6.0, 9.0, 7.0, 12.5, 6.5, 8.0]
    figures = post.comparator(comparator_run(inputs, decisions, delays))
    assert figures["decisions"] == 6
    assert figures["decisions_wrong"] == 0
    assert figures["decisions_timed"] == 6
    assert figures["t_resolve_ns"] == pytest.approx(12.5, abs=0.1)
    assert figures["t_resolve_rising_ns"] == pytest.approx(7.0, abs=0.1)
    assert figures["t_resolve_falling_ns"] == pytest.approx(12.5, abs=0.1)
    assert figures["overdrive_min_mv"] == pytest.approx(1.0)
    assert figures["idd_ua"] == pytest.approx(2.0)


def test_inverted_decisions_fail_the_resolve_figure():
    inputs, decisions = alternating(6)
    inverted = [not decision for decision in decisions]
    figures = post.comparator(comparator_run(inputs, inverted, [6.0] * 6))
    assert figures["decisions_wrong"] == 6
    assert figures["decisions_timed"] == 0
    assert figures["t_resolve_ns"] > 20
    assert figures["t_resolve_ns"] == pytest.approx(100.0, abs=1.0)


def test_missing_decisions_are_counted_wrong():
    inputs, decisions = alternating(15)
    moved = [decision if number < 2 else None for number, decision in enumerate(decisions)]
    figures = post.comparator(comparator_run(inputs, moved, [6.0] * 15))
    # go stays low after the second evaluation, which holds every odd one right
    assert figures["decisions_wrong"] == 7
    assert figures["t_resolve_ns"] > 20


def test_one_wrong_decision_fails_among_right_ones():
    inputs, decisions = alternating(8)
    decisions[5] = not decisions[5]
    figures = post.comparator(comparator_run(inputs, decisions, [6.0] * 8))
    assert figures["decisions_wrong"] >= 1
    assert figures["t_resolve_ns"] > 20


def test_decision_that_goes_back_counts_wrong():
    inputs, decisions = alternating(4)
    run = comparator_run(inputs, decisions, [6.0] * 4)
    # Drop go again 30 ns after it rose at the third evaluation
    time = run["time"]
    third = 50e-9 + 2 * PERIOD
    run["v(go)"] = np.where((time > third + 30e-9) & (time < third + PERIOD + 3e-9), 0.0, run["v(go)"])
    figures = post.comparator(run)
    assert figures["decisions_wrong"] == 1


@pytest.mark.parametrize("slow_edge", ["rising", "falling"])
def test_worst_edge_in_either_order(slow_edge):
    inputs, decisions = alternating(6)
    delays = [14.0 if (decision == (slow_edge == "rising")) else 5.0 for decision in decisions]
    figures = post.comparator(comparator_run(inputs, decisions, delays))
    assert figures["t_resolve_ns"] == pytest.approx(14.0, abs=0.1)
    assert figures[f"t_resolve_{slow_edge}_ns"] == pytest.approx(14.0, abs=0.1)
    other = "falling" if slow_edge == "rising" else "rising"
    assert figures[f"t_resolve_{other}_ns"] == pytest.approx(5.0, abs=0.1)


@pytest.mark.parametrize("order", [(4.0, 11.0), (11.0, 4.0)])
def test_worst_delay_in_either_order_of_evaluations(order):
    inputs, decisions = alternating(4)
    delays = [order[0], 5.0, order[1], 5.0]
    figures = post.comparator(comparator_run(inputs, decisions, delays))
    assert figures["t_resolve_rising_ns"] == pytest.approx(11.0, abs=0.1)


def test_sign_of_input_sets_expected_decision():
    # Negative input first: go must fall, so a rising go reads wrong
    inputs = [-1.0, 1.0, -1.0, 1.0]
    figures = post.comparator(comparator_run(inputs, [True, False, True, False], [6.0] * 4))
    assert figures["decisions_wrong"] == 4


def test_held_decision_is_right_but_untimed():
    inputs = [1.0, 1.0, -1.0, 1.0]
    figures = post.comparator(comparator_run(inputs, [True, True, False, True], [6.0, 6.0, 8.0, 7.0]))
    assert figures["decisions_wrong"] == 0
    assert figures["decisions_timed"] == 3
    assert figures["t_resolve_ns"] == pytest.approx(8.0, abs=0.1)


def test_input_at_zero_fails():
    inputs, decisions = alternating(4)
    inputs[2] = 0.1
    with pytest.raises(measure.MeasureError, match="too close to zero"):
        post.comparator(comparator_run(inputs, decisions, [6.0] * 4))


def test_run_ending_after_last_evaluation_fails():
    inputs, decisions = alternating(4)
    with pytest.raises(measure.MeasureError, match="too soon"):
        post.comparator(comparator_run(inputs, decisions, [6.0] * 4, tail=20e-9))


def test_clock_that_never_rises_fails():
    inputs, decisions = alternating(4)
    run = comparator_run(inputs, decisions, [6.0] * 4)
    run["v(cmp_clk)"] = np.zeros_like(run["time"])
    with pytest.raises(measure.MeasureError, match="never rises"):
        post.comparator(run)


def test_one_direction_only_fails():
    inputs = [1.0, 1.0, 1.0]
    with pytest.raises(measure.MeasureError, match="falling"):
        post.comparator(comparator_run(inputs, [True, True, True], [6.0] * 3))


def test_missing_reference_input_fails():
    inputs, decisions = alternating(4)
    run = comparator_run(inputs, decisions, [6.0] * 4)
    del run["v(vzero)"]
    with pytest.raises(rawfile.RawFileError, match="no vector v\\(vzero\\)"):
        post.comparator(run)


def write_run(path, run):
    names = list(run)
    rawfiles.write_binary(path, names, [run[name] for name in names])


def test_main_prints_wrong_decisions(tmp_path, capsys):
    inputs, decisions = alternating(4)
    decisions[1] = not decisions[1]
    path = tmp_path / "comparator.raw"
    write_run(path, comparator_run(inputs, decisions, [6.0] * 4))
    assert post.main(["comparator", str(path)]) == 0
    output = capsys.readouterr().out
    assert "WRONG" in output
    assert "decisions_wrong = " in output
    assert "decisions_wrong = 0\n" not in output


def test_main_fails_on_truncated_raw_file(tmp_path):
    inputs, decisions = alternating(4)
    path = tmp_path / "comparator.raw"
    write_run(path, comparator_run(inputs, decisions, [6.0] * 4))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    assert post.main(["comparator", str(path)]) == 1


def test_current_is_averaged_over_back_to_back_decisions():
    inputs, decisions = alternating(6)
    run = comparator_run(inputs, decisions, [6.0] * 6)
    # Draw 5 uA in the first four evaluations only, and skip the fifth clock edge
    time = run["time"]
    run["i(vcomparator)"] = np.where(time < 50e-9 + 4 * PERIOD, -5e-6, -1e-6)
    fifth = 50e-9 + 4 * PERIOD
    run["v(cmp_clk)"] = np.where((time > fifth - 2e-9) & (time < fifth + 0.6 * PERIOD), 0.0, run["v(cmp_clk)"])
    figures = post.comparator(run)
    assert figures["idd_ua"] == pytest.approx(5.0, rel=1e-3)


def kicked(run, kick_mv):
    """Move the input by kick_mv from 1 ns before each comparator clock edge to 20 ns after it."""
    time = run["time"]
    starts = measure.crossings(time, run["v(cmp_clk)"], 0.5 * SUPPLY, "rising")
    for start in starts:
        inside = (time > start - 1e-9) & (time < start + 20e-9)
        run["v(vfb)"] = np.where(inside, run["v(vfb)"] + 1e-3 * kick_mv, run["v(vfb)"])
    return run


def test_divider_fed_input_is_read_before_the_kick():
    inputs, decisions = alternating(6)
    run = kicked(comparator_run(inputs, decisions, [6.0, 7.0, 6.0, 9.0, 6.0, 7.0]), -3.0)
    figures = post.comparator_divider(run)
    assert figures["decisions_wrong"] == 0
    assert figures["t_resolve_ns"] == pytest.approx(9.0, abs=0.05)
    assert figures["overdrive_min_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["overdrive_max_mv"] == pytest.approx(1.0, abs=1e-6)
    assert figures["kick_apart_mv"] == pytest.approx(3.0, abs=1e-6)


def test_divider_fed_decision_that_follows_the_kick_fails():
    inputs = [1.0, -1.0, 1.0, -1.0, 4.0, -4.0]
    after_kick = [value - 3.0 > 0 for value in inputs]
    run = kicked(comparator_run(inputs, after_kick, [6.0] * 6, first_go=True), -3.0)
    figures = post.comparator_divider(run)
    assert figures["decisions_wrong"] == 2
    assert figures["t_resolve_ns"] == pytest.approx(1e9 * PERIOD, abs=0.1)


def test_overdrive_range_in_either_order():
    for inputs in ([1.0, -2.5, 1.5, -1.0], [2.5, -1.0, 1.0, -1.5]):
        decisions = [value > 0 for value in inputs]
        figures = post.comparator(comparator_run(inputs, decisions, [6.0] * 4))
        assert figures["overdrive_min_mv"] == pytest.approx(1.0, abs=1e-6)
        assert figures["overdrive_max_mv"] == pytest.approx(2.5, abs=1e-6)


def poweron_run(peak_mv, peak_at=4e-6, start=0.0):
    time = np.linspace(0, 12e-6, 12001)
    supply = np.clip(start + (SUPPLY - start) * time / 10e-6, 0.0, SUPPLY)
    output = 1e-3 * peak_mv * np.exp(-(((time - peak_at) / 1e-6) ** 2))
    return {"time": time, "v(vdd)": supply, "v(vneg)": output}


@pytest.mark.parametrize("peak_mv", [12.0, -12.0])
def test_poweron_peak_of_either_sign(peak_mv):
    figures = post.poweron(poweron_run(peak_mv))
    assert figures["vneg_peak_mv"] == pytest.approx(12.0, rel=1e-3)
    assert figures["vneg_peak_signed_mv"] == pytest.approx(peak_mv, rel=1e-3)
    assert figures["vdd_at_peak_v"] == pytest.approx(0.72, rel=1e-2)


def test_poweron_output_past_the_limit_reads_past_it():
    assert post.poweron(poweron_run(60.0))["vneg_peak_mv"] > 50


def test_poweron_without_ramp_fails():
    with pytest.raises(measure.MeasureError, match="no ramp"):
        post.poweron(poweron_run(12.0, start=SUPPLY))


def test_poweron_without_output_fails():
    run = poweron_run(12.0)
    del run["v(vneg)"]
    with pytest.raises(rawfile.RawFileError, match="no vector v\\(vneg\\)"):
        post.poweron(run)
