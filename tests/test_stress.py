"""Stress check tests"""

import os

import numpy as np
import pytest

from nbias import measure, netlist, stress

CASES = os.path.join(os.path.dirname(__file__), "cases")


def devices(case="stress_wells_deck.sp"):
    with open(os.path.join(CASES, case)) as handle:
        return netlist.flatten(handle.read(), ("sky130_fd_pr__",))


def vectors(drain=0.9, gate=0.0, pwell=0.0, nwell=1.8, deep=1.8, supply=1.8, points=5):
    time = np.linspace(0, 1e-6, points)
    levels = {"v(b)": drain, "v(a)": gate, "v(pw)": pwell, "v(nw)": nwell, "v(dnw)": deep, "v(vdd)": supply}
    data = {name: np.full_like(time, level) for name, level in levels.items()}
    data["time"] = time
    return data


def analyse(data):
    return stress.analyse(data, devices(), "xdut.")


def test_flatten_names_nodes_as_ngspice_does():
    found = {path: nodes for path, _, nodes in devices("stress_deck.sp")}
    assert found["xdut.x1.xm1"] == ["b", "a", "0", "well"]
    assert found["xdut.x1.xc1"] == ["b", "a"]


def test_flatten_keeps_primitive_diodes():
    found = {path: (model, nodes) for path, model, nodes in devices()}
    assert found["xdut.xwells.dpw2dn"] == ("nbias_pw2dn", ["pw", "dnw"])
    assert found["xdut.xwells.dps2dn"] == ("nbias_ps2dn", ["0", "dnw"])


def test_deep_nwell_read_from_netlist():
    assert stress.deep_nwells(devices()) == {"pw": {"dnw"}}


def test_thin_device_over_rating_gives_negative_margin():
    margins = analyse(vectors(drain=2.1, gate=0.5, pwell=-0.1, nwell=2.1))["margin"]
    name, margin = measure.worst(margins, "min")
    assert name == "xdut.x1.xmn db"
    assert margin == pytest.approx(1.98 - 2.2)


def test_deep_nwell_junction_uses_the_netlist_node():
    # The deep n-well sits at 3.0 V, not at the 1.98 V supply
    margins = analyse(vectors(drain=-1.0, gate=-1.0, pwell=-1.0, deep=3.0, supply=1.98))["margin"]
    assert margins["xdut.x1.xmn dnw dnw"] == pytest.approx(5.0 - 4.0)
    assert margins["xdut.xwells.dpw2dn junction"] == pytest.approx(5.0 - 4.0)
    assert margins["xdut.xwells.dps2dn junction"] == pytest.approx(5.0 - 3.0)


def test_isolated_pwell_without_deep_nwell_fails():
    with pytest.raises(measure.MeasureError, match="no deep n-well diode"):
        stress.analyse(vectors(), devices("stress_deck.sp"), "xdut.")


def test_nmos_junction_forward_bias_sign():
    forward = analyse(vectors(drain=-1.4, pwell=-1.0))["forward"]
    assert forward["xdut.x1.xmn b"] == pytest.approx(0.4)
    reverse = analyse(vectors(drain=-0.6, pwell=-1.0))["forward"]
    assert reverse["xdut.x1.xmn b"] == pytest.approx(-0.4)


def test_pmos_drain_junction_forward_bias():
    forward = analyse(vectors(drain=2.05, nwell=1.8))["forward"]
    assert forward["xdut.x1.xmp b"] == pytest.approx(0.25)
    reverse = analyse(vectors(drain=1.55, nwell=1.8))["forward"]
    assert reverse["xdut.x1.xmp b"] == pytest.approx(-0.25)


def test_pmos_source_junction_forward_bias():
    # The source is on VDD, and the n-well sits 0.3 V below it
    forward = analyse(vectors(drain=0.0, nwell=1.5, supply=1.8))["forward"]
    assert forward["xdut.x1.xmp vdd"] == pytest.approx(0.3)


def test_pwell_to_deep_nwell_forward_bias():
    forward = analyse(vectors(pwell=0.35, deep=0.0))["forward"]
    assert forward["xdut.xwells.dpw2dn junction"] == pytest.approx(0.35)
    reverse = analyse(vectors(pwell=-1.0, deep=1.8))["forward"]
    assert reverse["xdut.xwells.dpw2dn junction"] == pytest.approx(-2.8)


def test_substrate_to_deep_nwell_forward_bias():
    forward = analyse(vectors(pwell=-0.5, deep=-0.2))["forward"]
    assert forward["xdut.xwells.dps2dn junction"] == pytest.approx(0.2)


@pytest.mark.parametrize("larger", ["pmos", "deep"])
def test_worst_forward_bias_of_either_kind(larger):
    # A PMOS drain and a p-well to deep n-well junction at 0.3 V and 0.2 V, in both orders
    pmos, deep = (0.3, 0.2) if larger == "pmos" else (0.2, 0.3)
    data = vectors(drain=1.8 + pmos, nwell=1.8, pwell=deep - 0.05, deep=-0.05)
    name, value = measure.worst(analyse(data)["forward"], "max")
    expected = "xdut.x1.xmp b" if larger == "pmos" else "xdut.xwells.dpw2dn junction"
    assert name == expected
    assert value == pytest.approx(0.3)


def test_missing_node_fails():
    data = vectors()
    del data["v(dnw)"]
    with pytest.raises(Exception, match="no vector"):
        analyse(data)


def test_unknown_subcircuit_fails():
    with pytest.raises(netlist.NetlistError, match="unknown subcircuit"):
        netlist.flatten("title\nx1 a b missing\n.end\n", ("sky130_fd_pr__",))


def test_diode_without_model_fails():
    with pytest.raises(netlist.NetlistError, match="two nodes and a model"):
        netlist.flatten("title\nd1 a b\n.end\n", ("sky130_fd_pr__",))


def pulse_case(start, stop):
    time = np.linspace(0, 10e-9, 10001)
    drain = np.full_like(time, 1.8)
    drain[(time > start) & (time < stop)] = 2.3
    data = vectors(points=len(time))
    data.update({"time": time, "v(b)": drain, "v(nw)": np.full_like(time, 2.3)})
    return analyse(data)


def test_short_spike_counts_only_in_raw_figure():
    figures = pulse_case(5e-9, 5.2e-9)
    assert figures["margin_raw"]["xdut.x1.xmn db"] == pytest.approx(1.98 - 2.3)
    assert figures["margin"]["xdut.x1.xmn db"] == pytest.approx(1.98 - 1.8, abs=1e-3)


def test_held_level_counts_in_both_figures():
    figures = pulse_case(4e-9, 6e-9)
    assert figures["margin"]["xdut.x1.xmn db"] == pytest.approx(1.98 - 2.3, abs=1e-3)
