from decks.waveform import first_crossing

from .early_trip import COLUMNS  # noqa: F401
from .sequence import never_high, trip_after_wake


def figures(waves, vdd):
    time, half = waves.time, vdd / 2
    _, t_wake, t_trip = trip_after_wake(waves, half)
    t_ok = first_crossing(time, waves["v(hv_ok)"], half, True, after=t_wake, what="HV_OK")
    no_timeout = never_high(time, waves["v(timeout)"], half, t_wake, time[-1], "TIMEOUT")
    return {
        "first_trip_us": (t_trip - t_wake) * 1e6,
        "hv_ok_us": (t_ok - t_wake) * 1e6,
        "valid": int(no_timeout),
    }
