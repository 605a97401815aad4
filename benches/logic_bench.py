#!/usr/bin/env python3
"""Command bench of the test-mode controller: the self-checking bench around the model, and the reset test."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.logic import SimulationError, read_figure  # noqa: E402

RTL = ROOT / "rtl" / "osc_check.sv"
MODEL = ROOT / "model" / "gmc_filter_model.sv"
BENCHES = ROOT / "benches" / "logic"

# name, simulator, top module, sources, figure; the reset test needs Icarus's unknown values,
# and the bench runs in Verilator because its 15 ms of the model at 1 ns steps take Icarus 5 minutes
RUNS = [
    ("reset", "icarus", "osc_check_reset", [BENCHES / "osc_check_reset.sv", RTL], "reset_unknowns"),
    ("bench", "verilator", "osc_check_bench", [BENCHES / "osc_check_bench.sv", RTL, MODEL], "failures"),
]

SECONDS = 600


def run(command, log, **options):
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=SECONDS, **options)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{command[0]} did not end within {SECONDS} s") from error
    output = done.stdout + done.stderr
    log.write_text(output)
    if done.returncode != 0:
        print(output, end="")
        raise SimulationError(f"{command[0]} exited with {done.returncode}")
    return output


def build(work, name, simulator, top, sources):
    """The command that runs the compiled simulation."""
    files = [str(path) for path in sources]
    if simulator == "icarus":
        image = work / f"{name}.vvp"
        run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + files, work / f"{name}.compile.log")
        return ["vvp", "-n", str(image)]

    objects = work / f"{name}.obj"
    shutil.rmtree(objects, ignore_errors=True)
    run(["verilator", "--binary", "--timing", "-Wno-fatal", "-j", "2", "--top-module", top, "-Mdir", str(objects)] + files,
        work / f"{name}.compile.log")
    return [str(objects / f"V{top}")]


def simulate(work, name, simulator, top, sources, figure):
    missing = [str(path.relative_to(ROOT)) for path in sources if not path.is_file()]
    if missing:
        raise SimulationError(f"{', '.join(missing)} missing")

    output = run(build(work, name, simulator, top, sources), work / f"{name}.log", cwd=work)
    # the figure is printed once, at the end
    print("".join(line for line in output.splitlines(keepends=True) if not line.startswith(f"{figure} =")), end="")
    return read_figure(output, figure)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)

    status = 0
    figures = []
    for name, simulator, top, sources, figure in RUNS:
        try:
            figures.append((figure, simulate(work, name, simulator, top, sources, figure)))
        except SimulationError as error:
            print(f"{figure} not printed: {name} run failed, {error}")
            status = 1

    for figure, value in figures:
        print(f"{figure} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
