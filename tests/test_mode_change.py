import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from decks.waveform import MeasureError, Waveforms
from measure import early_trip, enable_restart, first_trip, timeout_fault
from measure.sequence import time_above

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.98
PERIOD = 250e-9
STEP = 5e-9
US = 1e-6


def level(time, start, stop=np.inf):
    return np.where((time > start) & (time < stop), VDD, 0.0)


def clock(time, start, stop):
    # Phase in whole steps, since a float time can land on the wrong side of an edge
    steps = np.round(time / STEP).astype(int)
    high = np.mod(steps, round(PERIOD / STEP)) < round(PERIOD / 2 / STEP)
    return np.where(high & (time >= start) & (time < stop), VDD, 0.0)


def write(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in data]
    path.write_text("\n".join(lines) + "\n")


# TIME ABOVE

def test_time_above_a_triangle():
    time = np.array([0.0, 2.0, 4.0])
    assert time_above(time, np.array([0.0, 2.0, 0.0]), 1.0) == pytest.approx(2.0)
    assert time_above(time, np.array([0.0, 2.0, 0.0]), 1.5) == pytest.approx(1.0)


def test_time_above_never_and_always():
    time = np.linspace(0, 1, 11)
    assert time_above(time, np.full(11, 3.0), 5.0) == 0.0
    assert time_above(time, np.full(11, 6.0), 5.0) == pytest.approx(1.0)


# SYNTHETIC TIMEOUT
# EN at 0.5 us, wake-up at 1.25 us, the pump at half rate from 30.125 us
# later and stopped 24 periods after that, on falling clock edges, TIMEOUT at
# 101.25 us. HV ramps to 11.5 V in 30 us, then falls to 0 V in 1 us from a
# period after the stop. A MIM is over its rating from 20 to 80 us, a Vds from
# 50 to 60 us.
# The divider's tap is 6/35 of HV and its middle node splits the rest 15 to 14.

T_ENABLE = 0.5e-6
T_WAKE = 1.25e-6
T_HALF = T_WAKE + 30.125e-6
T_STOP = T_HALF + 24 * PERIOD
T_FALL = T_STOP + PERIOD
T_TIMEOUT = 101.25e-6


# The stage nodes s1 to s5 sit at 1.1 to 1.5 VDD and a6 and b6 on HV up to the
# discharge, with s3 5 V higher from 30 to 31 us. In the microsecond after the
# discharge starts they move in straight lines to the held levels below, so
# each forward bias peaks at one end of that segment.
PUMP = "xtop.xpump"
HELD = {"s1": 3.0, "s2": 2.5, "s3": 4.0, "s4": 3.2, "s5": 6.0, "a6": 7.0, "b6": 5.5}


def stage_waves(time, hv, held):
    nodes = {}
    for name, value in held.items():
        if name.startswith("s"):
            before = VDD * (1 + 0.1 * int(name[1:])) + np.zeros_like(time)
        else:
            before = hv.copy()
        if name == "s3":
            before = before + np.where((time >= 30 * US) & (time <= 31 * US), 5.0, 0.0)
        start = float(np.interp(T_FALL, time, before))
        after = np.interp(time, [T_FALL, T_FALL + US], [start, value])
        nodes[f"v({PUMP}.{name})"] = np.where(time > T_FALL, after, before)
    return nodes


def pump_allow(time, skip):
    # High up to the half rate, then for the last period of every skip
    # periods up to the stop. skip 0 runs every period up to the stop.
    if skip == 0:
        return level(time, T_WAKE, T_STOP)
    since = np.round((time - T_HALF) / STEP).astype(int) // round(PERIOD / STEP)
    late = (time >= T_HALF) & (np.mod(since, skip) == skip - 1) & (time < T_STOP)
    return np.where((time > T_WAKE) & ((time < T_HALF) | late), VDD, 0.0)


