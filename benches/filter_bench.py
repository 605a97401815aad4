#!/usr/bin/env python3
"""Command benches of the whole filter: trim vtune, then measure, in one ngspice instance."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

# one thread for the fits too, as for ngspice
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import curves, headroom, netlist, ngspice, noise, osc, response, thd, trim, working  # noqa: E402
from measure.emit import emit  # noqa: E402
from measure.ngspice import Ngspice  # noqa: E402

IREF = 10e-6
CLOCK = 16e6

TESTBENCH = """
.param vt=0.2 amp=0 fin=100k acin=1 cm=0
.param vt_step=0 t_step=1
.option method=gear reltol=1e-4 itl1=1000

* supply, reference current and pins through real source impedances
SUPPLY
rdd vdd_src vdd 0.5
iref 0 iref 10u
rref iref 0 10meg
vtu vt_src 0 dc {vt} pulse({vt} {vt+vt_step} {t_step} 20n 20n 1 2)
rvt vt_src vtune 1k
ENABLE
ren en_src en 100
TEST
rtest test_src test 100

* differential driver at vcm plus cm, 1 kOhm per side
ecm drv 0 vcm 0 1
vcmo drvc drv {cm}
vsp sp drvc dc 0 ac {acin/2} sin(0 {amp/2} {fin})
vsn sn drvc dc 0 ac {-acin/2} sin(0 {-amp/2} {fin})
rsp sp inp 1k
rsn sn inn 1k

