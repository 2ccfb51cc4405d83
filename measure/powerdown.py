from decks.waveform import MeasureError, average, crossings, value_at

COLUMNS = ("time", "v(en)", "v(clk)", "v(hv)", "v(hv_ok)", "i(vdd_macro)")

SETTLE_S = 10e-6
WINDOW_S = 10e-6


def held_current(waves, vdd, t_off):
    time, half = waves.time, vdd / 2
    if value_at(time, waves["v(hv_ok)"], t_off - 1e-9) < half:
        raise MeasureError(f"HV_OK was not high when EN fell at {t_off * 1e6:.3f} us")
    start = t_off + SETTLE_S
    stop = start + WINDOW_S
    current = -average(time, waves["i(vdd_macro)"], start, stop)
    clock = value_at(time, waves["v(clk)"], stop) > half
    return current, clock, value_at(time, waves["v(hv)"], stop)


def figures(waves, vdd):
    # The bench drops EN twice, first with the clock held high, then held low.
    falls = crossings(waves.time, waves["v(en)"], vdd / 2, rising=False)
    if len(falls) != 2:
        raise MeasureError(f"EN falls {len(falls)} times, not twice")
    held = [held_current(waves, vdd, t_off) for t_off in falls]
    if [clock for _, clock, _ in held] != [True, False]:
        raise MeasureError("the clock was not held high, then low")
    (high, _, hv_high), (low, _, hv_low) = held
    return {
        "pd_high_na": high * 1e9,
        "pd_low_na": low * 1e9,
        "pd_current_na": max(high, low) * 1e9,
        "hv_high_end_v": hv_high,
        "hv_low_end_v": hv_low,
    }