def timeout_waves(running=False, trip=False, discharged=True, held=HELD, upper_share=15 / 29, skip=2):
    time = np.arange(0, 106.5e-6 + STEP / 2, STEP)
    hv = np.interp(time, [0, T_WAKE, T_WAKE + 30 * US], [0, 0, 11.5])
    low = 0.0 if discharged else 5.0
    hv = np.where(time > T_FALL, np.interp(time, [T_FALL, T_FALL + US], [11.5, low]), hv)
    allow = pump_allow(time, skip)
    pump_clock = clock(time, 1.5e-6, np.inf)
    pump_clock = pump_clock if running else np.where(allow > 0, pump_clock, 0.0)
    tap = hv * 6 / 35
    return {
        "time": time,
        "v(xtop.vtap)": tap,
        "v(xtop.xdivider.chain_15)": hv - (hv - tap) * upper_share,
        "v(en)": level(time, T_ENABLE),
        "v(clk)": clock(time, 0, np.inf),
        "v(hv)": hv,
        "v(vdd)": np.full_like(time, VDD),
        **stage_waves(time, hv, held),
        "v(hv_ok)": np.zeros_like(time),
        "v(timeout)": level(time, T_TIMEOUT),
        "v(xtop.cmp)": level(time, 50 * US, 51 * US) if trip else np.zeros_like(time),
        "v(xtop.clkp)": pump_clock,
        "v(xtop.pump_allow)": allow,
        "stress_mim": np.interp(time, [0, 20 * US, 20.001 * US, 80 * US, 80.001 * US], [4, 4, 6, 6, 4]),
        "stress_vds": np.interp(time, [0, 50 * US, 50.001 * US, 60 * US, 60.001 * US], [3, 3, 12, 12, 3]),
    }


def timeout_figures(**options):
    return timeout_fault.figures(Waveforms(timeout_waves(**options)), VDD)


def test_timeout_known_answers():
    values = timeout_figures()
    assert values["timeout_us"] == pytest.approx(100.0, abs=0.01)
    assert values["timeout_from_enable_us"] == pytest.approx(100.75, abs=0.01)
    assert values["half_rate_us"] == pytest.approx(30.125, abs=0.01)
    assert values["half_rate_duty"] == pytest.approx(0.5, abs=0.01)
    assert values["stop_us"] == pytest.approx(36.125, abs=0.01)
    assert values["pump_stopped"] == 1
    assert values["discharge_us"] == pytest.approx((PERIOD + US * 10.5 / 11.5) / US, abs=0.01)
    assert values["hv_peak_v"] == pytest.approx(11.5, abs=1e-3)
    assert values["discharge_vds_max_v"] == pytest.approx(11.5, abs=1e-3)
    assert values["divider_mim_max_v"] == pytest.approx(11.5 * 15 / 35, abs=1e-3)
    hv_over = T_FALL + US / 11.5 - (T_WAKE + 30 * US * 10.5 / 11.5)
    assert values["hv_over_us"] == pytest.approx(hv_over / US, abs=0.01)
    assert values["mim_over_us"] == pytest.approx(60.0, abs=0.01)
    assert values["vds_over_us"] == pytest.approx(10.0, abs=0.01)


def test_timeout_clock_left_running():
    assert timeout_figures(running=True)["pump_stopped"] == 0


def test_timeout_third_rate():
    values = timeout_figures(skip=3)
    assert values["half_rate_duty"] == pytest.approx(1 / 3, abs=0.01)
    assert values["stop_us"] == pytest.approx(36.125, abs=0.01)


def test_timeout_without_half_rate():
    # One fall of PUMP_ALLOW is both ends of an empty half-rate phase.
    values = timeout_figures(skip=0)
    assert values["half_rate_duty"] == 0.0
    assert values["half_rate_us"] == pytest.approx(values["stop_us"], abs=1e-6)
    assert values["stop_us"] == pytest.approx(36.125, abs=0.01)
    assert values["pump_stopped"] == 1


