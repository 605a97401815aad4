from typing import NamedTuple

import numpy as np

from ._arrays import finite_array

# the latched state sits 136 mV to 400 mV from vs; the slow common-mode path aims at 20 mV
OFFSET_LIMIT = 0.1
FORWARD_LIMIT = 0.2


class WorkingPoint(NamedTuple):
    offset_a: float
    offset_b: float
    forward: float

    def faults(self):
        """Why this is not the working point, an empty list where it is."""
        found = []
        for node, offset in (("A", self.offset_a), ("B", self.offset_b)):
            if not abs(offset) <= OFFSET_LIMIT:
                found.append(f"node {node} sits {offset * 1e3:+.0f} mV from vs")
        if not self.forward < FORWARD_LIMIT:
            found.append(f"a well is forward biased by {self.forward * 1e3:.0f} mV")
        return found


def _worst(values):
    return float(values[np.argmax(np.abs(values))])


def working_point(node_a, node_b, wells):
    """WorkingPoint of records taken against vs, over the span that the caller judges.

    node_a and node_b are the two sides of each node, each a record of v(side) - v(vs), and
    wells every well net's v(well) - v(vs). The offsets are each node's common mode at the
    sample farthest from vs, with its sign, and forward is the largest vs - v(well).
    """
    offsets = []
    for name, (positive, negative) in (("node a", node_a), ("node b", node_b)):
        positive = finite_array(f"{name} positive side", np.atleast_1d(positive), minimum=1)
        negative = finite_array(f"{name} negative side", np.atleast_1d(negative), minimum=1)
        if positive.size != negative.size:
            raise ValueError(f"{name}: {positive.size} samples on one side against {negative.size}")
        offsets.append(_worst((positive + negative) / 2))
    wells = [finite_array("well", np.atleast_1d(well), minimum=1) for well in wells]
    if not wells:
        raise ValueError("no well records given")
    forward = max(float(np.max(-well)) for well in wells)
    return WorkingPoint(offsets[0], offsets[1], forward)
