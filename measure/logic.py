import re

# Icarus's and Verilator's lines for $finish
FINISH = re.compile(r":\d+: \$finish called at \d+|^- \S+:\d+: Verilog \$finish$")
TROUBLE = re.compile(r"^(ERROR|FATAL|VVP error|Error|%Error)\b|: (error|fatal):", re.IGNORECASE)


class SimulationError(ValueError):
    pass


def read_figure(output, name):
    """The count a testbench printed as 'name = N', once, before the simulator's $finish line.

    Raises SimulationError when the run did not reach $finish, printed an error, or printed
    the figure not exactly once or not as a whole count.
    """
    lines = output.splitlines()
    trouble = [line for line in lines if TROUBLE.search(line)]
    if trouble:
        raise SimulationError(f"the simulation reported {trouble[0].strip()!r}")

    finished = [index for index, line in enumerate(lines) if FINISH.search(line)]
    if not finished:
        raise SimulationError("the simulation ended before $finish")

    prefix = f"{name} ="
    found = [(index, line) for index, line in enumerate(lines) if line.startswith(prefix)]
    if len(found) != 1:
        raise SimulationError(f"{len(found)} lines of {name}, one is needed")
    index, line = found[0]
    if index > finished[0]:
        raise SimulationError(f"{name} printed after $finish")
    match = re.fullmatch(rf"{re.escape(name)} = (\d+)", line.strip())
    if not match:
        raise SimulationError(f"unread line {line.strip()!r}")
    return int(match.group(1))
