#!/usr/bin/env python3
"""Command benches of the whole filter: trim vtune, then measure, in one ngspice instance."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

# one thread for the fits too, as for ngspice
for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import cell, headroom, modes, netlist, ngspice, noise, osc, response, stability, step, thd, trim  # noqa: E402
from measure.emit import emit  # noqa: E402
from measure.ngspice import Ngspice  # noqa: E402

IREF = 10e-6
CLOCK = 16e6

TESTBENCH = """
.param vt=0.2 amp=0 fin=100k vac_a=0 iac_a=0 vac_b=0 iac_b=0 acin=1 cm=0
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

CORE = """
xf vdd 0 inp inn outp outn vcm iref vtune en test osc_out sap san sbp sbn ap an gmc_core
* tian probes on the sense nets, then a hold: bh joins the sense net to the node with a conductance
* that follows vh, so it opens smoothly in a held transient, and ch, made large for such a transient,
* then keeps the sense net where the closed loop left it
vpa_p ap tap_p dc 0 ac {vac_a}
vpa_n an tap_n dc 0 ac {vac_a}
bha_p tap_p sap i=(v(tap_p)-v(sap))*(1e-12+1e3*v(vha))
bha_n tap_n san i=(v(tap_n)-v(san))*(1e-12+1e3*v(vha))
cha_p sap 0 1e-18
cha_n san 0 1e-18
vha vha 0 dc 1 pulse(1 1 0 20n 20n 1 2)
ipa_p 0 ap dc 0 ac {iac_a} pulse(0 0 0 10n 10n 50n 1)
ipa_n 0 an dc 0 ac {iac_a} pulse(0 0 0 10n 10n 50n 1)
vpb_p outp tbp dc 0 ac {vac_b}
vpb_n outn tbn dc 0 ac {vac_b}
bhb_p tbp sbp i=(v(tbp)-v(sbp))*(1e-12+1e3*v(vhb))
bhb_n tbn sbn i=(v(tbn)-v(sbn))*(1e-12+1e3*v(vhb))
chb_p sbp 0 1e-18
chb_n sbn 0 1e-18
vhb vhb 0 dc 1 pulse(1 1 0 20n 20n 1 2)
ipb_p 0 outp dc 0 ac {iac_b} pulse(0 0 0 10n 10n 50n 1)
ipb_n 0 outn dc 0 ac {iac_b} pulse(0 0 0 10n 10n 50n 1)
* floating across node b, so it carries no common-mode current; lowered in test mode to hold
* the differential oscillation off while the common-mode loops are judged
rdiff outp outn 1e12
"""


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


CELL = """
* one transconductor with its own bias and vs rail, vd stepped by the bench
.param vsd=0.1 vd_step=0.01
xbias vdd 0 iref en ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias
xvs vdd 0 ib5 en vs irep vs_reg
evd vd_b 0 vs 0 1
vvsd vd_b vd_c pulse({vsd} {vsd+vd_step} {t_step} 20n 20n 1 2)
rvd vd_c vd 1k
xmg vd ib4 ib4 vs sg13_lv_pmos w=64u l=1.92u ng=8
ifold ifold 0 {25u*vsd}
irep irep 0 {12.5u*vsd}
rwp vs wp 1k
rwn vs wn 1k
xcell vdd 0 wp wn cp cn cp cn vs vd ib4 ib0 ifold en vdd gm_cell
cp cp 0 5p
cn cn 0 5p
vparkn ib1 0 0
vparko ib2 0 0
vparkt ib3 0 0
vparks ib6 0 0
vparku ib7 0 0
rvcm vcm vs 1k
rop outp vs 1meg
ron outn vs 1meg
"""


# node totals per side; g at the 1 MHz setting is 2 pi 1 MHz sqrt(CA CB)
NODE_A_CAPACITANCE = 5.5e-12
NODE_B_CAPACITANCE = 11e-12

CELL_BENCH = """
* one transconductor with its own references; wells, outputs and sense ports sit on fix,
* which follows vs for the operating point and is then held at that level
xbias vdd 0 iref en ib0 ib1 ib2 ib3 ib4 ib5 ib6 ib7 bias
REGULATOR
TUNE
CELL
efix fix fixed vs 0 1
vfix fixed 0 0
vwp wp fix dc 0 ac 0.5
vwn wn fix dc 0 ac 0.5 180
* ammeters on the outputs, read as voltages by noiseless current-controlled sources
vop fix cop 0
von fix con 0
hop iop 0 vop 1
hon ion 0 von 1
vparkn ib1 0 0
vparko ib2 0 0
vparkt ib3 0 0
vparks ib6 0 0
vparku ib7 0 0
rvcm vcm vs 1k
rop outp vs 1meg
ron outn vs 1meg
"""


