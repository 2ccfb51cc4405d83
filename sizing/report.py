import csv
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import estimates
from .choice import PumpModel, derived, pinned, pump_problem, solve, starts
from .design import FACTORS, FIT_NAMES, NAMES, fit_factors, to_coded, to_physical
from .surface import fit, term_names
from .table import TableError, check_design, latest, responses

# Grid of the chosen point as it goes into the netlist
ROUNDING = {"wn": 0.01, "wp": 0.01, "cpump": 0.01, "tclk": 1.0}
# A margin of the solver's point this close to zero counts as binding.
BINDING_TOLERANCE = 1e-4
LINE_RESPONSES = ("voc_v", "log_conductance")


# SCREENING
@dataclass
class Line:
    point: str
    corner: str
    coded: np.ndarray
    voc_v: float
    conductance_ua_per_v: float

    @property
    def log_conductance(self):
        # ln of 1 / Rout in uA/V
        return math.log(self.conductance_ua_per_v)


def screen(runs, corners, loads=estimates.LOADS_UA):
    """Load lines of the design points whose runs at both loads settled with
    balanced branches, and the design cases left out, each with its reason."""
    cases = [run for run in latest(runs) if run.kind != "confirmation"]
    out = [(run.point, run.corner, f"{run.load_ua:g}", run.status) for run in cases if not run.ok]
    lines = {corner: [] for corner in corners}
    by_point = {}
    for run in cases:
        by_point.setdefault((run.point, run.corner), {})[run.load_ua] = run
    low, high = loads
    for (point, corner), pair in sorted(by_point.items()):
        if corner not in lines or not all(load in pair and pair[load].ok for load in (low, high)):
            continue
        voc, rout = estimates.load_line(pair[low].hv_v, pair[high].hv_v)
        if rout <= 0:
            out.append((point, corner, "both", f"rising load line, Rout {rout:.4g} MOhm"))
            continue
        lines[corner].append(Line(point, corner, pair[low].coded, voc, 1.0 / rout))
    return lines, sorted(out)


# FITS
def fit_all(runs, corners):
    check_design(runs, corners, estimates.LOADS_UA)
    lines, screened = screen(runs, corners)
    fits, used = {}, {}
    for corner in corners:
        cell = lines[corner]
        coded = np.array([line.coded for line in cell]).reshape(-1, len(NAMES))
        for name in LINE_RESPONSES:
            fits[(name, corner, None)] = fit(fit_factors(coded), [getattr(line, name) for line in cell])
            used[(name, corner, None)] = cell
        for load in estimates.LOADS_UA:
            coded, values, cell = responses(runs, corner, load, "isunk_ua")
            fits[("isunk_ua", corner, load)] = fit(fit_factors(coded), values)
            used[("isunk_ua", corner, load)] = cell
    return fits, used, screened


def left_out_errors(fits, used, corners, scale=None):
    """Leave-one-out error of every figure at each corner: each design point's
    figures from the fits without it, minus its own, RMS over the points that
    settled at both loads."""
    errors = {}
    low, high = estimates.LOADS_UA
    for corner in corners:
        lines = used[("voc_v", corner, None)]
        voc_out = fits[("voc_v", corner, None)].left_out
        log_out = fits[("log_conductance", corner, None)].left_out
        isunk = {}
        for load in (low, high):
            for run, residual in zip(used[("isunk_ua", corner, load)], fits[("isunk_ua", corner, load)].left_out):
                isunk[(run.point, load)] = (run.isunk_ua, residual)
        differences, shares = {}, []
        for line, voc_error, log_error in zip(lines, voc_out, log_out):
            if (line.point, low) not in isunk or (line.point, high) not in isunk:
                continue
            physical = to_physical(line.coded)
            own_low, error_low = isunk[(line.point, low)]
            own_high, error_high = isunk[(line.point, high)]
            own = derived(line.voc_v, 1.0 / line.conductance_ua_per_v, own_low, own_high,
                          physical[2], physical[3], scale)
            conductance = math.exp(line.log_conductance - log_error)
            other = derived(line.voc_v - voc_error, 1.0 / conductance,
                            own_low - error_low, own_high - error_high, physical[2], physical[3], scale)
            for key in own:
                differences.setdefault(key, []).append(other[key] - own[key])
            shares.append((other["rout_mohm"] - own["rout_mohm"]) / own["rout_mohm"])
        for key, values in differences.items():
            values = np.array(values, dtype=float)
            errors[(corner, key)] = float(np.sqrt(np.mean(values ** 2))) if np.all(np.isfinite(values)) else math.inf
            errors[(corner, key, "points")] = len(values)
        errors[(corner, "rout_share")] = float(np.sqrt(np.mean(np.square(shares)))) if shares else math.inf
    return errors


def rounded(physical):
    return np.array([round(value / ROUNDING[factor.name]) * ROUNDING[factor.name]
                     for factor, value in zip(FACTORS, physical)])


def choose(fits, corners, scale=None, errors=None):
    trust = {corner: (errors or {}).get((corner, "rout_share")) for corner in corners}
    model = PumpModel(fits, scale=scale, trust=trust)
    objective, constraints = pump_problem(model, to_physical, corners)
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
        "binding": [name for name, value in chosen.margins.items() if abs(value) <= BINDING_TOLERANCE],
        "feasible": all(value >= -1e-6 for value in margins.values()),
        "pinned": pinned(chosen.coded),
        "predicted": predicted,
        "scale": model.scale,
        "errors": errors or {},
    }


