"""Supply breakdown tests"""

import os

import numpy as np
import pytest

from nbias import measure, netlist, rawfile, supply

CASES = os.path.join(os.path.dirname(__file__), "cases")
DRIVER_P = "@m.xdut.xdriver.xmp.msky130_fd_pr__pfet_01v8"
DRIVER_N = "@m.xdut.xdriver.xmn.msky130_fd_pr__nfet_01v8"
KEEPER_N = "@m.xdut.xkeeper.xmn.msky130_fd_pr__nfet_01v8"
HEADER_P = "@m.xdut.xheader.xmp.msky130_fd_pr__pfet_01v8"


def devices():
    with open(os.path.join(CASES, "supply_deck.sp")) as handle:
        return netlist.flatten(handle.read(), ("sky130_fd_pr__",))


def vectors(driver_leak, keeper_leak, header_leak=0.0):
    """Currents as ngspice saves them: a PMOS's with the opposite sign to an NMOS's.

    The header PMOS has its drain on the supply, so it conducts from drain to source,
    and ngspice saves its drain current with the sign of the other direction.
    """
    time = np.linspace(0, 2e-6, 11)
    flat = np.ones_like(time)
    found = {"time": time, "v(vdd)": 1.8 * flat, "v(a)": 1.8 * flat, "v(b)": 0 * flat,
             "v(c)": 0 * flat, "v(d)": 1.2 * flat}
    for element in (DRIVER_P, DRIVER_N, KEEPER_N, HEADER_P):
        for terminal in "dgbs":
            found[f"i({element}[i{terminal}])"] = 0 * flat
    # Leak from the supply through the PMOS into its drain, then through the NMOS to ground
    found[f"i({DRIVER_P}[id])"] = driver_leak * flat
    found[f"i({DRIVER_N}[id])"] = driver_leak * flat
    # Leak into the keeper's drain, which sits on the supply
    found[f"i({KEEPER_N}[id])"] = keeper_leak * flat
    # Leak into the header's drain, on the supply, and out of its source
    found[f"i({HEADER_P}[id])"] = header_leak * flat
    return found


def test_shares_name_each_block_with_its_current():
    print("checking the breakdown of 100 nA and 20 nA")
    found = supply.shares(vectors(100e-9, 20e-9), devices(), "vdd", "xdut.", 0, 2e-6, 120e-9)
    assert found["xdriver"] == pytest.approx(100e-9)
    assert found["xkeeper"] == pytest.approx(20e-9)
    assert found["other"] == pytest.approx(0, abs=1e-15)


def test_shares_of_a_device_conducting_from_drain_to_source():
    print("checking the breakdown with 30 nA through a PMOS whose drain is on the supply")
    found = supply.shares(vectors(100e-9, 20e-9, 30e-9), devices(), "vdd", "xdut.", 0, 2e-6, 150e-9)
    assert found["xheader"] == pytest.approx(30e-9)
    assert found["other"] == pytest.approx(0, abs=1e-15)


def test_shares_in_the_other_order():
    print("checking the breakdown of 20 nA and 100 nA")
    found = supply.shares(vectors(20e-9, 100e-9), devices(), "vdd", "xdut.", 0, 2e-6, 120e-9)
    assert found["xdriver"] == pytest.approx(20e-9)
    assert found["xkeeper"] == pytest.approx(100e-9)
    assert measure.worst(found, "max") == ("xkeeper", pytest.approx(100e-9))


def test_shares_that_miss_the_total_fail():
    print("checking that a breakdown missing half the current fails")
    with pytest.raises(measure.MeasureError, match="add up"):
        supply.shares(vectors(100e-9, 20e-9), devices(), "vdd", "xdut.", 0, 2e-6, 240e-9)


def test_missing_device_current_fails():
    print("checking that a run without device currents fails")
    found = vectors(100e-9, 20e-9)
    del found[f"i({DRIVER_P}[ib])"]
    with pytest.raises(rawfile.RawFileError, match="no vector"):
        supply.shares(found, devices(), "vdd", "xdut.", 0, 2e-6, 120e-9)


def test_missing_node_voltage_fails():
    print("checking that a run without node voltages fails")
    found = vectors(100e-9, 20e-9)
    del found["v(b)"]
    with pytest.raises(rawfile.RawFileError, match="no vector"):
        supply.shares(found, devices(), "vdd", "xdut.", 0, 2e-6, 120e-9)
