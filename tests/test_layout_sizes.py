import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "hv_pump.tcl"
SUBCKT = re.compile(r"^\.subckt hv_pump .*$", re.MULTILINE)


def draw(tmp_path, subckt_line):
    # The layout script, run in a scratch folder on a copy of the schematic
    # whose subcircuit line is replaced, with the shared procedures beside it.
    cells = tmp_path / "cells"
    cells.mkdir()
    text = (ROOT / "cells" / "hv_pump.spice").read_text()
    assert SUBCKT.search(text)
    (cells / "hv_pump.spice").write_text(SUBCKT.sub(subckt_line, text, count=1))
    layout = tmp_path / "layout"
    layout.mkdir()
    (layout / "common.tcl").write_text((ROOT / "layout" / "common.tcl").read_text())
    magicrc = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), str(SCRIPT)],
                          cwd=tmp_path, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    return done.stdout + done.stderr, (tmp_path / "build" / "layout" / "hv_pump.gds").exists()


def test_sizes_come_from_the_subcircuit_line(tmp_path):
    log, drawn = draw(tmp_path, ".subckt hv_pump PH1 PH1B PH2 PH2B HV VDD VSS wn=8 wp=12 cpump=1.5p cladder=0.5p")
    assert "hv_pump: wn 8.0 wp 12.0 cpump 1.5e-12 cladder 5e-13 from cells/hv_pump.spice" in log
    assert drawn


def test_missing_size_draws_nothing(tmp_path):
    log, drawn = draw(tmp_path, ".subckt hv_pump PH1 PH1B PH2 PH2B HV VDD VSS wn=4 wp=4 cpump=1p")
    assert "has no cladder" in log
    assert not drawn


def test_garbled_size_draws_nothing(tmp_path):
    log, drawn = draw(tmp_path, ".subckt hv_pump PH1 PH1B PH2 PH2B HV VDD VSS wn=4 wp=4 cpump=1q cladder=0.5p")
    assert "unknown scale" in log
    assert not drawn
