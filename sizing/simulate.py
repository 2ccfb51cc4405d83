import hashlib
import math
import os
import shutil
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, replace
from pathlib import Path

from decks.preset import end_name, preset_values
from decks.run import SPICEINIT

from . import estimates
from .deck import Point, deck_text
from .design import point_kind, to_physical
from .table import EXTRA_FIGURES, FIGURES, Run, RunOutputError, read_figures

# RUN LENGTH AND SETTLING
RUN_US = 14.0
SLOPE_LIMIT_MV_PER_US = 5.0
# The branch_balance bench's limit. A branch left behind differs by 0.2 V or
# more at some stage.
BALANCE_LIMIT_MV = 50.0
DESIGN_ATTEMPTS = 3
CALIBRATION_ATTEMPTS = 5
# A rerun without an end state starts from the value that three trend windows
# of its last try extrapolate to, with the ratio of steps held below this so
# that a noisy run cannot throw the next preset far away.
EXTRAPOLATION_RATIO = 0.8

# FIRST GUESS BEFORE THE CENTRE RUNS
LADDER_LOSS = 0.85


@dataclass
class Setup:
    root: Path
    work: Path
    cells: list
    kit_cells: Path
    pdk_root: str
    corners: dict
    jobs: int = 3
    ngspice: tuple = ("ngspice",)


def cycles_for(tclk_ns):
    return math.ceil(RUN_US * 1000 / tclk_ns)


def extrapolated(early, before, last):
    first, second = before - early, last - before
    if first == 0 or second == 0 or (first > 0) != (second > 0) or abs(second) >= abs(first):
        return last + second
    ratio = min(second / first, EXTRAPOLATION_RATIO)
    return last + second * ratio / (1 - ratio)


def rough_line(corner, point):
    # Ideal ladder with a loss factor and the two-branch output resistance
    # N / (2 f C), in V and MOhm.
    voc = corner.vdd * (1 + estimates.STAGES * LADDER_LOSS)
    rout = estimates.STAGES * point.tclk_ns / (2000 * point.cpump_pf)
    return voc, rout


class Runner:
    def __init__(self, setup, log=print):
        self.setup = setup
        self.log = log
        self.lock = threading.Lock()
        self.runs = []
        self.states = {}
        setup.work.mkdir(parents=True, exist_ok=True)
        (setup.work / ".spiceinit").write_text(SPICEINIT)
        for path in [*setup.cells, setup.kit_cells]:
            if not Path(path).is_file():
                raise FileNotFoundError(f"no netlist {path}")
        # The decks read copies taken now, so an edit of the cells during the
        # run cannot mix two netlists in one table.
        self.netlists = {}
        copies = []
        for path in setup.cells:
            copy = setup.work / Path(path).name
            shutil.copyfile(path, copy)
            copies.append(copy)
            self.netlists[Path(path).name] = hashlib.sha256(copy.read_bytes()).hexdigest()[:16]
        setup.cells = copies

    def simulate(self, run, state=None):
        setup = self.setup
        corner = setup.corners[run.corner]
        name = f"p{run.point}_{run.corner}_{run.load_ua:g}u_a{run.attempt}".replace(".", "p")
        deck = setup.work / f"{name}.sp"
        output = setup.work / f"{name}.log"
        point = Point(run.wn_um, run.wp_um, run.cpump_pf, run.tclk_ns)
        deck.write_text(deck_text(
            f"rsm point {run.point} at {run.corner}, {run.total_ua:g} uA",
            point, corner, run.total_ua, run.preset_v, run.cycles,
            [str(path) for path in setup.cells], str(setup.kit_cells), setup.pdk_root, state))
        with output.open("w") as handle:
            finished = subprocess.run([*setup.ngspice, "-b", deck.name], cwd=setup.work,
                                      stdout=handle, stderr=subprocess.STDOUT)
        figures = {}
        try:
            figures = read_figures(output, FIGURES + EXTRA_FIGURES)
        except RunOutputError as error:
            run.status = "no figure" if finished.returncode == 0 else f"failed, exit {finished.returncode}"
            self.log(f"{name}: {run.status} ({error})")
            return run, None, None
        nodes = preset_values(corner.vdd, run.preset_v)
        try:
            end = read_figures(output, [end_name(node) for node in nodes])
            state = {node: end[end_name(node)] for node in nodes}
            if min(state.values()) < -1e8:
                state = None
        except RunOutputError:
            state = None
        run.hv_v = figures["hv_v"]
        run.isunk_ua = figures["isunk_ua"]
        run.slope_mv_per_us = figures["slope_mv_per_us"]
        run.balance_mv = figures["balance_mv"]
        if finished.returncode != 0:
            run.status = f"failed, exit {finished.returncode}"
        elif abs(run.slope_mv_per_us) > SLOPE_LIMIT_MV_PER_US:
            run.status = "unsettled"
        elif run.balance_mv > BALANCE_LIMIT_MV:
            run.status = "unbalanced"
        else:
            run.status = "ok"
        self.log(f"{name}: HV {run.hv_v:.3f} V, I_SUNK {run.isunk_ua:.2f} uA, "
                 f"slope {run.slope_mv_per_us:.2f} mV/us, branches {run.balance_mv:.1f} mV apart, {run.status}")
        final = extrapolated(figures["hv_trend1_v"], figures["hv_trend2_v"], figures["hv_trend3_v"])
        return run, final, state

    def settle(self, run, attempts, state=None):
        # A rerun continues from the end state of the previous try, so the
        # tries add up to one longer run. Stretching that state to the value
        # that the trend extrapolates to overshot on slow points. Without an
        # end state, a rerun starts from the ladder at the extrapolated value.
        while True:
            run, final, state = self.simulate(run, state)
            with self.lock:
                self.runs.append(run)
            if run.status != "unsettled" or run.attempt >= attempts or final is None:
                with self.lock:
                    self.states[(run.point, run.corner, run.load_ua)] = state
                return run
            preset = state["hv"] if state else final
            run = replace(run, attempt=run.attempt + 1, preset_v=round(preset, 4),
                          hv_v=math.nan, isunk_ua=math.nan, slope_mv_per_us=math.nan,
                          balance_mv=math.nan, status="not run")

    def run_all(self, plans, attempts, states=None, extra=()):
        # extra: further jobs (callables) that share the pool, such as the
        # calibration's cycle runs. Their results come back second.
        states = states or {}
        with ThreadPoolExecutor(max_workers=self.setup.jobs) as pool:
            others = [pool.submit(job) for job in extra]
            futures = [pool.submit(self.settle, run, attempts, states.get(id(run))) for run in plans]
            return [future.result() for future in futures], [future.result() for future in others]