def cell_bench_body():
    text = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    cell_line = netlist.instance("xcell", "gm_cell", netlist.subckt_ports(text, "gm_cell"), {
        "vdd": "vdd", "vss": "0", "inp": "wp", "inn": "wn", "outp": "cop", "outn": "con", "senp": "fix",
        "senn": "fix", "vs": "vs", "vd": "vd_in", "vg": "vg_in", "ib": "ib0", "ifold": "if_in",
        "en": "en", "cmfull": "vdd"}, optional=["ifold", "cmfull"])
    # ports left out, such as the load replica current between tune and vs_reg, keep their own names
    tune_line = netlist.instance("xtune", "tune", netlist.subckt_ports(text, "tune"), {
        "vdd": "vdd", "vss": "0", "vtune": "vtune", "ib": "ib4", "en": "en", "test": "test", "vs": "vs"})
    regulator = netlist.instance("xvs", "vs_reg", netlist.subckt_ports(text, "vs_reg"), {
        "vdd": "vdd", "vss": "0", "ib": "ib5", "en": "en", "vs": "vs"})
    return CELL_BENCH.replace("REGULATOR", regulator).replace("TUNE", tune_line).replace("CELL", cell_line)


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


class Bench:
    # set where a bench's transients and own analyses must stop on an operating point that
    # ngspice took from a transient; the trim searches may pass through one
    strict = False

    def __init__(self, body=FILTER, extra="", supply=STEADY, core=ROOT / "spice" / "gmc_core.spice", **values):
        # start values go into the deck, because a reset solves the operating point from
        # scratch and can land in a latched state; later moves of vtune use alter
        settings = "\n".join(f".param {name}={value!r}" for name, value in values.items())
        self.spice = simulator()
        self.spice.load_circuit(deck(body, extra + "\n" + settings, supply, core))

    def run(self, text):
        lines = self.spice.command(text)
        if self.strict and ngspice.fell_back(lines):
            raise SystemExit(f"{text}: the operating point failed and ngspice took one from a transient")
        return lines

    def ac(self, start="10k", stop="5meg", points=25):
        self.spice.command(f"ac dec {points} {start} {stop}")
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

    def ac_source(self, source, value):
        self.spice.command(f"alter @{source}[acmag] = {float(value)!r}")

    def fc(self, vt):
        self.tune(vt)
        return response.cutoff_frequency(*self.ac())

    def trim(self, target):
        # the low end of the vtune range, where range_low is judged; below it fc can fall out of the sweep
        return trim.trim(self.fc, 0.02, 0.45, target, steps=9)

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
        mapping = netlist.device_map(schematic, Path(os.environ["SIGNOFF_NETLIST"]).read_text(), "gm_cell")
        _cell_devices.append({key.lower(): value for key, value in mapping.items()})
    return _cell_devices[0]


def cell_units(device):
    """The devices of the netlist's gm_cell that make up a schematic device, lower case as ngspice names them."""
    return netlist.units(cell_devices(), device)


def unit_sum(spice, path, device, model, parameter):
    """A device parameter summed over the units of a gm_cell device, path the cell instance's."""
    return sum(float(spice.vector(f"@n.{path}.{unit}.nsg13_lv_{model}[{parameter}]")[0]) for unit in cell_units(device))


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
    bench.spice.command("save " + " ".join(dict.fromkeys(["v(outp)", "v(outn)", *wells, *vectors])))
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
    bench.strict = True
    vt = bench.trim(target)
    fc = bench.fc(vt)
    fin = fc / 5
    peak = 0.3
    bench.tune(vt)
    bench.sine(peak, fin)
    probes = headroom_probes(bench)
    time = bench.tran(1 / (fin * 400), 3 / fin)
    out = bench.v("outp") - bench.v("outn")
    result = thd.distortion(time, out, fin, periods=1)
    emit("vtune_v", vt)
    emit("fc_khz", fc / 1e3)
    emit("thd_db", result.thd_db)
    emit("gain_db", 20 * math.log10(result.fundamental / peak))
    emit_figures(headroom_figures(bench, probes, time, fin))


def thd_cm_bench():
    bench = Bench()
    bench.strict = True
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


def range_bench():
    bench = Bench()
    emit("fc_low_khz", bench.fc(0.02) / 1e3)
    emit("fc_high_khz", bench.fc(0.40) / 1e3)


