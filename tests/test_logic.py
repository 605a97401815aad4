import pytest

from measure.logic import SimulationError, read_figure

RUN = """250 kHz: count 1988, 257.5 kHz
FAIL reset in SKIP: count 963 against 994 from the edge times (at 1849.062 us)
failures = 3
benches/logic/osc_check_bench.sv:296: $finish called at 14390937500 (1ps)
"""


def test_known_count():
    assert read_figure(RUN, "failures") == 3
    assert read_figure(RUN.replace("= 3", "= 0"), "failures") == 0
    assert read_figure(RUN.replace("failures", "reset_unknowns"), "reset_unknowns") == 3


@pytest.mark.parametrize("text", [
    RUN.replace("failures = 3\n", ""),
    RUN.replace("failures = 3", "failures = 3\nfailures = 0"),
    RUN.replace("= 3", "= -3"),
    RUN.replace("= 3", "= 3.5"),
    RUN.replace("= 3", "= x"),
    RUN.splitlines()[0] + "\nfailures = 0\n",
    RUN + "ERROR: benches/logic/osc_check_bench.sv:12: Unable to bind wire\n",
    "benches/logic/osc_check_bench.sv:296: $finish called at 1 (1ps)\nfailures = 0\n",
])
def test_unread_run_fails(text):
    with pytest.raises(SimulationError):
        read_figure(text, "failures")


def test_verilator_run():
    run = RUN.replace("benches/logic/osc_check_bench.sv:296: $finish called at 14390937500 (1ps)",
                      "- benches/logic/osc_check_bench.sv:296: Verilog $finish")
    assert read_figure(run, "failures") == 3
    with pytest.raises(SimulationError):
        read_figure(run + "%Error: benches/logic/osc_check_bench.sv:40: Assertion failed\n", "failures")


def test_other_figure_not_taken():
    with pytest.raises(SimulationError):
        read_figure(RUN, "reset_unknowns")
