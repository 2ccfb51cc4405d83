import math
from pathlib import Path

import pytest

from sizing import estimates
from sizing.calibrate import CalibrationError, centre_lines, cycle_deck, factors, top_with_point
from sizing.choice import PumpModel, pump_problem
from sizing.corners import read_corners
from sizing.deck import Point
from sizing.design import to_physical
from sizing.report import read_calibration
from sizing.table import TableError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "hvgen.limits.toml"
CASES = ROOT / "tests" / "cases" / "sizing"
POINT = Point(5.0, 8.0, 1.0, 175.0)


# DECKS
def test_pump_instance_gets_the_point():
    top = "xclkgen CLKP PH1 PH1B PH2 PH2B VDD VSS hv_clkgen\nxpump PH1 PH1B PH2 PH2B HV VDD VSS hv_pump\n"
    text = top_with_point(top, POINT)
    assert "xpump PH1 PH1B PH2 PH2B HV VDD VSS hv_pump wn=5 wp=8 cpump=1p" in text
    assert "xclkgen CLKP PH1 PH1B PH2 PH2B VDD VSS hv_clkgen\n" in text
    with pytest.raises(CalibrationError, match="2 pump instances"):
        top_with_point(top + "xpump PH1 PH1B PH2 PH2B HV2 VDD VSS hv_pump\n", POINT)


def test_cycle_deck_from_the_bench():
    corner = read_corners(LIMITS)["slow_cold"]
    bench = (ROOT / "tb" / "cycle.sp").read_text()
    text = cycle_deck(bench, POINT, corner, "/project", ["/work/hv_pump.spice", "/work/hv_top.spice"],
                      "/kit/cells.spice", "/pdk")
    assert text.splitlines()[0] == bench.splitlines()[0]
    assert ".param tclk=175n" in text and ".param tclk=250n" not in text
    assert ".temp -20" in text and ".param vdd=1.62" in text
    assert ".param vref=1.2" in text and ".param iload=1e-06" in text and ".param cload=1e-11" in text
    assert ".include /work/hv_top.spice" in text and ".include /kit/cells.spice" in text
    assert "cells/hv_top.spice" not in text and "$ROOT" not in text
    assert "/project/build/rtl/hv_seq.vvp" in text and "/project/tb/pump_stress.inc" in text
    with pytest.raises(CalibrationError, match="no clock period"):
        cycle_deck(bench.replace(".param tclk=250n", ""), POINT, corner, "/project", [], "/kit", "/pdk")
    with pytest.raises(CalibrationError, match="empty"):
        cycle_deck("", POINT, corner, "/project", [], "/kit", "/pdk")


# FACTORS
def test_factors_have_known_values():
    lines = {"slow_cold": (9.0, 0.5), "fast_hot": (11.0, 0.4)}
    wake = estimates.wakeup_us(9.0, 0.5, POINT.cpump_pf)
    # The calibration compares today's clock gate with today's latency.
    ripple = estimates.ripple_mv(11.0, 0.4, POINT.tclk_ns, later_gate=False)
    results = factors({"wakeup": 2 * wake, "ripple": ripple / 2}, lines, POINT)
    by_name = {item.name: item for item in results}
    assert by_name["wakeup"].corner == "slow_cold" and by_name["wakeup"].factor == pytest.approx(2.0)
    assert by_name["ripple"].corner == "fast_hot" and by_name["ripple"].factor == pytest.approx(0.5)


@pytest.mark.parametrize("simulated, lines, message", [
    ({"ripple": 100.0}, {"slow_cold": (9.0, 0.5), "fast_hot": (11.0, 0.4)}, "no wakeup"),
    ({"wakeup": 20.0, "ripple": 100.0}, {"slow_cold": (9.0, 0.5)}, "no ripple"),
    ({"wakeup": 0.0, "ripple": 100.0}, {"slow_cold": (9.0, 0.5), "fast_hot": (11.0, 0.4)}, "wakeup"),
    # A final value under 6.65 V has no wake-up estimate.
    ({"wakeup": 20.0, "ripple": 100.0}, {"slow_cold": (6.5, 0.5), "fast_hot": (11.0, 0.4)}, "estimated inf"),
])
def test_factors_refuse_missing_or_bad_figures(simulated, lines, message):
    with pytest.raises(CalibrationError, match=message):
        factors(simulated, lines, POINT)


