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
    assert parse_summary(case("bench_known.log"), "bench") == {"failures": (44, 2)}


def test_reset_summary_known_answer():
    # Unequal counts, so that swapped figures fail.
    assert parse_summary(case("reset_known.log"), "reset") == {"unknown_outputs": (3456, 1),
                                                                "wrong_values": (576, 2)}


def test_garbled_summary_fails():
    with pytest.raises(LogicError, match="unreadable summary"):
        parse_summary(case("bench_garbled.log"), "bench")


def test_missing_summary_fails():
    with pytest.raises(LogicError, match="no summary"):
        parse_summary(case("bench_missing.log"), "bench")


def test_summary_that_hides_a_miss_fails():
    with pytest.raises(LogicError, match="lists 1"):
        parse_summary(case("bench_miscount.log"), "bench")


def test_reset_summary_without_the_values_fails():
    with pytest.raises(LogicError, match="unreadable summary"):
        parse_summary(case("reset_values_missing.log"), "reset")


def test_garbled_reset_values_fail():
    with pytest.raises(LogicError, match="unreadable summary"):
        parse_summary(case("reset_values_garbled.log"), "reset")


def test_reset_summary_that_hides_a_wrong_value_fails():
    with pytest.raises(LogicError, match="0 wrong_values but the log lists 1"):
        parse_summary(case("reset_values_miscount.log"), "reset")


def test_summary_of_the_other_bench_fails():
    with pytest.raises(LogicError, match="unreadable summary"):
        parse_summary(case("reset_known.log"), "bench")


def test_zero_checks_fail():
    with pytest.raises(LogicError, match="no checks"):
        parse_summary("SUMMARY reset checks 0 unknown_outputs 0 value_checks 576 wrong_values 0\n", "reset")


def test_zero_value_checks_fail():
    with pytest.raises(LogicError, match="no value checks"):
        parse_summary("SUMMARY reset checks 3456 unknown_outputs 0 value_checks 0 wrong_values 0\n", "reset")


def test_two_summaries_fail():
    text = case("bench_known.log")
    with pytest.raises(LogicError, match="2 summary lines"):
        parse_summary(text + "SUMMARY bench checks 44 failures 2\n", "bench")


# RUNS

def test_bench_passes(tmp_path):
    checks, failures = simulate("bench", tmp_path)["failures"]
    assert failures == 0, (tmp_path / "seq_bench.log").read_text()
    assert checks >= 600


def test_reset_passes(tmp_path):
    result = simulate("reset", tmp_path)
    assert result["unknown_outputs"][1] == 0, (tmp_path / "seq_reset.log").read_text()
    assert result["wrong_values"][1] == 0, (tmp_path / "seq_reset.log").read_text()
    # 48 input states, 6 outputs, 12 samples and 2 of them in reset
    assert result["unknown_outputs"][0] == 48 * 12 * 6
    assert result["wrong_values"][0] == 48 * 2 * 6


def test_command_prints_the_figures(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic.main(["reset"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out == ["unknown_outputs = 0", "checks = 3456", "wrong_values = 0", "value_checks = 576"]


def test_unknown_bench_is_refused():
    assert logic.main(["model"]) == 2


def test_sampling_on_the_wrong_edge_is_caught(tmp_path):
    # CMP sampled on the rising edge makes HV_OK a whole period late when CMP
    # rises in the first half of a period.
    root = copy_tree(tmp_path / "root", [("rtl/hv_seq.sv", "always_ff @(negedge clk or negedge clear_n) begin\n"
                                          "    if (!clear_n) cmp_fall",
                                          "always_ff @(posedge clk or negedge clear_n) begin\n"
                                          "    if (!clear_n) cmp_fall")])
    checks, failures = simulate("bench", tmp_path / "run", root)["failures"]
    assert failures > 0
    assert "HV_OK rose" in (tmp_path / "run" / "seq_bench.log").read_text()


def test_slow_discharge_is_caught(tmp_path):
    # Twice the switch's resistance doubles the discharge time.
    root = copy_tree(tmp_path / "root", [("model/hv_discharge_model.sv", "current = gate ? hv / ON_RESISTANCE",
                                          "current = gate ? hv / (2.0 * ON_RESISTANCE)")])
    checks, failures = simulate("bench", tmp_path / "run", root)["failures"]
    assert failures > 0
    assert "expected under 1.0 V" in (tmp_path / "run" / "seq_bench.log").read_text()


def test_arming_on_the_comparator_off_is_caught(tmp_path):
    # A low sample taken before the comparator's enable arms the trip, so a
    # comparator that reads high from its enable raises the early-trip fault.
    root = copy_tree(tmp_path / "root", [("rtl/hv_seq.sv", "cmp_fall <= cmp | ~cmp_enable;", "cmp_fall <= cmp;")])
    checks, failures = simulate("bench", tmp_path / "run", root)["failures"]
    assert failures > 0
    assert "HV_OK or TIMEOUT raised before CMP was low" in (tmp_path / "run" / "seq_bench.log").read_text()


def test_trim_taken_while_enabled_is_caught(tmp_path):
    root = copy_tree(tmp_path / "root", [("rtl/hv_seq.sv", "else if (!enabled) raise <= code_raise;",
                                          "else raise <= code_raise;")])
    checks, failures = simulate("bench", tmp_path / "run", root)["failures"]
    assert failures > 0
    assert "FAIL TRIM change in regulation: raise" in (tmp_path / "run" / "seq_bench.log").read_text()


def test_register_without_reset_is_caught(tmp_path):
    root = copy_tree(tmp_path / "root", [(
        "rtl/hv_seq.sv", "      hv_ok      <= 1'b0;\n    end else begin", "    end else begin")])
    result = simulate("reset", tmp_path / "run", root)
    assert result["unknown_outputs"][1] > 0
    assert result["wrong_values"][1] > 0


@pytest.mark.parametrize("old, new, output", [
    ("if (!rst_n)        raise <= 3'b011;", "if (!rst_n)        raise <= 3'b111;", "raise is 111"),
    ("      discharge  <= 1'b1;\n      hv_ok      <= 1'b0;", "      discharge  <= 1'b0;\n      hv_ok      <= 1'b0;",
     "discharge is 0"),
])
def test_wrong_reset_value_is_caught(tmp_path, old, new, output):
    # Known but wrong, so only the second figure sees it.
    root = copy_tree(tmp_path / "root", [("rtl/hv_seq.sv", old, new)])
    result = simulate("reset", tmp_path / "run", root)
    assert result["unknown_outputs"][1] == 0
    assert result["wrong_values"][1] > 0
    assert output in (tmp_path / "run" / "seq_reset.log").read_text()


def test_compile_error_fails(tmp_path):
    root = copy_tree(tmp_path / "root", [("rtl/hv_seq.sv", "endmodule", "")])
    with pytest.raises(LogicError, match="iverilog failed"):
        simulate("bench", tmp_path / "run", root)


def test_missing_bench_fails(tmp_path):
    root = copy_tree(tmp_path / "root")
    (root / "tb" / "hv_seq_reset.sv").unlink()
    with pytest.raises(LogicError, match="no file"):
        simulate("reset", tmp_path / "run", root)
