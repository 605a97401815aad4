import csv
import math
import re
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

_FIGURE = re.compile(r"^([A-Za-z_]\w*) = (\S+)\s*$")


def read_values(path):
    """{row: {where: value}} from a sign-off run's values.csv, where is a corner or 'CORNER sample N'."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValueError(f"{path}: no row, where and value columns")
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValueError(f"{path}:{number}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: value is not finite")
            values.setdefault(record["row"], {})[record["where"]] = value
    if not values:
        raise ValueError(f"{path}: no value")
    return values


def figures(folder):
    """{name: value} of every 'name = number' line in the logs of one bench run's folder."""
    logs = sorted(Path(folder).glob("*.log"))
    if not logs:
        raise FileNotFoundError(f"{folder}: no log")
    found = {}
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = _FIGURE.match(line)
            if match:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    continue
    return found


def specification(*paths):
    """{row: its [[spec]] table} of the configuration files, in their order."""
    rows = {}
    for path in paths:
        with open(path, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                if "name" not in spec or "figure" not in spec:
                    raise ValueError(f"{path}: a [[spec]] without name or figure")
                rows[spec["name"]] = spec
    if not rows:
        raise ValueError("no [[spec]] row")
    return rows


def limit_text(spec):
    unit = f" {spec['unit']}" if "unit" in spec else ""
    if "min" in spec and "max" in spec:
        return f"{spec['min']:g} to {spec['max']:g}{unit}"
    if "min" in spec:
        return f"at least {spec['min']:g}{unit}"
    if "max" in spec:
        return f"at most {spec['max']:g}{unit}"
    raise ValueError(f"row {spec['name']} has no limit")


def holds(spec, value):
    return spec.get("min", -math.inf) <= value <= spec.get("max", math.inf)


def worst(spec, values):
    """(where, value) of the value furthest outside or nearest to the row's limits."""
    if not values:
        raise ValueError(f"row {spec['name']} has no value")

    def margin(item):
        value = item[1]
        return min(value - spec.get("min", -math.inf), spec.get("max", math.inf) - value)

    return min(values.items(), key=margin)


SOURCES = {
    "model": "model against the extracted cell",
    "logic": "RTL in Icarus",
    "flow": "routed layout in OpenSTA",
}


def source(spec):
    """Where a row's figure comes from, by its bench."""
    return SOURCES.get(spec["figure"].split(".")[0], "extracted gm_cell, other blocks from schematic")


def row_cells(spec, values):
    """The cells of one row of the datasheet's table: one per corner, the worst sample where there are samples."""
    by_corner = {}
    for where, value in values.items():
        corner = where.split()[0]
        if corner not in CORNERS:
            raise ValueError(f"row {spec['name']}: unknown corner in {where!r}")
        by_corner.setdefault(corner, {})[where] = value
    cells = []
    for corner in CORNERS:
        if corner not in by_corner:
            cells.append("not run")
            continue
        where, value = worst(spec, by_corner[corner])
        text = f"{value:.4g}"
        if where != corner:
            text += f" ({where.split(maxsplit=1)[1]} of {len(by_corner[corner])})"
        cells.append(text)
    return cells


def status(spec, values):
    if not values:
        return "not measured"
    met = all(holds(spec, value) for value in values.values())
    if spec.get("stretch"):
        return "stretch, met" if met else "stretch, missed"
    return "met" if met else "missed"


def table(rows, values):
    """The datasheet's rows as lists of text: name, limit, five corners, source, status."""
    lines = []
    for name, spec in rows.items():
        measured = values.get(name, {})
        cells = row_cells(spec, measured) if measured else ["not measured"] * len(CORNERS)
        lines.append([name, limit_text(spec), *cells, source(spec), status(spec, measured)])
    return lines


def rst_table(header, lines):
    """A list-table in reStructuredText."""
    out = [".. list-table::", "   :header-rows: 1", ""]
    for line in [header, *lines]:
        out.append(f"   * - {line[0]}")
        out += [f"     - {cell}" for cell in line[1:]]
    return "\n".join(out) + "\n"
