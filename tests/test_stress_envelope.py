import re
import shutil
import subprocess
from pathlib import Path

import pytest

from test_pump_stress import DECK, NODES

ROOT = Path(__file__).resolve().parents[1]

# The envelopes a quarter and three quarters into the 10 ns run, printed after
# the include.
PROBE = """.control
meas tran mim_early find stress_mim at=2.5n
meas tran mim_late find stress_mim at=7.5n
meas tran vds_early find stress_vds at=2.5n
echo "mim_early = $&mim_early"
echo "mim_late = $&mim_late"
echo "vds_early = $&vds_early"
.endc
"""


def envelope(tmp_path, ramps):
    # Each ramp replaces a node's DC source with a PWL over the 10 ns run.
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = DECK.read_text()
    for node, (start, stop) in ramps.items():
        lines = [f"v{node} {node} {ground} {{{node}}}\n" for ground in ("VSS", "0")]
        line = next((line for line in lines if line in deck), None)
        assert line is not None, node
        deck = deck.replace(line, line.replace(f"{{{node}}}", f"pwl(0 {start} 10n {stop})"))
    assert ".include pump_stress.inc\n" in deck
    deck = deck.replace(".include pump_stress.inc\n", ".include pump_stress.inc\n" + PROBE)
    (tmp_path / "case.inc").write_text("".join(f".param {node}=0\n" for node in NODES))
    (tmp_path / DECK.name).write_text(deck)
    shutil.copy(ROOT / "tb" / "pump_stress.inc", tmp_path / "pump_stress.inc")
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    figures = dict(re.findall(r"^(\w+) = (\S+)$", result.stdout, re.M))
    return result.returncode, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("a4, b2", [((6.0, 0.0), (0.0, 6.0)), ((0.0, 6.0), (6.0, 0.0))])
def test_mim_envelope_is_the_larger_at_each_point(tmp_path, a4, b2):
    # a4 on PH2B and b2 on PH1, both clocks at 0 V. One capacitor falls while
    # the other rises, so the envelope follows the falling one, then the rising one.
    code, figures = envelope(tmp_path, {"a4": a4, "b2": b2})
    assert code == 0
    assert figures["mim_early"] == pytest.approx(4.5, abs=1e-6)
    assert figures["mim_late"] == pytest.approx(4.5, abs=1e-6)
    assert figures["mim_max_v"] == pytest.approx(6.0, abs=1e-6)


def test_vds_envelope_follows_the_output(tmp_path):
    # HV alone ramps, across the output switch of stage 6 and its ladder MIM.
    code, figures = envelope(tmp_path, {"hv": (0.0, 8.0)})
    assert code == 0
    assert figures["vds_early"] == pytest.approx(2.0, abs=1e-6)
    assert figures["mim_early"] == pytest.approx(2.0, abs=1e-6)
