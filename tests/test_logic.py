import shutil
from pathlib import Path

import pytest

from measure import logic
from measure.logic import LogicError, parse_summary, simulate

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "logic"


def case(name):
    return (CASES / name).read_text()


def copy_tree(target, changes=()):
    # The sequencer, model and benches in a scratch root. Each change is a
    # (file, old, new) of exact strings, so a change that no longer applies
    # fails here and not silently.
    for folder in ("rtl", "model", "tb"):
        shutil.copytree(ROOT / folder, target / folder)
    for name, old, new in changes:
        text = (target / name).read_text()
        assert old in text, old
        (target / name).write_text(text.replace(old, new))
    return target


# SUMMARY

def test_bench_summary_known_answer():
    assert parse_summary(case("bench_known.log"), "bench") == (44, 2)


def test_reset_summary_known_answer():
    assert parse_summary(case("reset_known.log"), "reset") == (720, 1)


def test_garbled_summary_fails():
    with pytest.raises(LogicError, match="unreadable summary"):
        parse_summary(case("bench_garbled.log"), "bench")


def test_missing_summary_fails():
    with pytest.raises(LogicError, match="no summary"):
        parse_summary(case("bench_missing.log"), "bench")


def test_summary_that_hides_a_miss_fails():
    with pytest.raises(LogicError, match="lists 1"):
        parse_summary(case("bench_miscount.log"), "bench")


def test_summary_of_the_other_bench_fails():
    with pytest.raises(LogicError, match="unreadable summary"):
        parse_summary(case("reset_known.log"), "bench")


def test_zero_checks_fail():
    with pytest.raises(LogicError, match="no checks"):
        parse_summary("SUMMARY reset checks 0 unknown_outputs 0\n", "reset")


def test_two_summaries_fail():
    text = case("bench_known.log")
    with pytest.raises(LogicError, match="2 summary lines"):
        parse_summary(text + "SUMMARY bench checks 44 failures 2\n", "bench")


# RUNS

def test_bench_passes(tmp_path):
    checks, failures = simulate("bench", tmp_path)
    assert failures == 0, (tmp_path / "seq_bench.log").read_text()
    assert checks >= 200


def test_reset_passes(tmp_path):
    checks, unknown = simulate("reset", tmp_path)
    assert unknown == 0, (tmp_path / "seq_reset.log").read_text()
    # 12 input states, 12 samples, 5 outputs
    assert checks == 12 * 12 * 5


def test_command_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["reset"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["unknown_outputs = 0", "checks = 720"]


def test_unknown_bench_is_refused():
    assert logic.main(["model"]) == 2


def test_sampling_on_the_wrong_edge_is_caught(tmp_path):
    # CMP sampled on the rising edge makes HV_OK a whole period late when CMP
    # rises in the first half of a period.
    root = copy_tree(tmp_path / "root", [("rtl/hv_seq.sv", "always_ff @(negedge clk or negedge clear_n)",
                                          "always_ff @(posedge clk or negedge clear_n)")])
    checks, failures = simulate("bench", tmp_path / "run", root)
    assert failures > 0
    assert "HV_OK rose" in (tmp_path / "run" / "seq_bench.log").read_text()


def test_slow_discharge_is_caught(tmp_path):
    # Twice the switch's resistance doubles the discharge time.
    root = copy_tree(tmp_path / "root", [("model/hv_discharge_model.sv", "current = gate ? hv / ON_RESISTANCE",
                                          "current = gate ? hv / (2.0 * ON_RESISTANCE)")])
    checks, failures = simulate("bench", tmp_path / "run", root)
    assert failures > 0
    assert "expected under 1.0 V" in (tmp_path / "run" / "seq_bench.log").read_text()


def test_register_without_reset_is_caught(tmp_path):
    root = copy_tree(tmp_path / "root", [(
        "rtl/hv_seq.sv", "      timeout     <= 1'b0;\n    end else begin", "    end else begin")])
    checks, unknown = simulate("reset", tmp_path / "run", root)
    assert unknown > 0


def test_compile_error_fails(tmp_path):
    root = copy_tree(tmp_path / "root", [("rtl/hv_seq.sv", "endmodule", "")])
    with pytest.raises(LogicError, match="iverilog failed"):
        simulate("bench", tmp_path / "run", root)


def test_missing_bench_fails(tmp_path):
    root = copy_tree(tmp_path / "root")
    (root / "tb" / "hv_seq_reset.sv").unlink()
    with pytest.raises(LogicError, match="no file"):
        simulate("reset", tmp_path / "run", root)
