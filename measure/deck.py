import re
import sys
from pathlib import Path

import numpy as np

from .emit import emit

_ANALYSIS = re.compile(r"^\s*Doing analysis at TEMP", re.IGNORECASE)
_STARTED = re.compile(r"^\s*Note: Transient op started", re.IGNORECASE)
_FINISHED = re.compile(r"^\s*Note: Transient op finished successfully", re.IGNORECASE)
_DATA = re.compile(r"^\s*No\. of Data Rows", re.IGNORECASE)


def start_ups(text):
    """The number of analyses in an ngspice log, each of which must take its operating point from the start-up transient.

    ngspice prints "Doing analysis" for every op, ac, noise and tran, then, under optran, the
    start and the end of the start-up transient, and last the number of data rows. Raises
    ValueError for a log with no analysis, or with an analysis that has no finished start-up of
    its own or gave no data.
    """
    analyses = []
    for line in text.splitlines():
        if _ANALYSIS.match(line):
            analyses.append({"started": False, "finished": False, "data": False})
        elif analyses and _STARTED.match(line):
            analyses[-1]["started"] = True
        elif analyses and _FINISHED.match(line):
            if not analyses[-1]["started"]:
                raise ValueError(f"analysis {len(analyses)} finished a start-up that it never started")
            analyses[-1]["finished"] = True
        elif analyses and _DATA.match(line):
            analyses[-1]["data"] = True
    if not analyses:
        raise ValueError("the log holds no analysis")
    for number, analysis in enumerate(analyses, 1):
        if not (analysis["started"] and analysis["finished"]):
            raise ValueError(f"analysis {number} of {len(analyses)} did not take its operating point from the start-up transient")
        if not analysis["data"]:
            raise ValueError(f"analysis {number} of {len(analyses)} gave no data")
    return len(analyses)


def read_table(path, needs=()):
    """{name: values} of a file that wrdata wrote with wr_singlescale and wr_vecnames.

    The first column is the scale; a complex vector takes two columns under one name, real
    then imaginary, and is returned complex. Raises ValueError on an empty, ragged or
    non-numeric table, one whose names repeat other than in such pairs, or one that lacks a
    name of needs.
    """
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise ValueError(f"{path} holds no data")
    names, rows = lines[0], lines[1:]
    if any(len(row) != len(names) for row in rows):
        raise ValueError(f"{path}: a row does not have the {len(names)} columns of its header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path} holds NaN or inf")

    table = {}
    column = 0
    while column < len(names):
        name = names[column]
        if name in table:
            raise ValueError(f"{path}: {name} appears twice")
        if column + 1 < len(names) and names[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    missing = [name for name in needs if name not in table]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)}")
    return table


def flag(table, name="working"):
    """A 0 or 1 column that a deck wrote as a constant, as a bool."""
    if name not in table:
        raise ValueError(f"no column {name}")
    values = np.real(table[name])
    if not np.all(values == values[0]) or values[0] not in (0.0, 1.0):
        raise ValueError(f"{name} is not a constant 0 or 1")
    return bool(values[0])


def report(figures):
    """Prints each figure as 'name = value', or 'name not printed: reason' where its value is a reason."""
    for name, value in figures:
        if isinstance(value, str):
            print(f"{name} not printed: {value}", file=sys.stderr, flush=True)
        else:
            emit(name, value)


def show_table(text):
    """{device: {parameter: value}} of the tables that ngspice's show prints.

    show cuts a long device name to its first characters, so the keys are such prefixes, and a
    parameter that a device lacks is left out. Raises ValueError on a table with no device, a
    device listed twice or a row that is not numeric.
    """
    table = {}
    names = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            names = None
        elif words[0] == "device":
            names = words[1:]
            for name in names:
                if name in table:
                    raise ValueError(f"device {name} is listed twice")
                table[name] = {}
        elif names is not None and words[0] != "model":
            if len(words) != len(names) + 1:
                raise ValueError(f"the row {line.strip()!r} does not have one value for each of {len(names)} devices")
            for name, word in zip(names, words[1:]):
                # show prints question marks for a parameter that a device does not have
                if set(word) == {"?"}:
                    continue
                try:
                    table[name][words[0]] = float(word)
                except ValueError:
                    raise ValueError(f"the row {line.strip()!r} is not numeric") from None
    if not table:
        raise ValueError("show listed no device")
    return table


def device_value(table, device, parameter):
    """A parameter of a device of show_table's result, by its whole name (lower case, as ngspice gives it)."""
    matches = [name for name in table if device.startswith(name)]
    if len(matches) != 1:
        raise ValueError(f"{len(matches)} listed devices match {device}")
    values = table[matches[0]]
    if parameter not in values:
        raise ValueError(f"show gave no {parameter} of {device}")
    return values[parameter]
