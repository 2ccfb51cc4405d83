from pathlib import Path

import numpy as np
import pytest

from decks.waveform import MeasureError, Waveforms
from measure import minimum_load

VDD = 1.98
STEP = 10e-9
T_ENABLE = 0.5e-6
T_WAKE = 1.25e-6
T_OFF = 50e-6


def waves(trip_us=13.0, timeout_at=None, ok_drop=None):
    # HV ramps to 7 V, CMP rises trip_us after the wake-up and HV_OK with it.
    time = np.arange(0, 56e-6, STEP)
    t_trip = T_WAKE + trip_us * 1e-6
    high = lambda start, stop=T_OFF: np.where((time > start) & (time < stop), VDD, 0.0)
    hv_ok = high(t_trip + 0.25e-6, ok_drop if ok_drop else T_OFF)
    timeout = high(timeout_at) if timeout_at else np.zeros_like(time)
    return Waveforms({
        "time": time, "v(en)": high(T_ENABLE), "v(xtop.pump_allow)": high(T_WAKE),
        "v(hv)": np.interp(time, [0, T_WAKE, t_trip], [0, 0, 7.0]), "v(xtop.cmp)": high(t_trip, t_trip + 0.3e-6),
        "v(hv_ok)": hv_ok, "v(timeout)": timeout,
    })


def test_known_trip_and_margin():
    found = minimum_load.figures(waves(13.0), VDD)
    assert found["trip_us"] == pytest.approx(13.0, abs=0.02)
    assert found["hv_ok_us"] == pytest.approx(13.25, abs=0.02)
    # The margin counts from the RTL's minimum count, 10.5 us.
    assert minimum_load.MIN_COUNT_US == pytest.approx(10.5)
    assert found["margin_us"] == pytest.approx(2.5, abs=0.02)
    assert found["trip_hv_v"] == pytest.approx(7.0, abs=0.01)
    assert found["timeout_low"] == 1 and found["hv_ok_held"] == 1
    # An early trip leaves a negative margin.
    assert minimum_load.figures(waves(9.0), VDD)["margin_us"] == pytest.approx(-1.5, abs=0.02)


def test_timeout_or_a_dropped_hv_ok_is_seen():
    assert minimum_load.figures(waves(timeout_at=30e-6), VDD)["timeout_low"] == 0
    assert minimum_load.figures(waves(ok_drop=30e-6), VDD)["hv_ok_held"] == 0


def test_verdict_follows_the_figures():
    run = {"command": "signoff sim x", "seconds": 120.0, "status": 0, "folder": "build/minimum_load"}
    good = minimum_load.figures(waves(13.0), VDD)
    assert "so 8 pF is enough here" in minimum_load.readme(good, run, "The runs were made on commit abc.")
    late = dict(good, margin_us=-0.5)
    text = minimum_load.readme(late, run, "The runs were made on commit abc.")
    assert "does not confirm" in text and "within the minimum count" in text
    stopped = dict(good, timeout_low=0)
    assert "TIMEOUT rose" in minimum_load.readme(stopped, run, "x")
    assert "The runs were made on commit abc." in text and "`signoff sim x`" in text


def test_missing_signal_or_run_fails(tmp_path):
    columns = dict(waves().columns)
    del columns["v(xtop.pump_allow)"]
    with pytest.raises(MeasureError, match="pump_allow"):
        minimum_load.figures(Waveforms(columns), VDD)
    never = dict(waves().columns, **{"v(hv_ok)": np.zeros_like(waves().time)})
    with pytest.raises(MeasureError, match="HV_OK"):
        minimum_load.figures(Waveforms(never), VDD)
    with pytest.raises(minimum_load.RecordError, match="not one"):
        minimum_load.run_folder(tmp_path)


def test_corner_supply_read_from_the_limits(tmp_path):
    assert minimum_load.corner_vdd() == pytest.approx(1.98)
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\nvdd = 1.8\n')
    with pytest.raises(minimum_load.RecordError, match="fast_hot"):
        minimum_load.corner_vdd(limits)


def test_deck_must_set_the_load(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.param iload=0\n.param cload=8e-12\n.param vref=1.2\n.param iload=0\n")
    minimum_load.check_deck(deck)
    deck.write_text("title\n.param iload=1e-06\n.param cload=8e-12\n")
    with pytest.raises(minimum_load.RecordError, match="iload"):
        minimum_load.check_deck(deck)
    deck.write_text("title\n.param iload=0\n.param cload=1e-11\n")
    with pytest.raises(minimum_load.RecordError, match="cload"):
        minimum_load.check_deck(deck)
    with pytest.raises(minimum_load.RecordError, match="nothing"):
        minimum_load.check_deck(tmp_path / "absent.sp")
