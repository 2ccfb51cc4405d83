import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from decks.preset import preset_values
from decks.waveform import MeasureError, Waveforms
from measure import model, model_records
from measure.model import (Conditions, Extraction, ModelError, Point, Results, Step, figures, load_line,
                           pump_current, relative_error_pct, settled_hv, supply_line)

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
NODES = list(preset_values(1.8, 10.0))

# Figures of the step log in the cases, a run at tt
STEP_LOG = {"out_start_a": 6.59062e-6, "out_low_a": 6.81522e-6, "out_high_a": 6.59125e-6}

# Parameters near the typical corner's, rounded.
KNOWN = {
    "OPEN_VOLTAGE": 11.0, "OUTPUT_RESISTANCE": 0.53e6, "HEAVY_OPEN_VOLTAGE": 20.4,
    "HEAVY_OUTPUT_RESISTANCE": 2.04e6, "QUIESCENT_CURRENT": 15.7e-6, "CURRENT_GAIN": 5.5,
    "HEAVY_QUIESCENT_CURRENT": 14.8e-6, "HEAVY_CURRENT_GAIN": 6.0,
    "STORED_CAPACITANCE": 3.2e-12, "IDLE_CAPACITANCE": 0.25e-12, "OFFSET": 0.0, "DELAY_NS": 47.0, "DELAY_FALL_NS": 110.0,
    "COMPARATOR_CURRENT": 1.5e-6, "GATE_CURRENT": 0.2e-6,
    "RATIO": 0.1717, "DIVIDER_RESISTANCE": 27.9e6, "DIVIDER_CAPACITANCE": 3.7e-12, "ON_RESISTANCE": 7.0e3,
}
TYPICAL = Conditions(vdd=1.8, vref=1.2, iload=1e-6, cload=10e-12)


# LOAD-LINE ARITHMETIC

def test_load_line_known_answer():
    # 1.5 V apart over 2 uA is 0.75 MOhm, and 10.5 V + 1 uA x 0.75 MOhm is 11.25 V.
    voc, rout = load_line(10.5, 1e-6, 9.0, 3e-6)
    assert rout == pytest.approx(0.75e6)
    assert voc == pytest.approx(11.25)
    assert load_line(9.0, 3e-6, 10.5, 1e-6) == pytest.approx((voc, rout))


def test_load_line_with_swapped_voltages_fails():
    with pytest.raises(ModelError, match="rises"):
        load_line(9.0, 1e-6, 10.5, 3e-6)
    with pytest.raises(ModelError, match="same output current"):
        load_line(10.5, 1e-6, 9.0, 1e-6)


def test_supply_line_known_answer():
    quiescent, gain = supply_line(1e-6, 16e-6, 3e-6, 28e-6)
    assert gain == pytest.approx(6.0)
    assert quiescent == pytest.approx(10e-6)
    assert supply_line(3e-6, 28e-6, 1e-6, 16e-6) == pytest.approx((quiescent, gain))
    with pytest.raises(ModelError, match="falls"):
        supply_line(1e-6, 28e-6, 3e-6, 16e-6)


def test_settled_output_meets_the_line():
    # 11.25 V behind 0.75 MOhm into 1 uA and 15 MOhm: 10.0 V draws 1.67 uA.
    assert settled_hv(11.25, 0.75e6, 1e-6, 15e6) == pytest.approx(10.0)


