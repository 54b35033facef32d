"""Model tests"""

import os
import subprocess

import pytest

from nbias import model

CASES = os.path.join(os.path.dirname(__file__), "cases")


def case(name):
    return os.path.join(CASES, name)


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("model") / "nbias_model_run.vvp"
    sources = [os.path.join(model.ROOT, source) for source in model.MODEL_SOURCES]
    print(f"compiling the model into {path}")
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(path), "-s", "nbias_model_run"] + sources, check=True)
    return str(path)


def run(binary, params, *arguments):
    print(f"running the model on {os.path.basename(params)}")
    result = subprocess.run(["vvp", "-n", binary, f"+nbias_params={params}", "+cycles=1", "+iload=0"] + list(arguments),
                            capture_output=True, text=True)
    return result.returncode, result.stdout


def test_wake_follows_charge_per_transfer(binary):
    # Count the transfers to -0.94 V: 135 of 7 mV, or 269 of 3.5 mV, 50 ns apart
    code, full = run(binary, case("model_flat_pump.params"))
    assert code == 0, full
    code, half = run(binary, case("model_flat_pump_half.params"))
    assert code == 0, half
    full_us = model.parse_figures(full)["wake_first_us"]
    half_us = model.parse_figures(half)["wake_first_us"]
    assert half_us - full_us == pytest.approx(134 * 0.050, abs=0.002)


def test_wake_energy_counts_supply_charge(binary):
    # Take 135 transfers of 1.0 pC from 1.8 V, and nothing else
    code, output = run(binary, case("model_flat_pump.params"))
    assert code == 0, output
    assert model.parse_figures(output)["e_wake_nj"] == pytest.approx(135 * 1.0e-12 * 1.8 * 1e9, rel=1e-3)


def interpolate(table, output_v):
    """The model's charge per transfer at an output level, pC, from its five levels."""
    depth = min(-output_v / 0.25, 4.0)
    index = min(int(depth), 3)
    return table[index] + (depth - index) * (table[index + 1] - table[index])


def test_regulation_follows_null_and_offset(binary):
    # Work out the mean from the threshold, the two-transfer burst and the droop between strobes
    params = model.read_params(case("model_offset_null.params"))
    ratio = -params["divider_null_v"] / (1.0 - params["divider_null_v"])
    threshold_v = (params["comparator_offset_mv"] * 1e-3 - ratio * 1.0) / (1.0 - ratio)
    table = [params[f"pump_charge_{level}_pc"] for level in model.LEVELS]
    slope_pf = (interpolate(table, threshold_v + 0.01) - interpolate(table, threshold_v - 0.01)) / 0.02
    burst_v = 2 * interpolate(table, threshold_v) / (100.0 + slope_pf)
    resistance = (1.0 - params["divider_null_v"]) / (params["divider_current_ua"] * 1e-6)
    droop_v = (1.0 - threshold_v) / resistance * 4 * 100e-9 / 100e-12
    expected_v = threshold_v - burst_v / 2 + droop_v / 2
    assert threshold_v == pytest.approx(-0.9602, abs=1e-4)
    code, output = run(binary, case("model_offset_null.params"))
    assert code == 0, output
    assert model.parse_figures(output)["vout_mean_v"] == pytest.approx(expected_v, abs=0.010)


def test_hold_decides_once_in_four(binary):
    # Pay 1.2 pC a decision once in four cycles and 50 nA between: 3.05 uA, not 12.05 uA
    code, output = run(binary, case("model_hold.params"))
    assert code == 0, output
    figures = model.parse_figures(output)
    assert figures["ready_missed"] == 0
    assert figures["comparator_duty"] == pytest.approx(0.25, abs=1e-3)
    assert figures["idd_hold_ua"] == pytest.approx(1.2e-12 * 10e6 / 4 * 1e6 + 0.05, rel=2e-3)


def test_missing_parameter_stops_the_model(binary):
    code, output = run(binary, case("model_missing_parameter.params"))
    assert code != 0
    assert "lacks parameter comparator_delay_ns" in output


def test_garbled_line_stops_the_model(binary):
    code, output = run(binary, case("model_garbled_line.params"))
    assert code != 0
    assert "line 23 is not 'name = value'" in output


def test_missing_file_stops_the_model(binary):
    code, output = run(binary, case("model_no_such_file.params"))
    assert code != 0
    assert "cannot open" in output