def response_bench():
    bench = Bench()
    vt = bench.trim(500e3)
    bench.tune(vt)
    frequency, h = bench.ac()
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
    bench.strict = True
    vt = bench.trim(1e6)
    bench.tune(vt)
    # a summary count of 1 makes ngspice keep the integrated noise of every source
    bench.run("noise v(outp,outn) vsp dec 20 1k 2meg 1")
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
    bench.strict = True
    vt = bench.trim(1e6)
    bench.tune(vt)
    branches = {key: f"i(v.xf.xcore.{meter})" for key, meter in meters.items()}
    bench.spice.command("save i(vdd) " + " ".join(branches.values()))
    time = bench.tran(10e-9, 20e-6, 20e-9)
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


NODES = {"a": ("ap", "an"), "b": ("outp", "outn")}
CM_CASES = (("low", 0.02, False), ("high", 0.40, False), ("test", 0.40, True))
HOLD_START = 0.1e-6
KICK_START = 0.3e-6
KICK_WIDTH = 50e-9
KICK_LENGTH = 4e-6
# the largest distance of a node's common mode from vs that counts as the working point
WORKING_OFFSET = 0.1
# about 10 mV of common mode on node a and 20 mV on node b before the loops act; node b's
# fast loop holds its peak near 5 mV, well above the slow drift of the test-mode bias
KICK_CURRENT = {"a": 1e-6, "b": 4e-6}
TEST_DIFFERENTIAL_LOAD = 10e3


class CoreBench(Bench):
    def __init__(self):
        super().__init__(CORE, acin=0)
        probes = " ".join(f"v({net})" for pair in NODES.values() for net in pair)
        self.spice.command(f"save {probes} v(vcm) i(vpa_p) i(vpb_p)")
        self.state = (None, False, None)

    def case(self, vt, test):
        self.tune(vt)
        level = float(os.environ["SIGNOFF_VDD"]) if test else 0.0
        self.spice.command(f"alter vtest dc={level!r}")
        # an oscillating filter's kick moves the amplitude loop and the phase of the oscillation,
        # which leaves common mode of its own through even-order terms and spoils the fit, so in
        # test mode 10 kOhm across node b damps the differential mode far below zero and the
        # common-mode loops are judged at the test-mode bias.
        self.spice.command(f"alter rdiff = {TEST_DIFFERENTIAL_LOAD if test else 1e12!r}")
        self.state = (vt, test, None)

    def hold(self, node, held):
        """Opens a node's sense net from the node before the kick of the next transient, or joins it again.

        The transient starts from the closed loop's operating point, so that the hold keeps that point.
        """
        opening = HOLD_START if held else 1.0
        self.spice.command(f"alter @vh{node}[pulse] = [ 1 {0 if held else 1} {opening!r} 20n 20n 1 2 ]")
        for side in ("p", "n"):
            self.spice.command(f"alter ch{node}_{side} = {10e-12 if held else 1e-18!r}")
        self.state = (self.state[0], self.state[1], node if held else None)

    def tian(self, node):
        runs = []
        for vac, iac in ((1, 0), (0, 1)):
            for side in ("p", "n"):
                self.ac_source(f"vp{node}_{side}", vac)
                self.ac_source(f"ip{node}_{side}", iac)
            frequency, _ = self.ac("10k", "1g", 20)
            runs.append((self.spice.vector(f"v({NODES[node][0]})"), self.spice.vector(f"i(vp{node}_p)")))
        for side in ("p", "n"):
            self.ac_source(f"vp{node}_{side}", 0)
            self.ac_source(f"ip{node}_{side}", 0)
        return frequency, stability.tian_loop_gain(runs[0][0], runs[0][1], runs[1][0], runs[1][1])

    def common_modes(self, node, size):
        for side in ("p", "n"):
            self.spice.command(f"alter @ip{node}_{side}[pulse] = [ 0 {size!r} {KICK_START!r} 10n 10n {KICK_WIDTH!r} 1 ]")
        # gear needs about 20 steps a period to leave a 15 MHz mode's damping alone
        time = self.tran(3e-9, KICK_START + KICK_LENGTH, 3e-9)
        for side in ("p", "n"):
            self.spice.command(f"alter @ip{node}_{side}[pulse] = [ 0 0 0 10n 10n {KICK_WIDTH!r} 1 ]")
        # the common mode alone, since in test mode the nodes may swing differentially
        common = {name: (self.v(pair[0]) + self.v(pair[1])) / 2 for name, pair in NODES.items()}

        # a latched filter has an equilibrium too, but not the one that matters
        rest = time < KICK_START
        level = float(np.mean(self.v("vcm")[rest]))
        for name, value in common.items():
            offset = float(np.mean(value[rest])) - level
            if abs(offset) > WORKING_OFFSET:
                raise ValueError(f"node {name.upper()} sits {offset * 1e3:.0f} mV from vs before the kick, "
                                 "away from the working point")
        return time, common

    def kick(self, node):
        """Common-mode current pulse on a node; returns the damping fit of the node's common mode."""
        time, common = self.common_modes(node, KICK_CURRENT[node])
        # the rest before the pulse also checks an operating point that ngspice took from a transient
        return modes.kick_response(time, common[node], KICK_START, KICK_START + KICK_WIDTH + 40e-9, 0.3e-6)


