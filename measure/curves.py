import math
import re
from pathlib import Path

import numpy as np

# curves that a bench leaves in its run folder for the datasheet's plots: one header line
# of column names, then one row of numbers per point

_NAME = re.compile(r"[A-Za-z_]\w*")


def write_curve(path, columns):
    """Writes {name: values} as a curve file; every column must be finite and as long as the others."""
    if not columns:
        raise ValueError("no column")
    names = list(columns)
    for name in names:
        if not _NAME.fullmatch(name):
            raise ValueError(f"bad column name {name!r}")
    values = [np.ravel(np.asarray(columns[name], dtype=float)) for name in names]
    if len({v.size for v in values}) != 1 or values[0].size < 2:
        raise ValueError("columns differ in length or hold fewer than two points")
    if not all(np.all(np.isfinite(v)) for v in values):
        raise ValueError("a column holds a value that is not finite")
    lines = [" ".join(names)] + [" ".join(f"{x:.8g}" for x in row) for row in zip(*values)]
    Path(path).write_text("\n".join(lines) + "\n")


def read_curve(path):
    """{name: array} of a curve file, refusing a short, ragged or non-numeric one."""
    lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise ValueError(f"{path}: fewer than two points")
    names = lines[0]
    if not all(_NAME.fullmatch(name) for name in names) or len(set(names)) != len(names):
        raise ValueError(f"{path}: bad header {' '.join(names)}")
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise ValueError(f"{path}:{number}: {len(words)} values for {len(names)} columns")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number") from None
        if not all(math.isfinite(x) for x in row):
            raise ValueError(f"{path}:{number}: a value is not finite")
        rows.append(row)
    data = np.array(rows)
    return {name: data[:, k] for k, name in enumerate(names)}
