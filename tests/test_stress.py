"""Stress check tests"""

import os

import numpy as np
import pytest

from nbias import measure, netlist, stress

CASES = os.path.join(os.path.dirname(__file__), "cases")


def devices():
    with open(os.path.join(CASES, "stress_deck.sp")) as handle:
        return netlist.flatten(handle.read(), ("sky130_fd_pr__",))


def vectors(drain, gate, body, supply=1.8):
    time = np.linspace(0, 1e-6, 5)
    return {
        "time": time,
        "v(b)": np.full_like(time, drain),
        "v(a)": np.full_like(time, gate),
        "v(well)": np.full_like(time, body),
        "v(vdd)": np.full_like(time, supply),
    }


def test_flatten_names_nodes_as_ngspice_does():
    found = {path: nodes for path, _, nodes in devices()}
    assert found["xdut.x1.xm1"] == ["b", "a", "0", "well"]
    assert found["xdut.x1.xc1"] == ["b", "a"]


def test_thin_device_over_rating_gives_negative_margin():
    margins = stress.analyse(vectors(drain=2.1, gate=0.5, body=-0.1), devices(), "vdd", "xdut.")["margin"]
    name, margin = measure.worst(margins, "min")
    assert name == "xdut.x1.xm1 db"
    assert margin == pytest.approx(1.98 - 2.2)


def test_deep_nwell_junction_is_checked():
    margins = stress.analyse(vectors(drain=-1.0, gate=-1.0, body=-1.0, supply=1.98), devices(), "vdd", "xdut.")["margin"]
    assert margins["xdut.x1.xm1 dnw"] == pytest.approx(5.0 - 2.98)


def test_forward_bias_sign():
    forward = stress.analyse(vectors(drain=-1.4, gate=0.0, body=-1.0), devices(), "vdd", "xdut.")["forward"]
    assert forward["xdut.x1.xm1 b"] == pytest.approx(0.4)
    reverse = stress.analyse(vectors(drain=-0.6, gate=0.0, body=-1.0), devices(), "vdd", "xdut.")["forward"]
    assert reverse["xdut.x1.xm1 b"] == pytest.approx(-0.4)


def test_missing_node_fails():
    data = vectors(drain=1.0, gate=0.0, body=0.0)
    del data["v(well)"]
    with pytest.raises(Exception, match="no vector"):
        stress.analyse(data, devices(), "vdd", "xdut.")


def test_unknown_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match="unknown subcircuit"):
        netlist.flatten("title\nx1 a b missing\n.end\n", ("sky130_fd_pr__",))


def pulse_case(start, stop):
    time = np.linspace(0, 10e-9, 10001)
    drain = np.full_like(time, 1.8)
    drain[(time > start) & (time < stop)] = 2.3
    data = {"time": time, "v(b)": drain, "v(a)": np.zeros_like(time), "v(well)": np.zeros_like(time), "v(vdd)": np.full_like(time, 1.8)}
    return stress.analyse(data, devices(), "vdd", "xdut.")


def test_short_spike_counts_only_in_raw_figure():
    figures = pulse_case(5e-9, 5.2e-9)
    assert figures["margin_raw"]["xdut.x1.xm1 db"] == pytest.approx(1.98 - 2.3)
    assert figures["margin"]["xdut.x1.xm1 db"] == pytest.approx(1.98 - 1.8, abs=1e-3)


def test_held_level_counts_in_both_figures():
    figures = pulse_case(4e-9, 6e-9)
    assert figures["margin"]["xdut.x1.xm1 db"] == pytest.approx(1.98 - 2.3, abs=1e-3)
