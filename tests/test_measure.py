import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from decks import cycle
from decks.waveform import MeasureError, Waveforms, average, crossings
from measure import forward_bias, powerdown

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "measure"
VDD = 1.8
PERIOD = 250e-9
STEP = 5e-9


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")
    return path


def clock(time, high_from=None):
    phase = np.mod(time, PERIOD)
    return np.where(phase < PERIOD / 2, VDD, 0.0)


# SYNTHETIC CYCLE
# HV ramps to 7.0 V in 14 us, then a 2 us sawtooth between 6.9 and 7.1 V,
# with two pump clock pulses at the start of each sawtooth and the trip
# 300 ns into it. EN falls at 50 us and HV falls to 0 V in 2 us.

T_ENABLE = 1e-6
T_TOP = 15e-6
T_OK = 16e-6
T_OFF = 50e-6
SAW = 2e-6


def cycle_waves(extra_pulses=0, ok=True, running=False, current=-10e-6):
    time = np.arange(0, 60e-6 + STEP / 2, STEP)
    en = np.where((time > T_ENABLE) & (time < T_OFF), VDD, 0.0)
    hv = np.interp(time, [0, T_ENABLE, T_TOP], [0, 0, 7.0])
    in_saw = (time >= T_TOP) & (time < T_OFF)
    saw_phase = np.mod(time - T_TOP, SAW)
    rising = saw_phase < 0.5e-6
    saw = np.where(rising, 6.9 + 0.2 * saw_phase / 0.5e-6, 7.1 - 0.2 * (saw_phase - 0.5e-6) / 1.5e-6)
    hv = np.where(in_saw, saw, hv)
    fall = time >= T_OFF
    hv = np.where(fall, np.interp(time, [T_OFF, T_OFF + 2e-6], [7.0, 0.0]), hv)
    clk = clock(time)
    pulses = 2 + extra_pulses
    burst = (saw_phase < pulses * PERIOD) | running
    clkp = np.where(time < T_TOP, clk, np.where(in_saw & burst, clk, 0.0))
    cmp = np.where(in_saw & (saw_phase >= 300e-9) & (saw_phase < 1.0e-6), VDD, 0.0)
    hv_ok = np.where(ok & (time > T_OK) & (time < T_OFF), VDD, 0.0)
    supply = np.full_like(time, current)
    return {"time": time, "v(en)": en, "v(clk)": clk, "v(hv)": hv, "v(hv_ok)": hv_ok,
            "v(xtop.cmp)": cmp, "v(xtop.clkp)": clkp, "i(vdd_macro)": supply}


def cycle_figures(tmp_path, **options):
    waves = Waveforms.read(write(tmp_path / "cycle.dat", cycle_waves(**options)), cycle.COLUMNS)
    return cycle.figures(waves, VDD)


def test_cycle_known_answers(tmp_path):
    values = cycle_figures(tmp_path)
    assert values["regulating"] == 1
    assert values["wakeup_us"] == pytest.approx(14 * 6.65 / 7.0, abs=0.01)
    assert values["hv_ok_us"] == pytest.approx(15.0, abs=0.01)
    assert values["window_us"] == pytest.approx(20.0, abs=0.01)
    assert values["hv_mean_v"] == pytest.approx(7.0, abs=0.002)
    assert values["ripple_mv"] == pytest.approx(200.0, abs=1.0)
    assert values["power_uw"] == pytest.approx(18.0, rel=1e-3)
    assert values["duty"] == pytest.approx(0.25, abs=0.02)
    assert values["clock_period_ns"] == pytest.approx(250.0, abs=0.1)
    assert values["gate_latency_ns"] == pytest.approx(75.0, abs=6.0)
    assert values["discharge_us"] == pytest.approx(2.0 * 6.0 / 7.0, abs=0.01)


def test_cycle_pulse_after_trip_lengthens_latency(tmp_path):
    assert cycle_figures(tmp_path, extra_pulses=1)["gate_latency_ns"] == pytest.approx(325.0, abs=6.0)


def test_cycle_free_running_clock_is_not_regulation(tmp_path):
    assert cycle_figures(tmp_path, running=True)["regulating"] == 0