def cmfb_bench():
    bench = CoreBench()
    margins = {"a": [], "b": []}
    missing = {"a": [], "b": []}
    for label, vt, test in CM_CASES:
        bench.case(vt, test)
        for node in NODES:
            where = f"node {node.upper()}, {label} case (vtune {vt} V{', test mode' if test else ''})"
            frequency, loop = bench.tian(node)

            # a margin counts only for a broken loop that is stable itself
            reasons = []
            bench.hold(node, True)
            try:
                broken = bench.kick(node)
            except ValueError as error:
                reasons.append(f"{where}: the kick of the broken loop gave no fit ({error})")
            else:
                emit(f"broken_{node}_{label}_damping", broken.damping)
                if broken.rate.real >= 0:
                    reasons.append(f"{where}: the broken loop is not stable, its slowest mode grows at "
                                   f"{broken.rate.real:.3g}/s, |s| = 2 pi {abs(broken.rate) / (2 * math.pi) / 1e6:.3g} MHz")
            finally:
                bench.hold(node, False)

            try:
                margin = stability.phase_margin(frequency, loop)
            except ValueError as error:
                reasons.append(f"{where}: no margin from the loop gain ({error})")
            else:
                emit(f"ugf_{node}_{label}_mhz", margin.unity_frequency / 1e6)
            if reasons:
                refuse(f"pm_{node}_{label}_deg", "; ".join(reasons))
                missing[node].append(reasons[0])
                continue
            emit(f"pm_{node}_{label}_deg", margin.phase_margin)
            margins[node].append(margin)

    # every cell on a node takes its node's figure
    for node, names in (("a", ("pm_in_deg", "pm_fb_deg", "pm_damp_deg")), ("b", ("pm_int_deg",))):
        for name in names:
            if missing[node]:
                refuse(name, missing[node][0])
            else:
                emit(name, stability.worst_margin(margins[node]).phase_margin)


def cm_kick_bench():
    bench = CoreBench()
    dampings = []
    missing = None
    for label, vt, test in CM_CASES:
        bench.case(vt, test)
        for node in NODES:
            try:
                kick = bench.kick(node)
            except ValueError as error:
                missing = f"node {node.upper()}, {label} case: {error}"
                refuse(f"damping_{node}_{label}", missing)
                continue
            emit(f"damping_{node}_{label}", kick.damping)
            emit(f"mode_{node}_{label}_mhz", abs(kick.rate) / (2 * math.pi) / 1e6)
            dampings.append(kick.damping)
    if missing:
        refuse("damping_min", missing)
    else:
        emit("damping_min", min(dampings))


class CellBench(Bench):
    strict = True

    def __init__(self):
        super().__init__(cell_bench_body())

    def settle(self, vt):
        """Tunes, and holds fix at the operating point of vs, so that vs carries no ac to the outputs."""
        self.tune(vt)
        self.spice.command("alter @efix[gain] = 1")
        self.spice.command("alter vfix dc=0")
        self.run("op")
        level = float(self.v("vs")[0])
        self.spice.command("alter @efix[gain] = 0")
        self.spice.command(f"alter vfix dc={level!r}")

    def drive(self, common):
        self.spice.command(f"alter @vwp[acmag] = {1.0 if common else 0.5}")
        self.spice.command(f"alter @vwn[acmag] = {1.0 if common else 0.5}")
        self.spice.command(f"alter @vwn[acphase] = {0.0 if common else 180.0}")

    def currents(self, start, stop, points):
        """Frequency and the currents delivered by outp and outn."""
        self.run(f"ac dec {points} {start} {stop}" if points else f"ac lin 1 {start} {stop}")
        return (self.spice.vector("frequency").real,
                -self.spice.vector("i(vop)"), -self.spice.vector("i(von)"))

    def g(self, vt):
        self.settle(vt)
        self.drive(common=False)
        _, current_p, current_n = self.currents("1k", "1k", 0)
        return float(cell.half_transconductance(current_p, current_n)[0].real)


