import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "working_point.sp"


@pytest.fixture(scope="module")
def printed(tmp_path_factory):
    """{figure: value} and {figure: reason} that the case deck prints, with $ROOT put in as signoff does."""
    deck = tmp_path_factory.mktemp("working_point") / "working_point.sp"
    deck.write_text(CASE.read_text().replace("$ROOT", str(ROOT)))
    run = subprocess.run(["ngspice", "-n", "-b", str(deck)], capture_output=True, text=True, cwd=deck.parent)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output
    assert not re.search(r"^\s*error", output, re.IGNORECASE | re.MULTILINE), output
    figures = {}
    refused = {}
    for line in output.splitlines():
        found = re.match(r"^(\w+) = (\S+)$", line.strip())
        if found:
            figures[found.group(1)] = float(found.group(2))
        found = re.match(r"^(\w+) not printed: (.*)$", line.strip())
        if found:
            refused[found.group(1)] = found.group(2)
    return figures, refused


def test_inside_every_bound_is_printed(printed):
    figures, refused = printed
    assert figures["figure_inside"] == 1
    assert figures["offset_a_inside_mv"] == pytest.approx(99, abs=1e-6)
    assert figures["offset_b_inside_mv"] == pytest.approx(-60, abs=1e-6)
    assert figures["well_forward_inside_mv"] == pytest.approx(199, abs=1e-6)
    assert "figure_inside" not in refused


def test_node_offsets_outside_are_refused(printed):
    figures, refused = printed
    assert figures["offset_a_node_a_high_mv"] == pytest.approx(101, abs=1e-6)
    assert "figure_node_a_high" not in figures
    assert "node a sits 101 mv from vs" in refused["figure_node_a_high"]
    assert figures["offset_b_node_b_low_mv"] == pytest.approx(-101, abs=1e-6)
    assert "figure_node_b_low" not in figures
    assert "node b sits -101 mv from vs" in refused["figure_node_b_low"]


def test_forward_biased_well_is_refused(printed):
    figures, refused = printed
    assert figures["well_forward_well_forward_mv"] == pytest.approx(201, abs=1e-6)
    assert "figure_well_forward" not in figures
    assert "forward biased by 201 mv" in refused["figure_well_forward"]


def test_differential_swing_is_no_offset(printed):
    figures, _ = printed
    assert figures["offset_a_differential_mv"] == pytest.approx(0, abs=1e-6)
    assert figures["well_forward_differential_mv"] == pytest.approx(150, abs=1e-6)
    assert figures["figure_differential"] == 1


def test_transient_span_in_both_directions(printed):
    figures, refused = printed
    # a step up, judged before it and over it
    assert figures["figure_before_step"] == 1
    assert figures["offset_a_before_step_mv"] == pytest.approx(0, abs=1e-3)
    assert figures["offset_a_over_step_mv"] == pytest.approx(150, abs=1e-3)
    assert "figure_over_step" in refused
    # a step down keeps its sign and counts as a forward-biased well
    assert figures["figure_after_step"] == 1
    assert figures["offset_a_under_step_mv"] == pytest.approx(-120, abs=1e-3)
    assert figures["well_forward_under_step_mv"] == pytest.approx(120, abs=1e-3)
    assert "node a sits -120 mv" in refused["figure_under_step"]


def test_span_without_samples_is_refused(printed):
    figures, refused = printed
    assert "figure_no_sample" not in figures
    assert "no sample" in refused["figure_no_sample"]
