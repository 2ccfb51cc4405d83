import importlib.util
import shutil
from pathlib import Path

import pytest

from decks.waveform import MeasureError, Waveforms
from measure import gate_window

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "gate_window"
VDD = 1.8


def case(name):
    return Waveforms.read(CASES / f"{name}.dat", gate_window.COLUMNS)


def runs(rise, fall, far):
    return [("rise", case(rise), 1), ("fall", case(fall), 1), ("far", case(far), 1)]


# CASES ARE CURRENT

def test_cases_match_their_generator(tmp_path):
    spec = importlib.util.spec_from_file_location("write_cases", CASES / "write_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    module.write(tmp_path)
    for name in module.CASES:
        assert (tmp_path / f"{name}.dat").read_text() == (CASES / f"{name}.dat").read_text()


# KNOWN WAVEFORM
# Half period 50 ns. CLKP's late pulse is high 38 ns, its shortest low 50 ns.

def test_known_shortest_pulses():
    values = gate_window.run_figures(case("known"), VDD, 1)
    assert values["clkp_shortest_high_pct"] == pytest.approx(76.0, abs=0.01)
    assert values["clkp_shortest_low_pct"] == pytest.approx(100.0, abs=0.01)
    assert values["ph1_shortest_high_pct"] == pytest.approx(72.0, abs=0.01)
    assert values["ph1b_shortest_high_pct"] == pytest.approx(68.0, abs=0.01)
    assert values["ph1_shortest_low_pct"] == pytest.approx(104.0, abs=0.01)
    assert values["ph2_shortest_high_pct"] == pytest.approx(95.0, abs=0.01)
    assert values["ph2_shortest_low_pct"] == pytest.approx(81.0, abs=0.01)


def test_known_settling_and_offsets():
    values = gate_window.run_figures(case("known"), VDD, 1)
    assert values["clkp_settle_ns"] == pytest.approx(12.5, abs=0.001)
    assert values["offset_first_ps"] == pytest.approx(-20.0, abs=0.1)
    assert values["offset_last_ps"] == pytest.approx(30.0, abs=0.1)
    assert values["phase_overlaps"] == 0
    assert values["steps"] == 2


def test_known_through_all_runs():
    values = gate_window.figures(runs("known", "known", "known"), VDD)
    assert values["phase_shortest_high_pct"] == pytest.approx(68.0, abs=0.01)
    assert values["phase_shortest_low_pct"] == pytest.approx(81.0, abs=0.01)
    assert values["far_nearest_ns"] == pytest.approx(0.02, abs=1e-4)
    assert values["steps"] == 6


# OVERLAP
# PH2 late against PH1 and PH1B, PH2B early against PH1 alone.

def test_overlaps_counted_by_pair():
    assert gate_window.run_figures(case("overlap"), VDD, 1)["phase_overlaps"] == 3
    assert gate_window.figures(runs("overlap", "known", "overlap"), VDD)["phase_overlaps"] == 6


# WORST IN EITHER ORDER

def test_latest_edge_first_or_second_in_a_run():
    for name in ("late_first", "late_second"):
        values = gate_window.run_figures(case(name), VDD, 1)
        assert values["clkp_settle_ns"] == pytest.approx(12.5, abs=0.001)
        assert values["clkp_shortest_high_pct"] == pytest.approx(76.0, abs=0.01)


def test_worst_run_first_or_second():
    for order in (("known", "mild"), ("mild", "known")):
        values = gate_window.figures(runs(*order, "mild"), VDD)
        assert values["clkp_settle_ns"] == pytest.approx(12.5, abs=0.001)
        assert values["clkp_shortest_high_pct"] == pytest.approx(76.0, abs=0.01)
        assert values["far_clkp_settle_ns"] == pytest.approx(5.0, abs=0.001)
        assert values["clkp_settle_added_ps"] == pytest.approx(7500.0, abs=1)


def test_added_settling_is_negative_when_far_is_later():
    values = gate_window.figures(runs("mild", "mild", "known"), VDD)
    assert values["clkp_settle_ns"] == pytest.approx(12.5, abs=0.001)
    assert values["clkp_settle_added_ps"] == pytest.approx(-7500.0, abs=1)


# INPUTS THAT MUST FAIL

def test_wrong_count_of_cmp_pulses_fails():
    with pytest.raises(MeasureError, match="CMP rises 1"):
        gate_window.run_figures(case("known"), VDD, 41)


def test_stuck_clock_fails():
    with pytest.raises(MeasureError, match="CLKP has no complete"):
        gate_window.run_figures(case("stuck"), VDD, 1)


def test_garbled_and_missing_column_fail():
    with pytest.raises(MeasureError, match="not a number"):
        case("garbled")
    with pytest.raises(MeasureError, match="no column v\\(ph2b\\)"):
        case("missing_column")


def test_missing_far_run_fails():
    with pytest.raises(MeasureError, match="far run"):
        gate_window.figures([("rise", case("known"), 1), ("fall", case("known"), 1)], VDD)


# COMMAND

def run_folder(tmp_path, names):
    for run, name in names.items():
        shutil.copy(CASES / f"{name}.dat", gate_window.run_file(tmp_path, run))
    return tmp_path


def test_command_prints_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(gate_window, "RUNS", {"rise": 1, "fall": 1, "far": 1})
    folder = run_folder(tmp_path, {"rise": "known", "fall": "mild", "far": "mild"})
    assert gate_window.main(["--dir", str(folder), "--vdd", "1.8"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["clkp_settle_ns"]) == pytest.approx(12.5, abs=0.001)
    assert float(printed["phase_overlaps"]) == 0


def test_command_fails_on_a_missing_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(gate_window, "RUNS", {"rise": 1, "fall": 1, "far": 1})
    folder = run_folder(tmp_path, {"rise": "known", "fall": "known"})
    assert gate_window.main(["--dir", str(folder), "--vdd", "1.8"]) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert "no waveform file" in captured.err


def test_command_fails_on_a_garbled_run(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(gate_window, "RUNS", {"rise": 1, "fall": 1, "far": 1})
    folder = run_folder(tmp_path, {"rise": "known", "fall": "garbled", "far": "known"})
    assert gate_window.main(["--dir", str(folder), "--vdd", "1.8"]) == 1
    assert capsys.readouterr().out == ""


def test_command_needs_folder_and_vdd(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert gate_window.main([]) == 2
