#!/usr/bin/env python3
"""Figures that the filter's decks leave to Python, from what a deck wrote in its run folder."""

import os
import re
import sys
from pathlib import Path

for _name in ("OPENBLAS_NUM_THREADS", "OMP_NUM_THREADS", "MKL_NUM_THREADS"):
    os.environ.setdefault(_name, "1")

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from measure import deck, netlist, step, trim  # noqa: E402
from measure.emit import emit  # noqa: E402

FIGURE = re.compile(r"^([a-z_]\w*) = (\S+)$")
REFUSAL = re.compile(r"^(.+?) not printed: (.*)$")


def run_log(folder):
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    return path.read_text(errors="replace").splitlines()


def printed_figures(lines):
    """{name: value} of the deck's 'name = number' lines; a name printed twice or a garbled number raises ValueError."""
    figures = {}
    for line in lines:
        found = FIGURE.match(line.strip())
        if not found:
            continue
        name, text = found.groups()
        if name in figures:
            raise ValueError(f"{name} is printed twice")
        try:
            figures[name] = float(text)
        except ValueError:
            raise ValueError(f"{name} is printed as {text!r}, no number") from None
    return figures


def refusals(lines):
    """{what: reason} of the deck's 'WHAT not printed: REASON' lines."""
    found = {}
    for line in lines:
        match = REFUSAL.match(line.strip())
        if match:
            found[match.group(1)] = match.group(2)
    return found


def read_record(path, columns, rows=2):
    """{column: values} of a wrdata file with its vector names on the first line, time and columns.

    An operating point (rows=1) has no time, and ngspice writes its first vector as the scale.
    """
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split()[1:] != list(columns) or (rows > 1 and lines[0].split()[0] != "time"):
        raise ValueError(f"{path} does not hold {', '.join(columns)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[0] < rows or data.shape[1] != len(columns) + 1 or not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds {data.shape[0]} rows of {data.shape[1]} columns, not a record")
    return {name: data[:, index] for index, name in enumerate(["time", *columns])}


def case_records(folder, lines, prefix, cases, columns, rows=2):
    """{case: record, or the reason the deck gave for writing none}; a record neither written nor refused raises ValueError."""
    refused = refusals(lines)
    records = {}
    for case in cases:
        path = Path(folder) / f"{prefix}_{case}.txt"
        reason = refused.get(f"figures of the {case} case")
        if path.is_file():
            records[case] = read_record(path, columns, rows)
        elif reason is not None:
            records[case] = reason
        else:
            raise ValueError(f"{path.name} is missing and the deck gave no reason")
    return records


SETTING_NAMES = {250e3: "250k", 500e3: "500k", 1e6: "1m"}
RANGE_POINT = re.compile(r"^fc_(\d+)mv_khz$")


def range_settings(figures):
    """{vtune_NAME_v: vtune or the reason it is missing} of each setting, from the fc_*mv_khz figures."""
    curve = {}
    for name, value in figures.items():
        found = RANGE_POINT.match(name)
        if found:
            curve[int(found.group(1)) / 1e3] = value * 1e3
    settings = {}
    for target, name in SETTING_NAMES.items():
        try:
            settings[f"vtune_{name}_v"] = trim.setting(curve, target)
        except ValueError as error:
            settings[f"vtune_{name}_v"] = str(error)
    return settings


def range_post(folder, lines):
    deck.report(range_settings(printed_figures(lines)).items())


def start_ups_only(folder, lines):
    pass


# the load step of benches/vs_step.sp: on at 5 us for 10 us, edges of 100 ns (full) and 10 ns (small)
VS_LOAD_START = 5e-6
VS_LOAD_WIDTH = 10e-6
VS_LOAD_EDGES = {"full": 100e-9, "small": 10e-9}
VS_CASES = [f"{kind}_{label}" for kind in VS_LOAD_EDGES for label in ("low", "high")]


def vs_step_figures(records):
    """Dip and rebound of vs at each edge of each case, and the worst rebound as overshoot_pct.

    records maps each case to {"time", "v(xf.vs)"}, or to the reason it is missing.
    """
    figures = {}
    worst = 0.0
    missing = None
    for case in VS_CASES:
        release = VS_LOAD_START + VS_LOAD_EDGES[case.split("_")[0]] + VS_LOAD_WIDTH
        edges = (("on", VS_LOAD_START, release), ("off", release, release + VS_LOAD_WIDTH))
        record = records[case]
        for edge, start, stop in edges:
            name = f"{case}_{edge}"
            if isinstance(record, str):
                figures[f"dip_{name}_mv"] = figures[f"overshoot_{name}_pct"] = record
                missing = missing or f"{case}: {record}"
                continue
            time, vs = record["time"], record["v(xf.vs)"]
            inside = (time > start) & (time < stop)
            if not inside.any():
                raise ValueError(f"the {case} record holds no sample from {start:g} s to {stop:g} s")
            before = float(np.interp(start, time, vs))
            figures[f"dip_{name}_mv"] = float(np.max(np.abs(vs[inside] - before))) * 1e3
            value = step.load_rebound(time, vs, start, stop, minimum_dip=1e-3)
            figures[f"overshoot_{name}_pct"] = value
            worst = max(worst, value)
    figures["overshoot_pct"] = missing or worst
    return figures


