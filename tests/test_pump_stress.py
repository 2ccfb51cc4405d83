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
         + [f"g{branch}{k}" for k in range(1, 6) for branch in "ab"]
         + [f"gp{branch}{k}" for k in range(1, 7) for branch in "ab"])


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
    # HV alone at 3 V, across the output switch of stage 6 and its ladder MIM
    code, figures = stress(tmp_path, hv=3.0)
    assert code == 0
    assert figures["g5_vds_max_v"] == pytest.approx(3.0, abs=1e-6)
    assert figures["g5_vgs_max_v"] == pytest.approx(3.0, abs=1e-6)
    assert figures["g5_vgd_max_v"] == pytest.approx(0.0, abs=1e-6)
    assert figures["mim_max_v"] == pytest.approx(3.0, abs=1e-6)


@pytest.mark.parametrize("s2, s3", [(0.0, 2.0), (2.0, 0.0)])
def test_ladder_capacitor_between_stage_nodes(tmp_path, s2, s3):
    # The ladder MIM of stage 3 holds s3 - s2, of either sign.
    code, figures = stress(tmp_path, s2=s2, s3=s3)
    assert code == 0
    assert figures["mim_max_v"] == pytest.approx(2.0, abs=1e-6)


def test_input_switch_inverter_gate_on_the_stage_output(tmp_path):
    # The input switch inverter of a2 has its gates on s2 and its high rail
    # on a3. s2 at 2.5 V with a3 at 1.0 V reads 1.5 V from gate to rail; on
    # the node a2 (0 V) it would read 1.0 V. Every other device reads less.
    code, figures = stress(tmp_path, s2=2.5, s1=2.5, s3=2.5, a3=1.0, b3=1.0, a2=2.5, b2=2.5, ga2=2.5,
                           gb2=2.5, gpa2=2.5, gpb2=2.5, gpa3=2.5, gpb3=2.5, ga3=2.5, gb3=2.5, ga1=2.5,
                           gb1=2.5, gpa1=2.5, gpb1=2.5, a1=2.5, b1=2.5, a4=2.5, b4=2.5, s4=2.5, s5=2.5,
                           hv=2.5, vdd=2.5, ph1=1.0, ph2=1.0, ph1b=2.5, ph2b=2.5, a5=2.5, b5=2.5,
                           a6=2.5, b6=2.5, a5m=2.5, b5m=2.5, a6m=2.5, b6m=2.5, ga4=2.5, gb4=2.5, ga5=2.5,
                           gb5=2.5, gpa4=2.5, gpb4=2.5, gpa5=2.5, gpb5=2.5, gpa6=2.5, gpb6=2.5)
    assert code == 0
    assert figures["g5_vgs_max_v"] == pytest.approx(1.5, abs=1e-6)


def test_output_switch_gate_from_its_inverter(tmp_path):
    # The output switch gate of a3 at 2.0 V. On the partner node it would read 0.
    code, figures = stress(tmp_path, gpa3=2.0)
    assert code == 0
    assert figures["g5_vgs_max_v"] == pytest.approx(2.0, abs=1e-6)
    assert figures["g5_vgd_max_v"] == pytest.approx(2.0, abs=1e-6)
    assert figures["g5_vds_max_v"] == pytest.approx(2.0, abs=1e-6)


def test_first_stage_well_on_its_input(tmp_path):
    # Stage 1 NMOS sit in a p-well on VDD. On the substrate they would read 1.8 V.
    code, figures = stress(tmp_path, vdd=1.8, a1=3.0, b1=3.0)
    assert code == 0
    assert figures["vbs_reverse_max_v"] == pytest.approx(0.0, abs=1e-6)


def test_reverse_body_of_a_well_below_its_inverters(tmp_path):
    # Stage 3's p-well sits on s2 at 1.0 V, its control inverters' NMOS at
    # 3.5 V: 2.5 V of reverse bias. A well on the substrate would read 3.5 V.
    code, figures = stress(tmp_path, s2=1.0, a3=3.5, b3=3.5, ga3=3.5, gb3=3.5, gpa3=3.5, gpb3=3.5)
    assert code == 0
    assert figures["vbs_reverse_max_v"] == pytest.approx(2.5, abs=1e-6)


@pytest.mark.parametrize("line", ["vga3 ga3 VSS {ga3}\n", "vgpb6 gpb6 VSS {gpb6}\n"])
def test_missing_pump_node_fails(tmp_path, line):
    assert line in DECK.read_text()
    deck = DECK.read_text().replace(line, "")
    broken = tmp_path / "broken"
    broken.mkdir()
    (broken / "case.inc").write_text("".join(f".param {node}=0\n" for node in NODES))
    (broken / DECK.name).write_text(deck)
    shutil.copy(ROOT / "tb" / "pump_stress.inc", broken / "pump_stress.inc")
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=broken, capture_output=True, text=True, timeout=120)
    assert "mim_max_v =" not in result.stdout
