import numpy as np

from decks.cycle import DISCHARGED_V, clock_period
from decks.waveform import MeasureError, crossings, first_crossing, value_at

from . import forward_bias
from .sequence import never_high, rises_between, time_above, wake_start

PUMP = "xtop.xpump"
# The divider's upper capacitor is two MIMs in series through its middle node.
DIVIDER_MIDDLE = "v(xtop.xdivider.chain_15)"
COLUMNS = ("time", "v(en)", "v(clk)", "v(hv)", "v(hv_ok)", "v(timeout)", "v(xtop.cmp)", "v(xtop.clkp)",
           "v(xtop.pump_allow)", "stress_mim", "stress_vds", "v(vdd)", "v(xtop.vtap)",
           DIVIDER_MIDDLE) + forward_bias.columns(PUMP)

# Ratings of the kit's devices
HV_RATING_V = 10.5
VDS_RATING_V = 10.5
MIM_RATING_V = 5.0


def figures(waves, vdd):
    time, half = waves.time, vdd / 2
    hv, clkp = waves["v(hv)"], waves["v(xtop.clkp)"]
    period = clock_period(time, waves["v(clk)"], half)

    t_enable = first_crossing(time, waves["v(en)"], half, True, what="EN")
    t_wake = wake_start(time, waves["v(xtop.pump_allow)"], half, t_enable)
    t_timeout = first_crossing(time, waves["v(timeout)"], half, True, after=t_enable, what="TIMEOUT")

    # The loop must have stayed open, with the pump running up to its stop.
    if not never_high(time, waves["v(xtop.cmp)"], half, t_enable, t_timeout, "CMP"):
        raise MeasureError("CMP rose before the timeout, so the loop was not open")
    if not never_high(time, waves["v(hv_ok)"], half, t_enable, time[-1], "HV_OK"):
        raise MeasureError("HV_OK rose, so the loop was not open")

    # HALF RATE AND STOP
    # PUMP_ALLOW first falls where the pump goes to every other period, and
    # last falls at the stop. It falls where the pump clock is low, so no
    # pulse follows the stop.
    allow = waves["v(xtop.pump_allow)"]
    t_half = first_crossing(time, allow, half, False, after=t_wake, what="PUMP_ALLOW")
    falls = crossings(time, allow, half, rising=False, after=t_wake)
    t_stop = float(falls[falls <= t_timeout][-1]) if np.any(falls <= t_timeout) else float(falls[0])
    if len(rises_between(time, clkp, half, t_stop - 2 * period, t_stop)) == 0:
        raise MeasureError("the pump clock was not running at its stop")
    pulses = rises_between(time, clkp, half, t_half, t_stop)
    half_rate_duty = len(pulses) * period / (t_stop - t_half) if t_stop > t_half else 0.0

    late = rises_between(time, clkp, half, t_stop, time[-1])
    stopped = len(late) == 0 and value_at(time, clkp, time[-1]) < half and t_stop <= t_timeout

    # DIVIDER CAPACITORS
    hv_to_middle = hv - waves[DIVIDER_MIDDLE]
    middle_to_tap = waves[DIVIDER_MIDDLE] - waves["v(xtop.vtap)"]
    divider_mim = np.maximum.reduce([np.abs(hv_to_middle), np.abs(middle_to_tap), np.abs(waves["v(xtop.vtap)"])])

    # DISCHARGE
    # The sequencer discharges HV a period after the stop, and HV must stay
    # down through the timeout.
    t_low = first_crossing(time, hv, DISCHARGED_V, False, after=t_stop, what="HV")
    if t_low > t_timeout:
        raise MeasureError("HV was still above 1.0 V at the timeout")
    if np.any(hv[time > t_low] > DISCHARGED_V):
        raise MeasureError("HV rose above 1.0 V again after the discharge")

    # The discharge switch's drain is HV and its source VSS.
    peak = float(hv.max())

    # FORWARD BIAS
    # From the stop, where the discharge starts, to the end of the run.
    junctions = forward_bias.figures(waves, PUMP, t_stop, time[-1])

    return {
        "timeout_us": (t_timeout - t_wake) * 1e6,
        "timeout_from_enable_us": (t_timeout - t_enable) * 1e6,
        "half_rate_us": (t_half - t_wake) * 1e6,
        "half_rate_duty": half_rate_duty,
        "stop_us": (t_stop - t_wake) * 1e6,
        "pump_stopped": int(stopped),
        "discharge_us": (t_low - t_stop) * 1e6,
        "hv_peak_v": peak,
        "discharge_vds_max_v": peak,
        "divider_mim_max_v": float(divider_mim.max()),
        "hv_over_us": time_above(time, hv, HV_RATING_V) * 1e6,
        "mim_over_us": time_above(time, waves["stress_mim"], MIM_RATING_V) * 1e6,
        "vds_over_us": time_above(time, waves["stress_vds"], VDS_RATING_V) * 1e6,
        **junctions,
    }
