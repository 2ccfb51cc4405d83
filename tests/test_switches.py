from pathlib import Path

import pytest

from measure import switches
from measure.switches import SwitchError, deck_text, find_switches, subcircuit_devices

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "switches"
BENCH = ROOT / "tb" / "pump_stage.sp"


def extracted():
    return subcircuit_devices((CASES / "extracted.spice").read_text())


def test_switches_found_by_their_nets():
    found = find_switches(extracted())
    assert found == {"xmna3": ["x0", "x1"], "xmnb3": ["x2"], "xmpa3": ["x3"], "xmpb3": ["x4"]}


def test_schematic_names_found_in_the_schematic():
    found = find_switches(subcircuit_devices((ROOT / "cells" / "hv_pump.spice").read_text()))
    assert found == {name: [name] for name in switches.SWITCHES}


def test_swapped_gate_is_not_a_switch():
    # Gate and channel nets swapped on switch b: it no longer matches.
    text = (CASES / "extracted.spice").read_text().replace("X2 b3 gb3 s2 s2", "X2 gb3 b3 s2 s2")
    with pytest.raises(SwitchError, match="gate gb3"):
        find_switches(subcircuit_devices(text))


def test_missing_subcircuit_fails():
    with pytest.raises(SwitchError, match="no subcircuit hv_pump"):
        subcircuit_devices(".subckt other A B\n.ends\n")


def test_deck_reads_the_found_instances():
    text = deck_text(BENCH.read_text(), "/run/header.spice", "/run/cells.spice", "/project",
                     find_switches(extracted()))
    lines = text.splitlines()
    assert lines[0] == BENCH.read_text().splitlines()[0]
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    nfet = "msky130_fd_pr__nfet_g5v0d10v5[id]"
    assert f"let n_a = (abs(@m.xpump.x0.{nfet}) + abs(@m.xpump.x1.{nfet}))" in text
    assert f"@m.xpump.x0.{nfet} @m.xpump.x1.{nfet} @m.xpump.x2.{nfet}" in text
    assert "xmna3" not in text and "xmpb3" not in text
    assert "cells/hv_pump.spice" not in text and "$ROOT" not in text
    assert ".include /project/cells/hv_clkgen.spice" in text


def test_deck_without_the_probe_fails():
    bench = BENCH.read_text().replace("let n_b = abs(", "let n_b = (")
    with pytest.raises(SwitchError, match="xmnb3"):
        deck_text(bench, "/h", "/n", "/p", find_switches(extracted()))


def test_command_refuses_missing_files(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "extracted.spice"))
    assert switches.main([str(BENCH)]) == 1
    assert "no file" in capsys.readouterr().err
    monkeypatch.delenv("SIGNOFF_DIR")
    assert switches.main([str(BENCH)]) == 2