def vs_step_post(folder, lines):
    # the deck refuses every step where either end of the range is away from its working point
    if "overshoot_pct" in refusals(lines):
        return
    deck.report(vs_step_figures(case_records(folder, lines, "vs_step", VS_CASES, ["v(xf.vs)"])).items())


# the nets of every loop, as benches/startup.sp writes them, and the time of each start's last record
CELLS = {"xgin": "in", "xgint": "int", "xgfb": "fb", "xgdamp": "damp"}
STARTUP_NODES = {"vs": "xf.xcore.vs", "outp": "outp", "outn": "outn", "ap": "xf.ap", "an": "xf.an"}
for _instance, _cell in CELLS.items():
    STARTUP_NODES.update({f"vd_{_cell}": f"xf.xcore.vd_{_cell}", f"vg_{_cell}": f"xf.xcore.vg_{_cell}",
                          f"vc_{_cell}": f"xf.xcore.{_instance}.vc"})
STARTUP_COLUMNS = [f"v({net})" for net in STARTUP_NODES.values()]
STARTS = {"ramp_1us": 40e-6, "ramp_100us": 140e-6, "enable": 50e-6}
# a start that ends farther than this from the operating point has latched somewhere else
LANDING = 10e-3
SETTLING = 10e-3


def startup_figures(reference, records, level):
    """Settling and landing of each start, and the slowest settling as settle_us.

    reference holds each node at the operating point, records map each start to its record
    from zero (time, v(vdd), v(en) and the nodes) or to the reason it is missing, and level is
    the supply voltage. Returns (figures, notes).
    """
    figures = {}
    notes = []
    worst = 0.0
    missing = None
    for label in STARTS:
        record = records[label]
        if isinstance(record, str):
            figures[f"{label}_settle_us"] = figures[f"{label}_landing_mv"] = record
            missing = missing or f"{label}: {record}"
            continue
        time = record["time"]
        first = max(abs(record[column][0]) for column in STARTUP_COLUMNS)
        if first > 1e-3:
            raise ValueError(f"the {label} record starts {first * 1e3:.1f} mV from zero")
        up = (record["v(vdd)"] >= 0.9 * level) & (record["v(en)"] >= 0.9 * level)
        if not up.any():
            raise ValueError(f"{label}: the supply and en never reach 90% of {level} V")
        start = float(time[np.argmax(up)])
        settle = landing = 0.0
        slowest = farthest = ""
        for name, column in zip(STARTUP_NODES, STARTUP_COLUMNS):
            value = record[column]
            offset = abs(step.final_value(time, value) - float(reference[column][0]))
            if offset >= landing:
                landing, farthest = offset, name
            try:
                taken = step.settling_time(time, value, start, SETTLING)
            except ValueError as error:
                raise ValueError(f"{label}: {name} has not settled ({error})") from None
            if taken >= settle:
                settle, slowest = taken, name
        figures[f"{label}_settle_us"] = settle * 1e6
        figures[f"{label}_landing_mv"] = landing * 1e3
        notes.append(f"{label}: slowest {slowest}, farthest from the operating point {farthest}")
        if landing > LANDING:
            missing = missing or (f"the {label} start lands {landing * 1e3:.1f} mV from the operating point "
                                  f"at {farthest}")
        worst = max(worst, settle)
    figures["settle_us"] = missing or worst * 1e6
    return figures, notes


def startup_post(folder, lines):
    refused = refusals(lines)
    if "figures of the reference case" in refused:
        deck.report([("settle_us", f"no reference: {refused['figures of the reference case']}")])
        return
    reference = read_record(Path(folder) / "startup_reference.txt", STARTUP_COLUMNS, rows=1)
    records = case_records(folder, lines, "startup", STARTS, ["v(vdd)", "v(en)", *STARTUP_COLUMNS])
    figures, notes = startup_figures(reference, records, float(os.environ["SIGNOFF_VDD"]))
    deck.report(figures.items())
    for note in notes:
        print(note)


SHOW_DEVICE = re.compile(r"^(\S+):$")
SHOW_VALUE = re.compile(r"^\s+(\w+)\s+(\S+)$")