def test_missing_plusarg_stops_the_model(binary):
    result = subprocess.run(["vvp", "-n", binary, "+cycles=1"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no +nbias_params" in result.stdout


def test_read_params_accepts_the_known_file():
    params = model.read_params(case("model_flat_pump.params"))
    assert params["pump_charge_050_pc"] == 0.7
    assert params["divider_null_v"] == -1.0


@pytest.mark.parametrize("name", ["model_missing_parameter.params", "model_garbled_line.params",
                                  "model_no_such_file.params"])
def test_read_params_rejects_a_bad_file(name):
    with pytest.raises(model.ModelError):
        model.read_params(case(name))


def test_parse_figures_drops_plot_prefixes_and_measure_lines():
    text = "tran1.flop_well_ff = 1.2e+01\nq_out = -2.2e-11 from= 1e-06 to= 2e-06\ncharge = 3 (model)\n"
    assert model.parse_figures(text) == {"flop_well_ff": 12.0, "charge": 3.0}


def test_require_names_what_is_missing():
    with pytest.raises(model.ModelError, match="comparator_ua"):
        model.require({"comparator_offset_mv": 0.1}, ["comparator_offset_mv", "comparator_ua"], "comparator")


def deck_figures():
    figures = {f"pump_charge_{level}_pc": charge for level, charge in zip(model.LEVELS, (1.6, 1.55, 1.5, 1.45, 1.2))}
    figures.update({f"pump_supply_{level}_pc": 1.5 for level in model.LEVELS})
    figures.update({f"clkgen_enabled_{level}_pc": 0.3 for level in model.LEVELS})
    figures.update({
        "clkgen_strobe_pc": 0.1, "offset_at_limit": 0, "decision_missed": 0, "comparator_offset_mv": 0.1,
        "comparator_delay_ns": 8, "divider_null_v": -0.986, "bank_flops": 1000,
        "flop_supply_0_pa": 20.0, "flop_supply_100_pa": 5.0, "flop_well_100_pa": 1.0,
        "flop_q_zero_0_v": 0.0, "flop_q_one_0_v": 1.8, "flop_q_zero_100_v": 0.0, "flop_q_one_100_v": 1.8,
    })
    return figures


def test_derive_known_figures(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    params = model.derive(deck_figures())
    # 0.25 pC over 0.25 V is 1 pF, switched 2e7 times a second
    assert params["pump_resistance_kohm"] == pytest.approx(50.0)
    assert params["pump_parasitic_fraction"] == pytest.approx(0.2)
    assert params["clkgen_cycle_pc"] == pytest.approx(0.2)
    assert params["bank_leakage_0v_na"] == pytest.approx(20.0)
    assert params["bank_leakage_1v_na"] == pytest.approx(5.0)


@pytest.mark.parametrize("name, value", [("offset_at_limit", 1), ("decision_missed", 1), ("divider_null_v", -0.5),
                                         ("flop_q_one_100_v", 0.9), ("pump_charge_100_pc", 0.0)])
def test_derive_rejects_a_failed_deck(monkeypatch, name, value):
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
    figures = deck_figures()
    figures[name] = value
    with pytest.raises(model.ModelError):
        model.derive(figures)


def test_bench_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    assert model.main([]) != 0


def test_inline_fills_root_and_fails_on_a_missing_include(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.include spice/nbias_wires.spice\n.model m d_cosim sim_args=[\"$ROOT/x.vvp\"]\n")
    lines = model.inline(str(deck))
    assert any(line.startswith(".subckt nbias_wires") for line in lines)
    assert f'"{model.ROOT}/x.vvp"' in lines[-1]
    deck.write_text("title\n.include spice/no_such_file.spice\n")
    with pytest.raises(model.ModelError, match="no included file"):
        model.inline(str(deck))


def test_kit_cells_fails_on_an_unknown_cell():
    assert ".subckt sky130_fd_sc_hd__inv_1 " in model.kit_cells({"sky130_fd_sc_hd__inv_1"}).lower()
    with pytest.raises(model.ModelError, match="no cell"):
        model.kit_cells({"sky130_fd_sc_hd__no_such_cell"})


def test_log_faults_accepts_a_requested_stop():
    with open(case("ngspice_stopped.log")) as log:
        assert model.log_faults(log.read()) == []


def test_log_faults_accepts_a_requested_stop_reported_with_a_retry_message():
    with open(case("ngspice_stopped_retry.log")) as log:
        assert model.log_faults(log.read()) == []


def test_log_faults_reports_an_interruption_without_a_stop():
    with open(case("ngspice_interrupted.log")) as log:
        faults = model.log_faults(log.read())
    assert "Error: measure  t_wake  (WHEN) : out of interval" in faults
    assert "tran simulation interrupted" in faults

