import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path
from typing import NamedTuple

STAGES = Path("ihp-sg13g2/osc_check/base")

# the flow's KLayout deck checks these over the whole block; they are met on the chip, whose fill
# the kit's filler script places inside the seal ring only
DENSITY_RULES = frozenset(
    ["AFil.g/g1", "AFil.g2/g3", "GFil.g", "TM1.c/d", "TM2.c/d"]
    + [f"M{layer}.j/k" for layer in range(1, 6)]
    + [f"M{layer}Fil.h/k" for layer in range(1, 6)]
)

# counts that the flow's own metrics report as violations, by stage log
METRICS = {
    "5_2_route.json": {
        "detailedroute__route__drc_errors": "detailed route DRC",
        "detailedroute__antenna__violating__nets": "antenna nets after detailed route",
    },
    "5_3_fillcell.json": {
        "design__violations": "placement after filling",
    },
    "6_report.json": {
        "finish__timing__drv__max_slew": "max slew",
        "finish__timing__drv__max_cap": "max capacitance",
        "finish__timing__drv__max_fanout": "max fanout",
        "finish__timing__drv__setup_violation_count": "setup endpoints",
        "finish__timing__drv__hold_violation_count": "hold endpoints",
    },
}

TIMING_LINE = re.compile(r"^(setup|hold)_slack_ns (slow|fast) (\S+)$")
ANTENNA_LINE = re.compile(r"^antenna_nets (\S+)$")
CHECK_SETUP_LINE = re.compile(r"^Warning: There (?:is|are) (\d+) ")


class FlowReportError(ValueError):
    pass


class FlowFigures(NamedTuple):
    violations: int
    setup_slack_ns: float
    hold_slack_ns: float
    counts: dict
    slacks: dict
    density_items: int


def _count(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise FlowReportError(f"{what}: {value!r} is not a count")
    if value < 0 or value != int(value):
        raise FlowReportError(f"{what}: {value!r} is not a count")
    return int(value)


def _read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise FlowReportError(f"cannot read {path}: {error}") from error


def metric_counts(text, keys, source):
    """Counts from one stage's metrics, as JSON; every key must be there."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowReportError(f"{source}: not JSON ({error})") from error
    if not isinstance(metrics, dict):
        raise FlowReportError(f"{source}: not a table of metrics")
    counts = {}
    for key, name in keys.items():
        if key not in metrics:
            raise FlowReportError(f"{source}: no {key}")
        counts[name] = _count(metrics[key], f"{source} {key}")
    return counts


def drc_items(text, source="6_drc.lyrdb"):
    """Markers of KLayout's report database by rule, split into (other rules, density rules).

    Each value of an item is a marker, as the flow's own count has it.
    """
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowReportError(f"{source}: not a report database ({error})") from error
    items = root.find("items")
    if root.tag != "report-database" or items is None:
        raise FlowReportError(f"{source}: no items section")

    rules, density = {}, {}
    for item in items.findall("item"):
        category = item.findtext("category")
        if category is None or not category.strip():
            raise FlowReportError(f"{source}: an item without its rule")
        rule = category.strip().strip("'")
        table = density if rule in DENSITY_RULES else rules
        table[rule] = table.get(rule, 0) + max(1, len(item.findall("values/value")))
    return rules, density


def timing_report(text, source="timing.rpt"):
    """Worst slack per check and corner, and the antenna nets of the final database."""
    slacks, antenna = {}, None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = TIMING_LINE.match(line)
        if match:
            check, corner, value = match.groups()
            try:
                slack = float(value)
            except ValueError as error:
                raise FlowReportError(f"{source}: bad slack in {line!r}") from error
            if not math.isfinite(slack):
                raise FlowReportError(f"{source}: bad slack in {line!r}")
            slacks[(check, corner)] = slack
            continue
        match = ANTENNA_LINE.match(line)
        if match:
            try:
                antenna = _count(float(match.group(1)), f"{source} antenna_nets")
            except ValueError as error:
                raise FlowReportError(f"{source}: bad count in {line!r}") from error
            continue
        raise FlowReportError(f"{source}: unread line {line!r}")

    for check in ("setup", "hold"):
        for corner in ("slow", "fast"):
            if (check, corner) not in slacks:
                raise FlowReportError(f"{source}: no {check} slack at the {corner} corner")
    if antenna is None:
        raise FlowReportError(f"{source}: no antenna count")
    return slacks, antenna


def unconstrained(text, source="check_setup.rpt"):
    """Items that OpenSTA's check_setup warns about; an empty report has none."""
    total = 0
    for line in text.splitlines():
        if line.startswith("Warning"):
            match = CHECK_SETUP_LINE.match(line)
            if not match:
                raise FlowReportError(f"{source}: unread warning {line!r}")
            total += int(match.group(1))
    return total


def read_flow(folder):
    """Figures of one run of the flow in folder, the run folder of flow/run_flow.sh."""
    folder = Path(folder)
    logs = folder / "logs" / STAGES
    reports = folder / "reports" / STAGES

    counts = {}
    for log, keys in METRICS.items():
        counts.update(metric_counts(_read(logs / log), keys, log))

    rules, density = drc_items(_read(reports / "6_drc.lyrdb"))
    counts["KLayout DRC"] = sum(rules.values())

    slacks, antenna = timing_report(_read(folder / "timing.rpt"))
    counts["antenna nets of the final database"] = antenna
    counts["check_setup warnings"] = unconstrained(_read(folder / "check_setup.rpt"))

    return FlowFigures(
        violations=sum(counts.values()),
        setup_slack_ns=slacks[("setup", "slow")],
        hold_slack_ns=slacks[("hold", "fast")],
        counts=counts,
        slacks=slacks,
        density_items=sum(density.values()),
    )


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m measure.flow RUN_FOLDER", file=sys.stderr)
        return 2
    try:
        figures = read_flow(argv[1])
    except FlowReportError as error:
        print(f"violations not printed: {error}")
        print(f"setup_slack_ns not printed: {error}")
        print(f"hold_slack_ns not printed: {error}")
        return 1

    for name, count in figures.counts.items():
        print(f"{name}: {count}")
    print(f"global density items of the KLayout deck, left to the chip's fill: {figures.density_items}")
    for (check, corner), slack in sorted(figures.slacks.items()):
        print(f"{check} slack at the {corner} corner: {slack:.4f} ns")
    print(f"violations = {figures.violations}")
    print(f"setup_slack_ns = {figures.setup_slack_ns:.4f}")
    print(f"hold_slack_ns = {figures.hold_slack_ns:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
