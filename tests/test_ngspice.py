import json
import math
import os
import subprocess
import sys
import textwrap
from pathlib import Path

import numpy as np
import pytest

from measure.ngspice import Ngspice, NgspiceError, error_lines, from_start_up, library_path, startup_lines
from measure.response import cutoff_frequency
from measure.stability import phase_margin, tian_loop_gain

ROOT = Path(__file__).resolve().parent.parent

@pytest.fixture(scope="session")
def spice():
    """The one ngspice instance of the test process."""
    return Ngspice()


RC = ["* rc low-pass", ".param rval=1k", "v1 in 0 dc 1 ac 1", "r1 in out {rval}", "c1 out 0 1n"]


def test_op_divider(spice):
    spice.load_circuit("* divider\nv1 in 0 dc 1.2\nr1 in out 1k\nr2 out 0 3k\n.end\n")
    spice.command("op")
    out = spice.vector("out")
    assert out.dtype == np.float64
    assert out[0] == pytest.approx(0.9, rel=1e-9)
    assert spice.vector("v1#branch")[0] == pytest.approx(-0.3e-3, rel=1e-9)


def test_ac_is_complex_and_matches_rc(spice):
    spice.load_circuit(RC)
    spice.command("ac dec 50 1k 100meg")
    frequency = spice.vector("frequency").real
    out = spice.vector("out")
    assert np.iscomplexobj(out)
    corner = 1 / (2 * math.pi * 1e3 * 1e-9)
    assert np.allclose(out, 1 / (1 + 1j * frequency / corner), rtol=1e-6)
    assert cutoff_frequency(frequency, out) == pytest.approx(corner, rel=1e-3)
    assert {"frequency", "out", "in"} <= set(spice.vector_names())
    assert spice.current_plot().startswith("ac")


def test_alter_parameter_halves_cutoff(spice):
    spice.load_circuit(RC)
    spice.command("ac dec 50 1k 100meg")
    first = cutoff_frequency(spice.vector("frequency").real, spice.vector("out"))
    spice.alter_parameter("rval", 2e3)
    spice.command("ac dec 50 1k 100meg")
    second = cutoff_frequency(spice.vector("frequency").real, spice.vector("out"))
    assert second / first == pytest.approx(0.5, rel=1e-3)


def test_transient_of_rc(spice):
    spice.load_circuit(["* rc step", "v1 in 0 pulse(0 1 0 1n 1n 1 2)", "r1 in out 1k", "c1 out 0 1n"])
    spice.command("tran 10n 5u")
    time = spice.vector("time")
    out = spice.vector("out")
    assert np.interp(1e-6, time, out) == pytest.approx(1 - math.exp(-1), abs=2e-3)


def test_new_circuit_drops_old_plots(spice):
    spice.load_circuit(RC)
    spice.command("op")
    spice.load_circuit(["* other", "v2 a 0 dc 1", "r2 a 0 1k"])
    assert spice.current_plot() == "const"
    with pytest.raises(NgspiceError, match="no vector out"):
        spice.vector("out")


def test_missing_vector_raises(spice):
    spice.load_circuit(RC)
    spice.command("op")
    with pytest.raises(NgspiceError, match="no vector nosuch"):
        spice.vector("nosuch")


def test_unknown_subcircuit_raises_and_next_circuit_loads(spice):
    with pytest.raises(NgspiceError, match="unknown subckt"):
        spice.load_circuit(["* bad", "v1 in 0 dc 1", "r1 in out 1k", "x1 out 0 nosuch"])
    with pytest.raises(NgspiceError, match="circuits loaded"):
        spice.command("op")
    spice.load_circuit(RC)
    spice.command("op")
    assert spice.vector("out")[0] == pytest.approx(1.0)


def test_incomplete_element_raises(spice):
    with pytest.raises(NgspiceError, match="not a valid resistor"):
        spice.load_circuit(["* bad", "v1 in 0 dc 1", "r1 in out", "r2 out 0 1k"])


def test_failed_operating_point_raises(spice):
    spice.load_circuit(["* source loop", "v1 in 0 dc 1", "v2 in 0 dc 2", "r1 in 0 1k"])
    with pytest.raises(NgspiceError, match="(?i)timestep too small|aborted"):
        spice.command("op")


