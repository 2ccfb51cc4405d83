import numpy as np

from decks.cycle import WAKE_LEVEL_V, clock_period
from decks.waveform import MeasureError, crossings, first_crossing, value_at

from .sequence import never_high, rises_between

COLUMNS = ("time", "v(en)", "v(clk)", "v(hv)", "v(hv_ok)", "v(timeout)", "v(xtop.cmp)", "v(xtop.clkp)")


def figures(waves, vdd):
    time, half = waves.time, vdd / 2
    en, hv, ok = waves["v(en)"], waves["v(hv)"], waves["v(hv_ok)"]
    cmp, clkp = waves["v(xtop.cmp)"], waves["v(xtop.clkp)"]
    period = clock_period(time, waves["v(clk)"], half)

    # EN rises, drops once during wake-up and returns.
    t_enable = first_crossing(time, en, half, True, what="EN")
    falls = crossings(time, en, half, rising=False)
    if len(falls) != 1:
        raise MeasureError(f"EN falls {len(falls)} times, not once")
    t_drop = float(falls[0])
    t_restart = first_crossing(time, en, half, True, after=t_drop, what="EN")
    if not never_high(time, ok, half, t_enable, t_drop, "HV_OK"):
        raise MeasureError("HV_OK was high before EN fell, so the drop was not during wake-up")

    # RESTART
    # The pump stops while EN is low and runs again after it returns.
    stopped = len(rises_between(time, clkp, half, t_drop + period / 2, t_restart)) == 0
    restarted = len(rises_between(time, clkp, half, t_restart, time[-1])) > 0
    no_fault = never_high(time, waves["v(timeout)"], half, time[0], time[-1], "TIMEOUT")

    # HV_OK
    # It must rise after the restart, at a trip from HV at the target, and stay.
    ok_rises = crossings(time, ok, half, rising=True)
    values = {"restart_hv_v": value_at(time, hv, t_restart), "drop_ns": (t_restart - t_drop) * 1e9}
    valid = False
    if len(ok_rises) > 0:
        t_ok = float(ok_rises[0])
        trips = crossings(time, cmp, half, rising=True)
        trips = trips[(trips > t_restart) & (trips < t_ok)]
        if len(trips) > 0:
            t_trip = float(trips[-1])
            hv_trip = value_at(time, hv, t_trip)
            valid = (t_ok > t_restart and hv_trip >= WAKE_LEVEL_V
                     and value_at(time, ok, time[-1]) > half)
            values |= {"trip_hv_v": hv_trip, "hv_ok_us": (t_ok - t_restart) * 1e6}
    values["clean_restart"] = int(stopped and restarted and no_fault and valid)
    return values
