import subprocess
import sys
from pathlib import Path

import pytest

from decks.preset import end_name, ladder, preset_lines, preset_values, scaled
from decks.run import DeckError, cell_paths, run_deck, signoff_head

ROOT = Path(__file__).resolve().parents[1]

BENCH = """bench title
.include $ROOT/build/kit/sc_hd_cells.spice
.INCLUDE $ROOT/cells/hv_pump.spice
.include $ROOT/cells/hv_clkgen.spice
.include $ROOT/tb/pump_save.inc
xpump PH1 PH1B PH2 PH2B HV VDD 0 hv_pump
.end
"""


# RUN DECK
def test_run_deck_known_text():
    text = run_deck(BENCH, ["* head one", "* head two"], "/project", cell_paths(("hv_pump",)))
    assert text == ("bench title\n* head one\n* head two\n"
                    ".include /project/build/kit/sc_hd_cells.spice\n"
                    ".include /project/cells/hv_clkgen.spice\n"
                    ".include /project/tb/pump_save.inc\n"
                    "xpump PH1 PH1B PH2 PH2B HV VDD 0 hv_pump\n.end\n")


def test_run_deck_drops_only_the_named_paths():
    text = run_deck(BENCH, signoff_head("/run/header.spice", "/run/cells.spice"), "/p",
                    ("build/kit/sc_hd_cells.spice", *cell_paths(("hv_clkgen",))))
    lines = text.splitlines()
    assert lines[:3] == ["bench title", ".include /run/header.spice", ".include /run/cells.spice"]
    assert "build/kit" not in text and "hv_clkgen.spice" not in text
    assert ".INCLUDE /p/cells/hv_pump.spice" in lines
    # A name that only ends like a dropped one stays.
    other = BENCH.replace("cells/hv_clkgen.spice", "cells/old_hv_clkgen.spice")
    assert ".include /p/cells/old_hv_clkgen.spice" in run_deck(other, [], "/p", cell_paths(("hv_clkgen",)))


def test_run_deck_without_drops_keeps_every_include():
    text = run_deck(BENCH, [], "/p")
    assert text.count(".include") + text.count(".INCLUDE") == 4
    assert "$ROOT" not in text


def test_empty_bench_fails():
    with pytest.raises(DeckError, match="empty"):
        run_deck("", [], "/p")


# PRESET
def test_ladder_runs_from_the_supply_to_the_output():
    assert ladder(1.8, 9.0) == pytest.approx([1.8, 3.0, 4.2, 5.4, 6.6, 7.8, 9.0])


def test_preset_follows_the_clock_phase_at_the_start():
    values = preset_values(1.8, 9.0)
    assert values["hv"] == pytest.approx(9.0) and values["xpump.s3"] == pytest.approx(5.4)
    # a of odd stages and b of even ones start at the stage input.
    assert values["xpump.a1"] == pytest.approx(1.8) and values["xpump.b1"] == pytest.approx(3.0)
    assert values["xpump.a2"] == pytest.approx(4.2) and values["xpump.b2"] == pytest.approx(3.0)
    # Series MIM middles half a supply about s2 (stage 5) and s3 (stage 6).
    assert values["xpump.a5m"] == pytest.approx(4.2 - 0.9) and values["xpump.b5m"] == pytest.approx(4.2 + 0.9)
    assert values["xpump.a6m"] == pytest.approx(5.4 + 0.9) and values["xpump.b6m"] == pytest.approx(5.4 - 0.9)
    assert "xstage.s1" in preset_values(1.8, 9.0, instance="xstage")


def test_scaled_stretches_about_the_supply():
    values = scaled({"hv": 9.0, "node": 5.4, "input": 1.8}, 1.8, 5.4)
    assert values == pytest.approx({"hv": 5.4, "node": 3.6, "input": 1.8})


def test_preset_lines_hold_six_nodes_each():
    values = {f"n{index}": index / 3 for index in range(8)}
    lines = preset_lines(values)
    assert len(lines) == 2
    assert lines[0] == ".ic v(n0)=0.0000 v(n1)=0.3333 v(n2)=0.6667 v(n3)=1.0000 v(n4)=1.3333 v(n5)=1.6667"
    assert lines[1] == ".ic v(n6)=2.0000 v(n7)=2.3333"


def test_end_name():
    assert end_name("xpump.a1") == "end_xpump_a1_v"


# PACKAGE BOUNDARIES
def loaded_after(statement):
    code = f"import sys\n{statement}\nprint(' '.join(sorted(sys.modules)))"
    done = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True, check=True)
    return {name.split(".")[0] for name in done.stdout.split()}


def test_decks_import_neither_measure_nor_sizing():
    modules = sorted(path.stem for path in (ROOT / "decks").glob("*.py") if path.stem != "__init__")
    assert {"run", "preset", "waveform", "cycle"} <= set(modules)
    packages = loaded_after("\n".join(f"import decks.{module}" for module in modules))
    assert "decks" in packages
    assert not packages & {"measure", "sizing"}


def test_measure_does_not_import_sizing():
    # __main__ runs a command when imported, so it is left out.
    modules = sorted(path.stem for path in (ROOT / "measure").glob("*.py") if path.stem not in ("__init__", "__main__"))
    packages = loaded_after("\n".join(f"import measure.{module}" for module in modules))
    assert "measure" in packages and "sizing" not in packages
