import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# every cell at vsd = 0.1 V, g = G1 vsd^2 / vsd = 10 uS, no loss, lag or compression:
# a butterworth biquad with fc = g / (2 pi sqrt(CA CB))
BUTTERWORTH = {
    "CA": 5e-12, "CB": 10e-12, "G1": 1e-4, "VSD_KNEE": 0.0, "LAG_C": 0.0, "GO1": 0.0, "GO0": 0.0, "C3": 0.0,
    **{f"VSD_{cell}_{term}": (0.1 if term == "OFFSET" else 0.0)
       for cell in ("IN", "INT", "FB", "DAMP", "TEST") for term in ("OFFSET", "SLOPE", "CURVE")},
}


def model_fc(tmp_path, parameters):
    include = tmp_path / "parameters.svh"
    include.write_text("".join(f"defparam dut.{name} = {value!r};\n" for name, value in parameters.items()))
    image = tmp_path / "fc.vvp"
    subprocess.run(["iverilog", "-g2012", f"-DMODEL_PARAMETERS=\"{include}\"", "-o", str(image),
                    str(ROOT / "model" / "gmc_filter_model.sv"), str(ROOT / "benches" / "model" / "model_fc_tb.sv")],
                   check=True)
    result = subprocess.run(["vvp", "-n", str(image), "+vtune=0.1"], check=True, capture_output=True, text=True)
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    return float(figures["dc_gain"]), float(figures["fc_hz"])


def test_model_gives_the_butterworth_cutoff(tmp_path):
    gain, fc = model_fc(tmp_path, BUTTERWORTH)
    assert gain == pytest.approx(1.0, rel=1e-3)
    assert fc == pytest.approx(10e-6 / (2 * math.pi * math.sqrt(5e-12 * 10e-12)), rel=0.01)


def test_model_cutoff_follows_node_b(tmp_path):
    # eight times CA in node b with half the damping keeps Q, and fc falls by half
    _, fc = model_fc(tmp_path, {**BUTTERWORTH, "CB": 40e-12, "VSD_DAMP_OFFSET": 0.05})
    assert fc == pytest.approx(10e-6 / (2 * math.pi * math.sqrt(5e-12 * 40e-12)), rel=0.02)