def test_pump_current_takes_the_lower_line_and_its_supply():
    # Light line 11 V behind 0.5 MOhm, heavy line 20 V behind 2 MOhm: they
    # cross at 8 V, where both give 6 uA. The light supply is 10 uA + 5 Iout,
    # the heavy one 20 uA + 4 Iout.
    values = {"OPEN_VOLTAGE": 11.0, "OUTPUT_RESISTANCE": 0.5e6, "HEAVY_OPEN_VOLTAGE": 20.0,
              "HEAVY_OUTPUT_RESISTANCE": 2.0e6, "QUIESCENT_CURRENT": 10e-6, "CURRENT_GAIN": 5.0,
              "HEAVY_QUIESCENT_CURRENT": 20e-6, "HEAVY_CURRENT_GAIN": 4.0}
    assert pump_current(values, 5.0) == pytest.approx((7.5e-6, 50e-6))
    assert pump_current(values, 10.0) == pytest.approx((2.0e-6, 20e-6))
    swapped = dict(values, OPEN_VOLTAGE=20.0, OUTPUT_RESISTANCE=2.0e6, HEAVY_OPEN_VOLTAGE=11.0,
                   HEAVY_OUTPUT_RESISTANCE=0.5e6)
    assert pump_current(swapped, 5.0) == pytest.approx((7.5e-6, 47.5e-6))
    assert pump_current(swapped, 10.0) == pytest.approx((2.0e-6, 28e-6))
    assert pump_current(values, 12.0) == pytest.approx((0.0, 10e-6))


def test_relative_error_keeps_its_sign():
    assert relative_error_pct(90.0, 120.0, "ripple") == pytest.approx(-25.0)
    assert relative_error_pct(120.0, 90.0, "ripple") == pytest.approx(100 / 3)
    with pytest.raises(ModelError, match="ripple"):
        relative_error_pct(90.0, 0.0, "ripple")


def test_parameter_figures_in_their_units():
    values = dict(KNOWN, OUTPUT_RESISTANCE=0.75e6, QUIESCENT_CURRENT=10e-6, OFFSET=-1.5e-3)
    printed = model.parameter_figures(values)
    assert printed["output_resistance_mohm"] == pytest.approx(0.75)
    assert printed["heavy_output_resistance_mohm"] == pytest.approx(2.04)
    assert printed["quiescent_ua"] == pytest.approx(10.0)
    assert printed["offset_mv"] == pytest.approx(-1.5)
    assert printed["comparator_ua"] == pytest.approx(1.5)
    assert printed["divider_capacitance_pf"] == pytest.approx(3.7)
    assert printed["discharge_kohm"] == pytest.approx(7.0)
    assert printed["stored_capacitance_pf"] == pytest.approx(3.2)
    assert printed["delay_ns"] == pytest.approx(47.0) and printed["delay_fall_ns"] == pytest.approx(110.0)


def point(hv, out, supply):
    return Point(name="p", held=False, hv=hv, out=out, supply=supply, slope_mv_per_us=0.0, out_change=0.0, state={})


# STORED CAPACITANCE
# Twenty microseconds a part, 0.6 V steps: 120 nA of extra mean current over
# a part is 4 pF.

def step(**changes):
    settings = dict(running=True, start=6.6e-6, low=6.8e-6, low_before=6.8002e-6, high=6.6e-6,
                    high_before=6.6001e-6, mean_down=6.92e-6, mean_up=6.54e-6)
    return Step(**(settings | changes))


def stopped(**changes):
    # 0.3 pF down and 0.15 pF up, the current back near zero
    settings = dict(running=False, start=0.0, low=1e-11, low_before=1e-11, high=0.0, high_before=0.0,
                    mean_down=9.01e-9, mean_up=-4.5e-9)
    return Step(**(settings | changes))


def test_step_capacitance_known_answer():
    found = step().check()
    assert model.STEP_CYCLES * model.CLOCK_NS == pytest.approx(20000.0) and model.STEP_V == pytest.approx(0.6)
    assert found.down_capacitance == pytest.approx(4.0e-12)
    assert found.up_capacitance == pytest.approx(2.0e-12)
    idle = stopped().check(reference=2.0e-12)
    assert idle.down_capacitance == pytest.approx(0.3e-12) and idle.up_capacitance == pytest.approx(0.15e-12)


def test_each_capacitance_takes_its_direction():
    # Stored from the running pump's step up, idle from the stopped pump's
    # step down, in both orders of size.
    assert model.step_capacitances(step(), stopped()) == pytest.approx((2.0e-12, 0.3e-12))
    assert model.step_capacitances(step(mean_down=6.86e-6, mean_up=6.48e-6), stopped()) == pytest.approx(
        (4.0e-12, 0.3e-12))
    with pytest.raises(ModelError, match="not less"):
        model.step_capacitances(step(), stopped(mean_down=80e-9))


