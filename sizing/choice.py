import itertools
import math
from dataclasses import dataclass

import numpy as np
from scipy.optimize import minimize

from . import estimates
from .design import NAMES, fit_factors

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
CORNERS = ("tt", "slow_cold", "fast_hot")


class PumpModel:
    """The fitted surfaces: at each corner Voc and the log of the conductance
    1 / Rout from the load line of each design point, and I_SUNK at each
    load."""

    def __init__(self, fits, loads=estimates.LOADS_UA, scale=None, trust=None):
        self.fits = fits
        self.loads = loads
        self.scale = dict(scale or UNCALIBRATED)
        # Leave-one-out RMS error of Rout at each corner, as a share of Rout
        self.trust = dict(trust or {})

    def response(self, name, corner, load, coded):
        return float(self.fits[(name, corner, load)](fit_factors(np.asarray(coded, dtype=float))))

    def conductance(self, corner, coded):
        return math.exp(self.response("log_conductance", corner, None, coded))

    def line(self, corner, coded):
        return self.response("voc_v", corner, None, coded), 1.0 / self.conductance(corner, coded)

    def figures(self, corner, coded, cpump_pf, tclk_ns):
        low, high = self.loads
        voc, rout = self.line(corner, coded)
        isunk_low = self.response("isunk_ua", corner, low, coded)
        isunk_high = self.response("isunk_ua", corner, high, coded)
        return derived(voc, rout, isunk_low, isunk_high, cpump_pf, tclk_ns, self.scale)


def derived(voc, rout, isunk_low, isunk_high, cpump_pf, tclk_ns, scale=None):
    scale = scale or UNCALIBRATED
    low, high = (estimates.total_ua(load) for load in estimates.LOADS_UA)
    figures = {
        "hv_low_v": estimates.output_at(voc, rout, low) if math.isfinite(rout) else -math.inf,
        "hv_high_v": estimates.output_at(voc, rout, high) if math.isfinite(rout) else -math.inf,
        "isunk_low_ua": isunk_low,
        "isunk_high_ua": isunk_high,
        "voc_v": voc,
        "rout_mohm": rout,
        "hv_regulated_load_v": (estimates.output_at(voc, rout, estimates.REGULATED_UA)
                                if math.isfinite(rout) else -math.inf),
    }
    usable = 0 < rout < math.inf and voc > estimates.TARGET_V
    imax = estimates.max_current_ua(voc, rout) if usable else float("nan")
    figures["imax_ua"] = imax
    figures["wakeup_us"] = (scale["wakeup"] * estimates.wakeup_us(voc, rout, cpump_pf)
                            if 0 < rout < math.inf else float("inf"))
    figures["ripple_mv"] = scale["ripple"] * estimates.ripple_mv(voc, rout, tclk_ns) if usable else float("inf")
    figures["regulated_supply_ua"] = (
        estimates.regulated_supply_ua(isunk_low, isunk_high, voc, rout)
        if usable and imax > estimates.REGULATED_UA else float("inf"))
    return figures


def pump_problem(model, to_physical, corners=CORNERS):
    # The margins are written on the conductance, which the fit keeps
    # positive, so that every step of the solver has a load line.
    def physical(coded):
        wn, wp, cpump, tclk = to_physical(coded)
        return cpump, tclk

    def conductance(corner, coded):
        return model.conductance(corner, coded)

    def voc(corner, coded):
        return model.response("voc_v", corner, None, coded)

    def positive_rout(corner, coded):
        return 1.0 / conductance(corner, coded)

    def objective(coded):
        low, high = model.loads
        corner = "tt"
        rout = positive_rout(corner, coded)
        isunk_low = model.response("isunk_ua", corner, low, coded)
        isunk_high = model.response("isunk_ua", corner, high, coded)
        offset, slope = estimates.supply_line(isunk_low, isunk_high)
        imax = max(estimates.max_current_ua(voc(corner, coded), rout), estimates.REGULATED_UA)
        return estimates.REGULATED_UA * (offset / imax + slope)

    def open_loop(coded):
        corner = "slow_cold"
        return (estimates.output_at(voc(corner, coded), positive_rout(corner, coded), estimates.REGULATED_UA)
                - estimates.OPEN_LOOP_MIN_V)

    def wakeup(corner):
        def margin(coded):
            cpump, _ = physical(coded)
            return estimates.wakeup_margin_v(voc(corner, coded), positive_rout(corner, coded), cpump,
                                             estimates.WAKEUP_MAX_US / model.scale["wakeup"])
        return margin

    def ripple(corner):
        def margin(coded):
            _, tclk = physical(coded)
            value = voc(corner, coded)
            rout = positive_rout(corner, coded)
            if value <= estimates.TARGET_V:
                return -estimates.RIPPLE_MAX_MV
            return estimates.RIPPLE_MAX_MV - model.scale["ripple"] * estimates.ripple_mv(value, rout, tclk)
        return margin

    def duty(corner):
        # Peak current at 7 V above the regulated load, as a conductance
        def margin(coded):
            return (conductance(corner, coded) * (voc(corner, coded) - estimates.TARGET_V)
                    - estimates.REGULATED_UA)
        return margin

    def floor(corner):
        def margin(coded):
            cpump, tclk = physical(coded)
            return 1.0 / estimates.rout_floor_mohm(cpump, tclk) - conductance(corner, coded)
        return margin

    def trust(corner):
        # The same at every point of a corner, so it either holds or makes
        # the whole problem infeasible.
        def margin(coded):
            error = model.trust.get(corner)
            if error is None or not math.isfinite(error):
                return -1.0
            return estimates.ROUT_TRUST_SHARE - error
        return margin

    constraints = [Constraint("slow_cold open-loop HV at 1.25 uA minus 7.94 V", open_loop)]
    for corner in corners:
        constraints += [
            Constraint(f"{corner} final value minus the {estimates.WAKEUP_MAX_US:g} us wake-up need, "
                       "calibrated (V)", wakeup(corner)),
            Constraint(f"{corner} {estimates.RIPPLE_MAX_MV:g} mV minus the ripple, calibrated (mV)", ripple(corner)),
            Constraint(f"{corner} peak current at 7 V minus 1.25 uA (duty below 1)", duty(corner)),
            Constraint(f"{corner} conductance under the Rout floor's (uA/V)", floor(corner)),
            Constraint(f"{corner} a third minus the leave-one-out error of Rout as a share of Rout", trust(corner)),
        ]
    return objective, constraints
