from pathlib import Path

import pytest

from sizing.corners import read_corners
from sizing.deck import Point, deck_text, window_cycles
from sizing.simulate import extrapolated

LIMITS = Path(__file__).parent.parent / "signoff" / "hvgen.limits.toml"


def deck(corner="slow_cold", cycles=60, point=Point(4, 4, 1, 250)):
    corners = read_corners(LIMITS)
    return deck_text("title", point, corners[corner], 2.25, 9.0, cycles,
                     ["/cells/hv_clkgen.spice", "/cells/hv_pump.spice"], "/kit/cells.spice", "/pdk")


def test_corner_header():
    text = deck("slow_cold")
    assert ".include /pdk/sky130A/libs.tech/combined/continuous/parameters_fet_ss.spice" in text
    assert "parameters_res_high.spice" in text and "parameters_cap_high.spice" in text
    assert "/corners/ss/specialized_cells.spice" in text
    assert "rescap/res_high__cap_high__lin.spice" in text
    assert ".temp -20" in text and ".param vdd=1.62" in text
    typical = deck("tt")
    assert "parameters_res_nom.spice" in typical and "res_typical__cap_typical.spice" in typical


def test_instances_load_and_preset():
    text = deck()
    assert "xpump PH1 PH1B PH2 PH2B HV VDD 0 hv_pump wn=4 wp=4 cpump=1p" in text
    assert "xclkgen CLKP PH1 PH1B PH2 PH2B VDD 0 hv_clkgen" in text
    assert "iload HV 0 2.25u" in text and "cload HV 0 1p" in text
    presets = " ".join(line for line in text.splitlines() if line.startswith(".ic"))
    for node in ["s1", "s5", "a1", "b6", "a5m", "b6m"]:
        assert f"v(xpump.{node})=" in presets
    assert "v(hv)=9.0000" in presets
    # Ladder 1.62, 2.85, 4.08, 5.31, 6.54, 7.77, 9.0 with PH2 high at the start
    assert "v(xpump.a1)=1.6200" in presets and "v(xpump.b1)=2.8500" in presets
    assert "v(xpump.a2)=4.0800" in presets and "v(xpump.b2)=2.8500" in presets
    assert "v(xpump.a6)=9.0000" in presets and "v(xpump.a6m)=6.1200" in presets
    assert "v(xpump.b5)=7.7700" in presets and "v(xpump.a5m)=3.2700" in presets
    assert "v(xpump.b5m)=4.8900" in presets and "v(xpump.b6m)=4.5000" in presets


def test_windows_are_whole_periods():
    assert window_cycles(250) == 4
    assert window_cycles(150) == 7
    assert window_cycles(350) == 3
    text = deck(cycles=60)
    assert "meas tran hv_last avg v(hv) from=14000n to=15000n" in text
    assert "meas tran hv_before avg v(hv) from=13000n to=14000n" in text
    assert "meas tran hv_trend1 avg v(hv) from=7500n to=10000n" in text
    assert "meas tran hv_trend3 avg v(hv) from=12500n to=15000n" in text
    with pytest.raises(ValueError, match="no room"):
        deck(cycles=30)


def test_extrapolation_of_an_exponential_settling():
    # Means 0, 0.5, 0.75 halve their steps, so the end value is 1.
    assert extrapolated(0.0, 0.5, 0.75) == pytest.approx(1.0)
    assert extrapolated(1.0, 0.5, 0.25) == pytest.approx(0.0)
    # Steps that grow or change sign are not extrapolated beyond one more step.
    assert extrapolated(0.0, 0.1, 0.3) == pytest.approx(0.5)
    assert extrapolated(0.0, 0.1, 0.05) == pytest.approx(0.0)