@pytest.mark.parametrize("changes, message", [
    # The current falls where it should rise: swapped steps or a swapped sign.
    ({"low": 6.4e-6, "low_before": 6.4e-6, "mean_down": 6.46e-6}, "does not rise"),
    ({"high": 6.9e-6, "high_before": 6.9e-6}, "does not rise"),
    # 3 nA and 2 nA between the last windows are 60 and 40 fC over the part,
    # against 2 % of the 2.4 pC (down) and 1.2 pC (up) of the steps.
    ({"low_before": 6.803e-6}, "lower level .* still moves"),
    ({"high_before": 6.598e-6}, "upper level .* still moves"),
    # Less charge than the settled current would carry
    ({"mean_down": 6.75e-6}, "step down"),
    ({"mean_up": 6.62e-6}, "step up"),
])
def test_step_refuses_unsettled_or_reversed_runs(changes, message):
    with pytest.raises(ModelError, match=message):
        step(**changes).check()


def test_stopped_step_settles_against_the_running_capacitance():
    # 0.2 nA of drift is 4 fC over the part: too much for the stopped step's
    # own 180 fC, well inside 2 % of 2 pF at 0.6 V.
    drifting = stopped(low_before=2.1e-10)
    with pytest.raises(ModelError, match="clock stopped, after the step to the lower level"):
        drifting.check()
    assert drifting.check(reference=2.0e-12) is drifting
    # A stopped pump need not draw more current at the lower level.
    assert stopped(low=-1e-11, low_before=-1e-11, mean_down=4.58e-9).check(reference=2.0e-12)
    # Its step back up is printed, not judged: the stopped stages' leakage
    # may leave it below zero, as at 1.89 V at tt.
    leaking = stopped(high=-4.6e-9, high_before=-3.6e-9, mean_up=-2.2e-9).check(reference=3.4e-12)
    assert leaking.up_capacitance == pytest.approx(-0.08e-12)
    with pytest.raises(ModelError, match="step down with the clock stopped"):
        stopped(mean_down=-1e-9).check(reference=3.4e-12)


def test_step_read_from_the_log():
    found = model.read_step((CASES / "step.log").read_text(), True)
    assert found.start == pytest.approx(STEP_LOG["out_start_a"])
    assert found.low == pytest.approx(STEP_LOG["out_low_a"]) and found.high == pytest.approx(STEP_LOG["out_high_a"])
    # 45.2 nA more over 20 us, for 0.6 V, and 50.1 nA less
    assert found.down_capacitance == pytest.approx(1.5075e-12, rel=1e-3)
    assert found.up_capacitance == pytest.approx(1.671e-12, rel=1e-3)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("out_down_a = ", "out_down_a = x"), "not a number"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("out_up_a")), "out_up_a"),
])
def test_bad_step_log_fails(edit, message):
    with pytest.raises(ModelError, match=message):
        model.read_step(edit((CASES / "step.log").read_text()), True)


def test_step_deck_steps_down_and_back_on_whole_periods():
    preset = preset_values(1.8, 7.0)
    text = model.step_deck(7.0, preset, "/h", "/n", root=Path("/p"))
    assert "vhold HV 0 pwl(0 7 4000n 7 4002n 6.4 24000n 6.4 24002n 7)" in text
    assert "tran 5n 44000n 0 1n" in text
    assert "meas tran out_start avg i(vsense) from=2000n to=4000n" in text
    assert "meas tran out_low avg i(vsense) from=22000n to=24000n" in text
    assert "meas tran out_low_before avg i(vsense) from=20000n to=22000n" in text
    assert "meas tran out_high avg i(vsense) from=42000n to=44000n" in text
    assert "meas tran out_down avg i(vsense) from=4000n to=24000n" in text
    assert "meas tran out_up avg i(vsense) from=24000n to=44000n" in text
    assert " integ " not in text
    assert ".ic v(xpump.s1)=" in text
    assert "vclk clock_source 0 pulse(0 {vdd} 0 2n 2n 123n 250n)" in text
    held = model.step_deck(7.0, preset, "/h", "/n", running=False, root=Path("/p"))
    assert "vclk clock_source 0 0\n" in held and "clock held low" in held.splitlines()[0]


