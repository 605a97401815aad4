#!/usr/bin/env python3
"""Command bench of the test-mode controller: the self-checking bench around the model, and the reset test."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure.logic import SimulationError, read_figure  # noqa: E402

RTL = ROOT / "rtl" / "osc_check.sv"
MODEL = ROOT / "model" / "gmc_filter_model.sv"
BENCHES = ROOT / "benches" / "logic"

# name, top module, sources, figure
RUNS = [
    ("reset", "osc_check_reset", [BENCHES / "osc_check_reset.sv", RTL], "reset_unknowns"),
    ("bench", "osc_check_bench", [BENCHES / "osc_check_bench.sv", RTL, MODEL], "failures"),
]

# the dead-oscillator cases simulate about 12 ms of the model
SECONDS = 600


def simulate(work, name, top, sources, figure):
    missing = [str(path.relative_to(ROOT)) for path in sources if not path.is_file()]
    if missing:
        raise SimulationError(f"{', '.join(missing)} missing")

    image = work / f"{name}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", top, "-o", str(image)] + [str(path) for path in sources],
                              capture_output=True, text=True)
    (work / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr)
        raise SimulationError(f"iverilog exited with {compiled.returncode}")

    try:
        run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=SECONDS, cwd=work)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"no end after {SECONDS} s") from error
    output = run.stdout + run.stderr
    (work / f"{name}.log").write_text(output)
    # the figure is printed once, at the end
    print("".join(line for line in output.splitlines(keepends=True) if not line.startswith(f"{figure} =")), end="")
    if run.returncode != 0:
        raise SimulationError(f"vvp exited with {run.returncode}")
    return read_figure(output, figure)


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)

    status = 0
    figures = []
    for name, top, sources, figure in RUNS:
        try:
            figures.append((figure, simulate(work, name, top, sources, figure)))
        except SimulationError as error:
            print(f"{figure} not printed: {name} run failed, {error}")
            status = 1

    for figure, value in figures:
        print(f"{figure} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
