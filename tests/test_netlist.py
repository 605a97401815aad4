import pytest

from measure.netlist import device_map, instance, logical_lines, metered_subckt, subckt_ports, units

CELL = """
* a cell
.subckt cell vdd vss inp inn outp
+ outn ifold cmgain=1
xm1 outp inp vdd vdd sg13_lv_pmos w=1u l=1u   $ a comment
xm2 outn inn vss vss sg13_lv_nmos w=1u l=1u ; another
.ends cell
.subckt other a b
.ends other
"""

TOP = """
.subckt top vdd vss in out
xa vdd vss in mid cell_a
xb mid out vss vdd cell_b k=2
xc out vss cap_cmim w=10u l=10u
xd vdd vdd out out sg13_lv_pmos w=1u l=1u
.ends top
"""


def test_logical_lines_join_and_strip():
    lines = logical_lines(CELL)
    assert lines[0] == ".subckt cell vdd vss inp inn outp outn ifold cmgain=1"
    assert lines[1] == "xm1 outp inp vdd vdd sg13_lv_pmos w=1u l=1u"
    assert lines[2] == "xm2 outn inn vss vss sg13_lv_nmos w=1u l=1u"
    with pytest.raises(ValueError, match="continuation"):
        logical_lines("+ x\nr1 a b 1k")


def test_ports_by_name():
    assert subckt_ports(CELL, "cell") == ["vdd", "vss", "inp", "inn", "outp", "outn", "ifold"]
    assert subckt_ports(CELL, "OTHER") == ["a", "b"]
    with pytest.raises(ValueError, match="no subcircuit"):
        subckt_ports(CELL, "missing")
    with pytest.raises(ValueError, match="twice"):
        subckt_ports(CELL + CELL, "cell")
    with pytest.raises(ValueError, match="no .ends"):
        subckt_ports(".subckt open a b\nr1 a b 1k\n", "open")


def test_instance_follows_the_port_order():
    nets = {"vss": "0", "inp": "wp", "inn": "wn"}
    assert instance("x1", "cell", ["vdd", "vss", "inp", "inn"], nets) == "x1 vdd 0 wp wn cell"
    assert instance("x1", "cell", ["inn", "inp", "vss", "vdd"], nets, "cmgain=1") == "x1 wn wp 0 vdd cell cmgain=1"
    with pytest.raises(ValueError, match="no port ifold"):
        instance("x1", "cell", ["vdd", "vss"], {"ifold": "if_in"})
    assert instance("x1", "cell", ["vdd", "vss"], {"vss": "0", "ifold": "if_in"}, optional=["ifold"]) == "x1 vdd 0 cell"


def test_metered_subckt():
    text, meters = metered_subckt(TOP, "top", ["vdd", "mid"])
    lines = text.splitlines()
    assert meters == {("vdd", "xa"): "vmeter_vdd_xa", ("mid", "xa"): "vmeter_mid_xa", ("vdd", "xb"): "vmeter_vdd_xb",
                      ("mid", "xb"): "vmeter_mid_xb", ("vdd", "xd"): "vmeter_vdd_xd"}
    assert "xa vdd_xa vss in mid_xa cell_a" in lines
    assert "vmeter_vdd_xa vdd vdd_xa 0" in lines
    assert "vmeter_mid_xa mid mid_xa 0" in lines
    assert "xb mid_xb out vss vdd_xb cell_b k=2" in lines
    assert "xd vdd_xd vdd_xd out out sg13_lv_pmos w=1u l=1u" in lines
    assert "xc out vss cap_cmim w=10u l=10u" in lines
    assert lines[0] == ".subckt top vdd vss in out" and lines[-1] == ".ends top"


def test_metered_subckt_refuses_what_it_cannot_meter():
    with pytest.raises(ValueError, match="no instance"):
        metered_subckt(TOP, "top", ["vdd", "vcc"])
    with pytest.raises(ValueError, match="no instance, so"):
        metered_subckt(TOP.replace("xc out vss", "r1 vdd vss 1k\nxc out vss"), "top", ["vdd"])
    with pytest.raises(ValueError, match="no subcircuit"):
        metered_subckt(TOP, "bottom", ["vdd"])


SCHEMATIC = """
.subckt amp vdd vss inp out bias
xload out out vdd vdd sg13_lv_pmos w=4u l=1u $ diode
xin out inp tail vss sg13_lv_nmos w=2u l=1u
xtail tail bias vss vss sg13_lv_nmos w=8u l=2u ng=2
.ends
"""

EXTRACTED = """
.subckt amp vdd vss inp out bias
X0 tail bias vss vss sg13_lv_nmos w=4u l=2u
X1 vss bias tail vss sg13_lv_nmos w=4u l=2u
X2 tail inp out vss sg13_lv_nmos w=2u l=1u
X3 vdd out out vdd sg13_lv_pmos w=4u l=1u
X4 vss vss vss vss sg13_lv_nmos w=1u l=1u
C0 out vss 2f
.ends
"""


def test_device_map_by_nets():
    mapping = device_map(SCHEMATIC, EXTRACTED, "amp")
    assert mapping == {"x0": "xtail", "x1": "xtail", "x2": "xin", "x3": "xload", "x4": None}
    assert units(mapping, "xtail") == ["x0", "x1"]
    assert units(mapping, "xin") == ["x2"]


def test_device_map_of_the_schematic_is_identity():
    mapping = device_map(SCHEMATIC, SCHEMATIC, "amp")
    assert mapping == {"xload": "xload", "xin": "xin", "xtail": "xtail"}


def test_device_map_refuses_what_it_cannot_match():
    with pytest.raises(ValueError, match="matches xin"):
        device_map(SCHEMATIC, EXTRACTED.replace("X2 tail inp out", "X2 tail inp n7"), "amp")
    with pytest.raises(ValueError, match="same nets"):
        device_map(SCHEMATIC.replace("xin out inp tail vss", "xin tail bias vss vss"), EXTRACTED, "amp")
    with pytest.raises(ValueError, match="no transistor"):
        device_map(".subckt amp a b\nr1 a b 1k\n.ends\n", EXTRACTED, "amp")
    with pytest.raises(ValueError, match="no subcircuit"):
        device_map(SCHEMATIC, EXTRACTED, "missing")
    with pytest.raises(ValueError, match="no extracted device"):
        units(device_map(SCHEMATIC, EXTRACTED, "amp"), "xnone")
