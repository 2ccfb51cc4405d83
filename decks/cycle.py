import numpy as np

from .waveform import MeasureError, average, crossings, first_crossing, value_at, window

COLUMNS = ("time", "v(en)", "v(clk)", "v(hv)", "v(hv_ok)", "v(xtop.cmp)", "v(xtop.clkp)", "i(vdd_macro)")

# Wake-up ends at a share of the level, 6.65 V at 7.0 V.
LEVEL_V = 7.0
WAKE_SHARE = 0.95
WAKE_LEVEL_V = WAKE_SHARE * LEVEL_V
DISCHARGED_V = 1.0
WINDOW_S = 20e-6
DUTY_LOW = 0.02
DUTY_HIGH = 0.9
# Regulation to the target, not its accuracy: the hv_mean row holds that.
REGULATION_BAND_V = 0.7


def clock_period(time, clock, half):
    edges = crossings(time, clock, half, rising=True)
    if len(edges) < 3:
        raise MeasureError("bench clock has fewer than three rising edges")
    return float(np.median(np.diff(edges)))


def duty(edges, period, start, stop):
    # Share of the clock periods in the interval in which the pump clock ran.
    count = np.count_nonzero((edges >= start) & (edges < stop))
    return count * period / (stop - start)


def gate_latency(rises, falls, period, trip):
    # From the trip to the end of the last pump clock pulse of the burst that
    # was running at the trip. Pulses let through after it lengthen the burst.
    pulses = [(rise, fall) for rise in rises for fall in falls[falls > rise][:1]]
    burst = [pulse for pulse in pulses if pulse[0] >= trip - period]
    if not burst:
        return 0.0
    last = burst[0]
    for pulse in burst[1:]:
        if pulse[0] - last[0] > 1.5 * period:
            break
        last = pulse
    return max(0.0, last[1] - trip)


def figures(waves, vdd, window_s=WINDOW_S, level_v=LEVEL_V):
    time = waves.time
    half = vdd / 2
    en, hv, ok = waves["v(en)"], waves["v(hv)"], waves["v(hv_ok)"]
    cmp, clkp = waves["v(xtop.cmp)"], waves["v(xtop.clkp)"]
    period = clock_period(time, waves["v(clk)"], half)

    # WAKE-UP
    t_enable = first_crossing(time, en, half, True, what="EN")
    t_wake = first_crossing(time, hv, WAKE_SHARE * level_v, True, after=t_enable, what="HV")
    t_ok = first_crossing(time, ok, half, True, after=t_enable, what="HV_OK")
    t_disable = first_crossing(time, en, half, False, after=t_enable, what="EN")

    # REGULATION WINDOW
    # It opens at HV_OK, so the first trip and its overshoot count.
    t_end = min(t_ok + window_s, t_disable)
    if t_end <= t_ok:
        raise MeasureError("EN fell before HV_OK")
    _, samples = window(time, hv, t_ok, t_end)
    hv_mean = average(time, hv, t_ok, t_end)
    current = average(time, waves["i(vdd_macro)"], t_ok, t_end)
    rises = crossings(time, clkp, half, rising=True)
    falls = crossings(time, clkp, half, rising=False)
    span = t_end - t_ok
    duty_third = duty(rises, period, t_ok + span / 2, t_ok + 3 * span / 4)
    duty_fourth = duty(rises, period, t_ok + 3 * span / 4, t_end)
    skipping = all(DUTY_LOW < share < DUTY_HIGH for share in (duty_third, duty_fourth))
    ok_at_end = value_at(time, ok, t_end) > half
    on_target = abs(hv_mean - level_v) <= REGULATION_BAND_V

    # GATING LATENCY
    t_trip = first_crossing(time, cmp, half, True, after=t_ok, what="CMP")
    latency = gate_latency(rises, falls, period, t_trip)

    # DISABLE
    t_low = first_crossing(time, hv, DISCHARGED_V, False, after=t_disable, what="HV")

    return {
        "regulating": int(ok_at_end and skipping and on_target),
        "wakeup_us": (t_wake - t_enable) * 1e6,
        "hv_ok_us": (t_ok - t_enable) * 1e6,
        "window_us": span * 1e6,
        "hv_mean_v": hv_mean,
        "level_v": level_v,
        "level_error_v": hv_mean - level_v,
        "ripple_mv": (samples.max() - samples.min()) * 1e3,
        "power_uw": -current * vdd * 1e6,
        "duty": duty_fourth,
        "clock_period_ns": period * 1e9,
        "gate_latency_ns": latency * 1e9,
        "discharge_us": (t_low - t_disable) * 1e6,
    }

