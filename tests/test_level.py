import numpy as np
import pytest

from decks import cycle
from decks.waveform import MeasureError, Waveforms
from measure import level
from test_measure import T_ENABLE, T_TOP, VDD, cycle_waves, write


def pins(time, trim1, trim0):
    return {"v(trim1)": np.full_like(time, trim1), "v(trim0)": np.full_like(time, trim0)}


def read(tmp_path, waves):
    return Waveforms.read(write(tmp_path / "levels.dat", waves), ("time",) + level.COLUMNS)


@pytest.mark.parametrize("trim1, trim0, expected", [
    (0, 0, 7.0), (0, VDD, 7.25), (VDD, 0, 6.5), (VDD, VDD, 6.75),
])
def test_each_code(tmp_path, trim1, trim0, expected):
    time = np.linspace(0, 1e-6, 11)
    waves = read(tmp_path, {"time": time, **pins(time, trim1, trim0)})
    assert level.level(waves, VDD, 0.5e-6) == expected


def test_pins_not_swapped(tmp_path):
    # TRIM1 alone lowers the level and TRIM0 alone raises it.
    time = np.linspace(0, 1e-6, 11)
    low = read(tmp_path, {"time": time, **pins(time, VDD, 0)})
    assert level.level(low, VDD, 0.5e-6) < 7.0
    high = read(tmp_path, {"time": time, **pins(time, 0, VDD)})
    assert level.level(high, VDD, 0.5e-6) > 7.0


def test_pin_between_levels_fails(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    waves = read(tmp_path, {"time": time, **pins(time, 0.5 * VDD, 0)})
    with pytest.raises(MeasureError, match="neither"):
        level.level(waves, VDD, 0.5e-6)


def test_missing_pin_fails(tmp_path):
    time = np.linspace(0, 1e-6, 11)
    path = write(tmp_path / "levels.dat", {"time": time, "v(trim1)": np.zeros_like(time)})
    with pytest.raises(MeasureError, match="no column"):
        Waveforms.read(path, ("time",) + level.COLUMNS)


def test_cycle_follows_the_level(tmp_path):
    # The synthetic cycle ramps to 7.0 V in 14 us and holds 7.0 V on average,
    # so at 7.25 V it wakes later and stands 0.25 V low.
    path = write(tmp_path / "cycle.dat", cycle_waves())
    waves = Waveforms.read(path, cycle.COLUMNS)
    plain = cycle.figures(waves, VDD)
    high = cycle.figures(waves, VDD, level_v=7.25)
    ramp_us = (T_TOP - T_ENABLE) * 1e6
    assert plain["wakeup_us"] == pytest.approx(0.95 * ramp_us, abs=0.02)
    assert high["wakeup_us"] == pytest.approx(0.95 * 7.25 / 7.0 * ramp_us, abs=0.02)
    assert plain["level_error_v"] == pytest.approx(plain["hv_mean_v"] - 7.0)
    assert high["level_error_v"] == pytest.approx(plain["hv_mean_v"] - 7.25)
    assert high["level_error_v"] < plain["level_error_v"]
