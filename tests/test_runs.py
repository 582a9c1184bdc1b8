import pytest

from mystank.runs import SimulationError, fill, gate_devices, printed_all, settle_tokens

NETLIST = """* cells
.subckt vco_buffer tankp tankn outp outn vdd vss
xfp vdd gatep outp vss sg13_lv_nmos w=20u l=0.3u ng=4
.ends
.subckt vco_varactor tankp tankn vtune vdd vss
xvarp vtune gatep vtune vtune sg13_lv_pmos w=312u l=0.25u ng=156
xvarn vtune gaten vtune vtune sg13_lv_pmos w=312u l=0.25u ng=156
xcoupp tankp gatep cap_cmim w=57u l=57u
X7 vtune gatep vtune vtune sg13_lv_pmos w=8u l=0.25u ng=4
xrep bias bias tap tap sg13_lv_pmos w=8u l=0.25u ng=4
.ends
"""


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(NETLIST)
    return path


def test_gate_devices_of_each_gate(netlist):
    assert gate_devices(netlist, "vco_varactor", "gatep") == ["xvarp", "x7"]
    assert gate_devices(netlist, "vco_varactor", "gaten") == ["xvarn"]


def test_gate_devices_stay_in_their_cell(netlist):
    # the buffer's follower also has a net named gatep
    assert "xfp" not in gate_devices(netlist, "vco_varactor", "gatep")


def test_gate_devices_missing_cell_fails(netlist):
    with pytest.raises(SimulationError):
        gate_devices(netlist, "vco_missing", "gatep")


TIMING = {"first": 3.5e-9, "stop": 40e-9, "step": "2p", "final_cycles": 10}


def test_settle_tokens_sum_each_gate(netlist):
    tokens = settle_tokens(netlist, "xvco.xvar", "xvco.tankp", "xvco.tankn", **TIMING)
    assert tokens["SETTLED"]
    assert tokens["LEAK_N"] == ("@n.xvco.xvar.xvarn.nsg13_lv_pmos[igs] + @n.xvco.xvar.xvarn.nsg13_lv_pmos[igd]"
                                " + @n.xvco.xvar.xvarn.nsg13_lv_pmos[igb]")
    assert tokens["LEAK_P"].count("@n.") == 6
    assert "isettle_n 0 xvco.xvar.gaten" in tokens["GATE_SOURCES"]
    assert "@" not in tokens["SETTLE"].replace("@n.", "").replace("@isettle", "")


def test_gates_on_the_tank_run_a_plain_transient(netlist):
    # a varactor drawn with its gates on the tank leaves no gate node to settle
    netlist.write_text(NETLIST.replace("gatep", "tankp").replace("gaten", "tankn"))
    tokens = settle_tokens(netlist, "xvco.xvar", "xvco.tankp", "xvco.tankn", **TIMING)
    assert not tokens["SETTLED"]
    assert tokens["GATE_P"] == "xvco.tankp" and tokens["GATE_SOURCES"] == ""
    assert "tran 2p 9.5e-09 0 2p" in tokens["SETTLE"]


def test_fill_leaves_no_token():
    assert fill("tran @STEP@ @STOP@", {"STEP": "2p", "STOP": "15n"}, "deck") == "tran 2p 15n"
    with pytest.raises(SimulationError):
        fill("tran @STEP@ @STOP@", {"STEP": "2p"}, "deck")


def test_printed_values_in_order():
    log = "settle_pulses = 3\nother = 1\nsettle_pulses = 4\n"
    assert printed_all(log, "settle_pulses", "deck") == [3.0, 4.0]
    with pytest.raises(SimulationError):
        printed_all(log, "settle_feed_ohm", "deck")
    with pytest.raises(SimulationError):
        printed_all("settle_pulses = nan\n", "settle_pulses", "deck")
