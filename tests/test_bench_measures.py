import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bench_measure"


def measure(tmp_path, bench, changes=()):
    # Runs the bench's own measure include on a deck of ideal sources. Each
    # change is a pair of exact strings, so a change that no longer applies
    # fails here and not silently.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = (CASES / f"{bench}.sp").read_text()
    for old, new in changes:
        assert old in deck, old
        deck = deck.replace(old, new)
    (tmp_path / f"{bench}.sp").write_text(deck)
    shutil.copy(ROOT / "tb" / f"{bench}_measure.inc", tmp_path / f"{bench}_measure.inc")
    result = subprocess.run(["ngspice", "-b", f"{bench}.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=60)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result.returncode, {name: float(value) for name, value in figures.items()}


# DISCHARGE

def test_discharge_known_answers(tmp_path):
    code, figures = measure(tmp_path, "discharge")
    assert code == 0
    assert figures["sink_ua"] == pytest.approx(100.0, rel=1e-3)
    assert figures["sink7_ua"] == pytest.approx(300.0, rel=1e-3)
    assert figures["off_leak_na"] == pytest.approx(2.0, rel=1e-3)


def test_discharge_current_into_the_node_is_negative(tmp_path):
    code, figures = measure(tmp_path, "discharge", [(".param sink=100u", ".param sink=-100u")])
    assert code == 0
    assert figures["sink_ua"] == pytest.approx(-100.0, rel=1e-3)


# COMPARATOR

def test_comparator_known_answers(tmp_path):
    code, figures = measure(tmp_path, "comparator")
    assert code == 0
    assert figures["cmp_above"] == 1
    assert figures["cmp_below"] == 1
    assert figures["off_cmp_low"] == 1
    assert figures["high_pct"] == pytest.approx(100 * 1.76 / 1.8, abs=0.01)
    assert figures["low_pct"] == pytest.approx(100 * 0.04 / 1.8, abs=0.01)
    assert figures["off_current_na"] == pytest.approx(30.0, rel=1e-3)
    assert figures["on_current_ua"] == pytest.approx(1.5, rel=1e-3)
    assert figures["headroom_mv"] == pytest.approx(300.0, abs=0.1)
    assert figures["input_ff"] == pytest.approx(30.0, rel=1e-3)
    assert figures["delay_ns"] == pytest.approx(50.0, abs=0.5)
    assert figures["delay_fall_ns"] == pytest.approx(100.0, abs=0.5)
    assert figures["threshold_mv"] == pytest.approx(-3.0, abs=0.01)


@pytest.mark.parametrize("high, low", [("1.5u", "1.2u"), ("1.2u", "1.5u")])
def test_comparator_on_current_takes_the_larger(tmp_path, high, low):
    code, figures = measure(tmp_path, "comparator",
                            [("current_high=1.5u current_low=1.2u", f"current_high={high} current_low={low}")])
    assert code == 0
    assert figures["on_current_ua"] == pytest.approx(1.5, rel=1e-3)


def test_comparator_threshold_sign(tmp_path):
    code, figures = measure(tmp_path, "comparator", [("trip_fall=1.195 trip_rise=1.199", "trip_fall=1.201 trip_rise=1.205")])
    assert code == 0
    assert figures["threshold_mv"] == pytest.approx(3.0, abs=0.01)


def test_comparator_output_left_high_when_off(tmp_path):
    code, figures = measure(tmp_path, "comparator", [("off_peak=0.05", "off_peak=0.3")])
    assert code == 0
    assert figures["off_cmp_low"] == 0


def test_comparator_no_trip_on_the_ramps_fails(tmp_path):
    # CMP stays high through both ramps.
    code, figures = measure(tmp_path, "comparator", [
        ("+ {t_trip_fall-0.5n} {high} {t_trip_fall+0.5n} {low}\n+ {t_trip_rise-0.5n} {low} {t_trip_rise+0.5n} {high}",
         "")])
    assert code != 0
    assert "threshold_mv" not in figures


# DIVIDER
# The case deck takes the TRIM code as the bench does: 00 = 0 (7.0 V),
# 01 = 1 (7.25 V), 10 = 2 (6.5 V) and 11 = 3 (6.75 V).

def test_divider_known_answers(tmp_path):
    code, figures = measure(tmp_path, "divider")
    assert code == 0
    assert figures["ratio_error_pct"] == pytest.approx(0.3, abs=1e-3)
    assert figures["hv_error_mv"] == pytest.approx(2.0 / (1.2 / 7.0), abs=0.01)
    assert figures["current_ua"] == pytest.approx(0.25, rel=1e-3)
    assert figures["hv_cap_pf"] == pytest.approx(1.4, rel=1e-3)
    assert figures["tap_load_ff"] == pytest.approx(25.0, rel=1e-3)


@pytest.mark.parametrize("trim, level", [(1, 7.25), (2, 6.5), (3, 6.75)])
def test_divider_known_answers_at_other_codes(tmp_path, trim, level):
    # The ideal ratio is 1.2 V over the code's level, and the ramp error is
    # referred to HV through it.
    code, figures = measure(tmp_path, "divider", [(".param trim=0 ", f".param trim={trim} ")])
    assert code == 0
    assert figures["ratio_error_pct"] == pytest.approx(0.3, abs=1e-3)
    assert figures["hv_error_mv"] == pytest.approx(2.0 / (1.2 / level), abs=0.01)
    assert figures["current_ua"] == pytest.approx(0.25, rel=1e-3)
    assert figures["hv_cap_pf"] == pytest.approx(1.4, rel=1e-3)


def test_divider_tap_ahead_of_hv(tmp_path):
    code, figures = measure(tmp_path, "divider", [("lag=2m gain_error=3m", "lag=-2m gain_error=-3m")])
    assert code == 0
    assert figures["hv_error_mv"] == pytest.approx(-2.0 / (1.2 / 7.0), abs=0.01)
    assert figures["ratio_error_pct"] == pytest.approx(-0.3, abs=1e-3)


def test_divider_tap_ahead_of_hv_at_the_lowest_code(tmp_path):
    code, figures = measure(tmp_path, "divider", [(".param trim=0 ", ".param trim=2 "),
                                                  ("lag=2m gain_error=3m", "lag=-2m gain_error=-3m")])
    assert code == 0
    assert figures["hv_error_mv"] == pytest.approx(-2.0 / (1.2 / 6.5), abs=0.01)
    assert figures["ratio_error_pct"] == pytest.approx(-0.3, abs=1e-3)


def test_divider_ratio_of_another_code_reads_as_an_error(tmp_path):
    # A tap at the ratio of 7.0 V, judged as code 10 (6.5 V), is 7.14 % low.
    code, figures = measure(tmp_path, "divider", [(".param trim=0 ", ".param trim=2 "),
                                                  (".param ratio={1.2/level}", ".param ratio={1.2/7.0}")])
    assert code == 0
    assert figures["ratio_error_pct"] == pytest.approx(100 * (6.5 / 7.0 * 1.003 - 1), abs=1e-3)


# PUMP STAGE

def test_pump_stage_known_answers(tmp_path):
    code, figures = measure(tmp_path, "pump_stage")
    assert code == 0
    assert figures["returned_pct"] == pytest.approx(25.0, rel=1e-3)
    assert figures["forward_pc_per_cycle"] == pytest.approx(4.0, rel=1e-3)
    assert figures["dead_time_ns"] == pytest.approx(5.0, abs=0.05)
    assert figures["overlap_ns"] == pytest.approx(0.0, abs=1e-6)


def test_pump_stage_direction_follows_the_terminals(tmp_path):
    # Node b below the output: its output switch's 6 uA turn back.
    code, figures = measure(tmp_path, "pump_stage", [("vb=5.9", "vb=5.7")])
    assert code == 0
    assert figures["returned_pct"] == pytest.approx(100.0, rel=1e-3)
    assert figures["forward_pc_per_cycle"] == pytest.approx(2.5, rel=1e-3)
    # Node a above the input: its input switch's 10 uA turn back, 14 of 6 pC.
    code, figures = measure(tmp_path, "pump_stage", [("va=4.4", "va=4.6")])
    assert code == 0
    assert figures["returned_pct"] == pytest.approx(100 * 14 / 6, rel=1e-3)
    assert figures["forward_pc_per_cycle"] == pytest.approx(1.5, rel=1e-3)


def test_pump_stage_overlap_of_the_phases(tmp_path):
    # Phase 2 rises 10 ns earlier: 5 ns of overlap after the first rise and
    # 15 ns both low before the next period, or 2.5 and 7.5 ns a change.
    code, figures = measure(tmp_path, "pump_stage", [("rise2=125n", "rise2=115n")])
    assert code == 0
    assert figures["dead_time_ns"] == pytest.approx(7.5, abs=0.05)
    assert figures["overlap_ns"] == pytest.approx(2.5, abs=0.05)


# OPEN LOOP

def test_open_loop_known_answers(tmp_path):
    code, figures = measure(tmp_path, "open_loop")
    assert code == 0
    assert figures["hv_v"] == pytest.approx(10.0, abs=1e-4)
    assert figures["hv_ratio"] == pytest.approx(10.0 / (7 * 1.8), rel=1e-4)
    assert figures["settle_mv_per_us"] == pytest.approx(5.0, rel=1e-2)
    assert figures["supply_ua"] == pytest.approx(20.0, rel=1e-4)
    assert figures["held_out_ua"] == pytest.approx(6.0, rel=1e-4)
    assert figures["held_supply_ua"] == pytest.approx(50.0, rel=1e-4)
    assert figures["efficiency_pct"] == pytest.approx(100 * 7 * 6 / (50 * 1.8), rel=1e-4)


def test_open_loop_falling_output_and_reversed_current(tmp_path):
    # HV falling reads a negative slope. Current drawn out of the holding
    # source reads a negative output and efficiency.
    code, figures = measure(tmp_path, "open_loop", [(".param slope=5e3", ".param slope=-5e3"),
                                                    ("iheld_out 0 held_node", "iheld_out held_node 0")])
    assert code == 0
    assert figures["settle_mv_per_us"] == pytest.approx(-5.0, rel=1e-2)
    assert figures["held_out_ua"] == pytest.approx(-6.0, rel=1e-4)
    assert figures["efficiency_pct"] == pytest.approx(-100 * 7 * 6 / (50 * 1.8), rel=1e-4)


# BROKEN INPUTS
# A missing vector or parameter, a run that ends early, or a signal that
# never reaches its level must fail the bench, with no figure printed.
BROKEN = [
    ("discharge", [("save i(vhv)", "save v(hv_src)")]),
    ("discharge", [(".tran 10n {t_stop}", ".tran 10n 10u")]),
    ("comparator", [(" v(xcomp.tail) ", " ")]),
    ("divider", [("vhv HV 0 pwl(0 0 {t_top} {hv_top} {t_set} {hv_set} {t_stop} {hv_set})",
                  "vhv HV 0 pwl(0 0 {t_top} {0.9*hv_set} {t_stop} {0.9*hv_set})")]),
    ("divider", [("save v(hv) v(vtap)", "save v(hv)")]),
    ("divider", [(" v(raise2) v(raise3)", " v(raise3)")]),
    ("divider", [(".csparam trim={trim}\n", "")]),
    ("divider", [(".param trim=0 ", ".param trim=4 ")]),
    ("divider", [(".param trim=0 ", ".param trim=0.5 ")]),
    ("divider", [("hv_set={level}", "hv_set={level+0.25}")]),
    # A RAISE line high that the code holds low, in both directions
    ("divider", [("vraise3 raise3 0 {raise3*supply}", "vraise3 raise3 0 {supply}")]),
    ("divider", [(".param trim=0 ", ".param trim=1 "), ("vraise3 raise3 0 {raise3*supply}", "vraise3 raise3 0 0")]),
    # RAISE1 and RAISE3 swapped at code 11
    ("divider", [(".param trim=0 ", ".param trim=3 "), ("vraise1 raise1 0 {raise1*supply}", "vraise1 raise1 0 {raise3*supply}"),
                 ("vraise3 raise3 0 {raise3*supply}", "vraise3 raise3 0 {raise1*supply}")]),
    ("pump_stage", [("let node_b = v(voltage_b)\n", "")]),
    ("pump_stage", [(".tran 0.05n {t_stop}", ".tran 0.05n 0.5u")]),
    ("pump_stage", [(".csparam supply={supply}\n", "")]),
    ("open_loop", [("let held_current = i(vhold)\n", "")]),
    ("open_loop", [(".tran 10n {t_stop}", ".tran 10n 2u")]),
    ("open_loop", [(".csparam supply_voltage={supply_voltage}\n", "")]),
]


@pytest.mark.parametrize("bench, changes", BROKEN)
def test_broken_input_fails(tmp_path, bench, changes):
    code, figures = measure(tmp_path, bench, changes)
    assert code != 0
    assert not figures


# BRANCH BALANCE

def test_branch_balance_known_answers(tmp_path):
    code, figures = measure(tmp_path, "branch_balance")
    assert code == 0
    assert figures["balance_symmetric_mv"] == pytest.approx(0.0, abs=1.0)
    assert figures["balance_a_high_mv"] == pytest.approx(200.0, abs=0.5)
    assert figures["balance_b_high_mv"] == pytest.approx(300.0, abs=0.5)
    assert figures["hv_a_high_v"] == pytest.approx(9.0, abs=1e-6)
    assert figures["hv_b_high_v"] == pytest.approx(9.5, abs=1e-6)
    assert figures["balance_mv"] == pytest.approx(300.0, abs=0.5)


@pytest.mark.parametrize("a_high, b_high, worst", [("4.5", "6.3", 500.0), ("4.2", "6.7", 700.0)])
def test_branch_balance_takes_the_worst_start_in_either_order(tmp_path, a_high, b_high, worst):
    code, figures = measure(tmp_path, "branch_balance",
                            [(".param a3_a_high=4.2 b5_b_high=6.3", f".param a3_a_high={a_high} b5_b_high={b_high}")])
    assert code == 0
    assert figures["balance_mv"] == pytest.approx(worst, abs=0.5)


def test_branch_balance_fails_on_a_missing_node(tmp_path):
    code, figures = measure(tmp_path, "branch_balance", [("vb6 b6 0", "vb6 b7 0")])
    assert code != 0
    assert "balance_mv" not in figures


def test_branch_balance_fails_with_a_start_missing(tmp_path):
    code, figures = measure(tmp_path, "branch_balance",
                            [("set balance_starts = ( symmetric a_high b_high )", "set balance_starts = ( symmetric a_high )")])
    assert code != 0
    assert "balance_mv" not in figures


# CLOCK DRIVER
# The case has 3 ns with both phases low before each rise of phase 1 and 8 ns
# before each rise of phase 2, 5.5 ns in the mean.

def test_clock_driver_known_answers(tmp_path):
    code, figures = measure(tmp_path, "clock_driver")
    assert code == 0
    assert figures["dead_before_ph1_ns"] == pytest.approx(3.0, abs=0.05)
    assert figures["dead_before_ph2_ns"] == pytest.approx(8.0, abs=0.05)
    assert figures["dead_time_ns"] == pytest.approx(5.5, abs=0.05)
    assert figures["overlap_ns"] == pytest.approx(0.0, abs=1e-6)


def test_clock_driver_edges_in_the_other_order(tmp_path):
    # 8 ns before phase 1 and 3 ns before phase 2.
    code, figures = measure(tmp_path, "clock_driver", [("rise1=4n width1=121.9n rise2=134n width2=116.9n",
                                                        "rise1=9n width1=116.9n rise2=129n width2=121.9n")])
    assert code == 0
    assert figures["dead_before_ph1_ns"] == pytest.approx(8.0, abs=0.05)
    assert figures["dead_before_ph2_ns"] == pytest.approx(3.0, abs=0.05)
    assert figures["dead_time_ns"] == pytest.approx(5.5, abs=0.05)


def test_clock_driver_overlap(tmp_path):
    # Phase 2 rises 5 ns before phase 1 falls, 2.5 ns a phase change.
    code, figures = measure(tmp_path, "clock_driver", [("rise2=134n width2=116.9n", "rise2=121n width2=129.9n")])
    assert code == 0
    assert figures["overlap_ns"] == pytest.approx(2.5, abs=0.05)
    assert figures["dead_before_ph1_ns"] == pytest.approx(3.0, abs=0.05)
    assert figures["dead_before_ph2_ns"] == pytest.approx(0.0, abs=0.05)


def test_clock_driver_stuck_phase_fails(tmp_path):
    code, figures = measure(tmp_path, "clock_driver", [("vph2 clock2 0 pulse(0 {supply} {rise2} 0.1n 0.1n {width2} {tclk})",
                                                        "vph2 clock2 0 0")])
    assert code != 0
    assert "dead_time_ns" not in figures


def test_clock_driver_missing_input_fails(tmp_path):
    code, figures = measure(tmp_path, "clock_driver", [("let clock = v(clock_node)\n", "")])
    assert code != 0
    assert "dead_time_ns" not in figures