def cell_bench():
    bench = CellBench()
    temperature = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    target = 2 * math.pi * 1e6 * math.sqrt(NODE_A_CAPACITANCE * NODE_B_CAPACITANCE)
    vt_1m = trim.trim(bench.g, 0.02, 0.45, target, steps=5)
    emit("vtune_1m_v", vt_1m)
    worst_dc = worst_hf = 0.0
    for label, vt in (("1m", vt_1m), ("low", 0.02), ("high", 0.40)):
        bench.settle(vt)
        bench.drive(common=False)
        frequency, differential_p, differential_n = bench.currents("1", "12meg", 10)
        g = cell.half_transconductance(differential_p, differential_n)[0].real
        emit(f"g_{label}_us", g * 1e6)
        emit(f"m1_gmb_over_gm_{label}", unit_sum(bench.spice, "xcell", "xm1p", "pmos", "gmb")
             / unit_sum(bench.spice, "xcell", "xm1p", "pmos", "gm"))

        # output current noise of the two halves at 1 MHz
        bench.run("noise v(ion,iop) vwp lin 1 1meg 1meg")
        density = float(np.ravel(np.abs(bench.spice.vector("onoise_spectrum")))[0])
        emit(f"f_{label}", cell.noise_factor(density, g, temperature))

        bench.drive(common=True)
        _, common_p, common_n = bench.currents("1", "12meg", 10)
        ratio = cell.common_mode_ratio(common_p, common_n, differential_p, differential_n)
        emit(f"gcm_{label}_dc_signed", float(ratio[0].real))
        for name, value in zip(("dc", "1m", "3m", "10m"), cell.at_frequencies(frequency, ratio, [1, 1e6, 3e6, 10e6])):
            emit(f"gcm_{label}_{name}", value)
        largest = cell.largest_up_to(frequency, ratio, 12e6)
        emit(f"gcm_{label}_max", largest)
        worst_dc = max(worst_dc, abs(ratio[0]))
        worst_hf = max(worst_hf, largest)
    emit("gcm_dc", worst_dc)
    emit("gcm_hf", worst_hf)


def vti_step_bench():
    bench = Bench(vt=0.2, vt_step=0.02, t_step=5e-6)
    time = bench.tran(10e-9, 25e-6, 20e-9)
    vsd = bench.v("xf.xcore.vs") - bench.v("xf.xcore.vd_in")
    emit("overshoot_pct", step.overshoot(time, vsd, 5e-6, minimum_step=2e-3))


VS_LOAD_START = 5e-6
VS_LOAD_WIDTH = 10e-6


def core_with_vs():
    """gmc_core with vs brought out as its last port, for a load on the rail."""
    ports, lines = netlist.subckt_body((ROOT / "spice" / "gmc_core.spice").read_text(), "gmc_core")
    path = Path(os.environ.get("SIGNOFF_DIR", ".")) / "gmc_core_vs.spice"
    path.write_text("\n".join([".subckt gmc_core " + " ".join(ports + ["vs"]), *lines, ".ends gmc_core"]) + "\n")
    return path


def vs_step_bench():
    # the load steps by as much as the triode currents move from one end of vtune to the other
    body = ("xf vdd 0 inp inn outp outn vcm iref vtune en test osc_out ap an outp outn ap an vs gmc_core\n"
            "iload vs 0 dc 0 pulse(0 0 1 100n 100n 1 2)\n")
    bench = Bench(body, core=core_with_vs(), vt=0.02)
    bench.strict = True
    ends = (("low", 0.02), ("high", 0.40))
    drawn = {}
    for label, vt in ends:
        bench.tune(vt)
        bench.run("op")
        drawn[label] = abs(float(bench.spice.vector("@n.xf.xvs.xpass.nsg13_lv_pmos[ids]")[0]))
    size = drawn["high"] - drawn["low"]
    emit("load_low_ua", drawn["low"] * 1e6)
    emit("load_step_ua", size * 1e6)

    # the full step slews the pass gate, so a fast step of 2% of it shows the small-signal ringing as well
    worst = 0.0
    for kind, current, edge_time in (("full", size, 100e-9), ("small", 0.02 * size, 10e-9)):
        release = VS_LOAD_START + edge_time + VS_LOAD_WIDTH
        bench.spice.command(f"alter @iload[pulse] = [ 0 {current!r} {VS_LOAD_START!r} {edge_time!r} "
                            f"{edge_time!r} {VS_LOAD_WIDTH!r} 1 ]")
        for label, vt in ends:
            bench.tune(vt)
            time = bench.tran(5e-9, release + VS_LOAD_WIDTH + 1e-6, 10e-9)
            vs = bench.v("vs")
            for edge, start, stop in (("on", VS_LOAD_START, release), ("off", release, release + VS_LOAD_WIDTH)):
                before = float(np.interp(start, time, vs))
                name = f"{kind}_{label}_{edge}"
                emit(f"dip_{name}_mv", float(np.max(np.abs(vs[(time > start) & (time < stop)] - before))) * 1e3)
                value = step.load_rebound(time, vs, start, stop, minimum_dip=1e-3)
                emit(f"overshoot_{name}_pct", value)
                worst = max(worst, value)
    emit("overshoot_pct", worst)


