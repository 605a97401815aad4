import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import deck_post  # noqa: E402
from measure import netlist  # noqa: E402

def test_printed_figures():
    lines = ["fc_20mv_khz = 2.5635620000e+01", "fc_20mv_hz          =  2.563562e+04",
             "fc_40mv_khz not printed: reason", "offset_a_20mv_mv = -3.84e+00"]
    assert deck_post.printed_figures(lines) == {"fc_20mv_khz": 25.63562, "offset_a_20mv_mv": -3.84}
    with pytest.raises(ValueError):
        deck_post.printed_figures(["fc_20mv_khz = 2.5e+01", "fc_20mv_khz = 2.6e+01"])
    with pytest.raises(ValueError):
        deck_post.printed_figures(["fc_20mv_khz = 2.5e+0x"])


def test_run_log_missing(tmp_path):
    with pytest.raises(ValueError):
        deck_post.run_log(tmp_path)


def exponential_curve(points):
    # fc = 100 kHz * exp(10 vtune), exact under log-interpolation
    return {f"fc_{mv}mv_khz": 100 * math.exp(10 * mv / 1e3) for mv in points}


def test_range_settings_known_answer():
    settings = deck_post.range_settings(exponential_curve((20, 60, 90, 130, 180, 240)))
    for name, target in (("250k", 250e3), ("500k", 500e3), ("1m", 1e6)):
        assert settings[f"vtune_{name}_v"] == pytest.approx(math.log(target / 100e3) / 10, rel=1e-9)


def test_range_settings_order_and_gaps():
    # a point the deck refused is left out, whatever the order of the lines
    figures = exponential_curve((240, 20, 130, 60))
    assert deck_post.range_settings(figures)["vtune_500k_v"] == pytest.approx(math.log(5) / 10, rel=1e-9)


def test_range_settings_out_of_reach():
    settings = deck_post.range_settings(exponential_curve((20, 60, 100)))
    assert settings["vtune_250k_v"] == pytest.approx(math.log(2.5) / 10)
    assert isinstance(settings["vtune_1m_v"], str)
    settings = deck_post.range_settings({"fc_20mv_khz": 300.0, "fc_40mv_khz": 200.0})
    assert all(isinstance(value, str) for value in settings.values())


def rail(points, time):
    """A rail through the given (time, volts) corners."""
    corners = np.array(points)
    return np.interp(time, corners[:, 0], corners[:, 1])


def grid(stop, count, corners=()):
    return np.unique(np.concatenate([np.linspace(0, stop, count), corners]))


def vs_record(dip_on, rebound_on, dip_off, rebound_off, edge=100e-9):
    # vs at 0.8 V falls to 0.795 V while the load is on and rises back after it, each edge with a
    # dip beyond its new level and a rebound past it
    release = 5e-6 + edge + 10e-6
    corners = [(0, 0.8), (5e-6, 0.8), (5.5e-6, 0.795 - dip_on), (6e-6, 0.795 + rebound_on), (6.5e-6, 0.795),
               (release, 0.795), (release + 0.5e-6, 0.8 + dip_off), (release + 1e-6, 0.8 - rebound_off),
               (release + 1.5e-6, 0.8), (release + 11e-6, 0.8)]
    time = grid(release + 11e-6, 5001, [corner[0] for corner in corners])
    return {"time": time, "v(xf.vs)": rail(corners, time)}


def edge(case):
    return deck_post.VS_LOAD_EDGES[case.split("_")[0]]


def quiet_vs_records():
    return {case: vs_record(0.01, 0.001, 0.01, 0.001, edge(case)) for case in deck_post.VS_CASES}


def test_vs_step_known_answer():
    records = quiet_vs_records()
    records["full_low"] = vs_record(0.01, 0.002, 0.01, 0.001)
    figures = deck_post.vs_step_figures(records)
    assert figures["dip_full_low_on_mv"] == pytest.approx(15, rel=1e-6)
    assert figures["overshoot_full_low_on_pct"] == pytest.approx(20, rel=1e-6)
    assert figures["dip_full_low_off_mv"] == pytest.approx(15, rel=1e-6)
    assert figures["overshoot_full_low_off_pct"] == pytest.approx(10, rel=1e-6)
    assert figures["overshoot_pct"] == pytest.approx(20, rel=1e-6)


