import csv
import math
from pathlib import Path

import numpy as np

from . import estimates
from .choice import PumpModel, derived, pinned, pump_problem, solve, starts
from .design import FACTORS, NAMES, to_coded, to_physical
from .surface import fit, term_names
from .table import TableError, check_design, latest, responses

RESPONSES = ("hv_v", "isunk_ua")
# Grid of the chosen point as it goes into the netlist
ROUNDING = {"wn": 0.01, "wp": 0.01, "cpump": 0.01, "tclk": 1.0}


# FITS
def fit_all(runs, corners):
    check_design(runs, corners, estimates.LOADS_UA)
    fits, used = {}, {}
    for corner in corners:
        for load in estimates.LOADS_UA:
            for name in RESPONSES:
                coded, values, cell = responses(runs, corner, load, name)
                fits[(name, corner, load)] = fit(coded, values)
                used[(name, corner, load)] = cell
    return fits, used


def rounded(physical):
    return np.array([round(value / ROUNDING[factor.name]) * ROUNDING[factor.name]
                     for factor, value in zip(FACTORS, physical)])


def choose(fits, corners, scale=None):
    model = PumpModel(fits, scale=scale)
    objective, constraints = pump_problem(model, to_physical)
    chosen, candidates = solve(objective, constraints, starts())
    physical = rounded(to_physical(chosen.coded))
    coded = to_coded(physical)
    margins = {constraint.name: float(constraint.margin(coded)) for constraint in constraints}
    predicted = {corner: model.figures(corner, coded, physical[2], physical[3]) for corner in corners}
    return {
        "solver": chosen,
        "candidates": candidates,
        "coded": coded,
        "physical": physical,
        "objective_ua": float(objective(coded)),
        "margins": margins,
        "feasible": all(value >= -1e-6 for value in margins.values()),
        "pinned": pinned(chosen.coded),
        "predicted": predicted,
        "scale": model.scale,
    }


def measured(runs, corner, cpump_pf, tclk_ns, scale=None):
    by_load = {run.load_ua: run for run in latest(runs)
               if run.kind == "confirmation" and run.corner == corner}
    low, high = estimates.LOADS_UA
    if not all(load in by_load and by_load[load].ok for load in (low, high)):
        return None
    return derived(by_load[low].hv_v, by_load[high].hv_v,
                   by_load[low].isunk_ua, by_load[high].isunk_ua, cpump_pf, tclk_ns, scale)


# FILES
def number(value, digits=6):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return str(value)
    return f"{value:.{digits}g}"


def write_coefficients(path, fits):
    names = term_names()
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["response", "corner", "load_ua", *names, "runs", "rms", "worst"])
        for (response, corner, load), result in fits.items():
            writer.writerow([response, corner, f"{load:g}",
                             *(number(value, 8) for value in result.coefficients),
                             len(result.residuals), number(result.rms, 4), number(result.worst, 4)])


def write_residuals(path, fits, used):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["point", "corner", "load_ua", "response", "simulated", "fitted", "residual"])
        for key, result in fits.items():
            response, corner, load = key
            for run, fitted, residual in zip(used[key], result.fitted, result.residuals):
                writer.writerow([run.point, corner, f"{load:g}", response,
                                 number(getattr(run, response)), number(fitted), number(residual, 4)])


FIGURE_UNITS = {
    "hv_low_v": ("HV at 0.75 uA", "V"),
    "hv_high_v": ("HV at 2.25 uA", "V"),
    "isunk_low_ua": ("I_SUNK at 0.75 uA", "uA"),
    "isunk_high_ua": ("I_SUNK at 2.25 uA", "uA"),
    "voc_v": ("Voc", "V"),
    "rout_mohm": ("Rout", "MOhm"),
    "hv_regulated_load_v": ("HV at 1.25 uA", "V"),
    "imax_ua": ("Imax at 7 V", "uA"),
    "wakeup_us": ("wake-up estimate, calibrated", "us"),
    "ripple_mv": ("ripple estimate, calibrated", "mV"),
    "regulated_supply_ua": ("regulated supply current", "uA"),
}


def write_choice(path, choice):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["quantity", "corner", "value", "unit"])
        for factor, coded, physical in zip(FACTORS, choice["coded"], choice["physical"]):
            writer.writerow([f"{factor.name} coded", "", number(coded, 4), ""])
            writer.writerow([factor.name, "", number(physical, 6), factor.unit])
        writer.writerow(["objective, regulated supply current", "tt", number(choice["objective_ua"], 5), "uA"])
        for name, value in choice["margins"].items():
            writer.writerow([f"margin: {name}", "", number(value, 4), ""])
        for corner, figures in choice["predicted"].items():
            for key, value in figures.items():
                label, unit = FIGURE_UNITS[key]
                writer.writerow([f"predicted {label}", corner, number(value, 5), unit])


# Figures that a limit or the objective reads at each corner
COMMON_FIGURES = ("hv_low_v", "hv_high_v", "isunk_low_ua", "isunk_high_ua", "voc_v", "rout_mohm",
                  "hv_regulated_load_v")
CORNER_FIGURES = {
    "tt": ("imax_ua", "regulated_supply_ua"),
    "slow_cold": ("wakeup_us",),
    "fast_hot": ("imax_ua", "ripple_mv"),
}


def confirmation_rows(runs, choice):
    rows = []
    cpump, tclk = choice["physical"][2], choice["physical"][3]
    for corner, predicted in choice["predicted"].items():
        simulated = measured(runs, corner, cpump, tclk, choice.get("scale"))
        for key in COMMON_FIGURES + CORNER_FIGURES.get(corner, ()):
            value = predicted[key]
            label, unit = FIGURE_UNITS[key]
            result = simulated[key] if simulated else float("nan")
            rows.append((corner, label, unit, value, result, result - value))
    return rows


def write_confirmation(path, rows):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "figure", "unit", "predicted", "simulated", "difference"])
        for corner, label, unit, predicted, simulated, difference in rows:
            writer.writerow([corner, label, unit, number(predicted, 5), number(simulated, 5),
                             number(difference, 3)])


# CALIBRATION
CALIBRATION_HEADER = ["estimate", "corner", "simulated", "estimated", "factor"]


def write_calibration(path, calibrations):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CALIBRATION_HEADER)
        for item in calibrations:
            writer.writerow([item.name, item.corner, number(item.simulated, 6), number(item.estimated, 6),
                             number(item.factor, 6)])


def read_calibration(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no calibration table {path}")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != CALIBRATION_HEADER:
        raise TableError(f"{path}: the header is not {', '.join(CALIBRATION_HEADER)}")
    scale = {}
    for row in rows[1:]:
        if len(row) != len(CALIBRATION_HEADER):
            raise TableError(f"{path}: a row has {len(row)} cells")
        try:
            factor = float(row[4])
        except ValueError:
            raise TableError(f"{path}: factor {row[4]} is not a number") from None
        if not (math.isfinite(factor) and factor > 0):
            raise TableError(f"{path}: factor {row[4]} is not a positive number")
        scale[row[0]] = factor
    if set(scale) != {"wakeup", "ripple"}:
        raise TableError(f"{path}: the factors are {', '.join(sorted(scale)) or 'none'}, not wakeup and ripple")
    return scale