def shown_devices(path):
    """{device: {parameter: value}} of ngspice's 'show' with altshow set; '?' values are left out."""
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    devices = {}
    device = None
    for line in path.read_text(errors="replace").splitlines():
        if not line.strip() or re.match(r"^\s+model\s+=", line):
            continue
        found = SHOW_DEVICE.match(line)
        if found:
            device = devices.setdefault(found.group(1).lower(), {})
            continue
        found = SHOW_VALUE.match(line)
        if not found or device is None:
            raise ValueError(f"{path.name}: unreadable line {line.strip()!r}")
        name, text = found.groups()
        if set(text) == {"?"}:
            continue
        try:
            device[name] = float(text)
        except ValueError:
            raise ValueError(f"{path.name}: {name} is {text!r}, no number") from None
    if not devices:
        raise ValueError(f"{path.name} shows no device")
    return devices


def unit_values(devices, mapping, instance, device, model, parameter):
    """The parameter of each unit of a schematic device in the cell instance xf.xcore.INSTANCE."""
    values = []
    for unit in netlist.units(mapping, device):
        name = f"n.xf.xcore.{instance}.{unit}.nsg13_lv_{model}"
        if name not in devices or parameter not in devices[name]:
            raise ValueError(f"no {parameter} of {name} is shown")
        values.append(devices[name][parameter])
    return values


DC_CASES = {"low": True, "250k": False, "500k": False, "1m": False, "high": True}


def dc_device_figures(devices, mapping, case, end):
    """Drain-end overdrive of M1, and at the ends of the range the reach of each drain loop's vc.

    The overdrive is source-gate less source-drain voltage less threshold, least over the
    units. PSP gives vgs, vds and vth of a pmos as magnitudes, referred to whichever terminal
    acts as the source, so a unit drawn with drain and source swapped reads the same. vc's
    reach is each device's drain-source voltage less its saturation voltage (PSP's vsat),
    xal3 sinking vc and xas2 pulling it up.
    """
    figures = {}
    least = margin = float("inf")
    for instance, cell in CELLS.items():
        for side in "pn":
            values = [unit_values(devices, mapping, instance, f"xm1{side}", "pmos", name)
                      for name in ("vgs", "vds", "vth")]
            overdrive = min(vgs - vds - vth for vgs, vds, vth in zip(*values))
            figures[f"overdrive_{cell}_{side}_{case}_mv"] = overdrive * 1e3
            least = min(least, overdrive)
        if end:
            low = min(unit_values(devices, mapping, instance, "xal3", "nmos", "vsat"))
            high = min(unit_values(devices, mapping, instance, "xas2", "pmos", "vsat"))
            figures[f"vc_low_margin_{cell}_{case}_mv"] = low * 1e3
            figures[f"vc_high_margin_{cell}_{case}_mv"] = high * 1e3
            margin = min(margin, low, high)
    figures[f"overdrive_{case}_min_mv"] = least * 1e3
    if end:
        figures[f"vc_margin_{case}_mv"] = margin * 1e3
    # body factor of the input cell's triode device at the 1 MHz setting
    if case == "1m":
        gmb = sum(unit_values(devices, mapping, "xgin", "xm1p", "pmos", "gmb"))
        gm = sum(unit_values(devices, mapping, "xgin", "xm1p", "pmos", "gm"))
        figures["m1_gmb_over_gm"] = gmb / gm
    return figures


def dc_post(folder, lines):
    refused = refusals(lines)
    cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    mapping = netlist.device_map((ROOT / "spice" / "gm_cell.spice").read_text(), cells, "gm_cell")
    for case, end in DC_CASES.items():
        path = Path(folder) / f"dc_devices_{case}.txt"
        reason = refused.get(f"figures of the {case} case")
        if path.is_file():
            deck.report(dc_device_figures(shown_devices(path), mapping, case, end).items())
        elif reason is not None:
            deck.report([(f"overdrive_{case}_min_mv", reason)])
        else:
            raise ValueError(f"{path.name} is missing and the deck gave no reason")


POSTS = {"range": range_post, "vti_step": start_ups_only, "vs_step": vs_step_post, "startup": startup_post,
         "dc": dc_post, "vsd_step": start_ups_only}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in POSTS:
        raise SystemExit(f"usage: deck_post.py {{{'|'.join(POSTS)}}}")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("SIGNOFF_DIR is not set")
    try:
        lines = run_log(folder)
        analyses = deck.start_ups("\n".join(lines))
        POSTS[arguments[0]](folder, lines)
        emit("start_ups", analyses)
    except ValueError as error:
        raise SystemExit(f"{arguments[0]}: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