def test_parameters_take_each_line_from_its_points():
    light = [point(10.5, 1e-6, 16e-6), point(9.0, 3e-6, 28e-6)]
    heavy = [point(3.5, 8e-6, 64e-6), point(7.0, 6e-6, 54e-6)]
    passives = {"ratio": 0.17, "divider_resistance": 28e6, "divider_capacitance": 3.7e-12, "on_resistance": 7e3}
    comparator = {"threshold_mv": -1.5, "delay_ns": 47.0, "delay_fall_ns": 110.0, "on_current_ua": 1.5}
    values = model.parameters(light, heavy, (step(), stopped()), passives, comparator, {"gate_current": 0.2e-6})
    assert values["OPEN_VOLTAGE"] == pytest.approx(11.25)
    assert values["OUTPUT_RESISTANCE"] == pytest.approx(0.75e6)
    assert values["HEAVY_OUTPUT_RESISTANCE"] == pytest.approx(1.75e6)
    assert values["HEAVY_OPEN_VOLTAGE"] == pytest.approx(17.5)
    assert values["OFFSET"] == pytest.approx(-1.5e-3)
    assert values["COMPARATOR_CURRENT"] == pytest.approx(1.5e-6)
    assert values["GATE_CURRENT"] == pytest.approx(0.2e-6)
    assert values["STORED_CAPACITANCE"] == pytest.approx(2.0e-12)
    assert values["IDLE_CAPACITANCE"] == pytest.approx(0.3e-12)
    # 10 uA less supply for 2 uA more output on the heavy line
    assert values["HEAVY_CURRENT_GAIN"] == pytest.approx(5.0)
    assert values["HEAVY_QUIESCENT_CURRENT"] == pytest.approx(24e-6)
    assert values["CURRENT_GAIN"] == pytest.approx(6.0) and values["QUIESCENT_CURRENT"] == pytest.approx(10e-6)
    assert values["DELAY_NS"] == pytest.approx(47.0) and values["DELAY_FALL_NS"] == pytest.approx(110.0)


def test_report_compares_model_and_transistors():
    values = dict(KNOWN, OPEN_VOLTAGE=11.0, OUTPUT_RESISTANCE=0.5e6, HEAVY_OPEN_VOLTAGE=20.0,
                  HEAVY_OUTPUT_RESISTANCE=2.0e6, HEAVY_QUIESCENT_CURRENT=20e-6, HEAVY_CURRENT_GAIN=4.0)
    # At 5 V the heavy line gives 7.5 uA against 8 uA held, and 50 uA of
    # supply against 60 uA.
    check = Point(name="check", held=True, hv=5.0, out=8.0e-6, supply=60e-6, slope_mv_per_us=0.0, out_change=0.0,
                  state={})
    extraction = Extraction(values, [point(10.5, 1e-6, 16e-6), point(9.0, 3e-6, 28e-6)],
                            [point(3.5, 8e-6, 64e-6), point(7.0, 6e-6, 54e-6)], check, (step(), stopped()))
    model_figures = {"hv_mean_v": 7.00, "ripple_mv": 90.0, "wakeup_us": 19.8, "hv_ok_us": 20.0, "power_uw": 19.0,
                     "burst_power_uw": 19.5, "regulating": 1}
    transistor = {"hv_mean_v": 7.04, "ripple_mv": 120.0, "wakeup_us": 18.0, "hv_ok_us": 19.5, "power_uw": 20.0,
                  "burst_power_uw": 20.0, "regulating": 1}
    lines = model.report(Results(extraction, transistor, model_figures))
    assert lines["hv_mean_error_v"] == pytest.approx(0.04)
    assert lines["ripple_error_pct"] == pytest.approx(-25.0)
    assert lines["wakeup_error_pct"] == pytest.approx(10.0)
    assert lines["power_error_pct"] == pytest.approx(-2.5)
    assert lines["window_power_error_pct"] == pytest.approx(-5.0)
    assert lines["check_model_ua"] == pytest.approx(7.5)
    assert lines["check_error_pct"] == pytest.approx(-6.25)
    assert lines["check_supply_error_pct"] == pytest.approx(-100 / 6)
    assert lines["step_running_down_pf"] == pytest.approx(4.0) and lines["step_running_up_pf"] == pytest.approx(2.0)
    assert lines["step_stopped_down_pf"] == pytest.approx(0.3)
    assert lines["stored_capacitance_pf"] == pytest.approx(3.2) and lines["idle_capacitance_pf"] == pytest.approx(0.25)
    assert lines["held2_hv_v"] == pytest.approx(7.0) and "held3_hv_v" not in lines


