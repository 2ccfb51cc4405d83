import re
import sys
from pathlib import Path

import pytest

from crossings import readme
from crossings.run import simulate
from crossings.table import Run, TableError, check_bias_corners, load, parse, result_table, results
from crossings.view import ViewError, bias_view, scale

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"


def case(name):
    return (CASES / name).read_text()


def item():
    return {"name": "config", "path": str(CASES / "config.toml"), "config": load(CASES / "config.toml")}


# TABLE

def test_parse_reads_every_cell():
    rows = parse(case("cold.md"))
    assert [row["Worst"] for row in rows] == ["64.481", "25.5"]
    assert rows[1]["Status"] == "missed on the schematic"
    assert rows[0]["Where"] == "cold"


@pytest.mark.parametrize("name", ["short_row.md", "wrong_header.md"])
def test_garbled_table_fails(name):
    with pytest.raises(TableError):
        parse(case(name))


def test_empty_table_fails():
    with pytest.raises(TableError):
        parse("")


def test_results_by_row_name():
    found = results(item()["config"], "cold", case("cold.md"))
    assert found["comparator_delay"] == {"limit": "at most 100", "value": "64.481 ns",
                                         "status": "met on the schematic"}
    assert found["comparator_off"]["status"] == "missed on the schematic"


def test_row_missing_from_table_fails():
    with pytest.raises(TableError):
        results(item()["config"], "cold", case("missing_row.md"))


def test_table_of_another_corner_fails():
    with pytest.raises(TableError):
        results(item()["config"], "hot", case("cold.md"))


def test_unmeasured_row_keeps_its_status():
    found = results(item()["config"], "hot", case("hot_not_measured.md"))
    assert found["comparator_delay"] == {"limit": "at most 100", "value": "", "status": "not measured"}
    assert found["comparator_off"]["value"] == "4.344 nA"


def test_result_table_marks_a_corner_without_run():
    config = item()["config"]
    text = result_table(config, {"cold": results(config, "cold", case("cold.md"))})
    line = next(line for line in text.splitlines() if "comparator_off" in line)
    assert line == "| comparator | comparator_off | at most 20 | 25.5 nA, missed on the schematic | no run |"


def test_summary_lists_misses_and_failures():
    entry = item()
    config = entry["config"]
    found = {"config": {"cold": results(config, "cold", case("cold.md")),
                        "hot": results(config, "hot", case("hot_not_measured.md"))}}
    runs = [Run("config", "cold", "signoff sim", 10, 1, "cold.log"), Run("config", "hot", "signoff sim", 10, 1, "hot.log")]
    text = "\n".join(readme.summary(entry, {"name": "config", "config": {"corner": []}}, found, runs, {}))
    assert "- comparator_off at cold (config): 25.5 nA, limit at most 20." in text
    assert "- comparator_delay at hot (config): not measured." in text
    assert "comparator_delay at cold" not in text
    assert "exit status" not in text


def test_summary_fails_a_run_that_exits_without_a_miss():
    entry = item()
    config = entry["config"]
    met = case("hot_not_measured.md").replace("|  | ns |  |  |  | not measured |",
                                              "| 42.258 | ns | hot | 42.258 | 42.258 | met on the schematic |")
    found = {"config": {"hot": results(config, "hot", met)}}
    runs = [Run("config", "hot", "signoff sim", 10, 2, "hot.log")]
    text = "\n".join(readme.summary(entry, {"name": "config", "config": {"corner": []}}, found, runs, {}))
    assert "- The run of config at hot ended with exit status 2 (log hot.log)." in text
    assert "- config at cold gave no table: no run." in text
    assert "Rows missed:\n\n- none" in text


def test_bias_corners_need_their_temperature():
    config = item()["config"]
    check_bias_corners(config)
    config["corner"][1]["params"]["resistor_temp"] = -20
    with pytest.raises(TableError):
        check_bias_corners(config)


# TEMPERATURE COEFFICIENT
# tc1 = -1.47e-3 - 5e-7 Rs and tc2 = 2.7e-6 about 25 C, from the kit's model card

