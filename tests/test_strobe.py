"""Tests of the hold-mode strobe figures"""

import numpy as np
import pytest

from nbias import measure, rawfile, strobe
from tests import rawfiles

VDD = 1.8
PERIOD = 100e-9
STEP = 0.25e-9
EDGE = 0.5e-9
END = 3.2e-6
BIAS_RISE = 120e-9
HOLD_RISE = 1.075e-6
HOLD_FALL = 2.625e-6
# Strobes begin at these CLK falling edges while hold is high, and every other one pumps
STROBES = [1.4e-6, 1.8e-6, 2.2e-6, 2.6e-6]
PUMPING = [1.4e-6, 2.2e-6]

NAMES = ["time", "v(clk)", "v(hold)", "v(bias_en)", "v(cmp_clk)", "v(ph1)", "v(ph2)", "v(vdd_clock)",
         "i(vdd_clock)", "i(vdd_pump)", "v(xclkgen.clock)", "v(xclkgen.pump_clock)",
         "v(xclkgen.prescale_clock)", "v(xclkgen.master1)", "v(xclkgen.master2)"]


def levels(time, spans):
    """A waveform from 0 to VDD that is high over each (start, end) span, with linear edges."""
    values = np.zeros_like(time)
    for start, end in spans:
        rise = np.clip((time - start) / EDGE, 0.0, 1.0)
        fall = np.clip((time - end) / EDGE, 0.0, 1.0)
        values = np.maximum(values, rise - fall)
    return VDD * values


def clock_falls():
    return [100e-9 + index * PERIOD for index in range(int(END / PERIOD))]


def waveform(extra_cmp=(), drop_strobe=None, extra_ph1=(), extra_gate=(), pumping=PUMPING, ph2_kept=(),
             return_after=0, idle_supply=-0.1e-6):
    """Columns of a hold run: normal mode, hold from HOLD_RISE to HOLD_FALL, then normal mode again."""
    time = np.arange(0.0, END, STEP)
    falls = clock_falls()
    clock_high = [(fall - 0.5 * PERIOD, fall) for fall in falls]
    normal = [fall for fall in falls if BIAS_RISE < fall < HOLD_RISE or fall > HOLD_FALL + return_after * PERIOD]
    strobes = [start for start in STROBES if start != drop_strobe]
    compare = [(BIAS_RISE + 1e-9, 150e-9)]
    compare += [(fall + 1e-9, fall + 0.5 * PERIOD + 1e-9) for fall in normal + strobes]
    compare += list(extra_cmp)
    pumped = [fall for index, fall in enumerate(normal) if index % 2] + list(pumping)
    ph1 = [(fall + 60e-9, fall + 112e-9) for fall in pumped] + list(extra_ph1)
    ph2_low = [(fall + 61e-9, fall + 111e-9) for fall in pumped if fall not in ph2_kept]
    gated = [(fall + 0.5 * PERIOD, fall + PERIOD) for fall in normal + strobes] + list(extra_gate)
    prescale = [(0.0, HOLD_RISE)] + [(start, end) for start, end in clock_high if start >= HOLD_RISE]
    supply = np.full_like(time, idle_supply)
    for start in strobes:
        supply[(time >= start) & (time < start + 10e-9)] = -5e-6
    columns = [
        time,
        levels(time, clock_high),
        levels(time, [(HOLD_RISE, HOLD_FALL)]),
        levels(time, [(BIAS_RISE, END + 1e-6)]),
        levels(time, compare),
        levels(time, ph1),
        VDD - levels(time, ph2_low),
        np.full_like(time, VDD),
        supply,
        np.full_like(time, -1e-9),
        levels(time, gated),
        levels(time, [span for span in gated if any(abs(span[0] - fall - 0.5 * PERIOD) < 1e-12 for fall in pumped)]),
        levels(time, prescale),
        np.full_like(time, VDD),
        np.zeros_like(time),
    ]
    return columns


def figures_of(tmp_path, columns):
    path = tmp_path / "hold.raw"
    rawfiles.write_binary(path, NAMES, columns)
    return strobe.strobe_figures(rawfile.read(path))


def test_correct_waveform(tmp_path):
    figures = figures_of(tmp_path, waveform())
    assert figures["strobes"] == 4
    assert figures["pulses_per_window_min"] == 1
    assert figures["pulses_per_window_max"] == 1
    assert figures["strobe_interval_min_cycles"] == pytest.approx(4.0)
    assert figures["strobe_interval_max_cycles"] == pytest.approx(4.0)
    assert figures["first_strobe_max_cycles"] == pytest.approx(3.25, abs=0.02)
    assert figures["strobe_shortest_ns"] == pytest.approx(50.0, abs=0.1)
    assert figures["strobe_uncovered_ns"] < 1.5
    assert figures["phase_edges_between_strobes"] == 0
    assert figures["gate_edges_between_strobes"] == 0
    assert figures["pump_cycles_partial"] == 0
    assert figures["strobes_pumping"] == 2
    assert figures["strobes_skipping"] == 2
    assert figures["ph1_shortest_ns"] == pytest.approx(52.0, abs=0.1)
    assert figures["ph2_shortest_ns"] == pytest.approx(50.0, abs=0.1)
    assert figures["return_max_cycles"] == pytest.approx(0.75, abs=0.02)
    assert figures["between_strobes_ua"] == pytest.approx(0.1, rel=1e-3)
    assert figures["pump_between_strobes_ua"] == pytest.approx(0.001, rel=1e-3)
    assert figures["strobe_charge_pc"] == pytest.approx(4.9e-6 * 10e-9 * 1e12, rel=0.03)
    assert figures["master_droop_mv"] == pytest.approx(0.0)


