import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from benches import cell_post, cm_kick_post, cmfb_post
from measure import stability
from measure.cell import BOLTZMANN

ROOT = Path(__file__).resolve().parent.parent
KICK = 0.3e-6
START_UP = ("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
            "Note: Transient op started\nNote: Transient op finished successfully\nNo. of Data Rows : 1\n")


def uneven_time(length=4.3e-6, points=1500, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, points)
    return np.concatenate(([0.0], np.cumsum(steps))) * length / steps.sum()


def kick(zeta, frequency, node="a", working=1.0, size=0.01):
    """A kick record as the decks write it: the kicked node's common mode rings from 0.3 us, or
    for zeta of 1 or more grows at zeta 2 pi frequency."""
    time = uneven_time()
    natural = 2 * math.pi * frequency
    elapsed = np.clip(time - KICK, 0, None)
    if zeta < 1:
        wave = np.exp(-zeta * natural * elapsed) * np.sin(natural * math.sqrt(1 - zeta**2) * elapsed)
    else:
        wave = np.exp(zeta * natural * elapsed) - 1
    common = {"a": 0.84 + 0 * time, "b": 0.845 + 0 * time}
    common[node] = common[node] + size * np.where(time > KICK, wave, 0.0)
    return {"time": time, "common_a": common["a"], "common_b": common["b"], "working": working + 0 * time}


def values(found):
    return dict(found)


# cm_kick

def kicks(dampings):
    return {(node, case): kick(dampings[node, case], 4e6, node) for node in "ab" for case in ("low", "high")}


def test_cm_kick_known_answer():
    found = values(cm_kick_post.figures(kicks({("a", "low"): 0.8, ("b", "low"): 0.45, ("a", "high"): 0.7, ("b", "high"): 0.6})))
    assert found["damping_a_low"] == pytest.approx(0.8, abs=0.01)
    assert found["damping_b_low"] == pytest.approx(0.45, abs=0.01)
    assert found["damping_b_high"] == pytest.approx(0.6, abs=0.01)
    assert found["mode_a_high_mhz"] == pytest.approx(4, rel=0.01)
    assert found["damping_min"] == pytest.approx(0.45, abs=0.01)


def test_cm_kick_worst_in_either_order():
    first = {("a", "low"): 0.3, ("b", "low"): 0.6, ("a", "high"): 0.7, ("b", "high"): 0.65}
    second = {("a", "low"): 0.7, ("b", "low"): 0.65, ("a", "high"): 0.6, ("b", "high"): 0.3}
    for dampings in (first, second):
        assert values(cm_kick_post.figures(kicks(dampings)))["damping_min"] == pytest.approx(0.3, abs=0.01)


