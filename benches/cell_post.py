#!/usr/bin/env python3
"""Transconductance, common-mode ratio and noise factor of one cell from what benches/cell.sp wrote."""

import os
import sys
from pathlib import Path

for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import cell, deck, netlist  # noqa: E402

LABELS = ("1m", "low", "high")
CURRENTS = ("frequency", "current_p", "current_n")


def m1_units(cells):
    """ngspice's names of the units of the cell's triode device M1 (xm1p), matched by their nets."""
    schematic = (ROOT / "spice" / "gm_cell.spice").read_text()
    mapping = netlist.device_map(schematic, cells, "gm_cell")
    return [f"n.xcell.{unit}.nsg13_lv_pmos" for unit in netlist.units(mapping, "xm1p")]


def figures(runs, units, temperature):
    """[(name, value)] from {label: (differential, noise, common, devices)} of each case.

    differential and common hold the output currents of a 1 V differential and common-mode
    drive, noise the density of the difference of the output currents at 1 MHz, and devices
    show's table of gm and gmb. units are M1's, and temperature is in kelvin.
    """
    found = []
    worst_dc = worst_hf = 0.0
    for label in LABELS:
        differential, noise, common, devices = runs[label]
        frequency = differential["frequency"].real
        if not np.array_equal(frequency, common["frequency"].real):
            raise ValueError(f"{label}: the differential and common-mode runs have other frequencies")
        g = cell.half_transconductance(differential["current_p"], differential["current_n"])[0].real
        found.append((f"g_{label}_us", g * 1e6))
        gm = sum(deck.device_value(devices, unit, "gm") for unit in units)
        gmb = sum(deck.device_value(devices, unit, "gmb") for unit in units)
        found.append((f"m1_gmb_over_gm_{label}", gmb / gm))

        if noise["frequency"].size != 1 or noise["frequency"][0].real != 1e6:
            raise ValueError(f"{label}: the noise run is not one point at 1 MHz")
        found.append((f"f_{label}", cell.noise_factor(abs(noise["onoise_spectrum"][0]), g, temperature)))

        ratio = cell.common_mode_ratio(common["current_p"], common["current_n"],
                                       differential["current_p"], differential["current_n"])
        found.append((f"gcm_{label}_dc_signed", float(ratio[0].real)))
        for name, value in zip(("dc", "1m", "3m", "10m"), cell.at_frequencies(frequency, ratio, [1, 1e6, 3e6, 10e6])):
            found.append((f"gcm_{label}_{name}", float(value)))
        largest = cell.largest_up_to(frequency, ratio, 12e6)
        found.append((f"gcm_{label}_max", largest))
        worst_dc = max(worst_dc, float(abs(ratio[0])))
        worst_hf = max(worst_hf, largest)
    found.append(("gcm_dc", worst_dc))
    found.append(("gcm_hf", worst_hf))
    return found


def main(folder, temperature):
    count = deck.start_ups((folder / "run.log").read_text())
    runs = {label: (deck.read_table(folder / f"differential_{label}.txt", CURRENTS),
                    deck.read_table(folder / f"noise_{label}.txt", ("frequency", "onoise_spectrum")),
                    deck.read_table(folder / f"common_{label}.txt", CURRENTS),
                    deck.show_table((folder / f"devices_{label}.txt").read_text()))
            for label in LABELS}
    deck.report([("start_ups", count), *figures(runs, m1_units((folder / "cells.spice").read_text()), temperature)])


if __name__ == "__main__":
    main(Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_TEMP"]) + 273.15)
