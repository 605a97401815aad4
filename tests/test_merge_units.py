import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("merge_units", Path(__file__).parents[1] / "layout" / "merge_units.py")
merge_units = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_units)

LINES = [
    ".subckt cell vdd vss a y",
    "X0 y a vss vss sg13_lv_nmos ad=0.2p pd=1u as=0.3p ps=2u w=1u l=1u pre_layout=0",
    "X1 vss a y vss sg13_lv_nmos ad=0.5p pd=3u as=0.7p ps=4u w=2u l=1u pre_layout=0",
    "X2 y a vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=2u pre_layout=0",
    "X3 vss vss vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1u pre_layout=0",
    "X4 vdd vdd vdd y sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=1u pre_layout=0",
    "X5 y vss rppd l=4u w=0.5u b=0",
    "Cw0 a y 2f",
    ".ends",
]


def device(lines, name):
    words = next(line for line in lines if line.startswith(name + " ")).split()
    return words[1:6], dict(word.split("=") for word in words[6:])


def test_fingers_merge_with_areas_on_their_nets():
    out = merge_units.merge(LINES)
    nodes, parameters = device(out, "X0")
    assert nodes == ["y", "a", "vss", "vss", "sg13_lv_nmos"]
    assert merge_units.value(parameters["w"]) == pytest.approx(3e-6)
    assert parameters["ng"] == "2"
    # X1 has its drain on vss, so its ad belongs to the source side of the merged device
    assert merge_units.value(parameters["ad"]) == pytest.approx(0.2e-12 + 0.7e-12)
    assert merge_units.value(parameters["as"]) == pytest.approx(0.3e-12 + 0.5e-12)
    assert merge_units.value(parameters["pd"]) == pytest.approx(1e-6 + 4e-6)
    assert merge_units.value(parameters["ps"]) == pytest.approx(2e-6 + 3e-6)
    assert not any(line.startswith("X1 ") for line in out)


def test_other_lengths_dummies_and_other_lines():
    out = merge_units.merge(LINES)
    # another length stays a device of its own
    assert merge_units.value(device(out, "X2")[1]["w"]) == pytest.approx(1e-6)
    # a dummy wholly on one net goes, one whose well is another net stays
    assert not any(line.startswith("X3 ") for line in out)
    assert device(out, "X4")[0] == ["vdd", "vdd", "vdd", "y", "sg13_lv_pmos"]
    for line in ("X5 y vss rppd l=4u w=0.5u b=0", "Cw0 a y 2f", ".subckt cell vdd vss a y", ".ends"):
        assert line in out


def test_garbled_lines_raise():
    with pytest.raises(ValueError, match="3 nodes"):
        merge_units.merge(["X0 y a vss sg13_lv_nmos w=1u l=1u"])
    with pytest.raises(ValueError, match="without l"):
        merge_units.merge(["X0 y a vss vss sg13_lv_nmos w=1u"])
    with pytest.raises(ValueError, match="unreadable"):
        merge_units.merge(["X0 y a vss vss sg13_lv_nmos w=1x l=1u"])


def test_a_file_without_a_subcircuit_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text("* nothing\n")
    with pytest.raises(SystemExit, match="no subcircuit"):
        merge_units.main(["merge_units.py", str(source), str(tmp_path / "out.spice")])
