import itertools
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from sizing import estimates
from sizing.choice import Candidate, Constraint, PumpModel, best, pinned, pump_problem, solve, starts
from sizing.corners import read_corners
from sizing.design import face_centred, to_physical
from sizing.design import fit_factors
from sizing.report import choose, fit_all, left_out_errors
from sizing.simulate import Runner, Setup, plan
from sizing.table import check_design

CASES = Path(__file__).parent / "cases" / "sizing"
LIMITS = Path(__file__).parent.parent / "signoff" / "hvgen.limits.toml"


# CHOICE ON ANALYTIC SURFACES
def test_optimum_on_a_cube_face():
    chosen, _ = solve(lambda x: x[0] + 0.1 * float(np.sum(x[1:] ** 2)), [], starts())
    assert chosen.coded == pytest.approx([-1, 0, 0, 0], abs=1e-5)
    assert pinned(chosen.coded) == [("wn", -1)]


def test_optimum_on_a_constraint_in_both_directions():
    lower = Constraint("x0 at least -0.5", lambda x: x[0] + 0.5)
    chosen, _ = solve(lambda x: x[0] + float(np.sum((x[1:] - 0.2) ** 2)), [lower], starts())
    assert chosen.coded == pytest.approx([-0.5, 0.2, 0.2, 0.2], abs=1e-5)
    assert chosen.feasible and pinned(chosen.coded) == []
    upper = Constraint("x0 at most 0.3", lambda x: 0.3 - x[0])
    chosen, _ = solve(lambda x: -x[0] + float(np.sum((x[1:] + 0.2) ** 2)), [upper], starts())
    assert chosen.coded == pytest.approx([0.3, -0.2, -0.2, -0.2], abs=1e-5)


def test_curved_constraint_with_known_optimum():
    # Least x0 + x1 on the disc of radius 0.5 lies at -0.5 / sqrt(2) on both.
    disc = Constraint("inside the disc", lambda x: 0.25 - x[0] ** 2 - x[1] ** 2)
    chosen, _ = solve(lambda x: x[0] + x[1] + x[2] ** 2 + x[3] ** 2, [disc], starts())
    assert chosen.coded[:2] == pytest.approx([-0.5 / np.sqrt(2)] * 2, abs=1e-4)


def candidate(objective, margin):
    return Candidate(np.zeros(4), np.zeros(4), objective, {"limit": margin}, True)


def test_best_picks_the_least_feasible_objective_in_either_order():
    low, high, cheat = candidate(1.0, 0.1), candidate(2.0, 0.5), candidate(0.5, -0.2)
    assert best([low, high, cheat]) is low
    assert best([cheat, high, low]) is low


def test_best_without_a_feasible_result_picks_the_least_violation():
    near, far = candidate(3.0, -0.1), candidate(1.0, -2.0)
    assert best([near, far]) is near
    assert best([far, near]) is near


# WHOLE CHOICE ON KNOWN PUMP SURFACES
# Voc, the conductance 1 / Rout and I_SUNK are quadratics in the fit factors
# (Wn, Wp, Cpump and the clock frequency, scaled), so the fits recover them.
VDD = {"tt": 1.8, "slow_cold": 1.62, "fast_hot": 1.98}
VOC = {"tt": 9.2, "slow_cold": 8.7, "fast_hot": 9.5}
CONDUCTANCE_SCALE = {"tt": 1.0, "slow_cold": 0.8, "fast_hot": 1.1}


def voc(corner, x):
    z = fit_factors(x)
    return VOC[corner] * (1 + 0.02 * z[2] - 0.01 * z[0] - 0.01 * z[1])


def rout(corner, x):
    # ln of the conductance is the quadratic
    z = fit_factors(x)
    log_conductance = math.log(CONDUCTANCE_SCALE[corner]) + (0.47 + 0.19 * z[3] + 0.25 * z[2] + 0.06 * z[2] * z[3]
                                                            - 0.03 * z[0] ** 2)
    return math.exp(-log_conductance)


