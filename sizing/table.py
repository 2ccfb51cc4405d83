import csv
import math
import re
from dataclasses import dataclass, fields, asdict
from pathlib import Path

import numpy as np

from .design import NAMES, face_centred

FIGURES = ("hv_v", "isunk_ua", "slope_mv_per_us", "balance_mv")
EXTRA_FIGURES = ("hv_trend1_v", "hv_trend2_v", "hv_trend3_v")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class RunOutputError(ValueError):
    pass


class TableError(ValueError):
    pass


# ONE RUN'S OUTPUT
def read_figures(path, names=FIGURES):
    path = Path(path)
    if not path.is_file():
        raise RunOutputError(f"{path}: no output file")
    printed = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            printed[match.group(1)] = match.group(2)
    figures = {}
    for name in names:
        if name not in printed:
            raise RunOutputError(f"{path}: the run printed no {name}")
        try:
            value = float(printed[name])
        except ValueError:
            raise RunOutputError(f"{path}: {name} = {printed[name]} is not a number") from None
        if not math.isfinite(value):
            raise RunOutputError(f"{path}: {name} = {printed[name]} is not finite")
        figures[name] = value
    return figures


# THE RUNS TABLE
@dataclass
class Run:
    point: str
    kind: str
    x_wn: float
    x_wp: float
    x_cpump: float
    x_tclk: float
    wn_um: float
    wp_um: float
    cpump_pf: float
    tclk_ns: float
    corner: str
    load_ua: float
    total_ua: float
    attempt: int
    preset_v: float
    cycles: int
    hv_v: float = math.nan
    isunk_ua: float = math.nan
    slope_mv_per_us: float = math.nan
    balance_mv: float = math.nan
    status: str = "not run"

    @property
    def coded(self):
        return np.array([self.x_wn, self.x_wp, self.x_cpump, self.x_tclk])

    @property
    def ok(self):
        return self.status == "ok"


COLUMNS = tuple(field.name for field in fields(Run))
NUMBER_COLUMNS = tuple(field.name for field in fields(Run) if field.type in (float, int, "float", "int"))
FIGURE_COLUMNS = ("hv_v", "isunk_ua", "slope_mv_per_us", "balance_mv")


def write_table(path, runs):
    with Path(path).open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=COLUMNS)
        writer.writeheader()
        for run in runs:
            row = asdict(run)
            for name in FIGURE_COLUMNS:
                if math.isnan(row[name]):
                    row[name] = ""
                else:
                    row[name] = f"{row[name]:.6g}"
            writer.writerow(row)


def read_table(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"no runs table {path}")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        header = reader.fieldnames or []
        missing = [name for name in COLUMNS if name not in header]
        if missing:
            raise TableError(f"{path}: missing column {', '.join(missing)}")
        runs = []
        for line, row in enumerate(reader, start=2):
            values = {}
            for field in fields(Run):
                text = (row[field.name] or "").strip()
                if field.name in FIGURE_COLUMNS and text == "":
                    values[field.name] = math.nan
                elif field.name in NUMBER_COLUMNS:
                    try:
                        number = float(text)
                    except ValueError:
                        raise TableError(f"{path}:{line}: {field.name} = '{text}' is not a number") from None
                    values[field.name] = int(number) if field.type in (int, "int") else number
                else:
                    values[field.name] = text
            run = Run(**values)
            if run.ok and not all(math.isfinite(getattr(run, name)) for name in FIGURE_COLUMNS):
                raise TableError(f"{path}:{line}: run marked ok without its figures")
            runs.append(run)
    return runs


def latest(runs):
    # The last attempt of each point, corner and load counts.
    chosen = {}
    for run in runs:
        key = (run.point, run.corner, run.load_ua)
        if key not in chosen or run.attempt >= chosen[key].attempt:
            chosen[key] = run
    return list(chosen.values())


def check_design(runs, corners, loads):
    # Every corner and load must hold the whole design once, failures included.
    expected = {tuple(point) for point in face_centred()}
    for corner in corners:
        for load in loads:
            cell = [run for run in latest(runs)
                    if run.kind != "confirmation" and run.corner == corner and run.load_ua == load]
            points = {tuple(run.coded) for run in cell}
            if len(cell) != len(expected) or points != expected:
                raise TableError(
                    f"{corner} at {load:g} uA holds {len(cell)} design points "
                    f"({len(points & expected)} of the {len(expected)} expected)")


def responses(runs, corner, load, name):
    # Coded points and values of one response, only from runs that are ok.
    cell = [run for run in latest(runs)
            if run.kind != "confirmation" and run.corner == corner and run.load_ua == load and run.ok]
    coded = np.array([run.coded for run in cell]).reshape(-1, len(NAMES))
    values = np.array([getattr(run, name) for run in cell])
    return coded, values, cell