def test_vs_step_worst_in_either_order():
    for first, second in (("small_high", "full_low"), ("full_low", "small_high")):
        records = quiet_vs_records()
        records[first] = vs_record(0.01, 0.003, 0.01, 0.001, edge(first))
        records[second] = vs_record(0.01, 0.001, 0.01, 0.004, edge(second))
        assert deck_post.vs_step_figures(records)["overshoot_pct"] == pytest.approx(40, rel=1e-6)


def test_vs_step_refused_case():
    records = quiet_vs_records()
    records["small_low"] = "small_low: node A sits 150 mV from vs, away from the working point"
    figures = deck_post.vs_step_figures(records)
    assert figures["overshoot_small_low_on_pct"] == records["small_low"]
    assert isinstance(figures["overshoot_pct"], str)
    assert figures["overshoot_full_low_on_pct"] == pytest.approx(10, rel=1e-6)


def write_record(path, columns, rows):
    lines = [" ".join(["time", *columns])] + [" ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def test_records_missing_or_garbled(tmp_path):
    columns = ["v(xf.vs)"]
    write_record(tmp_path / "vs_step_full_low.txt", columns, [(0, 0.8), (1e-6, 0.8)])
    records = deck_post.case_records(tmp_path, ["figures of the full_high case not printed: away"],
                                     "vs_step", ["full_low", "full_high"], columns)
    assert records["full_high"] == "away"
    assert records["full_low"]["v(xf.vs)"][1] == 0.8
    with pytest.raises(ValueError):
        deck_post.case_records(tmp_path, [], "vs_step", ["full_low", "small_low"], columns)
    write_record(tmp_path / "vs_step_small_low.txt", ["v(xf.vd)"], [(0, 0.8), (1e-6, 0.8)])
    with pytest.raises(ValueError):
        deck_post.read_record(tmp_path / "vs_step_small_low.txt", columns)
    (tmp_path / "vs_step_small_high.txt").write_text("time v(xf.vs)\n0 0.8\n1e-6 nan\n")
    with pytest.raises(ValueError):
        deck_post.read_record(tmp_path / "vs_step_small_high.txt", columns)
    (tmp_path / "vs_step_small_high.txt").write_text("time v(xf.vs)\n0 0.8\n1e-6 0.8x\n")
    with pytest.raises(ValueError):
        deck_post.read_record(tmp_path / "vs_step_small_high.txt", columns)


LEVEL = 1.2


def start_record(settle_from, tau, final, stop=40e-6, enable_at=0.0):
    # supply and en ramp to LEVEL in 1 us (en from enable_at); every node rises from zero
    # towards final from settle_from with the time constant tau
    time = np.linspace(0, stop, 40001)
    record = {"time": time,
              "v(vdd)": rail([(0, 0), (1e-6, LEVEL), (stop, LEVEL)], time),
              "v(en)": rail([(0, 0), (enable_at, 0), (enable_at + 1e-6, LEVEL), (stop, LEVEL)], time)}
    rise = np.where(time > settle_from, final * (1 - np.exp(-(time - settle_from) / tau)), 0.0)
    for column in deck_post.STARTUP_COLUMNS:
        record[column] = rise.copy()
    return record


def reference(final):
    return {column: np.array([final]) for column in deck_post.STARTUP_COLUMNS}


def test_startup_known_answer():
    records = {label: start_record(0.9e-6, 1e-6, 0.8) for label in deck_post.STARTS}
    figures, notes = deck_post.startup_figures(reference(0.8), records, LEVEL)
    # 90% of the supply at 0.9 us, and 10 mV left at tau ln(80) after the start of the rise
    assert figures["ramp_1us_settle_us"] == pytest.approx(math.log(80), rel=2e-3)
    assert figures["ramp_1us_landing_mv"] == pytest.approx(0, abs=1e-3)
    assert figures["settle_us"] == pytest.approx(math.log(80), rel=2e-3)
    assert len(notes) == 3


def test_startup_worst_in_either_order():
    for slow in ("ramp_1us", "enable"):
        records = {label: start_record(0.9e-6, 2e-6 if label == slow else 1e-6, 0.8) for label in deck_post.STARTS}
        figures, _ = deck_post.startup_figures(reference(0.8), records, LEVEL)
        assert figures["settle_us"] == pytest.approx(2 * math.log(80), rel=2e-3)


def test_startup_latched_landing_is_refused():
    records = {label: start_record(0.9e-6, 1e-6, 0.8) for label in deck_post.STARTS}
    figures, _ = deck_post.startup_figures(reference(0.815), records, LEVEL)
    assert figures["ramp_100us_landing_mv"] == pytest.approx(15, rel=1e-3)
    assert isinstance(figures["settle_us"], str) and "lands 15.0 mV" in figures["settle_us"]


def test_startup_bad_records_fail():
    records = {label: start_record(0.9e-6, 1e-6, 0.8) for label in deck_post.STARTS}
    records["enable"]["v(outp)"][0] = 0.5
    with pytest.raises(ValueError):
        deck_post.startup_figures(reference(0.8), records, LEVEL)
    records = {label: start_record(0.9e-6, 1e-6, 0.8) for label in deck_post.STARTS}
    records["ramp_1us"]["v(en)"][:] = 0
    with pytest.raises(ValueError):
        deck_post.startup_figures(reference(0.8), records, LEVEL)
    records = {label: start_record(0.9e-6, 30e-6, 0.8) for label in deck_post.STARTS}
    with pytest.raises(ValueError):
        deck_post.startup_figures(reference(0.8), records, LEVEL)


SCHEMATIC = """.subckt gm_cell vdd vss inp inn dp dn vs vg vc o1 nb
xm1p dp vg vs inp sg13_lv_pmos w=96u l=1.92u ng=12
xm1n dn vg vs inn sg13_lv_pmos w=96u l=1.92u ng=12
xas2 vc o1 vdd vdd sg13_lv_pmos w=8u l=1u
xal3 vc nb vss vss sg13_lv_nmos w=1.6u l=4u
.ends
"""
# the layout's names, with xm1p in two units and its drain and source swapped in one
EXTRACTED = """.subckt gm_cell vdd vss inp inn dp dn vs vg vc o1 nb
X14 dp vg vs inp sg13_lv_pmos w=48u l=1.92u
X3 vs vg dp inp sg13_lv_pmos w=48u l=1.92u
X7 dn vg vs inn sg13_lv_pmos w=96u l=1.92u
X31 vdd o1 vc vdd sg13_lv_pmos w=8u l=1u
X2 vc nb vss vss sg13_lv_nmos w=1.6u l=4u
.ends
"""


def show_text(units):
    """ngspice's 'show' output for every cell instance, units mapping a device to its parameters."""
    lines = ["v.xf.xvdd:", "    model              = V", "        vth             ?????????"]
    for instance in deck_post.CELLS:
        for unit, (model, values) in units.items():
            lines += [f"n.xf.xcore.{instance}.{unit}.nsg13_lv_{model}:", f"    model              = {instance}.{unit}:psp"]
            lines += [f"{name:>11} {value:>21}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def triode(vgs, vds, vth, gm=50e-6, gmb=10e-6):
    return "pmos", {"vgs": vgs, "vds": vds, "vth": vth, "vsat": -0.05, "gm": gm, "gmb": gmb}


UNITS = {"x14": triode(0.36, 0.04, 0.3), "x3": triode(0.36, 0.045, 0.3), "x7": triode(0.36, 0.04, 0.31),
         "x31": ("pmos", {"vsat": 0.5}), "x2": ("nmos", {"vsat": 0.4})}


def test_dc_devices_known_answer(tmp_path):
    path = tmp_path / "dc_devices_1m.txt"
    path.write_text(show_text(UNITS))
    mapping = netlist.device_map(SCHEMATIC, EXTRACTED, "gm_cell")
    assert mapping == {"x14": "xm1p", "x3": "xm1p", "x7": "xm1n", "x31": "xas2", "x2": "xal3"}
    figures = deck_post.dc_device_figures(deck_post.shown_devices(path), mapping, "1m", end=True)
    # the least of the two units of xm1p: 0.36 - 0.045 - 0.3
    assert figures["overdrive_in_p_1m_mv"] == pytest.approx(15, rel=1e-9)
    assert figures["overdrive_in_n_1m_mv"] == pytest.approx(10, rel=1e-9)
    assert figures["overdrive_1m_min_mv"] == pytest.approx(10, rel=1e-9)
    assert figures["vc_low_margin_damp_1m_mv"] == pytest.approx(400, rel=1e-9)
    assert figures["vc_high_margin_damp_1m_mv"] == pytest.approx(500, rel=1e-9)
    assert figures["vc_margin_1m_mv"] == pytest.approx(400, rel=1e-9)
    assert figures["m1_gmb_over_gm"] == pytest.approx(0.2, rel=1e-9)


def test_dc_devices_worst_unit_in_either_order(tmp_path):
    mapping = netlist.device_map(SCHEMATIC, EXTRACTED, "gm_cell")
    for low, high in (("x14", "x3"), ("x3", "x14")):
        units = dict(UNITS)
        units[low] = triode(0.36, 0.05, 0.3)
        units[high] = triode(0.36, 0.04, 0.3)
        path = tmp_path / f"dc_devices_{low}.txt"
        path.write_text(show_text(units))
        figures = deck_post.dc_device_figures(deck_post.shown_devices(path), mapping, "low", end=False)
        assert figures["overdrive_in_p_low_mv"] == pytest.approx(10, rel=1e-9)
        assert "vc_margin_low_mv" not in figures


def test_dc_devices_missing_or_garbled(tmp_path):
    mapping = netlist.device_map(SCHEMATIC, EXTRACTED, "gm_cell")
    units = dict(UNITS)
    units["x7"] = ("pmos", {"vgs": 0.36, "vds": 0.04})
    path = tmp_path / "dc_devices_low.txt"
    path.write_text(show_text(units))
    with pytest.raises(ValueError):
        deck_post.dc_device_figures(deck_post.shown_devices(path), mapping, "low", end=False)
    path.write_text(show_text(UNITS).replace("0.04", "0.0x4", 1))
    with pytest.raises(ValueError):
        deck_post.shown_devices(path)
    path.write_text("")
    with pytest.raises(ValueError):
        deck_post.shown_devices(path)
    with pytest.raises(ValueError):
        deck_post.shown_devices(tmp_path / "dc_devices_high.txt")


def test_dc_settings_follow_the_trims_table():
    """The dc deck's copy of the trims' table, keyed by the process, supply and temperature of each corner."""
    sys.path.insert(0, str(ROOT / "benches"))
    import filter_bench

    text = (ROOT / "benches" / "dc.sp").read_text()
    rows = re.findall(r'strstr at "\$curplottitle" "run at (\w+), ([\d.]+) v, (-?[\d.]+) c"\n\s+if \$at >= 0\n'
                      r"\s+set settings = \( ([^)]*) \)", text)
    table = {(process, float(vdd), float(temp)): [float(value) for value in settings.split()]
             for process, vdd, temp, settings in rows}
    corners = tomllib.loads((ROOT / "signoff" / "gmc_filter.limits.toml").read_text())["corner"]
    assert len(table) == len(corners) == len(filter_bench.SETTINGS)
    for corner in corners:
        settings = filter_bench.SETTINGS[corner["name"]]
        key = (corner["process"], float(corner["vdd"]), float(corner["temp"]))
        assert table[key] == [settings[target] for target in sorted(settings)]