# SIMULATOR OUTPUT

def test_load_point_read_from_the_log():
    found = model.read_point((CASES / "load_point.log").read_text(), "load", False, NODES)
    assert found.hv == pytest.approx(10.5141)
    assert found.out == pytest.approx(0.851832e-6)
    assert found.supply == pytest.approx(20.4633e-6)
    # 2.9 mV down over a 2 us window
    assert found.slope_mv_per_us == pytest.approx((10.5141 - 10.517) * 1e3 / 2.0)
    assert found.settled
    assert found.state["xpump.b6m"] == pytest.approx(5.28268)


def test_settling_limits():
    moving = Point(name="p", held=False, hv=10.0, out=1e-6, supply=2e-5, slope_mv_per_us=-15.0,
                   out_change=0.0, state={})
    assert not moving.settled
    held = Point(name="p", held=True, hv=3.5, out=8e-6, supply=6e-5, slope_mv_per_us=0.0,
                 out_change=0.1e-6, state={})
    assert not held.settled
    held.out_change = -0.05e-6
    assert held.settled


@pytest.mark.parametrize("case, message", [
    ("load_point_garbled.log", "not a number"),
    ("load_point_missing.log", "supply_last_a"),
    ("load_point_reversed.log", "no current"),
])
def test_bad_load_point_log_fails(case, message):
    with pytest.raises(ModelError, match=message):
        model.read_point((CASES / case).read_text(), "load", False, NODES)


def test_figures_refuse_nan_and_contradiction():
    with pytest.raises(ModelError, match="not finite"):
        figures("delay_ns = nan\n", ["delay_ns"])
    with pytest.raises(ModelError, match="twice"):
        figures("delay_ns = 40\ndelay_ns = 50\n", ["delay_ns"])


def test_error_line_fails_the_log():
    with pytest.raises(ModelError, match="Timestep too small"):
        model.check_log("Doing analysis\ndoAnalyses: TRAN:  Timestep too small\n", "run.log")