# each start: name, supply and enable sources, time of the last record
STARTS = (
    ("ramp_1us", ("vdd vdd_src 0 pwl(0 0 1u {vdd})", "ven en_src 0 pwl(0 0 1u {vdd})"), 40e-6),
    ("ramp_100us", ("vdd vdd_src 0 pwl(0 0 100u {vdd})", "ven en_src 0 pwl(0 0 100u {vdd})"), 140e-6),
    ("enable", ("vdd vdd_src 0 pwl(0 0 1u {vdd})", "ven en_src 0 pwl(0 0 10u 0 10.1u {vdd})"), 50e-6),
)
# a start that ends farther than this from the operating point has latched somewhere else
LANDING = 10e-3


def working_nodes():
    nodes = {"vs": "xf.xcore.vs", "outp": "outp", "outn": "outn", "ap": "xf.ap", "an": "xf.an"}
    for instance, name in CELLS.items():
        nodes[f"vd_{name}"] = f"xf.xcore.vd_{name}"
        nodes[f"vg_{name}"] = f"xf.xcore.vg_{name}"
        nodes[f"vc_{name}"] = f"xf.xcore.{instance}.vc"
    return nodes


def startup_bench():
    nodes = working_nodes()
    bench = Bench(vt=0.2)
    bench.strict = True
    bench.run("op")
    working = {name: float(bench.v(node)[0]) for name, node in nodes.items()}

    worst = 0.0
    landed = True
    for label, supply, stop in STARTS:
        bench = Bench(supply=supply, vt=0.2)
        bench.spice.command("save " + " ".join(f"v({node})" for node in ["vdd", "en", *nodes.values()]))
        time = bench.tran(10e-9, stop, 50e-9, "uic")
        vdd, enable = bench.v("vdd"), bench.v("en")
        level = float(os.environ["SIGNOFF_VDD"])
        up = (vdd >= 0.9 * level) & (enable >= 0.9 * level)
        if not up.any():
            raise SystemExit(f"{label}: the supply and en never reach 90% of {level} V")
        start = float(time[np.argmax(up)])
        settle = landing = 0.0
        slowest = farthest = ""
        for name, node in nodes.items():
            value = bench.v(node)
            offset = abs(step.final_value(time, value) - working[name])
            if offset >= landing:
                landing, farthest = offset, name
            try:
                time_taken = step.settling_time(time, value, start, 10e-3)
            except ValueError as error:
                raise SystemExit(f"{label}: {name} has not settled ({error})")
            if time_taken >= settle:
                settle, slowest = time_taken, name
        emit(f"{label}_settle_us", settle * 1e6)
        emit(f"{label}_landing_mv", landing * 1e3)
        print(f"{label}: slowest {slowest}, farthest from the operating point {farthest}", file=sys.stderr)
        if landing > LANDING:
            landed = False
            refuse("settle_us", f"the {label} start lands {landing * 1e3:.1f} mV from the operating point at {farthest}")
        worst = max(worst, settle)
    if landed:
        emit("settle_us", worst * 1e6)


def small_reversal(line):
    """True for the shim's report of a time reversal shorter than 1 ns."""
    found = re.search(r"time reversal \(([-0-9.e+]+)->([-0-9.e+]+)\)", line)
    return bool(found) and 0 <= float(found.group(1)) - float(found.group(2)) < 1e-9


