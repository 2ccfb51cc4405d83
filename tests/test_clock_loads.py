from pathlib import Path

import pytest

from measure import clock_loads
from measure.clock_loads import LoadError, spread

CASE = Path(__file__).resolve().parent / "cases" / "clock_loads" / "extracted.spice"


def loads_ff(text):
    return {clock: round(value * 1e15, 6) for clock, value in clock_loads.clock_loads(text).items()}


def test_loads_summed_in_either_order():
    # PH1 has 30 fF and 10 fF with VSS first, PH2B a continuation line, PH1B
    # a scale suffix. Clock to clock, clock to node and the other subcircuit
    # do not count.
    assert loads_ff(CASE.read_text()) == {"PH1": 40.0, "PH2": 44.0, "PH1B": 40.0, "PH2B": 42.0}


def test_spread_over_the_smallest():
    assert spread(clock_loads.clock_loads(CASE.read_text())) == pytest.approx(0.10)


def test_spread_picks_the_extremes_in_both_orders():
    values = [40e-15, 41e-15, 43e-15, 44e-15]
    forward = dict(zip(clock_loads.CLOCKS, values))
    backward = dict(zip(clock_loads.CLOCKS, reversed(values)))
    assert spread(forward) == pytest.approx(0.10)
    assert spread(backward) == pytest.approx(0.10)


def test_missing_clock_fails():
    text = CASE.read_text().replace("Cw5 PH2B VSS", "Cw5 PH2B HV")
    with pytest.raises(LoadError, match="no capacitance to VSS on PH2B"):
        clock_loads.clock_loads(text)


def test_garbled_value_fails():
    text = CASE.read_text().replace("3.0e-14", "3.0x-14")
    with pytest.raises(LoadError, match="not a capacitance"):
        clock_loads.clock_loads(text)


def test_missing_subcircuit_fails():
    with pytest.raises(LoadError, match="no subcircuit hv_pump"):
        clock_loads.clock_loads(".subckt other PH1 VSS\nC1 PH1 VSS 1p\n.ends\n")


def test_figures_printed_in_femtofarads(capsys):
    assert clock_loads.main([str(CASE)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["ph1_ff = 40", "ph2_ff = 44", "ph1b_ff = 40", "ph2b_ff = 42", "spread_pct = 10"]


def test_missing_netlist_prints_no_figure(tmp_path, capsys):
    assert clock_loads.main([str(tmp_path / "none.spice")]) == 1
    assert capsys.readouterr().out == ""
