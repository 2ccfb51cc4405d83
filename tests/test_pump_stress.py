import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "stress" / "pump_nodes.sp"
NODES = (["ph1", "ph1b", "ph2", "ph2b", "hv", "vdd"]
         + [f"s{k}" for k in range(1, 6)]
         + [f"{branch}{k}" for k in range(1, 7) for branch in "ab"]
         + ["a5m", "b5m", "a6m", "b6m"]
         + [f"g{branch}{k}" for k in range(1, 6) for branch in "ab"])


def stress(tmp_path, **values):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    unknown = set(values) - set(NODES)
    assert not unknown, unknown
    levels = {node: 0.0 for node in NODES} | values
    (tmp_path / "case.inc").write_text("".join(f".param {node}={value}\n" for node, value in levels.items()))
    shutil.copy(DECK, tmp_path / DECK.name)
    shutil.copy(ROOT / "tb" / "pump_stress.inc", tmp_path / "pump_stress.inc")
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result.returncode, {name: float(value) for name, value in figures.items()}


def test_capacitor_on_its_own_phase(tmp_path):
    # a4 is clocked by PH2B. Against PH1B it would read 1.0 V.
    code, figures = stress(tmp_path, a4=1.0, ph2b=-1.0)
    assert code == 0
    assert figures["mim_max_v"] == pytest.approx(2.0, abs=1e-6)


def test_series_capacitor_halves(tmp_path):
    # a5 through a5m to PH1B: the halves hold 1.0 and 2.5 V, the pair 3.5 V.
    code, figures = stress(tmp_path, a5=3.5, a5m=2.5)
    assert code == 0
    assert figures["mim_max_v"] == pytest.approx(2.5, abs=1e-6)


def test_output_switch_of_the_last_stage(tmp_path):
    code, figures = stress(tmp_path, hv=3.0)
    assert code == 0
    assert figures["g5_vds_max_v"] == pytest.approx(3.0, abs=1e-6)
    assert figures["g5_vgs_max_v"] == pytest.approx(3.0, abs=1e-6)
    assert figures["g5_vgd_max_v"] == pytest.approx(0.0, abs=1e-6)
    assert figures["mim_max_v"] == pytest.approx(0.0, abs=1e-6)


def test_reverse_body_of_the_first_stage(tmp_path):
    # Stage 1 NMOS sit on the substrate, so their source at VDD is reverse bias.
    code, figures = stress(tmp_path, vdd=1.8, a1=1.8, b1=1.8)
    assert code == 0
    assert figures["vbs_reverse_max_v"] == pytest.approx(1.8, abs=1e-6)


def test_missing_pump_node_fails(tmp_path):
    deck = DECK.read_text().replace("vga3 ga3 VSS {ga3}\n", "")
    broken = tmp_path / "broken"
    broken.mkdir()
    (broken / "case.inc").write_text("".join(f".param {node}=0\n" for node in NODES))
    (broken / DECK.name).write_text(deck)
    shutil.copy(ROOT / "tb" / "pump_stress.inc", broken / "pump_stress.inc")
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=broken, capture_output=True, text=True, timeout=120)
    assert "mim_max_v =" not in result.stdout