@pytest.mark.parametrize("upper_share", [15 / 29, 14 / 29, 0.7, 0.3])
def test_divider_capacitor_takes_the_worst_half(upper_share):
    values = timeout_figures(upper_share=upper_share)
    worst = max(upper_share, 1 - upper_share) * 11.5 * 29 / 35
    assert values["divider_mim_max_v"] == pytest.approx(worst, abs=1e-3)


def test_timeout_without_divider_middle_fails():
    columns = timeout_waves()
    del columns["v(xtop.xdivider.chain_15)"]
    with pytest.raises(MeasureError, match="chain_15"):
        timeout_fault.figures(Waveforms(columns), VDD)


def test_timeout_needs_an_open_loop():
    with pytest.raises(MeasureError, match="CMP rose"):
        timeout_figures(trip=True)


def test_timeout_with_hv_up_at_the_timeout_fails():
    columns = timeout_waves()
    time = columns["time"]
    late = (time > T_FALL) & (time < T_TIMEOUT + US)
    columns["v(hv)"] = np.where(late, 11.5, columns["v(hv)"])
    with pytest.raises(MeasureError, match="still above"):
        timeout_fault.figures(Waveforms(columns), VDD)


def test_timeout_with_hv_rising_again_fails():
    columns = timeout_waves()
    time = columns["time"]
    again = (time > T_FALL + 5 * US) & (time < T_FALL + 6 * US)
    columns["v(hv)"] = np.where(again, 2.0, columns["v(hv)"])
    with pytest.raises(MeasureError, match="again"):
        timeout_fault.figures(Waveforms(columns), VDD)


def test_timeout_without_discharge_fails():
    with pytest.raises(MeasureError, match="HV does not fall"):
        timeout_figures(discharged=False)


# FORWARD BIAS
# Wells 1, 3 and 5 stay 0.1 VDD reverse biased, and s3's pulse before the
# timeout lies outside the window.

def test_forward_bias_known_answers():
    values = timeout_figures()
    reverse = -0.1 * VDD
    assert values["well1_forward_v"] == pytest.approx(reverse, abs=1e-6)
    assert values["well2_forward_v"] == pytest.approx(0.5, abs=1e-6)
    assert values["well3_forward_v"] == pytest.approx(reverse, abs=1e-6)
    assert values["well4_forward_v"] == pytest.approx(0.8, abs=1e-6)
    assert values["well5_forward_v"] == pytest.approx(reverse, abs=1e-6)
    assert values["well6_forward_v"] == pytest.approx(6.0, abs=1e-6)
    assert values["drain_a6_forward_v"] == pytest.approx(7.0, abs=1e-6)
    assert values["drain_b6_forward_v"] == pytest.approx(5.5, abs=1e-6)
    assert values["forward_max_v"] == pytest.approx(7.0, abs=1e-6)


@pytest.mark.parametrize("a6, b6, worst", [(7.0, 5.5, 7.0), (5.5, 7.0, 7.0), (4.0, 3.0, 6.0), (3.0, 4.0, 6.0)])
def test_forward_bias_takes_the_worst(a6, b6, worst):
    values = timeout_figures(held={**HELD, "a6": a6, "b6": b6})
    assert values["drain_a6_forward_v"] == pytest.approx(a6, abs=1e-6)
    assert values["drain_b6_forward_v"] == pytest.approx(b6, abs=1e-6)
    assert values["forward_max_v"] == pytest.approx(worst, abs=1e-6)


def test_forward_bias_of_the_first_well_follows_vdd():
    columns = timeout_waves()
    columns["v(vdd)"] = columns["v(vdd)"] + 2.0
    values = timeout_fault.figures(Waveforms(columns), VDD)
    assert values["well1_forward_v"] == pytest.approx(2.0 - 0.1 * VDD, abs=1e-6)