def test_centre_lines_need_both_loads():
    class Run:
        def __init__(self, corner, load, hv, ok=True):
            self.corner, self.load_ua, self.hv_v, self.ok = corner, load, hv, ok

    low, high = estimates.LOADS_UA
    lines = centre_lines([Run("tt", low, 10.0), Run("tt", high, 9.25), Run("fast_hot", low, 11.0),
                          Run("fast_hot", high, 10.0, ok=False)])
    voc, rout = lines["tt"]
    assert rout == pytest.approx(0.5) and voc == pytest.approx(10.375)
    assert "fast_hot" not in lines


# THE CHOICE READS THE FACTORS
class FlatModel(PumpModel):
    # The same load line Voc - Rout I at every point and corner.
    def __init__(self, voc, rout, scale):
        super().__init__({}, scale=scale)
        self.voc, self.rout = voc, rout

    def response(self, name, corner, load, coded):
        if name == "voc_v":
            return self.voc
        if name == "log_conductance":
            return math.log(1.0 / self.rout)
        return 10.0 + 7.0 * estimates.total_ua(load)


def test_ripple_factor_moves_the_margin():
    coded = [0.0, 0.0, 0.0, 0.0]
    tclk = to_physical(coded)[3]
    results = []
    for factor in (1.0, 2.0):
        _, constraints = pump_problem(FlatModel(11.0, 0.4, {"wakeup": 1.0, "ripple": factor}), to_physical)
        ripple = next(constraint for constraint in constraints if constraint.name.startswith("fast_hot")
                      and "ripple" in constraint.name)
        results.append(ripple.margin(coded))
    estimate = estimates.ripple_mv(11.0, 0.4, tclk)
    assert estimate > estimates.ripple_mv(11.0, 0.4, tclk, later_gate=False)
    assert results == pytest.approx([estimates.RIPPLE_MAX_MV - estimate, estimates.RIPPLE_MAX_MV - 2 * estimate])


def test_wakeup_factor_moves_the_margin():
    coded = [0.0, 0.0, 0.0, 0.0]
    cpump = to_physical(coded)[2]
    results = []
    for factor in (1.0, 2.0):
        _, constraints = pump_problem(FlatModel(9.0, 0.5, {"wakeup": factor, "ripple": 1.0}), to_physical)
        wake = next(constraint for constraint in constraints if constraint.name.startswith("slow_cold")
                    and "wake-up" in constraint.name)
        results.append(wake.margin(coded))
    assert results[0] == pytest.approx(estimates.wakeup_margin_v(9.0, 0.5, cpump, estimates.WAKEUP_MAX_US))
    assert results[1] == pytest.approx(estimates.wakeup_margin_v(9.0, 0.5, cpump, estimates.WAKEUP_MAX_US / 2))
    assert results[1] < results[0]


# TABLE
def test_calibration_table_reads_and_refuses(tmp_path):
    assert read_calibration(CASES / "calibration.csv") == {"wakeup": 1.0, "ripple": 1.0}
    with pytest.raises(FileNotFoundError):
        read_calibration(tmp_path / "absent.csv")
    bad = tmp_path / "bad.csv"
    bad.write_text("estimate,corner,simulated,estimated,factor\nwakeup,slow_cold,20,10,two\n")
    with pytest.raises(TableError, match="not a number"):
        read_calibration(bad)
    bad.write_text("estimate,corner,simulated,estimated,factor\nwakeup,slow_cold,20,10,2\n")
    with pytest.raises(TableError, match="not wakeup and ripple"):
        read_calibration(bad)
    bad.write_text("name,value\nwakeup,2\n")
    with pytest.raises(TableError, match="header"):
        read_calibration(bad)