def isunk(x, current):
    z = fit_factors(x)
    return 8 + 3 * z[2] + 2 * z[0] + 2 * z[1] + 2 * z[3] + 0.5 * z[2] * z[3] + (7.5 + 0.2 * z[2]) * current


def known_runs():
    corners = read_corners(LIMITS)
    runs = []
    for index, coded in enumerate(face_centred()):
        for name, corner in corners.items():
            for load in estimates.LOADS_UA:
                run = plan(str(index + 1), "design", coded, corner, load, 8.0)
                current = estimates.total_ua(load)
                run.hv_v = voc(name, coded) - rout(name, coded) * current
                run.isunk_ua = isunk(coded, current)
                run.slope_mv_per_us, run.balance_mv, run.status = 0.0, 2.0, "ok"
                runs.append(run)
    return runs


def test_fits_recover_the_known_pump_surfaces():
    fits, _, screened = fit_all(known_runs(), VDD)
    assert screened == []
    model = PumpModel(fits)
    for x in ([0.3, -0.4, 0.8, -0.9], [-1, 1, -1, 1]):
        x = np.array(x, dtype=float)
        figures = model.figures("slow_cold", x, *to_physical(x)[2:])
        assert figures["voc_v"] == pytest.approx(voc("slow_cold", x), abs=1e-9)
        assert figures["rout_mohm"] == pytest.approx(rout("slow_cold", x), abs=1e-9)


def test_left_out_errors_vanish_on_exact_surfaces_and_grow_with_noise():
    runs = known_runs()
    fits, used, _ = fit_all(runs, VDD)
    errors = left_out_errors(fits, used, VDD)
    assert errors[("tt", "rout_mohm")] == pytest.approx(0.0, abs=1e-9)
    assert errors[("tt", "rout_share")] == pytest.approx(0.0, abs=1e-9)
    noisy = known_runs()
    rng = np.random.default_rng(7)
    for run in noisy:
        run.hv_v += 0.05 * rng.standard_normal()
    fits, used, _ = fit_all(noisy, VDD)
    errors = left_out_errors(fits, used, VDD)
    assert errors[("tt", "rout_mohm")] > 0.01
    assert errors[("tt", "rout_share")] > 0.01


def test_screening_drops_unbalanced_runs_and_rising_lines_and_names_them():
    runs = known_runs()
    unbalanced = next(run for run in runs if run.point == "3" and run.corner == "tt")
    unbalanced.status = "unbalanced"
    for run in runs:
        if run.point == "5" and run.corner == "fast_hot" and run.load_ua == estimates.LOADS_UA[1]:
            run.hv_v += 5.0
    fits, used, screened = fit_all(runs, VDD)
    assert ("3", "tt", f"{unbalanced.load_ua:g}", "unbalanced") in screened
    assert any(item[:3] == ("5", "fast_hot", "both") and item[3].startswith("rising load line")
               for item in screened)
    assert "3" not in {line.point for line in used[("voc_v", "tt", None)]}
    assert "5" not in {line.point for line in used[("voc_v", "fast_hot", None)]}
    assert len(used[("voc_v", "slow_cold", None)]) == 25


def test_choice_matches_a_grid_search_on_the_known_surfaces():
    fits, _, _ = fit_all(known_runs(), VDD)
    model = PumpModel(fits, trust={corner: 0.01 for corner in VDD})
    objective, constraints = pump_problem(model, to_physical)
    grid = np.linspace(-1, 1, 9)
    feasible = [np.array(x) for x in itertools.product(grid, repeat=4)
                if all(constraint.margin(np.array(x)) >= 0 for constraint in constraints)]
    assert feasible
    grid_best = min(objective(x) for x in feasible)
    chosen, _ = solve(objective, constraints, starts())
    assert chosen.feasible
    assert chosen.objective <= grid_best + 1e-6
    assert chosen.objective > grid_best - 0.5
    result = choose(fits, VDD, errors={(corner, "rout_share"): 0.01 for corner in VDD})
    assert result["physical"][3] == round(result["physical"][3])