def test_cm_kick_refuses_away_from_the_working_point_or_without_a_fit():
    tables = kicks({("a", "low"): 0.5, ("b", "low"): 0.5, ("a", "high"): 0.5, ("b", "high"): 0.5})
    tables["b", "high"] = kick(0.5, 4e6, "b", working=0.0)
    found = values(cm_kick_post.figures(tables))
    assert "working point" in found["damping_b_high"]
    assert isinstance(found["damping_min"], str)
    tables["b", "high"] = kick(0.5, 4e6, "b", size=0.0)
    found = values(cm_kick_post.figures(tables))
    assert "moved nothing" in found["damping_b_high"] and "moved nothing" in found["damping_min"]


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([np.real(table[name]) for name in names])
    path.write_text(" " + " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row) for row in rows) + "\n")


def test_cm_kick_main_needs_every_record_and_the_start_ups(tmp_path, capsys):
    tables = kicks({("a", "low"): 0.8, ("b", "low"): 0.45, ("a", "high"): 0.7, ("b", "high"): 0.6})
    for (node, case), table in tables.items():
        write_table(tmp_path / f"kick_{node}_{case}.txt", table)
    (tmp_path / "run.log").write_text(START_UP * 4)
    cm_kick_post.main(tmp_path)
    assert "damping_min = 0.4" in capsys.readouterr().out

    (tmp_path / "run.log").write_text(START_UP * 3 + "Doing analysis at TEMP = 27\n")
    with pytest.raises(ValueError):
        cm_kick_post.main(tmp_path)
    (tmp_path / "run.log").write_text(START_UP * 4)
    (tmp_path / "kick_b_high.txt").unlink()
    with pytest.raises(FileNotFoundError):
        cm_kick_post.main(tmp_path)


# cmfb

FREQUENCY = 10 ** (4 + np.arange(101) / 20)


def loop(second_pole):
    return 100 / ((1 + 1j * FREQUENCY / 30e3) * (1 + 1j * FREQUENCY / second_pole))


def tian(gain, working=1.0):
    """Injection runs for which Tian's formula gives gain: X = v1 where i1, v2 and i2 are zero."""
    zero = 0 * FREQUENCY
    voltage = {"frequency": FREQUENCY, "probe_v": gain / (1 + gain), "probe_i": zero + 0j, "working": working + zero}
    current = {"frequency": FREQUENCY, "probe_v": zero + 0j, "probe_i": zero + 0j, "working": working + zero}
    return voltage, current


def cmfb_tables(poles, zeta=0.5):
    return {(node, label): (*tian(loop(poles[node, label])), kick(zeta, 3e6, node))
            for node in "ab" for label in ("low", "high")}


POLES = {("a", "low"): 3e6, ("b", "low"): 6e6, ("a", "high"): 8e6, ("b", "high"): 2e6}


def test_cmfb_known_answer():
    found = values(cmfb_post.figures(cmfb_tables(POLES)))
    for (node, label), pole in POLES.items():
        margin = stability.phase_margin(FREQUENCY, loop(pole))
        assert found[f"pm_{node}_{label}_deg"] == pytest.approx(margin.phase_margin)
        assert found[f"ugf_{node}_{label}_mhz"] == pytest.approx(margin.unity_frequency / 1e6)
        assert found[f"broken_{node}_{label}_damping"] == pytest.approx(0.5, abs=0.01)
    # two poles: the margin is 90 degrees less the second pole's phase at the unity crossing
    unity = found["ugf_a_low_mhz"] * 1e6
    assert found["pm_a_low_deg"] == pytest.approx(90 + math.degrees(math.atan(30e3 / unity)) - math.degrees(math.atan(unity / 3e6)), abs=0.2)
    assert found["pm_in_deg"] == found["pm_fb_deg"] == found["pm_damp_deg"] == pytest.approx(found["pm_a_low_deg"])
    assert found["pm_int_deg"] == pytest.approx(found["pm_b_high_deg"])


def test_cmfb_worst_in_either_order():
    swapped = {("a", "low"): 8e6, ("b", "low"): 2e6, ("a", "high"): 3e6, ("b", "high"): 6e6}
    first = values(cmfb_post.figures(cmfb_tables(POLES)))
    second = values(cmfb_post.figures(cmfb_tables(swapped)))
    assert first["pm_in_deg"] == pytest.approx(second["pm_in_deg"])
    assert first["pm_int_deg"] == pytest.approx(second["pm_int_deg"])
    assert second["pm_in_deg"] == pytest.approx(second["pm_a_high_deg"])
    assert second["pm_int_deg"] == pytest.approx(second["pm_b_low_deg"])


def test_cmfb_refuses_an_unstable_broken_loop_and_a_point_away():
    tables = cmfb_tables(POLES)
    # a real mode growing at 1.9e6/s
    tables["a", "high"] = (*tian(loop(8e6)), kick(1.5, 0.2e6, "a", size=1e-4))
    found = values(cmfb_post.figures(tables))
    assert "not stable" in found["pm_a_high_deg"]
    assert found["pm_in_deg"] == found["pm_a_high_deg"]
    assert isinstance(found["pm_int_deg"], float)

    tables = cmfb_tables(POLES)
    tables["b", "low"] = (*tian(loop(6e6), working=0.0), kick(0.5, 3e6, "b"))
    found = values(cmfb_post.figures(tables))
    assert "working point" in found["pm_b_low_deg"] and "working point" in found["pm_int_deg"]
    assert "ugf_b_low_mhz" not in found


def test_cmfb_runs_on_other_frequencies_fail():
    tables = cmfb_tables(POLES)
    voltage, current, record = tables["a", "low"]
    tables["a", "low"] = (voltage, {**current, "frequency": FREQUENCY * 1.01}, record)
    with pytest.raises(ValueError):
        cmfb_post.figures(tables)


# cell

SWEEP = np.append(10 ** (np.arange(71) / 10), 12e6)
UNIT = "n.xcell.xm1p.nsg13_lv_pmos"


def cell_run(g, ratio_dc, corner, factor, temperature=300.15):
    ratio = ratio_dc * (1 + 1j * SWEEP / corner)
    differential = {"frequency": SWEEP, "current_p": g / 2 + 0j * SWEEP, "current_n": -g / 2 + 0j * SWEEP}
    common = {"frequency": SWEEP, "current_p": ratio * g, "current_n": ratio * g}
    noise = {"frequency": np.array([1e6]), "onoise_spectrum": np.array([math.sqrt(factor * 8 * BOLTZMANN * temperature * g)])}
    devices = {UNIT[:21]: {"gm": 3e-4, "gmb": 6e-5}}
    return differential, noise, common, devices


def test_cell_known_answer():
    runs = {"1m": cell_run(49e-6, -0.03, 1e6, 24), "low": cell_run(1.6e-6, 0.032, 1e5, 230), "high": cell_run(100e-6, -0.041, 3e6, 19)}
    found = values(cell_post.figures(runs, [UNIT], 300.15))
    assert found["g_1m_us"] == pytest.approx(49)
    assert found["m1_gmb_over_gm_low"] == pytest.approx(0.2)
    assert found["f_high"] == pytest.approx(19)
    assert found["gcm_1m_dc_signed"] == pytest.approx(-0.03, rel=1e-6)
    assert found["gcm_1m_1m"] == pytest.approx(0.03 * math.sqrt(2), rel=1e-3)
    assert found["gcm_low_max"] == pytest.approx(0.032 * abs(1 + 120j), rel=1e-6)
    assert found["gcm_dc"] == pytest.approx(0.041, rel=1e-6)
    assert found["gcm_hf"] == pytest.approx(found["gcm_low_max"])


def test_cell_worst_in_either_order():
    small, large = cell_run(50e-6, 0.02, 1e7, 20), cell_run(50e-6, -0.09, 1e5, 20)
    for runs in ({"1m": small, "low": small, "high": large}, {"1m": large, "low": small, "high": small}):
        found = values(cell_post.figures(runs, [UNIT], 300.15))
        assert found["gcm_dc"] == pytest.approx(0.09, rel=1e-6)
        assert found["gcm_hf"] == pytest.approx(0.09 * abs(1 + 120j), rel=1e-6)


def test_cell_bad_runs_fail():
    good = cell_run(50e-6, 0.02, 1e6, 20)
    differential, noise, common, devices = good
    for bad in ((differential, {**noise, "frequency": np.array([1e5])}, common, devices),
                (differential, noise, {**common, "frequency": SWEEP * 1.1}, devices),
                (differential, noise, common, {}),
                ({**differential, "current_p": differential["current_p"][:-1]}, noise, common, devices)):
        with pytest.raises(ValueError):
            cell_post.figures({"1m": good, "low": good, "high": bad}, [UNIT], 300.15)


def test_m1_units_on_the_schematic():
    assert cell_post.m1_units((ROOT / "spice" / "gm_cell.spice").read_text()) == [UNIT]


def test_start_ups_script(tmp_path):
    script = [sys.executable, str(ROOT / "benches" / "deck_post.py"), "vsd_step"]
    (tmp_path / "run.log").write_text(START_UP * 11)
    done = subprocess.run(script, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode == 0 and done.stdout == "start_ups = 11\n"
    (tmp_path / "run.log").write_text(START_UP + "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    done = subprocess.run(script, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0 and "analysis 2 of 2" in done.stderr
    (tmp_path / "run.log").unlink()
    done = subprocess.run(script, env={**os.environ, "SIGNOFF_DIR": str(tmp_path)}, capture_output=True, text=True)
    assert done.returncode != 0
