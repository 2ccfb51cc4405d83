from decks.waveform import first_crossing, value_at

from .sequence import never_high, trip_after_wake

COLUMNS = ("time", "v(en)", "v(hv)", "v(hv_ok)", "v(timeout)", "v(xtop.cmp)", "v(xtop.pump_allow)")


def figures(waves, vdd):
    time, half = waves.time, vdd / 2
    t_enable, t_wake, t_trip = trip_after_wake(waves, half)
    t_timeout = first_crossing(time, waves["v(timeout)"], half, True, after=t_enable, what="TIMEOUT")
    held_low = never_high(time, waves["v(hv_ok)"], half, time[0], time[-1], "HV_OK")
    return {
        "early_fault_us": (t_timeout - t_wake) * 1e6,
        "fault_from_enable_us": (t_timeout - t_enable) * 1e6,
        "trip_us": (t_trip - t_wake) * 1e6,
        "trip_hv_v": value_at(time, waves["v(hv)"], t_trip),
        "hv_ok_held_low": int(held_low),
    }
