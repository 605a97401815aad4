#!/usr/bin/env python3
"""Damping of the slowest common-mode mode from the kicks that benches/cm_kick.sp wrote."""

import math
import os
import sys
from pathlib import Path

for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import deck, modes  # noqa: E402

CASES = ("low", "high")
NODES = ("a", "b")
KICK_START = 0.3e-6
KICK_WIDTH = 50e-9
# the fit starts 40 ns after the pulse and judges the peak over the next 0.3 us
FIT_START = KICK_START + KICK_WIDTH + 40e-9
EARLY = 0.3e-6


def figures(tables):
    """[(name, value or reason)] from {(node, case): table of time, common_a, common_b and working}."""
    found = []
    dampings = []
    missing = None
    for case in CASES:
        for node in NODES:
            table = tables[node, case]
            name = f"damping_{node}_{case}"
            where = f"node {node.upper()}, {case} case"
            if not deck.flag(table):
                missing = f"{where}: away from the working point before the kick"
                found.append((name, missing))
                continue
            try:
                kick = modes.kick_response(table["time"], table[f"common_{node}"], KICK_START, FIT_START, EARLY)
            except ValueError as error:
                missing = f"{where}: {error}"
                found.append((name, missing))
                continue
            found.append((name, kick.damping))
            found.append((f"mode_{node}_{case}_mhz", abs(kick.rate) / (2 * math.pi) / 1e6))
            dampings.append(kick.damping)
    found.append(("damping_min", missing or min(dampings)))
    return found


def main(folder):
    count = deck.start_ups((folder / "run.log").read_text())
    tables = {(node, case): deck.read_table(folder / f"kick_{node}_{case}.txt", ("time", "common_a", "common_b", "working"))
              for case in CASES for node in NODES}
    deck.report([("start_ups", count), *figures(tables)])


if __name__ == "__main__":
    main(Path(os.environ["SIGNOFF_DIR"]))