def test_failed_ngspice_run_fails(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    deck = "failing run\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nquit 1\n.endc\n.end\n"
    with pytest.raises(ModelError, match="exited with 1"):
        model.run_ngspice(tmp_path, "failing", deck)


def skip_waves(period_us=1.3, baseline=2e-6, pulse=50e-6):
    # Regulation from HV_OK at 20 us: a one-pulse burst every period_us, the
    # supply at pulse for the 250 ns of each pulse and at baseline between.
    step, clock = 5e-9, 250e-9
    time = np.arange(0, 60e-6, step)
    phase = np.mod(time - 20e-6, period_us * 1e-6)
    in_burst = (time > 20e-6) & (phase < clock / 2)
    supply = np.where((time > 20e-6) & (phase < clock), pulse, baseline)
    return Waveforms({
        "time": time, "v(en)": np.where((time > 0.5e-6) & (time < 50e-6), 1.8, 0.0),
        "v(clk)": np.where(np.mod(time, clock) < clock / 2, 1.8, 0.0),
        "v(hv_ok)": np.where((time > 19.9e-6) & (time < 50e-6), 1.8, 0.0),
        "v(xtop.clkp)": np.where(in_burst, 1.8, 0.0), "i(vdd_macro)": -supply,
    })


@pytest.mark.parametrize("period_us", [1.3, 1.45, 2.1])
def test_burst_power_over_whole_skip_cycles(period_us):
    # 2 uA plus 48 uA for 250 ns of every period, at 1.8 V, whatever the
    # count of bursts in the 20 us window.
    expected = 1.8 * (2e-6 + 48e-6 * 0.25 / period_us)
    assert model.burst_power(skip_waves(period_us), 1.8) == pytest.approx(expected, rel=5e-3)
    doubled = model.burst_power(skip_waves(period_us, pulse=98e-6), 1.8)
    assert doubled == pytest.approx(1.8 * (2e-6 + 96e-6 * 0.25 / period_us), rel=5e-3)


def test_burst_power_needs_bursts():
    with pytest.raises(MeasureError, match="fewer than three"):
        model.burst_power(skip_waves(9.0), 1.8)
    waves = skip_waves()
    del waves.columns["v(xtop.clkp)"]
    with pytest.raises(MeasureError, match="clkp"):
        model.burst_power(waves, 1.8)


def test_missing_or_garbled_model_waveforms_fail(tmp_path):
    with pytest.raises(ModelError, match="no waveform file"):
        model.measured(tmp_path / "model_cycle.dat", 1.8)
    garbled = tmp_path / "garbled.dat"
    garbled.write_text(" ".join(model.cycle.COLUMNS) + "\n0 0 0 0 0 0 0 0\n1e-9 0 0 x 0 0 0 0\n")
    with pytest.raises(ModelError, match="not a number"):
        model.measured(garbled, 1.8)


# DECKS AND COMMAND

def test_bench_deck_takes_the_cells_from_the_netlist():
    bench = (ROOT / "tb" / "cycle.sp").read_text()
    text = model.bench_deck(bench, "/run/header.spice", "/run/cells.spice", Path("/project"))
    lines = text.splitlines()
    assert lines[0] == bench.splitlines()[0]
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    assert ".include /project/cells/hv_top.spice" in text
    assert "/project/build/rtl/hv_seq.vvp" in text
    assert "$ROOT" not in text
    comparator = model.bench_deck((ROOT / "tb" / "comparator.sp").read_text(), "/h", "/n", Path("/project"))
    assert "cells/hv_comp.spice" not in comparator


def test_load_and_held_decks():
    preset = preset_values(1.8, 10.0)
    load = model.load_deck(2.0, preset, "/h", "/n", Path("/p"))
    assert "iload HV 0 2u" in load and "xdivider HV VTAP VDDB VDDB 0 0 hv_divider" in load
    assert ".ic v(xpump.s1)=" in load
    # Two windows of eight periods after a lead-in of eight periods
    assert "from=4000n to=6000n" in load and "tran 5n 6000n 0 1n" in load
    held = model.held_deck(7.0, preset, "/h", "/n", Path("/p"))
    assert "vhold HV 0 7" in held and "iload" not in held


def divider_nets(deck):
    # Nets of the deck's divider instance by the subcircuit's port names
    ports = subcircuit_ports((ROOT / "cells" / "hv_divider.spice").read_text(), "hv_divider")
    words = next(line.split() for line in deck.splitlines() if line.startswith("xdivider "))
    assert words[-1] == "hv_divider" and len(words) == len(ports) + 2
    return dict(zip(ports, words[1:-1]))


def subcircuit_ports(text, name):
    words = next(line.split() for line in text.splitlines() if line.lower().startswith(f".subckt {name} "))
    return [word for word in words[2:] if "=" not in word]


def test_divider_decks_hold_code_00():
    # TRIM code 00 is RAISE1 and RAISE2 high and RAISE3 low.
    load = model.load_deck(2.0, preset_values(1.8, 10.0), "/h", "/n", Path("/p"))
    assert divider_nets(load) == {"HV": "HV", "VTAP": "VTAP", "RAISE1": "VDDB", "RAISE2": "VDDB", "RAISE3": "0",
                                  "VSS": "0"}
    assert "vdd_bench VDDB 0 {vdd}" in load
    passives = model.passives_deck("/h", "/n")
    assert divider_nets(passives) == {"HV": "HV", "VTAP": "VTAP", "RAISE1": "RAISE", "RAISE2": "RAISE", "RAISE3": "0",
                                      "VSS": "0"}
    assert "vraise RAISE 0 {vdd}" in passives


def test_comparator_model_delays_each_edge(tmp_path):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    compiled = tmp_path / "delays.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(CASES / "comparator_delays.sv"),
                    str(ROOT / "model" / "hv_comp_model.sv")], check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(compiled)], check=True, capture_output=True, text=True)
    edges = [(int(words[1]), float(words[3])) for words in (line.split() for line in done.stdout.splitlines())
             if words[:1] == ["cmp"]]
    # Rises 40 ns and falls 100 ns after the tap crosses. The dip at 4000 ns
    # is dropped, and the pulse at 6000 ns comes out 80 ns long.
    assert edges == [(0, 0.0), (1, 1040.0), (0, 2100.0), (1, 3040.0), (0, 5100.0), (1, 6040.0), (0, 6120.0)]


