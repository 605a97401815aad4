import math
from collections import defaultdict

PREFIX = "onoise_total_"


def device_sources(names):
    """{device: [vector names of its sources]} from the vector names of ngspice's integrated noise plot.

    ngspice names the total of a device with several sources PREFIX + device +
    ' ' and each of its sources PREFIX + device + '_' + source; a device with
    one source (a plain resistor) has the one entry PREFIX + device. The
    device totals are not used, since for PSP and rppd devices they disagree
    with their own sources.
    """
    names = list(dict.fromkeys(names))
    devices = sorted((name[len(PREFIX):-1] for name in names if name.startswith(PREFIX) and name.endswith(" ")),
                     key=len, reverse=True)
    sources = defaultdict(list)
    for name in names:
        if not name.startswith(PREFIX) or name.endswith(" "):
            continue
        rest = name[len(PREFIX):]
        owner = next((device for device in devices if rest.startswith(device + "_")), rest)
        sources[owner].append(name)
    if not sources:
        raise ValueError("no noise source in the plot; was the noise run made with a summary count?")
    return dict(sources)


def is_flicker(name):
    lowered = name.lower()
    return "flicker" in lowered or "1/f" in lowered


class Groups:
    """Noise power by group, split into flicker and thermal (everything that is not flicker)."""

    def __init__(self):
        self.flicker = defaultdict(float)
        self.thermal = defaultdict(float)

    def add(self, group, name, rms):
        if not (math.isfinite(rms) and rms >= 0):
            raise ValueError(f"noise of {name!r} is {rms}")
        (self.flicker if is_flicker(name) else self.thermal)[group] += rms * rms

    def rms(self, group):
        return math.sqrt(self.flicker[group] + self.thermal[group])

    def names(self):
        return sorted(set(self.flicker) | set(self.thermal))

    def total(self):
        return math.sqrt(sum(self.flicker.values()) + sum(self.thermal.values()))

    def flicker_total(self):
        return math.sqrt(sum(self.flicker.values()))

    def thermal_total(self):
        return math.sqrt(sum(self.thermal.values()))


def group_noise(sources, value, classify, total, tolerance=0.01):
    """Groups of the sources of device_sources, each source's rms taken by value(name).

    classify(device) names the group of a device. The root-sum-square of
    every group must match total within tolerance, else ValueError.
    """
    groups = Groups()
    for device, names in sources.items():
        group = classify(device)
        for name in names:
            groups.add(group, name, float(value(name)))
    if not (math.isfinite(total) and total > 0):
        raise ValueError(f"total noise is {total}")
    if abs(groups.total() / total - 1) > tolerance:
        raise ValueError(f"the groups add up to {groups.total():.4g} V against a total of {total:.4g} V")
    return groups
