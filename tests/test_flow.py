import shutil
from pathlib import Path

import pytest

from measure.flow import FlowReportError, drc_items, main, metric_counts, read_flow, timing_report, unconstrained

CASE = Path(__file__).parent / "cases" / "flow_short"
TIMING = (CASE / "timing.rpt").read_text()


def test_short_case():
    figures = read_flow(CASE)
    assert figures.counts["detailed route DRC"] == 2
    assert figures.counts["KLayout DRC"] == 3
    assert figures.counts["check_setup warnings"] == 3
    assert figures.density_items == 2
    assert figures.violations == 14
    assert figures.setup_slack_ns == pytest.approx(-0.25)
    assert figures.hold_slack_ns == pytest.approx(-0.05)


def test_corners_are_not_swapped():
    slacks, antenna = timing_report(TIMING)
    assert slacks[("setup", "slow")] == pytest.approx(-0.25)
    assert slacks[("hold", "fast")] == pytest.approx(-0.05)
    swapped = TIMING.replace("slow", "other").replace("fast", "slow").replace("other", "fast")
    slacks, _ = timing_report(swapped)
    assert slacks[("setup", "slow")] == pytest.approx(1.5)
    assert slacks[("hold", "fast")] == pytest.approx(0.4)
    assert antenna == 1


@pytest.mark.parametrize("line", ["hold_slack_ns fast -0.0500", "setup_slack_ns slow -0.2500", "antenna_nets 1"])
def test_missing_timing_line_fails(line):
    with pytest.raises(FlowReportError):
        timing_report(TIMING.replace(line, ""))


@pytest.mark.parametrize("text", [TIMING.replace("-0.2500", "-0.25e"), TIMING.replace("-0.2500", "nan"),
                                  TIMING + "worst slack 3\n", TIMING.replace("antenna_nets 1", "antenna_nets 1.5")])
def test_garbled_timing_fails(text):
    with pytest.raises(FlowReportError):
        timing_report(text)


def test_density_rules_apart():
    text = (CASE / "reports/ihp-sg13g2/osc_check/base/6_drc.lyrdb").read_text()
    rules, density = drc_items(text)
    assert rules == {"M1.b": 2, "Cnt.b": 1}
    assert density == {"M1.j/k": 1, "GFil.g": 1}


@pytest.mark.parametrize("text", ["", "<report-database><categories/></report-database>",
                                  "<report-database><items><item><category>'M1.b'</category>",
                                  "<report-database><items><item><values/></item></items></report-database>"])
def test_garbled_drc_fails(text):
    with pytest.raises(FlowReportError):
        drc_items(text)


def test_clean_drc_database():
    assert drc_items("<report-database><items/></report-database>") == ({}, {})


def test_missing_metric_fails():
    keys = {"detailedroute__route__drc_errors": "detailed route DRC"}
    assert metric_counts('{"detailedroute__route__drc_errors": 4}', keys, "route") == {"detailed route DRC": 4}
    for text in ['{"detailedroute__route__drc_errors__iter:0": 4}', '{"detailedroute__route__drc_errors": -1}',
                 '{"detailedroute__route__drc_errors": 1.5}', '{"detailedroute__route__drc_errors": null}', "[4]", "{"]:
        with pytest.raises(FlowReportError):
            metric_counts(text, keys, "route")


def test_check_setup():
    assert unconstrained("") == 0
    assert unconstrained((CASE / "check_setup.rpt").read_text()) == 3
    with pytest.raises(FlowReportError):
        unconstrained("Warning: some ports have no clock.\n")


@pytest.mark.parametrize("name", ["timing.rpt", "check_setup.rpt", "reports/ihp-sg13g2/osc_check/base/6_drc.lyrdb",
                                  "logs/ihp-sg13g2/osc_check/base/6_report.json"])
def test_missing_report_prints_no_figure(tmp_path, capsys, name):
    shutil.copytree(CASE, tmp_path / "run")
    (tmp_path / "run" / name).unlink()
    assert main(["flow", str(tmp_path / "run")]) == 1
    out = capsys.readouterr().out
    assert "violations not printed" in out
    assert "violations =" not in out and "slack_ns =" not in out


def test_main_prints_figures(capsys):
    assert main(["flow", str(CASE)]) == 0
    out = capsys.readouterr().out.splitlines()
    assert "violations = 14" in out
    assert "setup_slack_ns = -0.2500" in out
    assert "hold_slack_ns = -0.0500" in out
