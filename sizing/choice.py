import itertools
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize

from . import estimates
from .design import NAMES

FEASIBLE_TOLERANCE = 1e-6
EDGE_TOLERANCE = 1e-3


@dataclass
class Constraint:
    name: str
    margin: object  # coded point -> margin, feasible when at least zero


@dataclass
class Candidate:
    start: np.ndarray
    coded: np.ndarray
    objective: float
    margins: dict
    converged: bool

    @property
    def feasible(self):
        return all(value >= -FEASIBLE_TOLERANCE for value in self.margins.values())

    @property
    def worst_margin(self):
        return min(self.margins.values())


def starts(count=len(NAMES)):
    # Centre and the corners of the half cube, fixed so a run repeats.
    half = [np.array(corner) * 0.5 for corner in itertools.product((-1.0, 1.0), repeat=count)]
    return [np.zeros(count), *half]


def best(candidates):
    # Least objective among feasible results, else the least violation.
    feasible = [candidate for candidate in candidates if candidate.feasible]
    if feasible:
        return min(feasible, key=lambda candidate: candidate.objective)
    return max(candidates, key=lambda candidate: candidate.worst_margin)


def solve(objective, constraints, start_points, count=len(NAMES)):
    bounds = [(-1.0, 1.0)] * count
    terms = [{"type": "ineq", "fun": constraint.margin} for constraint in constraints]
    candidates = []
    for start in start_points:
        result = minimize(objective, np.asarray(start, dtype=float), method="SLSQP",
                          bounds=bounds, constraints=terms,
                          options={"maxiter": 300, "ftol": 1e-10})
        coded = np.clip(result.x, -1.0, 1.0)
        margins = {constraint.name: float(constraint.margin(coded)) for constraint in constraints}
        candidates.append(Candidate(np.asarray(start, dtype=float), coded,
                                    float(objective(coded)), margins, bool(result.success)))
    return best(candidates), candidates


def pinned(coded, names=NAMES):
    # Factors that end on a face of the cube
    return [(name, int(np.sign(value))) for name, value in zip(names, coded)
            if abs(abs(value) - 1.0) < EDGE_TOLERANCE]


# THE PUMP PROBLEM
# Calibration factors of the wake-up and ripple estimates, simulated over
# estimated at the centre of the design. 1.0 leaves an estimate as it is.
UNCALIBRATED = {"wakeup": 1.0, "ripple": 1.0}


class PumpModel:
    def __init__(self, fits, loads=estimates.LOADS_UA, scale=None):
        self.fits = fits
        self.loads = loads
        self.scale = dict(scale or UNCALIBRATED)

    def response(self, name, corner, load, coded):
        return float(self.fits[(name, corner, load)](np.asarray(coded, dtype=float)))

    def figures(self, corner, coded, cpump_pf, tclk_ns):
        low, high = self.loads
        hv_low = self.response("hv_v", corner, low, coded)
        hv_high = self.response("hv_v", corner, high, coded)
        isunk_low = self.response("isunk_ua", corner, low, coded)
        isunk_high = self.response("isunk_ua", corner, high, coded)
        return derived(hv_low, hv_high, isunk_low, isunk_high, cpump_pf, tclk_ns, self.scale)


def derived(hv_low, hv_high, isunk_low, isunk_high, cpump_pf, tclk_ns, scale=None):
    scale = scale or UNCALIBRATED
    voc, rout = estimates.load_line(hv_low, hv_high)
    figures = {
        "hv_low_v": hv_low,
        "hv_high_v": hv_high,
        "isunk_low_ua": isunk_low,
        "isunk_high_ua": isunk_high,
        "voc_v": voc,
        "rout_mohm": rout,
        "hv_regulated_load_v": estimates.output_at(voc, rout, estimates.REGULATED_UA),
    }
    usable = rout > 0 and voc > estimates.TARGET_V
    imax = estimates.max_current_ua(voc, rout) if usable else float("nan")
    figures["imax_ua"] = imax
    figures["wakeup_us"] = (scale["wakeup"] * estimates.wakeup_us(voc, rout, cpump_pf)
                            if rout > 0 else float("inf"))
    figures["ripple_mv"] = scale["ripple"] * estimates.ripple_mv(voc, rout, tclk_ns) if usable else float("inf")
    figures["regulated_supply_ua"] = (
        estimates.regulated_supply_ua(isunk_low, isunk_high, voc, rout)
        if usable and imax > estimates.REGULATED_UA else float("inf"))
    return figures


def pump_problem(model, to_physical):
    def physical(coded):
        wn, wp, cpump, tclk = to_physical(coded)
        return cpump, tclk

    def line(corner, coded):
        low, high = model.loads
        hv_low = model.response("hv_v", corner, low, coded)
        hv_high = model.response("hv_v", corner, high, coded)
        return estimates.load_line(hv_low, hv_high)

    def objective(coded):
        low, high = model.loads
        voc, rout = line("tt", coded)
        isunk_low = model.response("isunk_ua", "tt", low, coded)
        isunk_high = model.response("isunk_ua", "tt", high, coded)
        offset, slope = estimates.supply_line(isunk_low, isunk_high)
        # (Voc - 7) / Rout is kept away from zero by the guard below, so a
        # step of the solver outside it cannot flip the sign of the objective.
        imax = max(estimates.max_current_ua(voc, rout), estimates.REGULATED_UA) if rout > 0 else estimates.REGULATED_UA
        return estimates.REGULATED_UA * (offset / imax + slope)

    def open_loop(coded):
        voc, rout = line("slow_cold", coded)
        return estimates.output_at(voc, rout, estimates.REGULATED_UA) - estimates.OPEN_LOOP_MIN_V

    def wakeup(coded):
        voc, rout = line("slow_cold", coded)
        cpump, _ = physical(coded)
        return estimates.wakeup_margin_v(voc, rout, cpump, estimates.WAKEUP_MAX_US / model.scale["wakeup"])

    def ripple(coded):
        voc, rout = line("fast_hot", coded)
        _, tclk = physical(coded)
        if rout <= 0:
            return -estimates.RIPPLE_MAX_MV
        return estimates.RIPPLE_MAX_MV - model.scale["ripple"] * estimates.ripple_mv(voc, rout, tclk)

    def duty(coded):
        voc, rout = line("tt", coded)
        if rout <= 0:
            return -1.0
        return estimates.max_current_ua(voc, rout) - estimates.REGULATED_UA

    constraints = [
        Constraint("slow_cold open-loop HV at 1.25 uA minus 7.94 V", open_loop),
        Constraint("slow_cold final value minus the 30 us wake-up need, calibrated (V)", wakeup),
        Constraint("200 mV minus fast_hot ripple, calibrated (mV)", ripple),
        Constraint("tt peak current minus 1.25 uA (duty below 1)", duty),
    ]
    return objective, constraints