def measured(runs, corner, cpump_pf, tclk_ns, scale=None):
    by_load = {run.load_ua: run for run in latest(runs)
               if run.kind == "confirmation" and run.corner == corner}
    low, high = estimates.LOADS_UA
    if not all(load in by_load and by_load[load].ok for load in (low, high)):
        return None
    voc, rout = estimates.load_line(by_load[low].hv_v, by_load[high].hv_v)
    return derived(voc, rout if rout > 0 else math.inf,
                   by_load[low].isunk_ua, by_load[high].isunk_ua, cpump_pf, tclk_ns, scale)


# FILES
def number(value, digits=6):
    if value is None or (isinstance(value, float) and not math.isfinite(value)):
        return str(value)
    return f"{value:.{digits}g}"


def load_text(load):
    return "line" if load is None else f"{load:g}"


def write_coefficients(path, fits):
    names = term_names(FIT_NAMES)
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["response", "corner", "load_ua", *names, "runs", "rms", "worst", "left_out_rms"])
        for (response, corner, load), result in fits.items():
            writer.writerow([response, corner, load_text(load),
                             *(number(value, 8) for value in result.coefficients),
                             len(result.residuals), number(result.rms, 4), number(result.worst, 4),
                             number(result.left_out_rms, 4)])


def write_residuals(path, fits, used):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["point", "corner", "load_ua", "response", "simulated", "fitted", "residual", "left_out"])
        for key, result in fits.items():
            response, corner, load = key
            for item, fitted, residual, left in zip(used[key], result.fitted, result.residuals, result.left_out):
                writer.writerow([item.point, corner, load_text(load), response,
                                 number(getattr(item, response)), number(fitted), number(residual, 4),
                                 number(left, 4)])


def write_screened(path, screened):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["point", "corner", "load_ua", "reason"])
        writer.writerows(screened)


def write_left_out(path, errors, corners):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "figure", "unit", "left_out_rms", "points"])
        for corner in corners:
            if (corner, "rout_share") in errors:
                writer.writerow([corner, "Rout, share of its own value", "", number(errors[(corner, "rout_share")], 4),
                                 errors[(corner, "rout_mohm", "points")]])
            for key, (label, unit) in FIGURE_UNITS.items():
                if (corner, key) in errors:
                    writer.writerow([corner, label, unit, number(errors[(corner, key)], 4),
                                     errors[(corner, key, "points")]])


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
        for name in choice.get("binding", []):
            writer.writerow([f"binding: {name}", "", "", ""])
        for corner, figures in choice["predicted"].items():
            for key, value in figures.items():
                label, unit = FIGURE_UNITS[key]
                writer.writerow([f"predicted {label}", corner, number(value, 5), unit])


# Figures that a limit or the objective reads at each corner
COMMON_FIGURES = ("hv_low_v", "hv_high_v", "isunk_low_ua", "isunk_high_ua", "voc_v", "rout_mohm",
                  "hv_regulated_load_v", "imax_ua", "wakeup_us", "ripple_mv")
CORNER_FIGURES = {"tt": ("regulated_supply_ua",)}


def confirmation_rows(runs, choice):
    # Each confirmed figure against its prediction, and whether the
    # difference lies within the figure's leave-one-out error at that corner.
    rows = []
    cpump, tclk = choice["physical"][2], choice["physical"][3]
    errors = choice.get("errors", {})
    for corner, predicted in choice["predicted"].items():
        simulated = measured(runs, corner, cpump, tclk, choice.get("scale"))
        for key in COMMON_FIGURES + CORNER_FIGURES.get(corner, ()):
            value = predicted[key]
            label, unit = FIGURE_UNITS[key]
            result = simulated[key] if simulated else float("nan")
            error = errors.get((corner, key), float("nan"))
            difference = result - value
            within = bool(math.isfinite(difference) and math.isfinite(error) and abs(difference) <= error)
            rows.append((corner, label, unit, value, result, difference, error, within))
    return rows


def confirmed(rows):
    return bool(rows) and all(row[7] for row in rows)


def write_confirmation(path, rows):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["corner", "figure", "unit", "predicted", "simulated", "difference", "left_out_rms",
                         "within"])
        for corner, label, unit, predicted, simulated, difference, error, within in rows:
            writer.writerow([corner, label, unit, number(predicted, 5), number(simulated, 5),
                             number(difference, 3), number(error, 3), "yes" if within else "no"])


# CALIBRATION
CALIBRATION_HEADER = ["estimate", "corner", "simulated", "estimated", "factor"]


def write_calibration(path, calibrations):
    with Path(path).open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CALIBRATION_HEADER)
        for item in calibrations:
            writer.writerow([item.name, item.corner, number(item.simulated, 6), number(item.estimated, 6),
                             number(item.factor, 6)])


def calibration_rows(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"no calibration table {path}")
    with path.open(newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != CALIBRATION_HEADER:
        raise TableError(f"{path}: the header is not {', '.join(CALIBRATION_HEADER)}")
    for row in rows[1:]:
        if len(row) != len(CALIBRATION_HEADER):
            raise TableError(f"{path}: a row has {len(row)} cells")
    return rows[1:]


def read_calibration_figures(path):
    """The simulated figures of a recorded calibration, by estimate."""
    figures = {}
    for row in calibration_rows(path):
        try:
            figures[row[0]] = float(row[2])
        except ValueError:
            raise TableError(f"{path}: simulated {row[2]} is not a number") from None
    return figures


def read_calibration(path):
    scale = {}
    for row in calibration_rows(path):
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