def test_scale_known_values():
    assert scale(25) == pytest.approx(1.0, abs=1e-12)
    assert scale(-20, "high") == pytest.approx(1 + 2.62e-3 * 45 + 2.7e-6 * 45 ** 2, rel=1e-9)
    assert scale(85, "low") == pytest.approx(1 - 2.32e-3 * 60 + 2.7e-6 * 60 ** 2, rel=1e-9)
    assert scale(-20, "high") == pytest.approx(1.1233675, rel=1e-6)
    assert scale(85, "high") < scale(85, "low") < 1 < scale(-20, "low") < scale(-20, "high")


def test_scale_unknown_corner_fails():
    with pytest.raises(ViewError):
        scale(25, "typical")


def expression(view):
    line = next(line for line in view.splitlines() if line.startswith("xbias_resistor"))
    return re.search(r"\sl=\{([^}]*)\}", line).group(1)


def test_view_scales_only_the_bias_resistor():
    original = case("comparator.spice")
    view = bias_view(original)
    kept = [line for line in view.splitlines() if not line.startswith("*")]
    assert len(kept) == len(original.splitlines())
    assert [line for line in kept if not line.startswith("xbias_resistor")] == \
        [line for line in original.splitlines() if not line.startswith("xbias_resistor")]
    formula = expression(view).replace("sw_sky130_fd_pr__res_xhigh_po_rs", "2300").replace("resistor_temp", "(-20)")
    assert eval(formula, {"__builtins__": {}}) == pytest.approx(650 * scale(-20, "high"), rel=1e-9)
    formula = expression(view).replace("sw_sky130_fd_pr__res_xhigh_po_rs", "1700").replace("resistor_temp", "85")
    assert eval(formula, {"__builtins__": {}}) == pytest.approx(650 * scale(85, "low"), rel=1e-9)


def test_view_without_bias_resistor_fails():
    text = "\n".join(line for line in case("comparator.spice").splitlines() if not line.startswith("xbias_resistor"))
    with pytest.raises(ViewError):
        bias_view(text)


def test_view_with_two_bias_resistors_fails():
    line = next(line for line in case("comparator.spice").splitlines() if line.startswith("xbias_resistor"))
    with pytest.raises(ViewError):
        bias_view(case("comparator.spice") + line + "\n")


def test_view_of_another_device_fails():
    with pytest.raises(ViewError):
        bias_view(case("comparator.spice").replace("res_xhigh_po w=0.35", "res_high_po w=0.35"))


# RUNS

FAKE = """import shutil, sys
out = sys.argv[sys.argv.index("--out") + 1]
corner = sys.argv[sys.argv.index("--corner") + 1]
import pathlib
pathlib.Path(out, "spec").mkdir(parents=True, exist_ok=True)
shutil.copy(sys.argv[1], pathlib.Path(out, "spec", "table.md"))
"""


def fake_signoff(tmp_path, table):
    script = tmp_path / "fake_signoff"
    script.write_text(f"#!{sys.executable}\nimport sys\nsys.argv.insert(1, {str(CASES / table)!r})\n{FAKE}")
    script.chmod(0o755)
    return str(script)


def test_run_reads_the_table(tmp_path):
    run, found, error = simulate(item(), "cold", fake_signoff(tmp_path, "cold.md"), 2, "out", tmp_path)
    assert run.status == 0 and error is None
    assert found["comparator_delay"]["value"] == "64.481 ns"
    assert "--corner cold" in run.command and run.command.split()[3] == "comparator"


def test_run_with_garbled_table_fails(tmp_path):
    run, found, error = simulate(item(), "cold", fake_signoff(tmp_path, "short_row.md"), 2, "out", tmp_path)
    assert found is None and error


def test_run_without_tool_fails(tmp_path):
    run, found, error = simulate(item(), "cold", str(tmp_path / "nosuch"), 2, "out", tmp_path)
    assert run.status != 0 and found is None and error