def test_runt_pulse_fails(tmp_path):
    figures = figures_of(tmp_path, waveform(extra_cmp=[(1.70e-6, 1.702e-6)]))
    assert figures["strobe_shortest_ns"] < 45
    assert figures["cmp_clk_shortest_ns"] < 45
    assert figures["pulses_per_window_max"] == 2


def test_two_pulses_in_one_strobe_fail(tmp_path):
    figures = figures_of(tmp_path, waveform(extra_cmp=[(1.501e-6, 1.551e-6)]))
    assert figures["pulses_per_window_max"] == 2
    assert figures["strobe_interval_min_cycles"] == pytest.approx(1.0)


def test_missing_strobe_fails(tmp_path):
    figures = figures_of(tmp_path, waveform(drop_strobe=1.8e-6))
    assert figures["pulses_per_window_min"] == 0
    assert figures["strobe_interval_max_cycles"] == pytest.approx(8.0)
    assert figures["strobes"] == 3


def test_phase_edge_between_strobes_fails(tmp_path):
    figures = figures_of(tmp_path, waveform(extra_ph1=[(2.0e-6, 2.05e-6)]))
    assert figures["phase_edges_between_strobes"] == 2


def test_gate_edge_between_strobes_fails(tmp_path):
    figures = figures_of(tmp_path, waveform(extra_gate=[(2.0e-6, 2.05e-6)]))
    assert figures["gate_edges_between_strobes"] == 2


def test_cut_pump_cycle_fails(tmp_path):
    figures = figures_of(tmp_path, waveform(ph2_kept=[2.2e-6]))
    assert figures["pump_cycles_partial"] == 1


def test_short_phase_pulse_fails(tmp_path):
    figures = figures_of(tmp_path, waveform(extra_ph1=[(2.0e-6, 2.003e-6)]))
    assert figures["ph1_shortest_ns"] < 45


def test_strobes_that_never_pump_fail(tmp_path):
    figures = figures_of(tmp_path, waveform(pumping=[]))
    assert figures["strobes_pumping"] == 0
    assert figures["strobes_skipping"] == 4


def test_slow_return_fails(tmp_path):
    figures = figures_of(tmp_path, waveform(return_after=2))
    assert figures["return_max_cycles"] == pytest.approx(2.75, abs=0.02)


def test_late_first_strobe_fails(tmp_path):
    figures = figures_of(tmp_path, waveform(drop_strobe=1.4e-6))
    assert figures["first_strobe_max_cycles"] == pytest.approx(7.25, abs=0.02)


def test_idle_supply_is_read(tmp_path):
    figures = figures_of(tmp_path, waveform(idle_supply=-0.3e-6))
    assert figures["idle_total_ua"] == pytest.approx(0.301, rel=1e-3)


def test_late_strobe_fails_cover(tmp_path):
    figures = figures_of(tmp_path, waveform(drop_strobe=1.8e-6, extra_cmp=[(1.81e-6, 1.851e-6)]))
    assert figures["strobe_uncovered_ns"] > 9
    assert figures["strobe_shortest_ns"] < 45


def test_no_hold_is_an_error(tmp_path):
    columns = waveform()
    columns[2] = np.zeros_like(columns[0])
    with pytest.raises(measure.MeasureError):
        figures_of(tmp_path, columns)


def test_truncated_raw_file_fails(tmp_path, capsys):
    path = tmp_path / "hold.raw"
    rawfiles.write_binary(path, NAMES, waveform())
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    assert strobe.main([str(path)]) == 1
    assert "truncated" in capsys.readouterr().err


def test_garbled_raw_file_fails(tmp_path, capsys):
    path = tmp_path / "hold.raw"
    columns = [column[:2000] for column in waveform()]
    rawfiles.write_ascii(path, NAMES, columns)
    text = path.read_text().replace("\t1.800000000000000e+00", "\tl.8e+00", 1)
    path.write_text(text)
    assert strobe.main([str(path)]) == 1
    assert "garbled" in capsys.readouterr().err


def test_figures_print_as_name_and_number(tmp_path, capsys):
    path = tmp_path / "hold.raw"
    rawfiles.write_binary(path, NAMES, waveform())
    assert strobe.main([str(path)]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " = " in line]
    assert len(lines) == 24
    for line in lines:
        name, value = line.split(" = ")
        float(value)