def test_forward_bias_without_a_stage_node_fails():
    columns = timeout_waves()
    del columns[f"v({PUMP}.s4)"]
    with pytest.raises(MeasureError, match="s4"):
        timeout_fault.figures(Waveforms(columns), VDD)


def test_timeout_command_fails_on_a_garbled_stage_node(tmp_path):
    write(tmp_path / "timeout_fault.dat", timeout_waves())
    lines = (tmp_path / "timeout_fault.dat").read_text().splitlines()
    fields = lines[100].split()
    fields[lines[0].split().index(f"v({PUMP}.b6)")] = "1.2.3"
    lines[100] = " ".join(fields)
    (tmp_path / "timeout_fault.dat").write_text("\n".join(lines) + "\n")
    result = subprocess.run([sys.executable, "-m", "measure", "timeout_fault", "--dir", str(tmp_path), "--vdd",
                             str(VDD)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "=" not in result.stdout
    assert "line 101" in result.stderr


def test_timeout_command_fails_without_envelopes(tmp_path):
    columns = timeout_waves()
    del columns["stress_mim"]
    write(tmp_path / "timeout_fault.dat", columns)
    result = subprocess.run([sys.executable, "-m", "measure", "timeout_fault", "--dir", str(tmp_path), "--vdd",
                             str(VDD)], cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "=" not in result.stdout
    assert "stress_mim" in result.stderr


# SYNTHETIC EARLY TRIP
# HV ramps at 0.5 V/us from the wake-up, CMP rises at 4.75 us with HV at
# 1.75 V, and TIMEOUT follows at 5.25 us.

def early_waves(ok_at=None, timeout=True):
    time = np.arange(0, 7e-6 + STEP / 2, STEP)
    return {
        "time": time,
        "v(en)": level(time, T_ENABLE),
        "v(hv)": np.interp(time, [0, T_WAKE, 7e-6], [0, 0, 0.5 * (7 - 1.25)]),
        "v(hv_ok)": np.zeros_like(time) if ok_at is None else level(time, ok_at),
        "v(timeout)": level(time, 5.25e-6) if timeout else np.zeros_like(time),
        "v(xtop.cmp)": level(time, 4.75e-6),
        "v(xtop.pump_allow)": level(time, T_WAKE, 5.25e-6),
    }


def test_early_trip_known_answers():
    values = early_trip.figures(Waveforms(early_waves()), VDD)
    assert values["early_fault_us"] == pytest.approx(4.0, abs=0.01)
    assert values["fault_from_enable_us"] == pytest.approx(4.75, abs=0.01)
    assert values["trip_us"] == pytest.approx(3.5, abs=0.01)
    assert values["trip_hv_v"] == pytest.approx(1.75, abs=0.01)
    assert values["hv_ok_held_low"] == 1


def test_early_trip_hv_ok_raised():
    assert early_trip.figures(Waveforms(early_waves(ok_at=5.2e-6)), VDD)["hv_ok_held_low"] == 0


def test_early_trip_without_timeout_fails():
    with pytest.raises(MeasureError, match="TIMEOUT"):
        early_trip.figures(Waveforms(early_waves(timeout=False)), VDD)


# SYNTHETIC RESTART
# EN drops at 8.1 us for one clock period. HV falls from 3.425 V to 0.3 V
# while EN is low, ramps again from 9.25 us and reaches 7.0 V at 23.25 us,
# where CMP rises. HV_OK follows at 23.75 us.

T_DROP = 8.1e-6
T_RESTART = 8.35e-6


def restart_waves(running=False, timeout=False, ok_at=23.75e-6, trip_at=23.25e-6, ok_early=False):
    time = np.arange(0, 25e-6 + STEP / 2, STEP)
    en = level(time, T_ENABLE, T_DROP) + level(time, T_RESTART)
    hv = np.interp(time, [0, T_WAKE, T_DROP, T_RESTART, 9.25e-6, 23.25e-6],
                   [0, 0, 3.425, 0.3, 0.3, 7.0])
    clkp = clock(time, 1.5e-6, T_DROP) + clock(time, 9.5e-6, 23.25e-6)
    if running:
        clkp = clock(time, 1.5e-6, 23.25e-6)
    hv_ok = np.zeros_like(time) if ok_at is None else level(time, ok_at)
    if ok_early:
        hv_ok = hv_ok + level(time, 5e-6, T_DROP)
    return {
        "time": time,
        "v(en)": en,
        "v(clk)": clock(time, 0, np.inf),
        "v(hv)": hv,
        "v(hv_ok)": hv_ok,
        "v(timeout)": level(time, 20e-6) if timeout else np.zeros_like(time),
        "v(xtop.cmp)": level(time, trip_at, trip_at + 0.3e-6),
        "v(xtop.clkp)": clkp,
    }


def restart_figures(**options):
    return enable_restart.figures(Waveforms(restart_waves(**options)), VDD)


def test_restart_known_answers():
    values = restart_figures()
    assert values["clean_restart"] == 1
    assert values["drop_ns"] == pytest.approx(250.0, abs=STEP * 1e9 + 0.1)
    assert values["restart_hv_v"] == pytest.approx(0.3, abs=0.01)
    assert values["trip_hv_v"] == pytest.approx(7.0, abs=0.01)
    assert values["hv_ok_us"] == pytest.approx(15.4, abs=0.01)


def test_restart_clock_running_while_en_low():
    assert restart_figures(running=True)["clean_restart"] == 0


def test_restart_with_timeout():
    assert restart_figures(timeout=True)["clean_restart"] == 0


def test_restart_trip_below_the_target():
    # CMP at 2.93 V after the restart, and HV_OK after it.
    values = restart_figures(trip_at=14.75e-6, ok_at=15.25e-6)
    assert values["trip_hv_v"] == pytest.approx(0.3 + 6.7 * 5.5 / 14, abs=0.01)
    assert values["clean_restart"] == 0


def test_restart_without_hv_ok():
    values = restart_figures(ok_at=None)
    assert values["clean_restart"] == 0
    assert "hv_ok_us" not in values


def test_restart_needs_the_drop_in_wake_up():
    with pytest.raises(MeasureError, match="HV_OK was high before EN fell"):
        restart_figures(ok_early=True)


# FIRST TRIP
def first_waves(trip_at=13.0e-6, ok_at=13.5e-6, timeout_at=None):
    time = np.arange(0, 20e-6 + STEP / 2, STEP)
    return {
        "time": time,
        "v(en)": level(time, T_ENABLE),
        "v(hv)": np.interp(time, [0, T_WAKE, 20e-6], [0, 0, 8.0]),
        "v(hv_ok)": level(time, ok_at),
        "v(timeout)": np.zeros_like(time) if timeout_at is None else level(time, timeout_at),
        "v(xtop.cmp)": level(time, trip_at, trip_at + 0.3e-6),
        "v(xtop.pump_allow)": level(time, T_WAKE),
    }


def test_first_trip_known_answers():
    values = first_trip.figures(Waveforms(first_waves()), VDD)
    assert values["first_trip_us"] == pytest.approx(13.0 - T_WAKE / US, abs=0.01)
    assert values["hv_ok_us"] == pytest.approx(13.5 - T_WAKE / US, abs=0.01)
    assert values["valid"] == 1


def test_first_trip_with_timeout_is_not_valid():
    assert first_trip.figures(Waveforms(first_waves(timeout_at=13.2e-6)), VDD)["valid"] == 0


def test_first_trip_without_hv_ok_fails():
    waves = first_waves()
    waves["v(hv_ok)"] = np.zeros_like(waves["time"])
    with pytest.raises(MeasureError, match="HV_OK"):
        first_trip.figures(Waveforms(waves), VDD)