def test_bad_analysis_arguments_raise(spice):
    spice.load_circuit(RC)
    with pytest.raises(NgspiceError, match="TSTEP"):
        spice.command("tran 0 1u")
    with pytest.raises(NgspiceError, match="unknown parameter"):
        spice.command("tran 1u 1m 0 foo")


def test_unknown_parameter_raises(spice):
    spice.load_circuit(RC)
    with pytest.raises(NgspiceError, match="not found"):
        spice.alter_parameter("nosuch", 1.0)


def test_unusable_parameter_value_is_refused(spice):
    spice.load_circuit(RC)
    with pytest.raises(NgspiceError, match="can't be nan"):
        spice.alter_parameter("rval", math.nan)


def test_unknown_command_raises(spice):
    with pytest.raises(NgspiceError, match="no such command"):
        spice.command("nokit_command")


def test_background_run_refused(spice):
    with pytest.raises(NgspiceError, match="background"):
        spice.command("bg_run")


def test_one_thread(spice):
    assert spice.command("echo $num_threads")[-1].strip() == "1"


def test_second_instance_refused(spice):
    with pytest.raises(NgspiceError, match="already started"):
        Ngspice()


def test_tian_injection_in_ngspice(spice):
    # two-pole amplifier, gain 1000 with poles at 1 kHz and 700 kHz, loop broken at its output
    spice.load_circuit([
        "* tian probe",
        ".param vac=1 iac=0",
        "e1 a 0 0 y 1000",
        "r1 a b 1k",
        f"c1 b 0 {1 / (2 * math.pi * 1e3 * 1e3):.9e}",
        "e2 c 0 b 0 1",
        "r2 c x 1k",
        f"c2 x 0 {1 / (2 * math.pi * 700e3 * 1e3):.9e}",
        "vprobe x y dc 0 ac {vac}",
        "iprobe 0 x dc 0 ac {iac}",
        "ry y 0 1g",
    ])
    spice.command("ac dec 50 1 1g")
    v1, i1 = spice.vector("x"), spice.vector("i(vprobe)")
    spice.alter_parameter("vac", 0)
    spice.alter_parameter("iac", 1)
    spice.command("ac dec 50 1 1g")
    v2, i2 = spice.vector("x"), spice.vector("i(vprobe)")
    frequency = spice.vector("frequency").real

    loop = tian_loop_gain(v1, i1, v2, i2)
    s = 2j * math.pi * frequency
    expected = 1000 / ((1 + s / (2 * math.pi * 1e3)) * (1 + s / (2 * math.pi * 700e3)))
    assert np.allclose(loop, expected, rtol=1e-4)
    assert phase_margin(frequency, loop).phase_margin == pytest.approx(44.89, abs=0.5)


def test_error_lines():
    lines = [
        "Error: unknown subckt: x1 out 0 nosuch",
        "error: measure fc failed",
        "tran simulation(s) aborted",
        "doAnalyses: TRAN:  Timestep too small; cause unrecorded.",
        "Warning: 'r1 in out' is not a valid resistor instance line, ignored!",
        "Undefined parameter [abc]",
        "Command 'alterparam' ignored",
        "Error: Library /x/nokit.osdi couldn't be loaded!",
    ]
    harmless = [
        "error = 1.0000000000e-03",
        "errorcount = 0",
        "Warning: singular matrix:  check node fl",
        "Note: Transient op finished successfully",
        "Circuit: * rc",
    ]
    assert error_lines(lines + harmless) == lines


def test_startup_lines(tmp_path):
    path = tmp_path / ".spiceinit"
    path.write_text("* comment\n\nset num_threads=1\n  osdi '/x/nokit.osdi'  \n# note\n")
    assert startup_lines(path) == ["set num_threads=1", "osdi '/x/nokit.osdi'"]


def test_library_path_override(monkeypatch):
    monkeypatch.delenv("NGSPICE_LIBRARY", raising=False)
    assert library_path() == "/usr/local/lib/libngspice.so"
    monkeypatch.setenv("NGSPICE_LIBRARY", "/x/nokit/libngspice.so")
    assert library_path() == "/x/nokit/libngspice.so"


