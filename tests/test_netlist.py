import pytest

from chetrim import netlist

CELLS = """
* two levels
.subckt stage vdda gnd in out
XQ1 out in tail gnd npn13G2 Nx=2
XQ2 vdda out
+ e2 gnd npn13G2 Nx=1 ; follower
XM1 tail bias gnd gnd sg13_lv_nmos w=1u l=0.26u
.ends
.subckt top vdda gnd a y
X1 vdda gnd a mid stage
X2 vdda gnd mid y stage
.ends
"""


def test_terminals_resolve_ports_and_inner_nets():
    subckts = netlist.subcircuits(CELLS)
    found = netlist.npn_terminals(subckts, "top", "xcore", ["vdda", "0", "a", "y"])
    assert ("xcore.x1.xq1", "xcore.mid", "xcore.x1.tail") in found
    assert ("xcore.x1.xq2", "vdda", "xcore.x1.e2") in found
    assert ("xcore.x2.xq1", "y", "xcore.x2.tail") in found
    assert len(found) == 4


def test_collector_and_emitter_not_swapped():
    subckts = netlist.subcircuits(CELLS)
    found = dict((p, (c, e)) for p, c, e in netlist.npn_terminals(subckts, "stage", "xs", ["vdda", "0", "i", "o"]))
    assert found["xs.xq1"] == ("o", "xs.tail")


def test_wrong_connection_count_fails():
    subckts = netlist.subcircuits(CELLS)
    with pytest.raises(netlist.NetlistError):
        netlist.npn_terminals(subckts, "top", "xcore", ["vdda", "0", "a"])


def test_garbled_netlist_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.subcircuits(".subckt open a b\nX1 a b stage\n")
    with pytest.raises(netlist.NetlistError):
        netlist.npn_terminals({}, "missing", "x", [])


def test_vce_control_lines():
    lines = netlist.vce_control([("x.q", "c1", "0"), ("x.r", "vdda", "e2")])
    assert "let vce_0 = vecmax(v(c1) - 0)" in lines
    assert "let vce_1 = vecmax(v(vdda) - v(e2))" in lines
    assert lines[-1] == "print vce_max"
    with pytest.raises(netlist.NetlistError):
        netlist.vce_control([])


EXTRACTED = """
.subckt ring vdda gnd sum iref
X0 sum sum vdda vdda sg13_hv_pmos w=10u l=1u pre_layout=0
X1 ref_top sum vdda vdda sg13_hv_pmos w=10u l=1u pre_layout=0
X2 vdda sum sum vdda sg13_hv_pmos w=10u l=1u pre_layout=0
Cw0 sum gnd 1e-15
.ends ring
"""


def test_diode_found_finger_by_finger_either_way_round():
    subckts = netlist.subcircuits(EXTRACTED)
    assert netlist.diode_devices(subckts, "ring", "sum", "vdda") == ["x0", "x2"]


def test_missing_diode_fails():
    subckts = netlist.subcircuits(EXTRACTED)
    with pytest.raises(netlist.NetlistError):
        netlist.diode_devices(subckts, "ring", "iref", "gnd")