def osc_run(folder, lines, saved, stop, probe, period):
    """The test-mode transient in the ngspice program, halted when the controller is done.

    Returns time and the saved vectors, or None for a filter whose node b swings less than
    20 mV or shrinks by more than a tenth over the four periods before probe.
    """
    name = "osc"
    # At the 250 kHz setting a print step of period / 50 with a 25 ns ceiling stopped on
    # timestep too small at three corners; the 20 ns step of the 1 MHz setting did not.
    # ff_cold still stopped at 20 ns until every node got 1 pS to ground (rshunt).
    step = min(period / 50, 20e-9)
    # One transient, judged at the probe afterwards. A halt at the probe and a resume
    # broke the transient at the 250 kHz setting (timestep too small 16 us later), and
    # Icarus can't run a second transient in one process. A filter that does not
    # oscillate runs the whole stop time, which the bench minutes allow.
    # four of six mismatch samples at ff_cold still stopped on a too-small timestep with the
    # default tolerances; charge at a hundredth and current at a tenth of them let all six run through.
    control = [".save " + " ".join(saved), ".control", "set num_threads=1", "option rshunt=1e12 chgtol=1e-16 abstol=1e-13",
               "stop when v(done_a) > 0.5", f"tran {step!r} {stop!r} 0 {step!r}",
               "let node_b = v(outp) - v(outn)",
               f"meas tran probe_swing pp node_b from={probe - 2 * period!r} to={probe!r}",
               f"meas tran probe_before pp node_b from={probe - 4 * period!r} to={probe - 2 * period!r}",
               "echo probe_swing_mv = $&probe_swing",
               "if probe_swing < 20m", "echo no oscillation", "else",
               "if probe_swing < 0.9 * probe_before", "echo no oscillation", "end", "end",
               f"wrdata {folder / (name + '.txt')} " + " ".join(saved), ".endc"]
    (folder / f"{name}.sp").write_text("\n".join(lines[:-1] + control + [".end"]) + "\n")
    run = subprocess.run(["ngspice", "-b", str(folder / f"{name}.sp")], capture_output=True, text=True)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    # Icarus's shim reports a time reversal when ngspice takes back a time step after a clock
    # edge, and then waits for ngspice; one of less than a nanosecond moves no edge of the
    # 62.5 ns clock
    errors = [line for line in ngspice.error_lines((run.stdout + run.stderr).splitlines())
              if not small_reversal(line)]
    if run.returncode != 0 or errors:
        raise SystemExit(f"the test-mode transient failed; see {name}.log")
    swing = [line.split("=")[1] for line in run.stdout.splitlines() if line.startswith("probe_swing_mv =")]
    if not swing:
        raise SystemExit(f"the probe of node b printed no swing; see {name}.log")
    emit("probe_swing_mv", float(swing[0]) * 1e3)
    if "no oscillation" in run.stdout.splitlines():
        return None
    data = np.loadtxt(folder / f"{name}.txt")
    return data[:, 0], data[:, 1::2]


def osc_bench(target, periods, probe_periods):
    vvp = ROOT / "build" / "osc_check.vvp"
    if not vvp.is_file():
        raise SystemExit(f"{vvp} is missing; run make first")
    bench = Bench()
    vt = bench.trim(target)
    fc = bench.fc(vt)

    # icarus runs once in a process, so the test-mode transient goes to the ngspice program,
    # with the same header, seed and netlist as the trim
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    saved = (["v(done_a)", "v(test)"] + [f"v(b{bit})" for bit in range(16)] + ["v(xf.xcore.vs)"]
             + [f"v({node})" for node in dict.fromkeys(("outp", "outn", *WELLS))])
    # a 10 mV differential input before test mode gives the oscillation its start, which a
    # symmetric netlist would otherwise never get; it sits in the offset of the sine, since
    # the dc value of a source with a transient function holds only for the operating point.
    # A larger start overshoots the amplitude loop at the 1 MHz setting.
    lines = deck(FILTER, COSIM.replace("VVP", str(vvp)) + f"\n.param vt={vt!r}")
    offsets = {"vsp ": "0.005", "vsn ": "-0.005"}
    lines = [line.replace("sin(0 ", f"sin({offsets[line[:4]]} ") if line[:4] in offsets else line for line in lines]

    # the run halts when the controller is done, and node b is judged at the probe
    period = 1 / target
    result = osc_run(folder, lines, saved, 1e-6 + periods * period, 1e-6 + probe_periods * period, period)
    if result is None:
        raise SystemExit(f"no oscillation: node b swings below 20 mV differential {probe_periods} periods "
                         "after test mode starts")
    time, values = result
    if values.shape[1] != len(saved):
        raise SystemExit(f"the test-mode record holds {values.shape[1]} vectors against the {len(saved)} saved")
    column = {name: values[:, index] for index, name in enumerate(saved)}
    if column["v(done_a)"][-1] < 0.5:
        raise SystemExit("the controller never finished: the oscillation did not reach the comparator")
    count = sum(int(round(column[f"v(b{bit})"][-1])) << bit for bit in range(16))
    oscillation = osc.count_frequency(count, CLOCK)

    # figures over the whole test-mode oscillation
    test = column["v(test)"] > 0.5 * float(os.environ["SIGNOFF_VDD"])
    start = float(time[np.argmax(test)])
    well = headroom.peak_forward(column["v(xf.xcore.vs)"][test], [column[f"v({node})"][test] for node in WELLS])
    node_b = column["v(outp)"] - column["v(outn)"]
    emit("vtune_v", vt)
    emit("fc_khz", fc / 1e3)
    emit("count", count)
    emit("osc_khz", oscillation / 1e3)
    emit("well_forward_mv", well * 1e3)
    emit("amplitude_mv", osc.final_amplitude(time, node_b, start) * 1e3 / 2)
    emit("settle_periods", osc.settling_periods(time, node_b, start))
    emit("error_pct", osc.frequency_error(oscillation, fc))