def test_cycle_power_sign(tmp_path):
    assert cycle_figures(tmp_path, current=10e-6)["power_uw"] == pytest.approx(-18.0, rel=1e-3)


def test_cycle_without_hv_ok_fails(tmp_path):
    with pytest.raises(MeasureError, match="HV_OK"):
        cycle_figures(tmp_path, ok=False)


# SYNTHETIC POWER-DOWN
# Two enables, each ending with EN low: first with the clock held high, then low.

def powerdown_waves(first_na, second_na, holds=(True, False), ok=True):
    time = np.arange(0, 111e-6 + STEP / 2, STEP)
    offs = (35e-6, 90e-6)
    en = np.where(((time > 1e-6) & (time < offs[0])) | ((time > 55e-6) & (time < offs[1])), VDD, 0.0)
    clk = clock(time)
    for off, end, high in zip(offs, (55e-6, 112e-6), holds):
        clk = np.where((time >= off) & (time < end), VDD if high else 0.0, clk)
    hv = np.where(en > 0, 7.0, 0.0)
    hv_ok = np.where(ok & (en > 0) & (np.mod(time, 55e-6) > 20e-6), VDD, 0.0)
    supply = np.where(time < 55e-6, -first_na * 1e-9, -second_na * 1e-9)
    return {"time": time, "v(en)": en, "v(clk)": clk, "v(hv)": hv, "v(hv_ok)": hv_ok, "i(vdd_macro)": supply}


def powerdown_figures(tmp_path, *args, **options):
    waves = Waveforms.read(write(tmp_path / "powerdown.dat", powerdown_waves(*args, **options)), powerdown.COLUMNS)
    return powerdown.figures(waves, VDD)


@pytest.mark.parametrize("first, second", [(50.0, 120.0), (120.0, 50.0)])
def test_powerdown_takes_the_larger(tmp_path, first, second):
    values = powerdown_figures(tmp_path, first, second)
    assert values["pd_high_na"] == pytest.approx(first, rel=1e-3)
    assert values["pd_low_na"] == pytest.approx(second, rel=1e-3)
    assert values["pd_current_na"] == pytest.approx(120.0, rel=1e-3)


def test_powerdown_clock_order_checked(tmp_path):
    with pytest.raises(MeasureError, match="held high, then low"):
        powerdown_figures(tmp_path, 50.0, 120.0, holds=(False, True))


def test_powerdown_needs_regulation_first(tmp_path):
    with pytest.raises(MeasureError, match="HV_OK was not high"):
        powerdown_figures(tmp_path, 50.0, 120.0, ok=False)


# EDGES

def test_crossing_time_and_direction():
    time = np.linspace(0, 4, 401)
    triangle = np.interp(time, [0, 2, 4], [0, 2, 0])
    assert crossings(time, triangle, 0.5, rising=True) == pytest.approx([0.5])
    assert crossings(time, triangle, 0.5, rising=False) == pytest.approx([3.5])


def test_average_of_a_ramp():
    time = np.linspace(0, 1, 11)
    assert average(time, 3 * time, 0.25, 0.75) == pytest.approx(1.5)


# BAD INPUT

def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        Waveforms.read(tmp_path / "absent.dat")


@pytest.mark.parametrize("case, message", [
    ("missing_column.dat", "no column"),
    ("not_a_number.dat", "not a number"),
    ("short_row.dat", "fields"),
    ("empty.dat", "empty"),
    ("no_header.dat", "no header"),
])
def test_garbled_input(case, message):
    with pytest.raises(MeasureError, match=message):
        Waveforms.read(CASES / case, cycle.COLUMNS)


