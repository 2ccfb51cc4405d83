import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from decks.preset import preset_values
from decks.waveform import Waveforms
from measure import model, model_records
from measure.model import Conditions, ModelError, Point, figures, load_line, settled_hv, supply_line

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
NODES = list(preset_values(1.8, 10.0))

# Parameters near the typical corner's, rounded.
KNOWN = {
    "OPEN_VOLTAGE": 11.0, "OUTPUT_RESISTANCE": 0.53e6, "HEAVY_OPEN_VOLTAGE": 20.4,
    "HEAVY_OUTPUT_RESISTANCE": 2.04e6, "QUIESCENT_CURRENT": 15.7e-6, "CURRENT_GAIN": 5.5,
    "STORED_CAPACITANCE": 4.0e-12, "OFFSET": 0.0, "DELAY_NS": 47.0, "COMPARATOR_CURRENT": 1.5e-6,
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


def point(hv, out, supply):
    return Point(name="p", held=False, hv=hv, out=out, supply=supply, slope_mv_per_us=0.0, out_change=0.0, state={})


def test_parameters_take_each_line_from_its_points():
    light = [point(10.5, 1e-6, 16e-6), point(9.0, 3e-6, 28e-6)]
    heavy = [point(3.5, 8e-6, 64e-6), point(7.0, 6e-6, 54e-6)]
    passives = {"ratio": 0.17, "divider_resistance": 28e6, "divider_capacitance": 3.7e-12, "on_resistance": 7e3}
    comparator = {"threshold_mv": -1.5, "delay_ns": 47.0, "delay_fall_ns": 110.0, "on_current_ua": 1.5}
    values = model.parameters(light, heavy, passives, comparator)
    assert values["OPEN_VOLTAGE"] == pytest.approx(11.25)
    assert values["OUTPUT_RESISTANCE"] == pytest.approx(0.75e6)
    assert values["HEAVY_OUTPUT_RESISTANCE"] == pytest.approx(1.75e6)
    assert values["HEAVY_OPEN_VOLTAGE"] == pytest.approx(17.5)
    assert values["OFFSET"] == pytest.approx(-1.5e-3)
    assert values["COMPARATOR_CURRENT"] == pytest.approx(1.5e-6)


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
    assert "iload HV 0 2u" in load and "xdivider HV VTAP 0 hv_divider" in load
    assert ".ic v(xpump.s1)=" in load
    # Two windows of eight periods after a lead-in of eight periods
    assert "from=4000n to=6000n" in load and "tran 5n 6000n 0 1n" in load
    held = model.held_deck(7.0, preset, "/h", "/n", Path("/p"))
    assert "vhold HV 0 7" in held and "iload" not in held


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
    # The supply current while pumping is Iq + G Iout.
    time, supply = waves.time, -waves["i(vdd_macro)"]
    early = (time > 3e-6) & (time < 3.1e-6) & (supply > KNOWN["QUIESCENT_CURRENT"])
    assert np.all(supply[early] > KNOWN["QUIESCENT_CURRENT"] + KNOWN["CURRENT_GAIN"] * 7e-6)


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
                   model_hv_mean_v=7.00, transistor_hv_mean_v=mean)
              for vdd, mean in ((1.62, 7.02), (1.98, 7.05))]
    loads = [dict({name: 1.0 for name in model_records.LOAD_COLUMNS}, load_ua=load, regulating=int(load > 0))
             for load in (0.0, 1.0)]
    writes = [dict({name: 1.0 for name in model_records.TRAIN_COLUMNS}, write=write, regulating=1)
              for write in (1, 2)]
    run = {"command": "signoff sim x", "seconds": 600.0, "status": 0, "folder": "build/model_records/supply"}
    text = model_records.readme(supply, loads, writes, run, "The runs were made on commit abc.")
    assert "mean lies 20 to 50 mV below" in text
    assert "At 0 uA the divider" in text
    assert "`signoff sim x`, which took 10 minutes and exited with status 0" in text
    assert "The runs were made on commit abc." in text
