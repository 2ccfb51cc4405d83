import tomllib
from dataclasses import dataclass
from pathlib import Path

from .view import scale

HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]


class TableError(Exception):
    pass


@dataclass
class Run:
    config: str
    corner: str
    command: str
    seconds: float
    status: int
    log: str


def parse(text):
    """Rows of the table.md that signoff sim writes, as dictionaries."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 2:
        raise TableError("the table has no header")
    if cells(lines[0]) != HEADER:
        raise TableError(f"unexpected header {lines[0]!r}")
    if set(lines[1].replace("|", "")) != {"-"}:
        raise TableError(f"unexpected separator {lines[1]!r}")
    rows = []
    for line in lines[2:]:
        values = cells(line)
        if len(values) != len(HEADER):
            raise TableError(f"a row with {len(values)} cells: {line!r}")
        rows.append(dict(zip(HEADER, values)))
    if not rows:
        raise TableError("the table has no rows")
    return rows


def cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        raise TableError(f"not a table line: {line!r}")
    return [cell.strip() for cell in line[1:-1].split("|")]


def load(path):
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    specs = config.get("spec", [])
    corners = config.get("corner", [])
    benches = config.get("bench", [])
    if not specs or not corners or not benches:
        raise TableError(f"{path} needs corners, benches and rows")
    for spec in specs:
        if "about" not in spec:
            raise TableError(f"row {spec.get('name')} of {path} has no about")
    return config


def results(config, corner, text):
    """Value and status of each row of the config at one corner."""
    by_about = {}
    for row in parse(text):
        if row["Row"] in by_about:
            raise TableError(f"row {row['Row']!r} twice in the table")
        by_about[row["Row"]] = row
    found = {}
    for spec in config["spec"]:
        row = by_about.pop(spec["about"], None)
        if row is None:
            raise TableError(f"row {spec['name']} is missing from the table at {corner}")
        measured = row["Worst"] != ""
        if measured and row["Where"] != corner:
            raise TableError(f"row {spec['name']} comes from {row['Where']}, not {corner}")
        if measured and not (row["Status"].startswith("met") or row["Status"].startswith("missed")):
            raise TableError(f"row {spec['name']} has the status {row['Status']!r}")
        value = f"{row['Worst']} {row['Unit']}".strip() if measured else ""
        found[spec["name"]] = {"limit": row["Limit"], "value": value, "status": row["Status"]}
    if by_about:
        raise TableError(f"rows not in the configuration: {sorted(by_about)}")
    return found


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def corner_table(config, with_scale=False):
    header = ["corner", "process", "supply", "temperature", "resistors and capacitors"]
    if with_scale:
        header.append("bias resistor scale")
    rows = []
    for corner in config["corner"]:
        row = [corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
               f"{corner.get('res', 'nominal')}, {corner.get('cap', 'nominal')}"]
        if with_scale:
            row.append(f"{scale(corner['temp'], corner.get('res', 'nominal')):.4f}")
        rows.append(row)
    return markdown(header, rows)


def result_table(config, found):
    """One line a row and one column a corner. found maps corner to results."""
    names = [corner["name"] for corner in config["corner"]]
    rows = []
    for spec in config["spec"]:
        limits = {found[name][spec["name"]]["limit"] for name in names if name in found}
        row = [spec["figure"].split(".")[0], spec["name"], " / ".join(sorted(limits))]
        for name in names:
            result = found.get(name, {}).get(spec["name"])
            if result is None:
                row.append("no run")
            elif result["value"]:
                row.append(f"{result['value']}, {result['status']}")
            else:
                row.append(result["status"])
        rows.append(row)
    return markdown(["bench", "row", "limit", *names], rows)


def check_bias_corners(config):
    for corner in config["corner"]:
        if corner.get("params", {}).get("resistor_temp") != corner["temp"]:
            raise TableError(f"corner {corner['name']}: resistor_temp must equal temp")