def run_fresh(script, cwd, **environment):
    """Run a script in a process of its own, where ngspice starts anew. Returns its JSON report."""
    env = {key: value for key, value in os.environ.items() if key not in ("SPICE_USERINIT_DIR", "NGSPICE_LIBRARY")}
    env.update(environment, PYTHONPATH=str(ROOT))
    body = "import json\nfrom measure.ngspice import Ngspice, NgspiceError\nreport = {}\n" + textwrap.dedent(script)
    body += "\nprint('REPORT ' + json.dumps(report))\n"
    done = subprocess.run([sys.executable, "-c", body], cwd=cwd, env=env, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    line = [line for line in done.stdout.splitlines() if line.startswith("REPORT ")][-1]
    return json.loads(line[len("REPORT "):])


MARKER_SCRIPT = """
    spice = Ngspice()
    report["marks"] = sum("startup_marker" in line for line in spice.output)
    report["files"] = len(spice.startup_files)
    report["threads"] = spice.command("echo $num_threads")[-1].strip()
"""


def make_startup(folder, text="echo startup_marker\nset num_threads=4\n"):
    folder.mkdir(exist_ok=True)
    (folder / ".spiceinit").write_text(text)
    return folder


def test_startup_file_from_environment_runs_once(tmp_path):
    init = make_startup(tmp_path / "init")
    work = tmp_path / "work"
    work.mkdir()
    report = run_fresh(MARKER_SCRIPT, work, SPICE_USERINIT_DIR=str(init))
    assert report == {"marks": 1, "files": 1, "threads": "1"}


def test_startup_file_in_working_folder_runs_once(tmp_path):
    init = make_startup(tmp_path / "init")
    report = run_fresh(MARKER_SCRIPT, init, SPICE_USERINIT_DIR=str(init))
    assert report == {"marks": 1, "files": 1, "threads": "1"}


def test_no_startup_file(tmp_path):
    report = run_fresh(MARKER_SCRIPT, tmp_path)
    assert report == {"marks": 0, "files": 0, "threads": "1"}


FAILING_START = """
    try:
        Ngspice()
        report["error"] = None
    except NgspiceError as error:
        report["error"] = str(error)
"""


def test_missing_startup_file_raises(tmp_path):
    report = run_fresh(FAILING_START, tmp_path, SPICE_USERINIT_DIR=str(tmp_path / "nokit"))
    assert "holds no .spiceinit" in report["error"]


def test_failing_startup_line_raises(tmp_path):
    init = make_startup(tmp_path / "init", "osdi /x/nokit.osdi\n")
    report = run_fresh(FAILING_START, tmp_path, SPICE_USERINIT_DIR=str(init))
    assert "couldn't be loaded" in report["error"]


def test_missing_library_raises(tmp_path):
    report = run_fresh(FAILING_START, tmp_path, NGSPICE_LIBRARY=str(tmp_path / "nokit" / "libngspice.so"))
    assert "can't use" in report["error"]


def test_library_that_is_not_ngspice_raises(tmp_path):
    report = run_fresh(FAILING_START, tmp_path, NGSPICE_LIBRARY="libm.so.6")
    assert "ngSpice_Init" in report["error"]


def test_fatal_error_ends_the_instance(tmp_path):
    script = """
    spice = Ngspice()
    spice.load_circuit(["* rc", ".param rval=1k", "v1 in 0 dc 1", "r1 in out {rval}", "c1 out 0 1n"])
    spice.command("alterparam rval=abc")
    try:
        spice.command("reset")
    except NgspiceError as error:
        report["reset"] = str(error)
    report["status"] = spice.exit_status
    try:
        spice.load_circuit(["* rc", "v1 in 0 dc 1", "r1 in 0 1k"])
    except NgspiceError as error:
        report["after"] = str(error)
    """
    report = run_fresh(script, tmp_path)
    assert "cannot recover" in report["reset"]
    assert report["status"] == 1
    assert "has exited" in report["after"]


def test_from_start_up():
    assert from_start_up(["Warning: source stepping failed", "Note: Transient op started",
                              "Note: Transient op finished successfully"])
    assert not from_start_up(["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"])
    assert not from_start_up([])
