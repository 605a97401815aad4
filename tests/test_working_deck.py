import re
import subprocess
from pathlib import Path

import pytest

CASE = Path(__file__).resolve().parent / "cases" / "working_point.sp"


@pytest.fixture(scope="module")
def output():
    """What ngspice prints for the case deck, which includes the decks' working-point check."""
    done = subprocess.run(["ngspice", "-b", CASE.name], cwd=CASE.parent, capture_output=True, text=True, timeout=120)
    text = done.stdout + done.stderr
    assert done.returncode == 0, text
    assert not re.search(r"(?mi)^\s*(error|warning)", text), text
    return text


def figures(text):
    return {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)\s*$", text)}


def refused(text):
    return dict(re.findall(r"(?m)^(\w+) not printed: (.*)$", text))


def test_offsets_are_printed_for_every_check(output):
    found = figures(output)
    assert found["offset_a_inside_mv"] == pytest.approx(40)
    assert found["offset_b_inside_mv"] == pytest.approx(40)
    assert found["well_forward_inside_mv"] == pytest.approx(10)
    assert found["offset_a_node_a_mv"] == pytest.approx(120)
    assert found["offset_b_node_b_mv"] == pytest.approx(-105)
    assert found["well_forward_node_b_mv"] == pytest.approx(110)
    assert found["well_forward_well_mv"] == pytest.approx(210)
    assert found["well_forward_well_edge_mv"] == pytest.approx(190)
    assert found["offset_a_early_mv"] == pytest.approx(40)
    assert found["offset_a_late_mv"] == pytest.approx(-110)


def test_figures_only_at_the_working_point(output):
    found = figures(output)
    assert {name for name in found if name.startswith("figure_")} == {"figure_inside", "figure_well_edge", "figure_early"}
    reasons = refused(output)
    assert set(reasons) == {"figure_node_a", "figure_node_b", "figure_well", "figure_late"}
    assert "node a sits 120" in reasons["figure_node_a"]
    assert "node b sits -105" in reasons["figure_node_b"]
    assert "forward biased by 210" in reasons["figure_well"]
    assert "node a sits -110" in reasons["figure_late"]
    assert all(reason.endswith("away from the working point") for reason in reasons.values())
