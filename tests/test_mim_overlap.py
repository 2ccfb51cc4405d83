import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure.mim_overlap import OverlapError, remove_overlap, spice_number

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mim_overlap"


def case(name, changes=()):
    # Each change is a pair of exact strings, so one that no longer applies
    # fails here and not silently.
    text = (CASES / name).read_text()
    for old, new in changes:
        assert old in text, old
        text = text.replace(old, new)
    return text


def capacitors(text):
    return [line.split()[0] for line in text.splitlines() if line[:1].lower() == "c"]


# NUMBERS

@pytest.mark.parametrize("text, value", [("44.3f", 44.3e-15), ("8.8e-14", 8.8e-14), ("0.05p", 5e-14),
                                         ("2MEG", 2e6), ("3m", 3e-3), ("1.5fF", 1.5e-15), ("7", 7.0)])
def test_spice_numbers(text, value):
    assert spice_number(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["4.4.2f", "f", "4x", "1mil", ""])
def test_spice_number_garbled(text):
    with pytest.raises(ValueError):
        spice_number(text)


# REMOVAL

def test_known_answer():
    altered, mims, removed, total = remove_overlap(case("known.spice"))
    assert (mims, removed) == (3, 3)
    assert total == pytest.approx((44.3 + 88.0 + 50.0) * 1e-15, rel=1e-9)
    assert capacitors(altered) == ["C4", "C5", "C6", "C7"]
    assert "+ l=10 w=10" in altered
    assert altered.count("sky130_fd_pr__cap_mim_m3_1") == 3


@pytest.mark.parametrize("line", ["C1 PH1 a1 44.3f", "C1 a1 PH1 44.3f", "C1 ph1 A1 44.3f"])
def test_either_order_of_the_nets(line):
    altered, _, removed, total = remove_overlap(case("known.spice", [("C1 PH1 a1 44.3f", line)]))
    assert removed == 3
    assert total == pytest.approx(182.3e-15, rel=1e-9)
    assert capacitors(altered) == ["C4", "C5", "C6", "C7"]


def test_a_capacitor_in_another_subcircuit_stays():
    # C7 joins the same names as X1, but in a subcircuit with no MIM.
    altered, _, removed, _ = remove_overlap(case("known.spice"))
    assert removed == 3
    assert "C7 PH1 a1 1f" in altered


def test_no_mim_fails():
    with pytest.raises(OverlapError, match="no sky130_fd_pr__cap_mim_m3_1"):
        remove_overlap(case("no_mim.spice"))


def test_nothing_removed_fails():
    with pytest.raises(OverlapError, match="no capacitor stands across"):
        remove_overlap(case("none_removed.spice"))


def test_capacitor_without_a_value_fails():
    with pytest.raises(OverlapError, match="line 5"):
        remove_overlap(case("garbled.spice"))


def test_garbled_value_fails():
    with pytest.raises(OverlapError, match="4.4.2f"):
        remove_overlap(case("known.spice", [("C5 PH1 VSS 40f", "C5 PH1 VSS 4.4.2f")]))


def test_mim_without_two_terminals_fails():
    with pytest.raises(OverlapError, match="line 6"):
        remove_overlap(case("known.spice", [("X1 a1 PH1 sky130", "X1 a1 sky130")]))


# COMMAND
# Runs ngspice on a capacitive divider, with an ideal capacitor for the MIM.

def command(tmp_path, bench_changes=(), netlist="divider.spice"):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    (tmp_path / "bench.sp").write_text(case("divider.sp", bench_changes))
    (tmp_path / "netlist.spice").write_text(case(netlist))
    shutil.copy(CASES / "header.spice", tmp_path / "header.spice")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "netlist.spice"))
    result = subprocess.run([sys.executable, "-m", "measure.mim_overlap", str(tmp_path / "bench.sp")], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result, {name: float(value) for name, value in figures.items()}


def test_command_known_answer(tmp_path):
    result, figures = command(tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["hv_v"] == pytest.approx(1 / 3, abs=1e-3)
    assert figures["mim_count"] == 1
    assert figures["removed_count"] == 1
    assert figures["removed_ff"] == pytest.approx(200.0, rel=1e-6)
    assert capacitors((tmp_path / "hv_pump_no_overlap.spice").read_text()) == ["C2"]


def test_command_without_the_figure_fails(tmp_path):
    result, figures = command(tmp_path, [('echo "hv_v', 'echo "hv_w')])
    assert result.returncode == 1
    assert figures == {}
    assert "hv_v" in result.stderr


def test_command_on_an_ngspice_error_fails(tmp_path):
    result, figures = command(tmp_path, [("0 0 hv_pump", "0 0 hv_pumps")])
    assert result.returncode == 1
    assert figures == {}


def test_command_on_a_netlist_without_mim_fails(tmp_path):
    result, figures = command(tmp_path, netlist="no_mim.spice")
    assert result.returncode == 1
    assert figures == {}


def test_command_without_signoff_paths_fails():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "measure.mim_overlap", "tb/pump_core.sp"], cwd=ROOT,
                            env=environment, capture_output=True, text=True, timeout=60)
    assert result.returncode == 2
    assert "=" not in result.stdout
