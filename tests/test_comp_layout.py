import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "hv_comp.tcl"


def draw(tmp_path, replacements):
    # The layout script, run in a scratch folder on a copy of the schematic
    # with some device lines changed.
    cells = tmp_path / "cells"
    cells.mkdir()
    text = (ROOT / "cells" / "hv_comp.spice").read_text()
    for pattern, new in replacements:
        text, count = re.subn(pattern, new, text, count=1, flags=re.MULTILINE)
        assert count == 1, pattern
    (cells / "hv_comp.spice").write_text(text)
    (tmp_path / "layout").mkdir()
    (tmp_path / "layout" / "common.tcl").write_text((ROOT / "layout" / "common.tcl").read_text())
    magicrc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(SCRIPT)],
                          cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    return done.stdout + done.stderr, (tmp_path / "build" / "layout" / "hv_comp.gds").exists()


def test_input_pair_size_comes_from_the_schematic(tmp_path):
    log, drawn = draw(tmp_path, [(r"^(xinput_tap .*?) w=2 ", r"\1 w=3 "), (r"^(xinput_ref .*?) w=2 ", r"\1 w=3 ")])
    assert "hv_comp: input pair 3.0 4.0, resistor 0.35 by 650.0 from cells/hv_comp.spice" in log
    assert drawn


def test_unequal_input_pair_draws_nothing(tmp_path):
    log, drawn = draw(tmp_path, [(r"^(xinput_ref .*?) w=2 ", r"\1 w=3 ")])
    assert "the input pair differs" in log
    assert not drawn


def test_garbled_size_draws_nothing(tmp_path):
    log, drawn = draw(tmp_path, [(r"^(xtail_a .*?) l=4 ", r"\1 l=4q ")])
    assert "unknown scale" in log
    assert not drawn


def test_missing_resistor_length_draws_nothing(tmp_path):
    log, drawn = draw(tmp_path, [(r"^(xbias_resistor .*?) l=650", r"\1")])
    assert "has no l" in log
    assert not drawn