def plan(point_name, kind, coded, corner, load_ua, preset_v):
    physical = to_physical(coded)
    wn, wp, cpump, tclk = (float(value) for value in physical)
    return Run(point=point_name, kind=kind,
               x_wn=float(coded[0]), x_wp=float(coded[1]), x_cpump=float(coded[2]), x_tclk=float(coded[3]),
               wn_um=wn, wp_um=wp, cpump_pf=cpump, tclk_ns=tclk,
               corner=corner.name, load_ua=load_ua, total_ua=estimates.total_ua(load_ua),
               attempt=1, preset_v=round(preset_v, 4), cycles=cycles_for(tclk))


def calibrated_line(centre_runs, corner, point, centre):
    # Scale the centre's output resistance as T / C, keep its Voc.
    by_load = {run.load_ua: run for run in centre_runs if run.corner == corner.name}
    low, high = estimates.LOADS_UA
    if not all(load in by_load and math.isfinite(by_load[load].hv_v) for load in (low, high)):
        return rough_line(corner, point)
    voc, rout = estimates.load_line(by_load[low].hv_v, by_load[high].hv_v)
    if rout <= 0:
        return rough_line(corner, point)
    scale = (point.tclk_ns / centre.tclk_ns) * (centre.cpump_pf / point.cpump_pf)
    return voc, rout * scale


def centre_of(design):
    index = next(i for i, coded in enumerate(design) if point_kind(coded) == "centre")
    return index, design[index], Point(*(float(value) for value in to_physical(design[index])))


def run_design(runner, design, corners, loads=estimates.LOADS_UA, extra=()):
    centre_index, centre_coded, centre_point = centre_of(design)

    # CENTRE FIRST
    # The calibration's cycle runs at the centre share the pool with it.
    plans = []
    for corner in corners.values():
        voc, rout = rough_line(corner, centre_point)
        for load in loads:
            plans.append(plan(str(centre_index + 1), "centre", centre_coded, corner, load,
                              voc - rout * estimates.total_ua(load)))
    centre_runs, extra_results = runner.run_all(plans, CALIBRATION_ATTEMPTS, extra=extra)

    # THE REST OF THE DESIGN
    # Each run starts from the settled end state of the centre at its corner
    # and load, stretched to the output that the centre's line predicts.
    plans, states = [], {}
    for index, coded in enumerate(design):
        if index == centre_index:
            continue
        point = Point(*(float(value) for value in to_physical(coded)))
        for corner in corners.values():
            voc, rout = calibrated_line(centre_runs, corner, point, centre_point)
            for load in loads:
                run = plan(str(index + 1), point_kind(coded), coded, corner, load,
                           voc - rout * estimates.total_ua(load))
                centre_state = runner.states.get((str(centre_index + 1), corner.name, load))
                if centre_state:
                    states[id(run)] = centre_state
                plans.append(run)
    # Long periods and small capacitors settle slowest, so they go first.
    plans.sort(key=lambda run: -run.tclk_ns / run.cpump_pf)
    runner.run_all(plans, DESIGN_ATTEMPTS, states)
    return runner.runs, centre_runs, extra_results


def run_confirmation(runner, coded, predicted, corners, loads=estimates.LOADS_UA):
    plans = []
    for corner in corners.values():
        for load in loads:
            preset = predicted[corner.name][load]
            plans.append(plan("chosen", "confirmation", coded, corner, load, preset))
    return runner.run_all(plans, CALIBRATION_ATTEMPTS)[0]


def default_setup(root, work, cells_dir, limits, jobs):
    from .corners import read_corners

    root = Path(root).resolve()
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    cells_dir = (root / cells_dir).resolve()
    return Setup(
        root=root,
        work=(root / work).resolve(),
        cells=[cells_dir / "hv_clkgen.spice", cells_dir / "hv_pump.spice"],
        kit_cells=root / "build" / "kit" / "sc_hd_cells.spice",
        pdk_root=pdk_root,
        corners=read_corners(root / limits),
        jobs=jobs,
    )
