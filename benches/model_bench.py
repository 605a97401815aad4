#!/usr/bin/env python3
"""Model bench: block runs fill the real-number model's parameters, then its fc is compared with the transistors'."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from filter_bench import START_UP, Bench, NotWorking, refuse, simulator  # noqa: E402
from measure import model, netlist, ngspice  # noqa: E402
from measure.emit import emit  # noqa: E402

# vtune of the block runs, and the points between them where the model meets the transistors
TABLE = (0.04, 0.08, 0.12, 0.18, 0.26, 0.40)
CHECKS = (0.10, 0.22)

# compression of one cell, from differential well voltages up to full scale
DRIVES = (0.15, 0.30)
COMPRESSION_VTUNE = 0.14

# node capacitance as designed, less what the block runs give: the MIM capacitors of
# gmc_core per side, its estimated wiring, and the ADC load on node b
CAPACITORS = {"a": (50e-6, 50e-6), "b": (76e-6, 76e-6)}
WIRING = {"a": 120e-15 + 30e-15, "b": 80e-15}
ADC_LOAD = 1e-12

SUPPLY = """
.param vt=0.2
.option method=gear reltol=1e-4 itl1=1000
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 0.5
iref 0 iref 10u
rref iref 0 10meg
vtu vt_src 0 dc {vt}
rvt vt_src vtune 1k
ven en_src 0 {vdd}
ren en_src en 100
vtest test_src 0 0
rtest test_src test 100
xbias vdd 0 iref en ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias
vpark0 ib0 0 0
vpark1 ib1 0 0
vpark2 ib2 0 0
vpark3 ib3 0 0
vpark6 ib6 0 0
vpark7 ib7 0 0
"""

# one cell on the input ladder, wells and outputs on fix, which follows vs for the
# operating point and is then held there; the outputs' ammeters read the currents
CELL = """
efix fix fixed vs 0 1
vfix fixed 0 0
vwp wp fix dc 0 ac 0
vwn wn fix dc 0 ac 0
vop fix cop dc 0 ac 0
von fix con dc 0 ac 0
"""

CAPACITOR_BLOCK = """
va na 0 dc 0 ac 1
vb nb 0 dc 0 ac 1
xca na 0 cap_cmim w={wa} l={la}
xcb nb 0 cap_cmim w={wb} l={lb}
"""


class Block:
    """One block deck in the shared ngspice instance, every operating point from a start-up transient."""

    def __init__(self, body):
        header = os.environ["SIGNOFF_HEADER"]
        cells = os.environ["SIGNOFF_NETLIST"]
        self.spice = simulator()
        self.spice.load_circuit("\n".join(["* gmc_filter model bench block", f".include {header}",
                                           f".include {cells}", body, ".end"]))
        self.spice.command(START_UP)

    def run(self, text):
        lines = self.spice.command(text)
        if not ngspice.from_start_up(lines):
            raise SystemExit(f"{text}: the operating point did not come from the start-up transient")

    def tune(self, vt):
        self.spice.command(f"alter vtu dc={float(vt)!r}")

    def v(self, node):
        return complex(np.ravel(self.spice.vector(f"v({node})"))[0])

    def i(self, source):
        return complex(np.ravel(self.spice.vector(f"i({source})"))[0])


def ports(name):
    return netlist.subckt_ports(Path(os.environ["SIGNOFF_NETLIST"]).read_text(), name)


def references():
    regulator = netlist.instance("xvs", "vs_reg", ports("vs_reg"), {
        "vdd": "vdd", "vss": "0", "ib": "ib5", "en": "en", "vs": "vs"})
    tune = netlist.instance("xtune", "tune", ports("tune"), {
        "vdd": "vdd", "vss": "0", "vtune": "vtune", "ib": "ib4", "en": "en", "test": "test", "vs": "vs"})
    return SUPPLY + regulator + "\n" + tune + "\n"


def tune_block():
    """{cell: (vtune, vsd)} of each ladder and the damping ladder's in test mode, from tune alone, and vs."""
    block = Block(references())
    table = {name: [] for name in (*model.CELLS, "test")}
    levels = []
    for test in (False, True):
        block.spice.command(f"alter vtest dc={float(os.environ['SIGNOFF_VDD']) if test else 0.0!r}")
        for vt in TABLE:
            block.tune(vt)
            block.run("op")
            vs = block.v("vs").real
            if test:
                table["test"].append(vs - block.v("vd_damp").real)
            else:
                levels.append(vs)
                for name in model.CELLS:
                    table[name].append(vs - block.v(f"vd_{name}").real)
    return {name: (np.array(TABLE), np.array(values)) for name, values in table.items()}, float(np.mean(levels))