def vsd_step_bench():
    worst = 0.0
    for label, vsd in (("low", 0.013), ("high", 0.116), ("test", 0.0016)):
        bench = Bench(CELL, vsd=vsd, vd_step=-0.01, t_step=5e-6)
        time = bench.tran(5e-9, 15e-6, 10e-9)
        for side in ("p", "n"):
            vsd_wave = bench.v("vs") - bench.v(f"xcell.d{side}")
            value = step.overshoot(time, vsd_wave, 5e-6, minimum_step=2e-3)
            emit(f"overshoot_{label}_{side}_pct", value)
            worst = max(worst, value)
    emit("overshoot_pct", worst)


def dc_bench():
    bench = Bench(vt=0.2, vt_step=1.0, t_step=20e-6)
    vdd = float(os.environ["SIGNOFF_VDD"])
    cells = ("in", "int", "fb", "damp")
    for label, vt in (("low", 0.02), ("high", 0.40)):
        bench.tune(vt)
        bench.spice.command("op")
        vs = float(bench.v("xf.xcore.vs")[0])
        emit(f"vs_{label}_v", vs)
        emit(f"top_headroom_{label}_mv", (vdd - vs - 0.15) * 1e3)
        for cell in cells:
            emit(f"vsd_{cell}_{label}_mv", (vs - float(bench.v(f"xf.xcore.vd_{cell}")[0])) * 1e3)
            emit(f"vg_{cell}_{label}_v", float(bench.v(f"xf.xcore.vg_{cell}")[0]))
        emit(f"out_cm_error_{label}_mv", (float(bench.v("outp")[0] + bench.v("outn")[0]) / 2 - vs) * 1e3)

    # body factor of the triode device near the 1 MHz setting
    bench.tune(0.21)
    bench.spice.command("op")
    path = "xf.xcore.xgin"
    emit("m1_gmb_over_gm", unit_sum(bench.spice, path, "xm1p", "pmos", "gmb") / unit_sum(bench.spice, path, "xm1p", "pmos", "gm"))

    # vtune driven to vdd for 20 us, then back
    bench.tune(0.2)
    bench.spice.command("alter @vtu[pulse] = [ 0.2 1.2 5u 100n 100n 20u 1 ]")
    time = bench.tran(20e-9, 60e-6, 50e-9)
    vsd = bench.v("xf.xcore.vs") - bench.v("xf.xcore.vd_in")
    emit("vsd_at_vdd_mv", float(np.max(vsd)) * 1e3)
    early = (time > 2e-6) & (time < 5e-6)
    emit("recovery_mv", abs(float(np.mean(vsd[time > 55e-6]) - np.mean(vsd[early]))) * 1e3)


BENCHES = {
    "thd_cm": thd_cm_bench,
    "dc": dc_bench,
    "vsd_step": vsd_step_bench,
    "osc_250k": lambda: osc_bench(250e3, 60, 12),
    "osc_1m": lambda: osc_bench(1e6, 60, 12),
    "thd_250k": lambda: thd_bench(250e3),
    "thd_500k": lambda: thd_bench(500e3),
    "thd_1m": lambda: thd_bench(1e6),
    "range": range_bench,
    "response": response_bench,
    "noise": noise_bench,
    "power": power_bench,
    "cmfb": cmfb_bench,
    "cm_kick": cm_kick_bench,
    "cell": cell_bench,
    "vti_step": vti_step_bench,
    "vs_step": vs_step_bench,
    "startup": startup_bench,
}

if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: filter_bench.py {{{'|'.join(BENCHES)}}}")
    BENCHES[sys.argv[1]]()
