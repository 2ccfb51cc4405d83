import math
from pathlib import Path

import pytest

from sizing.corners import read_corners
from sizing.design import face_centred, point_kind
from sizing.simulate import plan
from sizing.table import (RunOutputError, TableError, check_design, latest, read_figures,
                          read_table, responses, write_table)

CASES = Path(__file__).parent / "cases" / "sizing"
LIMITS = Path(__file__).parent.parent / "signoff" / "hvgen.limits.toml"


# ONE RUN'S OUTPUT
def test_figures_of_a_good_run():
    figures = read_figures(CASES / "good.log")
    assert figures == {"hv_v": 8.059, "isunk_ua": 16.2591, "slope_mv_per_us": 1.314, "balance_mv": 3.25}


@pytest.mark.parametrize("case, message", [
    ("absent.log", "no output file"),
    ("no_figure.log", "printed no hv_v"),
    ("garbled.log", "hv_v = 8.05.9 is not a number"),
])
def test_bad_run_output(case, message):
    with pytest.raises(RunOutputError, match=message):
        read_figures(CASES / case)


# THE RUNS TABLE
def synthetic_runs(corners=("tt",), loads=(0.5, 2.0)):
    table = read_corners(LIMITS)
    runs = []
    for index, coded in enumerate(face_centred()):
        for corner in corners:
            for load in loads:
                run = plan(str(index + 1), point_kind(coded), coded, table[corner], load, 8.0)
                run.hv_v = 9.0 - load + 0.3 * coded[0] - 0.2 * coded[3] ** 2
                run.isunk_ua = 20.0 + 7 * load + 2 * coded[2]
                run.slope_mv_per_us = 0.5
                run.balance_mv = 3.0
                run.status = "ok"
                runs.append(run)
    return runs


def test_table_round_trip(tmp_path):
    runs = synthetic_runs()
    runs[3].status = "no figure"
    runs[3].hv_v = runs[3].isunk_ua = runs[3].slope_mv_per_us = runs[3].balance_mv = math.nan
    write_table(tmp_path / "runs.csv", runs)
    back = read_table(tmp_path / "runs.csv")
    assert len(back) == len(runs)
    assert back[0].hv_v == pytest.approx(runs[0].hv_v)
    assert back[0].cycles == runs[0].cycles and isinstance(back[0].cycles, int)
    assert back[3].status == "no figure" and math.isnan(back[3].hv_v)


@pytest.mark.parametrize("case, message", [
    ("absent.csv", "no runs table"),
    ("runs_missing_column.csv", "missing column isunk_ua"),
    ("runs_not_a_number.csv", r":3: hv_v = 'seven' is not a number"),
])
def test_bad_table(case, message):
    with pytest.raises(TableError, match=message):
        read_table(CASES / case)


def test_wrong_count_of_design_points():
    runs = read_table(CASES / "runs_short_design.csv")
    with pytest.raises(TableError, match="tt at 0.5 uA holds 24 design points"):
        check_design(runs, ["tt"], [0.5])


def test_whole_design_passes_and_a_duplicate_does_not():
    runs = synthetic_runs()
    check_design(runs, ["tt"], [0.5, 2.0])
    duplicate = plan("26", "factorial", runs[0].coded, read_corners(LIMITS)["tt"], 0.5, 8.0)
    with pytest.raises(TableError, match="holds 26 design points"):
        check_design(runs + [duplicate], ["tt"], [0.5])


def test_failed_runs_stay_in_the_design_but_not_in_the_fit():
    runs = synthetic_runs()
    runs[0].status = "unsettled"
    check_design(runs, ["tt"], [0.5, 2.0])
    coded, values, cell = responses(runs, "tt", runs[0].load_ua, "hv_v")
    assert len(values) == 24 and runs[0] not in cell


def test_last_attempt_counts_in_either_order():
    first, second = synthetic_runs()[:1] * 2
    first = plan("1", "factorial", first.coded, read_corners(LIMITS)["tt"], 0.5, 8.0)
    second = plan("1", "factorial", first.coded, read_corners(LIMITS)["tt"], 0.5, 8.0)
    first.status, second.status, second.attempt = "unsettled", "ok", 2
    assert latest([first, second]) == [second]
    assert latest([second, first]) == [second]


# CORNERS
def test_corners_from_the_limits():
    corners = read_corners(LIMITS)
    assert list(corners) == ["tt", "slow_cold", "fast_hot"]
    assert corners["slow_cold"].process == "ss" and corners["slow_cold"].vdd == 1.62
    assert corners["slow_cold"].res == "high" and corners["fast_hot"].cap == "low"
    assert corners["tt"].res == "typical"


def test_corner_that_is_absent(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 25\n')
    with pytest.raises(ValueError, match="no corner slow_cold, fast_hot"):
        read_corners(limits)
    with pytest.raises(FileNotFoundError):
        read_corners(tmp_path / "absent.toml")