def test_choice_without_trusted_fits_is_infeasible():
    fits, _, _ = fit_all(known_runs(), VDD)
    # A leave-one-out error of Rout of ten times its value trusts no point.
    result = choose(fits, VDD, errors={(corner, "rout_share"): 10.0 for corner in VDD})
    assert not result["feasible"]


def test_choice_without_a_feasible_point_says_so():
    runs = known_runs()
    for run in runs:
        if run.corner == "slow_cold":
            run.hv_v -= 3.0
    fits, _, _ = fit_all(runs, VDD)
    assert not choose(fits, VDD, errors={(corner, "rout_share"): 0.01 for corner in VDD})["feasible"]


# RUNNER WITH A STAND-IN SIMULATOR
def test_runner_keeps_failures_and_reruns_a_drifting_run(tmp_path):
    netlists = [tmp_path / name for name in ("hv_clkgen.spice", "hv_pump.spice", "kit.spice")]
    for path in netlists:
        path.write_text("* empty\n")
    corners = read_corners(LIMITS)
    setup = Setup(root=tmp_path, work=tmp_path / "runs", cells=netlists[:2], kit_cells=netlists[2],
                  pdk_root="/pdk", corners=corners, jobs=2,
                  ngspice=(sys.executable, str(CASES / "fake_ngspice.py")))
    runner = Runner(setup, log=lambda line: None)
    coded = face_centred()[0]
    plans = [plan(str(point), "factorial", coded, corners["tt"], 0.5, 8.0) for point in (1, 2, 3, 4, 5)]
    final, extra = runner.run_all(plans, 2)
    assert extra == []
    assert [run.status for run in final] == ["ok", "no figure", "failed, exit 1", "ok", "unbalanced"]
    assert final[0].balance_mv == pytest.approx(2.5) and final[4].balance_mv == pytest.approx(400.0)
    assert final[0].hv_v == pytest.approx(8.0)
    assert final[3].attempt == 2 and final[3].preset_v == pytest.approx(8.08)
    tries = sorted((run.point, run.attempt, run.status) for run in runner.runs)
    assert tries == [("1", 1, "ok"), ("2", 1, "no figure"), ("3", 1, "failed, exit 1"),
                     ("4", 1, "unsettled"), ("4", 2, "ok"), ("5", 1, "unbalanced")]
    with pytest.raises(FileNotFoundError, match="no netlist"):
        Runner(Setup(root=tmp_path, work=tmp_path / "other", cells=[tmp_path / "absent.spice"],
                     kit_cells=netlists[2], pdk_root="/pdk", corners=corners))


# COMMAND
def test_fit_command_on_a_recorded_table(tmp_path, capsys):
    from sizing.__main__ import main
    from sizing.table import write_table

    write_table(tmp_path / "runs.csv", known_runs())
    assert main(["fit", "--table", str(tmp_path / "runs.csv"), "--out", str(tmp_path / "out")]) == 1
    assert "no calibration table" in capsys.readouterr().err
    (tmp_path / "calibration.csv").write_text((CASES / "calibration.csv").read_text())
    assert main(["fit", "--table", str(tmp_path / "runs.csv"), "--out", str(tmp_path / "out")]) == 0
    for name in ("README.md", "coefficients.csv", "residuals.csv", "choice.csv", "confirmation.csv",
                 "screened.csv", "left_out.csv"):
        assert (tmp_path / "out" / name).is_file()
    assert "chosen wn = " in capsys.readouterr().out
    assert "## Calibration" in (tmp_path / "out" / "README.md").read_text()
    assert main(["fit", "--table", str(CASES / "runs_missing_column.csv"), "--out", str(tmp_path / "bad")]) == 1
    assert "missing column isunk_ua" in capsys.readouterr().err
    assert main(["fit", "--table", str(CASES / "runs_short_design.csv"), "--out", str(tmp_path / "short")]) == 1
    assert "holds 24 design points" in capsys.readouterr().err
