#!/usr/bin/env python3
"""Common-mode phase margins from the loop gains and broken-loop kicks that benches/cmfb.sp wrote."""

import math
import os
import sys
from pathlib import Path

for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from measure import deck, modes, stability  # noqa: E402

CASES = (("low", 0.02), ("high", 0.40))
NODES = ("a", "b")
# every cell on a node takes its node's figure
CELLS = {"a": ("pm_in_deg", "pm_fb_deg", "pm_damp_deg"), "b": ("pm_int_deg",)}
KICK_START = 0.3e-6
FIT_START = KICK_START + 50e-9 + 40e-9
EARLY = 0.3e-6
TIAN = ("frequency", "probe_v", "probe_i", "working")


def figures(tables):
    """[(name, value or reason)] from {(node, case): (voltage run, current run, kick)}.

    Each ac run holds frequency, the node's voltage probe_v and the probe current probe_i, the
    kick time, common_a and common_b, and every table the deck's working flag. A margin counts
    only for a broken loop that a kick shows stable.
    """
    found = []
    margins = {node: [] for node in NODES}
    missing = {node: [] for node in NODES}
    for label, vt in CASES:
        for node in NODES:
            voltage, current, kick = tables[node, label]
            name = f"pm_{node}_{label}_deg"
            where = f"node {node.upper()}, {label} case (vtune {vt} V)"
            if not (deck.flag(voltage) and deck.flag(current)):
                reason = f"{where}: the loop gain's operating point is away from the working point"
                found.append((name, reason))
                missing[node].append(reason)
                continue
            if not np.array_equal(voltage["frequency"], current["frequency"]):
                raise ValueError(f"{where}: the two ac runs have other frequencies")
            loop = stability.tian_loop_gain(voltage["probe_v"], voltage["probe_i"], current["probe_v"], current["probe_i"])

            reasons = []
            if not deck.flag(kick):
                reasons.append(f"{where}: the broken loop's rest is not the working point")
            else:
                try:
                    broken = modes.kick_response(kick["time"], kick[f"common_{node}"], KICK_START, FIT_START, EARLY)
                except ValueError as error:
                    reasons.append(f"{where}: the kick of the broken loop gave no fit ({error})")
                else:
                    found.append((f"broken_{node}_{label}_damping", broken.damping))
                    if broken.rate.real >= 0:
                        reasons.append(f"{where}: the broken loop is not stable, its slowest mode grows at "
                                       f"{broken.rate.real:.3g}/s, |s| = 2 pi {abs(broken.rate) / (2 * math.pi) / 1e6:.3g} MHz")
            try:
                margin = stability.phase_margin(voltage["frequency"].real, loop)
            except ValueError as error:
                reasons.append(f"{where}: no margin from the loop gain ({error})")
            else:
                found.append((f"ugf_{node}_{label}_mhz", margin.unity_frequency / 1e6))
            if reasons:
                found.append((name, "; ".join(reasons)))
                missing[node].append(reasons[0])
                continue
            found.append((name, margin.phase_margin))
            margins[node].append(margin)

    for node, names in CELLS.items():
        for name in names:
            found.append((name, missing[node][0] if missing[node] else stability.worst_margin(margins[node]).phase_margin))
    return found


def main(folder):
    count = deck.start_ups((folder / "run.log").read_text())
    tables = {}
    for label, _ in CASES:
        for node in NODES:
            tables[node, label] = (deck.read_table(folder / f"tian_{node}_{label}_v.txt", TIAN),
                                   deck.read_table(folder / f"tian_{node}_{label}_i.txt", TIAN),
                                   deck.read_table(folder / f"kick_{node}_{label}.txt", ("time", "common_a", "common_b", "working")))
    deck.report([("start_ups", count), *figures(tables)])


if __name__ == "__main__":
    main(Path(os.environ["SIGNOFF_DIR"]))