* adc load
cl1 outp 0 1p
cl2 outn 0 1p
"""

FILTER = "xf vdd 0 inp inn outp outn vcm iref vtune en test osc_out gmc_filter\n"


STEADY = ("vdd vdd_src 0 {vdd}", "ven en_src 0 {vdd}")


TEST = "vtest test_src 0 0"

COSIM = """
* controller in icarus, bench clock and start through real edges; the clock is a sine,
* which sets no breakpoints, and the time step is held below half its period so that
* every half cycle holds a time point
vclk clk_a 0 sin({vdd/2} {vdd/2} 16meg)
vrst rst_a 0 pwl(0 0 200n 0 201n {vdd})
vstart start_a 0 pwl(0 0 1u 0 1.001u {vdd} 1.2u {vdd} 1.201u 0)
vlow low 0 0
vhigh high 0 {vdd}
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2}
abridge [clk_a rst_a start_a osc_out] [clk rst_n start osc] to_logic
abounds [low low low low low low low low low low low low low low low low
+ high high high high high high high high high high high high high high high high]
+ [lo15 lo14 lo13 lo12 lo11 lo10 lo9 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0
+ hi15 hi14 hi13 hi12 hi11 hi10 hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0] to_logic
.model controller d_cosim simulation="ivlng" sim_args=["VVP"]
adut [clk rst_n start osc
+ lo15 lo14 lo13 lo12 lo11 lo10 lo9 lo8 lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0
+ hi15 hi14 hi13 hi12 hi11 hi10 hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0]
+ [test_d done pass c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] controller
.model to_rail dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model to_unit dac_bridge out_low=0 out_high=1
atest [test_d] [test_src] to_rail
* the count reaches the analog side once, when done latches it, and done a little later,
* since the run halts on it
.model hold d_dlatch
.model late d_buffer(rise_delay=20n fall_delay=20n)
adone done done_late late
al15 c15 done NULL NULL l15 NULL hold
al14 c14 done NULL NULL l14 NULL hold
al13 c13 done NULL NULL l13 NULL hold
al12 c12 done NULL NULL l12 NULL hold
al11 c11 done NULL NULL l11 NULL hold
al10 c10 done NULL NULL l10 NULL hold
al9 c9 done NULL NULL l9 NULL hold
al8 c8 done NULL NULL l8 NULL hold
al7 c7 done NULL NULL l7 NULL hold
al6 c6 done NULL NULL l6 NULL hold
al5 c5 done NULL NULL l5 NULL hold
al4 c4 done NULL NULL l4 NULL hold
al3 c3 done NULL NULL l3 NULL hold
al2 c2 done NULL NULL l2 NULL hold
al1 c1 done NULL NULL l1 NULL hold
al0 c0 done NULL NULL l0 NULL hold
aflags [done_late pass l15 l14 l13 l12 l11 l10 l9 l8 l7 l6 l5 l4 l3 l2 l1 l0]
+ [done_a pass_a b15 b14 b13 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0] to_unit
cosc osc_out 0 20f
"""


def deck(body, extra="", supply=STEADY, core=ROOT / "spice" / "gmc_core.spice"):
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    lines = ["* gmc_filter command bench", f".include {header}", f".include {cells}",
             f".include {core}",
             f".include {ROOT / 'spice' / 'gmc_filter.spice'}",
             TESTBENCH.replace("SUPPLY", supply[0]).replace("ENABLE", supply[1]).replace("TEST", TEST if "adut" not in extra else ""),
             body, extra, ".end"]
    return "\n".join(lines).splitlines()


_simulator = []


def simulator():
    if not _simulator:
        spice = Ngspice()
        spice.command("set num_threads=1")
        # the shared library skips the start-up script that loads the code models
        models = Path(os.environ.get("NGSPICE_CODEMODELS", "/usr/local/lib/ngspice"))
        for name in ("analog", "digital", "xtradev", "xtraevt"):
            spice.command(f"codemodel {models / (name + '.cm')}")
        _simulator.append(spice)
    return _simulator[0]


# nets of the working-point check in the whole filter: vs, both sides of node a and node b,
# and every net that carries wells of triode devices (the input cell's behind in_switch)
FILTER_NETS = {"vs": "xf.xcore.vs", "ap": "xf.ap", "an": "xf.an", "bp": "outp", "bn": "outn",
               "wp": "xf.xcore.wp", "wn": "xf.xcore.wn"}
# the start-up transient that gives every operating point; the filter settles within 10 mV in
# about 9 us of a supply ramp
START_UP = "optran 0 0 0 50n 20u 0"


def run_folder():
    return Path(os.environ.get("SIGNOFF_DIR", "."))


class NotWorking(Exception):
    """The filter is away from its working point."""


def probe_lines(nets):
    """Bench probes: v(work_NAME) and @bwork_NAME[i] give each net less vs, in a transient and at the operating point."""
    lines = ["* working-point probes, read-only"]
    for name, net in nets.items():
        if name != "vs":
            lines += [f"bwork_{name} 0 work_{name} i=v({net})-v({nets['vs']})", f"rwork_{name} work_{name} 0 1"]
    return "\n".join(lines)


def report_working_point(label, values):
    """Judges records of ap, an, bp, bn and the wells against vs, printed under label where one is given."""
    point = working.working_point((values["ap"], values["an"]), (values["bp"], values["bn"]), list(values.values()))
    if label:
        emit(f"offset_a_{label}_mv", point.offset_a * 1e3)
        emit(f"offset_b_{label}_mv", point.offset_b * 1e3)
        emit(f"well_forward_{label}_mv", point.forward * 1e3)
    faults = point.faults()
    if faults:
        raise NotWorking(f"{label or 'operating point'}: " + ", ".join(faults) + ", away from the working point")
    return point


class Bench:
    def __init__(self, body=FILTER, extra="", supply=STEADY, core=ROOT / "spice" / "gmc_core.spice",
                 nets=FILTER_NETS, **values):
        settings = "\n".join(f".param {name}={value!r}" for name, value in values.items())
        self.nets = nets
        probes = probe_lines(nets) if nets else ""
        self.spice = simulator()
        self.spice.load_circuit(deck(body, "\n".join([extra, probes, settings]), supply, core))
        # every operating point comes from a start-up from zero, as on the chip: one continued
        # from another can land in a latched equilibrium that no start-up reaches
        self.spice.command(START_UP)

    def run(self, text):
        lines = self.spice.command(text)
        if text.split()[0] in ("op", "ac", "noise") or (text.startswith("tran") and "uic" not in text):
            if not ngspice.from_start_up(lines):
                raise SystemExit(f"{text}: the operating point did not come from the start-up transient")
        return lines

    def save(self, names):
        """Saves names for the next analyses, with the working-point probes."""
        probes = [f"v(work_{name})" for name in self.nets if name != "vs"] if self.nets else []
        self.spice.command("save " + " ".join(dict.fromkeys([*names, *probes])))

    def check(self, label=None, time=None, before=None, after=-math.inf):
        """Checks the working point, at the operating point or over a transient from after to before.

        Prints each node's offset from vs and the largest well forward bias where label is
        given, and raises NotWorking away from the working point.
        """
        names = [name for name in self.nets if name != "vs"]
        if time is None:
            values = {name: float(self.spice.vector(f"@bwork_{name}[i]")[0]) for name in names}
        else:
            span = (np.asarray(time) >= after) & (np.asarray(time) <= before)
            if not span.any():
                raise ValueError(f"no sample from {after} s to {before} s")
            values = {name: self.v(f"work_{name}")[span] for name in names}
        return report_working_point(label, values)

    def ac(self, start="10k", stop="5meg", points=25):
        self.run(f"ac dec {points} {start} {stop}")
        frequency = self.spice.vector("frequency").real
        return frequency, self.spice.vector("v(outp)") - self.spice.vector("v(outn)")

    def tune(self, vt):
        vt = float(vt)
        self.spice.command(f"alter vtu dc={vt!r}")
        self.spice.command(f"alter @vtu[pulse] = [ {vt!r} {vt!r} 1 20n 20n 1 2 ]")

    def sine(self, peak, frequency):
        """Differential sine of the given peak, half on each side."""
        for source, sign in (("vsp", 1), ("vsn", -1)):
            self.spice.command(f"alter @{source}[sin] = [ 0 {sign * peak / 2!r} {float(frequency)!r} ]")

    def fc(self, vt, label=None):
        self.tune(vt)
        frequency, h = self.ac()
        self.check(label)
        self.response = (frequency, h)
        return response.cutoff_frequency(frequency, h)

    def trim(self, target):
        # from the corner's table, within the low end of the vtune range, where range_low is
        # judged, and 0.45 V
        start = SETTINGS[os.environ["SIGNOFF_CORNER"]][target]
        return trim.trim_from(self.fc, start, target, 0.02, 0.45, span=max(0.1 * start, 0.005), steps=4)

    def tran(self, step_time, stop, maximum=None, start=""):
        maximum = maximum or step_time
        self.run(f"tran {step_time} {stop} 0 {maximum} {start}".strip())
        return self.spice.vector("time").real

    def v(self, node):
        return self.spice.vector(f"v({node})").real


CELLS = {"xgin": "in", "xgint": "int", "xgfb": "fb", "xgdamp": "damp"}


def refuse(figure, reason):
    print(f"{figure} not printed: {reason}", file=sys.stderr, flush=True)


_cell_devices = []


def cell_devices():
    """{device of the netlist's gm_cell: schematic device or None}; the identity on the schematic.

    An extracted cell keeps the schematic's net names but not its device names, so devices are
    matched by their nets.
    """
    if not _cell_devices:
        schematic = (ROOT / "spice" / "gm_cell.spice").read_text()
        _cell_devices.append(netlist.device_map(schematic, Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "gm_cell"))
    return _cell_devices[0]


def cell_units(device):
    """The devices of the netlist's gm_cell that make up a schematic device, lower case as ngspice names them."""
    return netlist.units(cell_devices(), device)



HEADROOM = (("fold", ("xmcp", "xmcn"), "nmos", "ids"), ("load", ("xmlp", "xmln"), "pmos", "vsat"))
# every net that carries wells of triode devices: the input cell's wells behind in_switch, node a and node b
WELLS = ("xf.xcore.wp", "xf.xcore.wn", "xf.ap", "xf.an", "outp", "outn")


def headroom_probes(bench):
    """Saves the fold currents and load margins of every cell for the next transient.

    Returns {kind: vector names}, or {kind: reason} where a device is missing.
    """
    probes = {}
    for kind, devices, model, parameter in HEADROOM:
        try:
            names = [[f"@n.xf.xcore.{instance}.{unit}.nsg13_lv_{model}[{parameter}]" for unit in cell_units(device)]
                     for instance in CELLS for device in devices]
            for name in sum(names, []):
                bench.spice.vector(name)
        except (ngspice.NgspiceError, ValueError) as error:
            probes[kind] = f"no {kind} device to probe ({error})"
        else:
            probes[kind] = names
    vectors = [name for groups in probes.values() if isinstance(groups, list) for units in groups for name in units]
    wells = [f"v({node})" for node in ("xf.xcore.vs", *WELLS)]
    bench.save(["v(outp)", "v(outn)", *wells, *vectors])
    return probes


def headroom_figures(bench, probes, time, fin):
    """{figure: value or reason} of the last period: fold_min_ua, fold_ratio, load_margin_mv, well_forward_mv."""
    figures = {}
    fold = probes["fold"]
    if isinstance(fold, str):
        figures["fold_min_ua"] = figures["fold_ratio"] = fold
    else:
        # a device drawn in units carries the sum of their currents
        currents = [sum(bench.spice.vector(name).real for name in units) for units in fold]
        result = headroom.fold(time, currents, fin)
        figures["fold_min_ua"] = result.smallest * 1e6
        figures["fold_ratio"] = result.ratio
    load = probes["load"]
    if isinstance(load, str):
        figures["load_margin_mv"] = load
    else:
        margins = [bench.spice.vector(name).real for units in load for name in units]
        figures["load_margin_mv"] = headroom.smallest_margin(time, margins, fin) * 1e3
    vs = headroom.last_period(time, bench.v("xf.xcore.vs"), fin)
    wells = [headroom.last_period(time, bench.v(node), fin) for node in WELLS]
    figures["well_forward_mv"] = headroom.peak_forward(vs, wells) * 1e3
    return figures


def emit_figures(figures):
    for name, value in figures.items():
        if isinstance(value, str):
            refuse(name, value)
        else:
            emit(name, value)


def thd_bench(target):
    bench = Bench()
    vt = bench.trim(target)
    fc = bench.fc(vt)
    frequency, h = bench.response
    curves.write_curve(run_folder() / "response.csv", {"frequency_hz": frequency, "gain_db": 20 * np.log10(abs(h)),
                                                         "phase_deg": response.unwrapped_phase(h)})
    fin = fc / 5
    peak = 0.3
    bench.tune(vt)
    bench.sine(peak, fin)
    probes = headroom_probes(bench)
    time = bench.tran(1 / (fin * 400), 3 / fin)
    bench.check("rest", time, before=0)
    out = bench.v("outp") - bench.v("outn")
    result = thd.distortion(time, out, fin, periods=1)
    emit("vtune_v", vt)
    emit("fc_khz", fc / 1e3)
    emit("thd_db", result.thd_db)
    emit("gain_db", 20 * math.log10(result.fundamental / peak))
    emit_figures(headroom_figures(bench, probes, time, fin))


def thd_cm_bench():
    bench = Bench()
    vt = bench.trim(1e6)
    fc = bench.fc(vt)
    fin = fc / 5
    peak = 0.3
    worst = -math.inf
    least = {}
    for label, offset in (("high", 0.05), ("low", -0.05)):
        bench.tune(vt)
        bench.spice.command(f"alter vcmo dc={offset!r}")
        bench.sine(peak, fin)
        probes = headroom_probes(bench)
        time = bench.tran(1 / (fin * 400), 3 / fin)
        bench.check(f"rest_{label}", time, before=0)
        result = thd.distortion(time, bench.v("outp") - bench.v("outn"), fin, periods=1)
        emit(f"thd_cm_{label}_db", result.thd_db)
        worst = max(worst, result.thd_db)
        # the smaller of both runs, or the reason why a figure is missing
        for name, value in headroom_figures(bench, probes, time, fin).items():
            previous = least.get(name, math.inf)
            least[name] = value if isinstance(value, str) else previous if isinstance(previous, str) else min(previous, value)
    emit("vtune_v", vt)
    emit("thd_db", worst)
    emit_figures(least)


def response_bench():
    bench = Bench()
    vt = bench.trim(500e3)
    bench.tune(vt)
    frequency, h = bench.ac()
    bench.check("500k")
    f90, q = response.phase_point(frequency, h)
    fc = response.cutoff_frequency(frequency, h)
    emit("vtune_v", vt)
    emit("fc_khz", fc / 1e3)
    emit("f90_khz", f90 / 1e3)
    emit("q", q)
    emit("dc_gain_db", 20 * math.log10(response.dc_gain(frequency, h)))


NOISE_GROUPS = {
    "triode": ("xm1p", "xm1n"),
    "drain_holder": ("xm2p", "xm2n"),
    "sinks": ("xmsp", "xmsn", "xmkp", "xmkn", "xmfp", "xmfn"),
    "fold": ("xmcp", "xmcn", "xpcb", "xncb", "xrx"),
    "loads": ("xmlp", "xmln"),
    "fold_reference": ("xfd", "xfx", "xkx", "xfc", "xkd", "xlf"),
    "cmfb": ("xk1", "xk2", "xk3", "xk4", "xkt1", "xkt2", "xkp1", "xkp2", "xkm1", "xkm1x", "xkm2", "xkm2x", "xkn1", "xkn2"),
    "replicas": ("xmrep", "xm2rep", "xnd", "xncr", "xpq", "xmcrp", "xmcrn", "xm2c", "xnq", "xpf", "xdf", "xfast"),
}


def noise_group(device):
    """cell:group for a device of a cell, references for the rest of the filter, bench for the fixtures."""
    path = device.split(".")
    if path[1:3] != ["xf", "xcore"]:
        return "bench"
    if len(path) < 6 or path[3] not in CELLS:
        return "references"
    # transistors are matched by their nets; the resistors keep their names only on the schematic
    device = cell_devices().get(path[4].lower(), path[4].lower())
    group = next((name for name, members in NOISE_GROUPS.items() if device in members), "other")
    return f"{CELLS[path[3]]}:{group}"


def noise_bench():
    bench = Bench()
    vt = bench.trim(1e6)
    bench.tune(vt)
    # a summary count of 1 makes ngspice keep the integrated noise of every source
    bench.run("noise v(outp,outn) vsp dec 20 1k 2meg 1")
    bench.check("1m")
    # the spectrum lands in the plot before the integrated totals
    spectrum = re.sub(r"\d+$", lambda number: str(int(number.group()) - 1), bench.spice.current_plot())
    curves.write_curve(run_folder() / "noise_density.csv", {
        "frequency_hz": bench.spice.vector(f"{spectrum}.frequency").real,
        "density_v": np.abs(bench.spice.vector(f"{spectrum}.onoise_spectrum"))})
    # the integrated totals land in the newest plot, whose number depends on the analyses before it
    total = float(np.ravel(abs(bench.spice.vector("onoise_total")))[0])
    emit("vtune_v", vt)
    emit("vn_uvrms", total * 1e6)

    sources = noise.device_sources(bench.spice.vector_names())
    try:
        groups = noise.group_noise(sources, lambda name: np.ravel(abs(bench.spice.vector(name)))[0],
                                   noise_group, total)
    except ValueError as error:
        raise SystemExit(f"noise groups: {error}")
    emit("flicker_uvrms", groups.flicker_total() * 1e6)
    emit("thermal_uvrms", groups.thermal_total() * 1e6)
    totals = {}
    for name in groups.names():
        emit(f"{name.replace(':', '_')}_uvrms", groups.rms(name) * 1e6)
        group = name.split(":")[-1]
        totals[group] = totals.get(group, 0.0) + groups.rms(name) ** 2
    for group in [*NOISE_GROUPS, "other"]:
        if group in totals:
            emit(f"cells_{group}_uvrms", math.sqrt(totals[group]) * 1e6)


BLOCKS = {"xgin": "cell_in", "xgint": "cell_int", "xgfb": "cell_fb", "xgdamp": "cell_damp", "xtune": "tune",
          "xbias": "bias", "xvs": "vs_reg"}


BLOCKS = {"xgin": "cell_in", "xgint": "cell_int", "xgfb": "cell_fb", "xgdamp": "cell_damp", "xtune": "tune",
          "xbias": "bias", "xvs": "vs_reg"}


def power_bench():
    # the core again, with ammeters between each block and vdd and vs, so that the current a block
    # draws from vs counts as its own and vs_reg keeps only what it uses itself
    core, meters = netlist.metered_subckt((ROOT / "spice" / "gmc_core.spice").read_text(), "gmc_core", ["vdd", "vs"])
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "gmc_core_metered.spice"
    path.write_text(core + "\n")
    bench = Bench(core=path)
    vt = bench.trim(1e6)
    bench.tune(vt)
    branches = {key: f"i(v.xf.xcore.{meter})" for key, meter in meters.items()}
    bench.save(["i(vdd)", *branches.values()])
    time = bench.tran(10e-9, 20e-6, 20e-9)
    bench.check("1m", time, before=time[-1])
    late = time >= 10e-6

    def mean(name):
        return float(np.trapezoid(bench.spice.vector(name).real[late], time[late]) / (time[late][-1] - time[late][0]))

    supply = -mean("i(vdd)")
    vdd = float(os.environ["SIGNOFF_VDD"])
    emit("vtune_v", vt)
    emit("supply_ua", supply * 1e6)
    emit("supply_uw", (supply + IREF) * vdd * 1e6)

    parts = {}
    for (net, instance), branch in branches.items():
        block = BLOCKS.get(instance, "others")
        parts[block] = parts.get(block, 0.0) + mean(branch)
    for block in [*dict.fromkeys(BLOCKS.values()), "others"]:
        if block in parts:
            emit(f"{block}_ua", parts[block] * 1e6)
    emit("vs_load_ua", sum(mean(branch) for (net, instance), branch in branches.items() if net == "vs" and instance != "xvs") * 1e6)
    emit("iref_ua", IREF * 1e6)
    counted = sum(parts.values())
    emit("parts_error_pct", 100 * (counted / supply - 1))
    if abs(counted / supply - 1) > 0.02:
        raise SystemExit(f"the blocks draw {counted * 1e6:.2f} uA against {supply * 1e6:.2f} uA from the supply")




def small_reversal(line):
    """True for the shim's report of a time reversal shorter than 1 ns."""
    found = re.search(r"time reversal \(([-0-9.e+]+)->([-0-9.e+]+)\)", line)
    return bool(found) and 0 <= float(found.group(1)) - float(found.group(2)) < 1e-9


# the controller raises test at the first clock edge after its start at 1 us
TEST_START = 1.0625e-6
# a 10 mV differential input before test mode gives the oscillation its start, which a
# symmetric netlist would otherwise never get. A larger start overshoots the amplitude loop
# at the 1 MHz setting.
START_OFFSET = 5e-3
# node b swings less than this (differential, peak to peak) in a filter that does not oscillate
PROBE_SWING = 20e-3
# the waveform figure: settled periods, and how closely the halves of that span must agree.
# the count is even because mismatch samples alternate long and short periods (255 kHz and
# 262 kHz in sample 1 at ff_cold), so each half must hold whole pairs.
WAVE_PERIODS = 8
WAVE_ACCURACY = 0.005
# at the 250 kHz setting four of six mismatch samples at ff_cold stopped on a too-small
# timestep with the default tolerances; charge at a hundredth and current at a tenth of them
# let all six run through. ff_cold stopped as well until every node got 1 pS to ground.
OSC_OPTIONS = "option rshunt=1e12 chgtol=1e-16 abstol=1e-13"


def osc_step(period):
    # a print step of period / 50 with a 25 ns ceiling stopped on timestep too small at three
    # corners at the 250 kHz setting; the 20 ns step of the 1 MHz setting did not
    return min(period / 50, 20e-9)


def osc_nodes():
    return ("xf.xcore.vs", *WELLS)


def window_swing(time, value, first, last):
    inside = (time >= first) & (time <= last)
    if np.count_nonzero(inside) < 2:
        raise SystemExit(f"the test-mode record holds no samples from {first} s to {last} s")
    return float(np.ptp(value[inside]))


class Probe(NamedTuple):
    swing: float
    dead: str
    shrinking: str


def probe(time, node_b, at, period):
    """Node b's swing over the two periods before at, with the reason why there is no oscillation
    and the reason why it still shrinks, each None where it does not apply."""
    swing = window_swing(time, node_b, at - 2 * period, at)
    before = window_swing(time, node_b, at - 4 * period, at - 2 * period)
    dead = shrinking = None
    if swing < PROBE_SWING:
        dead = (f"no oscillation: node b swings {swing * 1e3:.1f} mV differential at the probe, "
                f"below {PROBE_SWING * 1e3:.0f} mV")
    elif swing < 0.9 * before:
        shrinking = (f"the oscillation still shrinks at the probe: node b swings {swing * 1e3:.0f} mV "
                     f"differential against {before * 1e3:.0f} mV two periods before")
    return Probe(swing, dead, shrinking)


def record_working_point(time, nodes, before):
    """Checks the working point over the record before test mode, as Bench.check does."""
    span = time < before
    if not span.any():
        raise SystemExit(f"the test-mode record holds no sample before {before} s")
    vs = nodes[FILTER_NETS["vs"]][span]
    report_working_point("normal", {name: nodes[net][span] - vs for name, net in FILTER_NETS.items() if name != "vs"})


CM_FIGURES = ("cm_a_peak_mv", "cm_a_mean_mv", "cm_b_peak_mv", "cm_b_mean_mv")


def oscillation_figures(time, nodes, start):
    """Prints the figures of the test-mode record from start; returns the settled span's fit, or None."""
    test = time >= start
    vs = nodes["xf.xcore.vs"]
    emit("well_forward_mv", headroom.peak_forward(vs[test], [nodes[name][test] for name in WELLS]) * 1e3)
    node_b = nodes["outp"] - nodes["outn"]
    emit("amplitude_mv", osc.final_amplitude(time, node_b, start) * 1e3 / 2)
    emit("settle_periods", osc.settling_periods(time, node_b, start))
    try:
        settled = osc.settled_frequency(time, node_b, start, WAVE_PERIODS, WAVE_ACCURACY)
    except ValueError as error:
        for name in CM_FIGURES:
            refuse(name, f"the oscillation has not settled ({error})")
        return None

    # each node's common mode against vs over the settled span
    for node, (positive, negative) in (("a", ("xf.ap", "xf.an")), ("b", ("outp", "outn"))):
        excursion = osc.common_mode_excursion(time, nodes[positive], nodes[negative], vs, settled.first, settled.last)
        emit(f"cm_{node}_peak_mv", excursion.peak * 1e3)
        emit(f"cm_{node}_mean_mv", excursion.mean * 1e3)
    return settled


def osc_run(folder, lines, saved, stop, period):
    """The test-mode transient in the ngspice program, from the start-up transient, halted when the controller is done.

    Returns time and {saved vector: values}.
    """
    name = "osc"
    step = osc_step(period)
    # one transient, judged at the probe afterwards; a halt at the probe and a resume broke the
    # transient at the 250 kHz setting (timestep too small 16 us later), and Icarus can't run a
    # second transient in one process.
    control = [".save " + " ".join(saved), ".control", "set num_threads=1", OSC_OPTIONS, START_UP,
               "stop when v(done_a) > 0.5", f"tran {step!r} {stop!r} 0 {step!r}",
               f"wrdata {folder / (name + '.txt')} " + " ".join(saved), ".endc"]
    (folder / f"{name}.sp").write_text("\n".join(lines[:-1] + control + [".end"]) + "\n")
    run = subprocess.run(["ngspice", "-b", str(folder / f"{name}.sp")], capture_output=True, text=True)
    output = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(output)
    # icarus's shim reports a time reversal when ngspice takes back a time step after a clock
    # edge, and then waits for ngspice; one of less than a nanosecond moves no edge of the
    # 62.5 ns clock
    errors = [line for line in ngspice.error_lines(output.splitlines()) if not small_reversal(line)]
    if run.returncode != 0 or errors:
        raise SystemExit(f"the test-mode transient failed; see {name}.log")
    if not ngspice.from_start_up(output.splitlines()):
        raise SystemExit(f"the test-mode transient did not start from the start-up transient; see {name}.log")
    data = np.loadtxt(folder / f"{name}.txt", ndmin=2)
    if data.shape[1] != 2 * len(saved):
        raise SystemExit(f"the test-mode record holds {data.shape[1]} columns against {2 * len(saved)} "
                         "for the saved vectors")
    return data[:, 0], {vector: data[:, 2 * index + 1] for index, vector in enumerate(saved)}


def osc_bench(target, periods, probe_periods):
    """Test mode with the controller in d_cosim; the controller's count gives the figure."""
    vvp = ROOT / "build" / "osc_check.vvp"
    if not vvp.is_file():
        raise SystemExit(f"{vvp} is missing; run make first")
    bench = Bench()
    vt = bench.trim(target)
    fc = bench.fc(vt)

    # icarus runs once in a process, so the test-mode transient goes to the ngspice program,
    # with the same header, seed and netlist as the trim; the start sits in the offset of the
    # sine, since the dc value of a source with a transient function holds only for the
    # operating point
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    saved = (["v(done_a)", "v(test)"] + [f"v(b{bit})" for bit in range(16)]
             + [f"v({node})" for node in dict.fromkeys(osc_nodes())])
    lines = deck(FILTER, COSIM.replace("VVP", str(vvp)) + f"\n.param vt={vt!r}")
    offsets = {"vsp ": f"{START_OFFSET!r}", "vsn ": f"{-START_OFFSET!r}"}
    lines = [line.replace("sin(0 ", f"sin({offsets[line[:4]]} ") if line[:4] in offsets else line for line in lines]

    period = 1 / target
    time, column = osc_run(folder, lines, saved, TEST_START + periods * period, period)
    nodes = {node: column[f"v({node})"] for node in osc_nodes()}
    test = column["v(test)"] > 0.5 * float(os.environ["SIGNOFF_VDD"])
    if not test.any():
        raise SystemExit("the controller never raised test")
    start = float(time[np.argmax(test)])
    record_working_point(time, nodes, start)
    emit("vtune_v", vt)
    emit("fc_khz", fc / 1e3)

    node_b = nodes["outp"] - nodes["outn"]
    found = probe(time, node_b, start + probe_periods * period, period)
    emit("probe_swing_mv", found.swing * 1e3)
    if found.dead:
        raise SystemExit(found.dead)
    if column["v(done_a)"][-1] < 0.5:
        raise SystemExit(found.shrinking or "the controller never finished although node b oscillated at the probe")
    if found.shrinking:
        print(f"the controller finished, so the run is measured; {found.shrinking}", file=sys.stderr)
    count = sum(int(round(column[f"v(b{bit})"][-1])) << bit for bit in range(16))
    oscillation = osc.count_frequency(count, CLOCK)
    emit("count", count)
    emit("osc_khz", oscillation / 1e3)

    # the waveform's own frequency beside the count, over the last settled periods
    settled = oscillation_figures(time, nodes, start)
    if settled is None:
        refuse("wave_khz", "the oscillation has not settled")
        refuse("wave_error_pct", "the oscillation has not settled")
    else:
        emit("wave_khz", settled.frequency / 1e3)
        emit("wave_error_pct", osc.frequency_error(settled.frequency, fc))
    emit("error_pct", osc.frequency_error(oscillation, fc))



# vtune of each setting at each corner, where the trims start: the vtune_*_v figures of single
# signoff sim runs of the range bench on the extracted cell
SETTINGS = {
    "tt": {250e3: 0.0870, 500e3: 0.1370, 1e6: 0.2227},
    "ss_cold": {250e3: 0.0850, 500e3: 0.1320, 1e6: 0.2165},
    "ss_hot": {250e3: 0.1312, 500e3: 0.2064, 1e6: 0.3365},
    "ff_cold": {250e3: 0.0565, 500e3: 0.0887, 1e6: 0.1471},
    "ff_hot": {250e3: 0.1030, 500e3: 0.1599, 1e6: 0.2602},
}


BENCHES = {
    "thd_cm": thd_cm_bench,
    "osc_250k": lambda: osc_bench(250e3, 60, 12),
    "osc_1m": lambda: osc_bench(1e6, 60, 12),
    "thd_250k": lambda: thd_bench(250e3),
    "thd_500k": lambda: thd_bench(500e3),
    "thd_1m": lambda: thd_bench(1e6),
    "response": response_bench,
    "noise": noise_bench,
    "power": power_bench,
}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: filter_bench.py {{{'|'.join(BENCHES)}}}")
    try:
        BENCHES[sys.argv[1]]()
    except NotWorking as error:
        refuse("every further figure", str(error))