def cell_block():
    """vsd, g, output conductance and capacitance, well capacitance and lag of one cell at each vtune of TABLE, and its compression."""
    cell = netlist.instance("xcell", "gm_cell", ports("gm_cell"), {
        "vdd": "vdd", "vss": "0", "inp": "wp", "inn": "wn", "outp": "cop", "outn": "con", "senp": "fix",
        "senn": "fix", "vs": "vs", "vd": "vd_in", "vg": "vg_in", "ib": "ib0", "ifold": "if_in",
        "en": "en", "cmfull": "vdd"}, optional=["ifold", "cmfull"])
    block = Block(references().replace("vpark0 ib0 0 0\n", "") + CELL + cell + "\n")
    frequency = 1e6
    rows = []
    for vt in TABLE:
        hold(block, vt)
        vsd = block.v("vs").real - block.v("vd_in").real

        # differential drive on the wells
        drive(block, ("vwp", "vwn"), 0.5)
        block.run(f"ac lin 1 {frequency!r} {frequency!r}")
        current = delivered(block)
        g = abs(current)
        # the current lags by about g tau at this frequency, tau = lag / g
        lag = -math.atan2(current.imag, current.real) / (2 * math.pi * frequency) * g
        well = abs(block.i("vwp").imag) / (2 * math.pi * frequency * 0.5)

        # differential drive on the outputs, wells still
        drive(block, ("vwp", "vwn"), 0.0)
        drive(block, ("vop", "von"), 0.5)
        block.run(f"ac lin 1 {frequency!r} {frequency!r}")
        admittance = block.i("vop") / block.v("cop")
        drive(block, ("vop", "von"), 0.0)
        rows.append((vsd, g, admittance.real, admittance.imag / (2 * math.pi * frequency), well, lag))
    rows = np.array(rows)

    # odd part of the output current against the differential well voltage, at one setting
    hold(block, COMPRESSION_VTUNE)
    currents = {}
    for v in (*DRIVES, *(-d for d in DRIVES)):
        block.spice.command(f"alter vwp dc={v / 2!r}")
        block.spice.command(f"alter vwn dc={-v / 2!r}")
        block.run("op")
        currents[v] = delivered(block).real
    block.spice.command("alter vwp dc=0")
    block.spice.command("alter vwn dc=0")
    drive(block, ("vwp", "vwn"), 0.5)
    block.run("ac lin 1 1k 1k")
    g_small = delivered(block).real
    drive(block, ("vwp", "vwn"), 0.0)
    odd = [(currents[d] - currents[-d]) / 2 for d in DRIVES]
    return rows, model.compression(DRIVES, odd, g_small)


def delivered(block):
    """The difference of the currents that the outputs deliver: g per half for 0.5 V on each well."""
    return -(block.i("vop") - block.i("von"))


def hold(block, vt):
    """Tunes, then holds fix at the operating point of vs, so that vs carries no ac to the wells and outputs."""
    block.tune(vt)
    block.spice.command("alter @efix[gain] = 1")
    block.spice.command("alter vfix dc=0")
    block.run("op")
    level = block.v("vs").real
    block.spice.command("alter @efix[gain] = 0")
    block.spice.command(f"alter vfix dc={level!r}")


def drive(block, sources, magnitude):
    block.spice.command(f"alter @{sources[0]}[acmag] = {magnitude!r}")
    block.spice.command(f"alter @{sources[1]}[acmag] = {magnitude!r}")
    block.spice.command(f"alter @{sources[1]}[acphase] = 180")


def mim_block():
    """Capacitance per side of node a's and node b's MIM capacitors as designed, at the corner."""
    (wa, la), (wb, lb) = CAPACITORS["a"], CAPACITORS["b"]
    spice = simulator()
    spice.load_circuit("\n".join(["* gmc_filter model bench capacitors", f".include {os.environ['SIGNOFF_HEADER']}",
                                  f".include {os.environ['SIGNOFF_NETLIST']}",
                                  CAPACITOR_BLOCK.format(wa=wa, la=la, wb=wb, lb=lb), ".end"]))
    frequency = 1e6
    spice.command(f"ac lin 1 {frequency!r} {frequency!r}")
    return {name: abs(complex(np.ravel(spice.vector(f"i(v{name})"))[0]).imag) / (2 * math.pi * frequency)
            for name in ("a", "b")}


def transistor_fc(vt):
    bench = Bench()
    label = f"{round(vt * 1e3)}mv"
    return bench.fc(vt, label)


def model_fc(parameters, vt, folder):
    include = folder / "model_parameters.svh"
    include.write_text(model.defparams("dut", parameters))
    image = folder / "model_fc.vvp"
    subprocess.run(["iverilog", "-g2012", f"-DMODEL_PARAMETERS=\"{include}\"", "-o", str(image),
                    str(ROOT / "model" / "gmc_filter_model.sv"), str(ROOT / "benches" / "model" / "model_fc_tb.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image), f"+vtune={vt!r}"], check=True, capture_output=True, text=True)
    return model.read_figure(result.stdout, "fc_hz")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vsd, vs = tune_block()
    rows, c3 = cell_block()
    mim = mim_block()
    fit = model.fit(vsd, rows, c3, mim, WIRING, ADC_LOAD)
    fit["VCM"] = vs
    for name, value in fit.items():
        emit(f"p_{name.lower()}", value)
    fitted = model.knee_curve(fit["G1"], fit["VSD_KNEE"], rows[:, 0], 2)
    emit("g_fit_error_pct", float(np.max(np.abs(fitted / rows[:, 1] - 1))) * 100)
    fitted = model.knee_curve(fit["LAG_C"], fit["LAG_KNEE"], rows[:, 0], 1)
    emit("lag_fit_error_pct", float(np.max(np.abs(fitted / rows[:, 5] - 1))) * 100)

    worst = None
    for vt in CHECKS:
        label = f"{round(vt * 1e3)}mv"
        try:
            transistors = transistor_fc(vt)
        except NotWorking as error:
            refuse(f"fc_{label}_khz", str(error))
            refuse("fc_error_pct", "the transistors' fc is missing at one point")
            return
        fc = model_fc(fit, vt, folder)
        emit(f"fc_transistors_{label}_khz", transistors / 1e3)
        emit(f"fc_model_{label}_khz", fc / 1e3)
        error = model.error_pct(fc, transistors)
        emit(f"fc_error_{label}_pct", error)
        worst = model.worst_error(worst, error)
    emit("fc_error_pct", worst)


if __name__ == "__main__":
    main()
