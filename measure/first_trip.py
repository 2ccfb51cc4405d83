from .sequence import never_high, wake_start
from decks.waveform import first_crossing

COLUMNS = ("time", "v(en)", "v(hv)", "v(hv_ok)", "v(timeout)", "v(xtop.cmp)", "v(xtop.pump_allow)")


def figures(waves, vdd):
    time, half = waves.time, vdd / 2
    t_enable = first_crossing(time, waves["v(en)"], half, True, what="EN")
    t_wake = wake_start(time, waves["v(xtop.pump_allow)"], half, t_enable)
    t_trip = first_crossing(time, waves["v(xtop.cmp)"], half, True, after=t_wake, what="CMP")
    t_ok = first_crossing(time, waves["v(hv_ok)"], half, True, after=t_wake, what="HV_OK")
    no_timeout = never_high(time, waves["v(timeout)"], half, t_wake, time[-1], "TIMEOUT")
    return {
        "first_trip_us": (t_trip - t_wake) * 1e6,
        "hv_ok_us": (t_ok - t_wake) * 1e6,
        "valid": int(no_timeout),
    }