def test_command_without_its_settings_fails(tmp_path, monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert model.main() == 2
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    for name, value in (("VDD", "1.8"), ("VREF", "1.2"), ("ILOAD", "1e-06"), ("CLOAD", "1e-11")):
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    assert model.main() == 1
    assert "no file" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_CLOAD")
    assert model.main() == 1
    assert "SIGNOFF_CLOAD" in capsys.readouterr().err


# THE MODEL IN ICARUS

def run_model(folder, **changes):
    if shutil.which("iverilog") is None or shutil.which("vvp") is None:
        pytest.fail("Icarus Verilog is not installed")
    path = model.model_run(folder, dict(KNOWN, **changes), TYPICAL)
    return model.measured(path, TYPICAL.vdd), Waveforms.read(path, model.cycle.COLUMNS)


def test_model_regulates_at_the_trip_level(tmp_path):
    values = {}
    for offset in (0.02, -0.02):
        values[offset], _ = run_model(tmp_path / f"offset_{offset:+g}", OFFSET=offset)
        found = values[offset]
        target = (TYPICAL.vref + offset) / KNOWN["RATIO"]
        assert found["regulating"] == 1
        assert abs(found["hv_mean_v"] - target) < found["ripple_mv"] * 1e-3
        assert 20 < found["ripple_mv"] < 300
    # 40 mV at the tap is 233 mV at HV, in the sign of the offset.
    shift = values[0.02]["hv_mean_v"] - values[-0.02]["hv_mean_v"]
    assert shift == pytest.approx(0.04 / KNOWN["RATIO"], abs=0.03)


def test_model_wakes_up_on_the_heavy_line(tmp_path):
    found, waves = run_model(tmp_path)
    # Below the knee the heavy-load line drives load, divider and every
    # capacitance on HV, from the first pump edge two clock periods after EN.
    capacitance = TYPICAL.cload + KNOWN["STORED_CAPACITANCE"] + KNOWN["DIVIDER_CAPACITANCE"]
    conductance = 1 / KNOWN["HEAVY_OUTPUT_RESISTANCE"] + 1 / KNOWN["DIVIDER_RESISTANCE"]
    final = (KNOWN["HEAVY_OPEN_VOLTAGE"] / KNOWN["HEAVY_OUTPUT_RESISTANCE"] - TYPICAL.iload) / conductance
    expected = 0.5 + capacitance / conductance * 1e6 * math.log(final / (final - model.cycle.WAKE_LEVEL_V))
    assert found["wakeup_us"] == pytest.approx(expected, rel=0.05)
    # Below the knee the supply current while pumping is the heavy line's
    # Iq + G Iout, with Iout set at the last pump edge, plus the comparator's
    # and the clock gate's.
    time, supply, hv = waves.time, -waves["i(vdd_macro)"], waves["v(hv)"]
    early = (time > 3e-6) & (time < 3.1e-6)
    output = (KNOWN["HEAVY_OPEN_VOLTAGE"] - hv[early]) / KNOWN["HEAVY_OUTPUT_RESISTANCE"]
    expected = (KNOWN["HEAVY_QUIESCENT_CURRENT"] + KNOWN["HEAVY_CURRENT_GAIN"] * output + KNOWN["COMPARATOR_CURRENT"]
                + KNOWN["GATE_CURRENT"])
    assert supply[early] == pytest.approx(expected, rel=0.01)


# RECORDS

def test_records_read_back_the_printed_parameters():
    printed = model.parameter_figures(KNOWN)
    assert model_records.parameters_of(printed) == pytest.approx(KNOWN)


def test_records_refuse_a_bench_output_without_a_figure(tmp_path):
    log = tmp_path / "command.log"
    with pytest.raises(model_records.RecordError, match="no bench output"):
        model_records.read_command_log(log)
    log.write_text("\n".join(f"{name} = 1.0" for name in model_records.SUPPLY_COLUMNS[2:]) + "\n")
    with pytest.raises(model_records.RecordError, match=model_records.SUPPLY_COLUMNS[1]):
        model_records.read_command_log(log)


def test_records_cut_a_train_into_its_windows():
    time = np.arange(0, 3.0, 0.25)
    waves = Waveforms({"time": time, "v(hv)": time * 2})
    windows = list(model_records.slices(waves, 3, 1.0))
    assert [list(window.time) for window in windows] == [[0, 0.25, 0.5, 0.75], [1, 1.25, 1.5, 1.75],
                                                        [2, 2.25, 2.5, 2.75]]
    assert list(windows[1]["v(hv)"]) == [2, 2.5, 3, 3.5]


def test_records_readme_names_the_run_and_the_quiet_load():
    supply = [dict({name: 1.0 for name in model_records.SUPPLY_COLUMNS}, vdd_v=vdd,
                   model_hv_mean_v=7.00, transistor_hv_mean_v=mean, ripple_error_pct=ripple)
              for vdd, mean, ripple in ((1.62, 7.02, -12.0), (1.98, 6.95, 4.0))]
    loads = [dict({name: 1.0 for name in model_records.LOAD_COLUMNS}, load_ua=load, regulating=int(load > 0))
             for load in (0.0, 1.0)]
    writes = [dict({name: 1.0 for name in model_records.TRAIN_COLUMNS}, write=write, regulating=1)
              for write in (1, 2)]
    run = {"command": "signoff sim x", "seconds": 600.0, "status": 0, "folder": "build/model_records/supply"}
    text = model_records.readme(supply, loads, writes, run, "The runs were made on commit abc.")
    assert "mean differs from the transistors' by -20 to +50 mV" in text
    assert "its ripple by -12 to +4 %" in text
    assert "At 0 uA the divider" in text
    assert "`signoff sim x`, which took 10 minutes and exited with status 0" in text
    assert "The runs were made on commit abc." in text


# CLOCK GATE BETWEEN BURSTS

@pytest.mark.parametrize("text, message", [
    ("gate_current_a = 2.5e-07\nclkp_high_v = 1.2\n", "pump clock ran"),
    ("gate_current_a = -1e-09\nclkp_high_v = 0.001\n", "no current"),
    ("clkp_high_v = 0.001\n", "gate_current_a"),
    ("gate_current_a = x\nclkp_high_v = 0.001\n", "gate_current_a"),
])
def test_gate_run_rejects(monkeypatch, tmp_path, text, message):
    monkeypatch.setattr(model, "run_ngspice", lambda folder, name, deck: text)
    with pytest.raises(model.ModelError, match=message):
        model.run_gate(tmp_path, "header.spice", "netlist.spice", 1.8)


def test_gate_run_known_answer(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(model, "run_ngspice", lambda folder, name, deck: decks.append(deck) or
                        "gate_current_a = 2.5e-07\nclkp_high_v = 0.001\n")
    assert model.run_gate(tmp_path, "header.spice", "netlist.spice", 1.8) == {"gate_current": 2.5e-07}
    # The gate is closed by CMP and its clock runs from a kit buffer.
    assert "xbuffer_cmp VDDB 0 0 VDDB VDDB CMP" in decks[0]
    assert "xgate CLK CMP PUMP_ALLOW RST_N CLKP VDD 0 hv_clock_gate" in decks[0]