def test_command_fails_on_garbled_run(tmp_path):
    (tmp_path / "cycle.dat").write_text((CASES / "not_a_number.dat").read_text())
    result = subprocess.run([sys.executable, "-m", "measure", "cycle", "--dir", str(tmp_path), "--vdd", "1.8"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "=" not in result.stdout


def test_command_prints_figures(tmp_path):
    waves = cycle_waves()
    write(tmp_path / "cycle.dat", waves)
    command = [sys.executable, "-m", "measure", "cycle", "--dir", str(tmp_path), "--vdd", "1.8"]
    # Without the pump's junction nodes the command fails.
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "regulating" not in result.stdout
    # Stage nodes on a share of HV, so every well stays reverse biased but the
    # first, whose VDD stands 1.8 V over s1 once HV has fallen to 0 V.
    hv = waves["v(hv)"]
    waves["v(vdd)"] = np.full_like(hv, VDD)
    for k in range(1, 6):
        waves[f"v(xtop.xpump.s{k})"] = hv * k / 6
    waves["v(xtop.xpump.a6)"] = waves["v(xtop.xpump.b6)"] = hv - 1.0
    # Without the TRIM pins it still fails.
    write(tmp_path / "cycle.dat", waves)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    waves["v(trim1)"] = waves["v(trim0)"] = np.zeros_like(hv)
    write(tmp_path / "cycle.dat", waves)
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    assert "regulating = 1" in result.stdout
    assert "level_v = 7" in result.stdout
    assert "forward_max_v = 1.8" in result.stdout


# FORWARD BIAS ON DISABLE
def junction_waves(well3_peak=0.4, drain_peak=0.2, before=1.5):
    # Stage nodes on a ladder of 1 V steps from VDD, then EN falls at 10 us
    # and HV falls under the stages. s2 stands well3_peak over s3 at 11 us,
    # and a6 drain_peak over HV at 12 us. Before EN falls, s2 stands
    # `before` over s3, which must not count.
    time = np.arange(0, 14e-6 + 5e-9, 5e-9)
    vdd = 1.8
    en = np.where((time > 1e-6) & (time < 10e-6), vdd, 0.0)
    waves = {"time": time, "v(en)": en, "v(vdd)": np.full_like(time, vdd)}
    for k in range(1, 6):
        waves[f"v(xtop.xpump.s{k})"] = np.full_like(time, vdd + k)
    waves["v(hv)"] = np.interp(time, [0, 10e-6, 10.5e-6, 14e-6], [vdd + 6, vdd + 6, vdd + 5.5, vdd + 5.5])
    s3 = waves["v(xtop.xpump.s3)"]
    s3 -= np.interp(time, [0, 5e-6, 5.5e-6, 6e-6, 10.5e-6, 11e-6, 11.5e-6, 14e-6],
                    [0, 0, 1 + before, 0, 0, 1 + well3_peak, 0, 0])
    waves["v(xtop.xpump.a6)"] = waves["v(hv)"] + np.interp(time, [0, 11.5e-6, 12e-6, 12.5e-6, 14e-6],
                                                          [-1, -1, drain_peak, -1, -1])
    waves["v(xtop.xpump.b6)"] = waves["v(hv)"] - 1.0
    return waves


def junctions(tmp_path, waves):
    path = write(tmp_path / "junctions.dat", waves)
    return forward_bias.disable_figures(Waveforms.read(path, forward_bias.DISABLE_COLUMNS), 1.8)


def test_junctions_known_answers(tmp_path):
    values = junctions(tmp_path, junction_waves())
    assert values["well3_forward_v"] == pytest.approx(0.4, abs=1e-3)
    assert values["drain_a6_forward_v"] == pytest.approx(0.2, abs=1e-3)
    assert values["well1_forward_v"] == pytest.approx(-1.0, abs=1e-3)
    assert values["well6_forward_v"] == pytest.approx(-0.5, abs=1e-3)


@pytest.mark.parametrize("well, drain, worst", [(0.4, 0.2, 0.4), (0.2, 0.4, 0.4)])
def test_junctions_worst_in_either_order(tmp_path, well, drain, worst):
    values = junctions(tmp_path, junction_waves(well3_peak=well, drain_peak=drain))
    assert values["forward_max_v"] == pytest.approx(worst, abs=1e-3)


def test_junctions_missing_node_fails(tmp_path):
    waves = junction_waves()
    del waves["v(xtop.xpump.s4)"]
    with pytest.raises(MeasureError):
        junctions(tmp_path, waves)
