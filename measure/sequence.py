import numpy as np

from decks.waveform import MeasureError, crossings, first_crossing


def time_above(time, values, level):
    # Time spent above the level, with each crossing placed by linear
    # interpolation between the two samples around it.
    excess = values - level
    left, right = excess[:-1], excess[1:]
    step = np.diff(time)
    both = (left > 0) & (right > 0)
    one = (left > 0) != (right > 0)
    share = np.maximum(left[one], right[one]) / np.abs(right[one] - left[one])
    return float(step[both].sum() + (step[one] * share).sum())


def wake_start(time, pump_allow, half, after):
    # PUMP_ALLOW rises when the sequencer leaves OFF, where its counts start.
    return first_crossing(time, pump_allow, half, True, after=after, what="PUMP_ALLOW")


def trip_after_wake(waves, half):
    # EN rising, the start of wake-up and the first rise of CMP after it
    time = waves.time
    t_enable = first_crossing(time, waves["v(en)"], half, True, what="EN")
    t_wake = wake_start(time, waves["v(xtop.pump_allow)"], half, t_enable)
    t_trip = first_crossing(time, waves["v(xtop.cmp)"], half, True, after=t_wake, what="CMP")
    return t_enable, t_wake, t_trip


def rises_between(time, values, half, start, stop):
    edges = crossings(time, values, half, rising=True)
    return edges[(edges > start) & (edges < stop)]


def never_high(time, values, half, start, stop, what):
    inside = (time >= start) & (time <= stop)
    if not np.any(inside):
        raise MeasureError(f"no sample of {what} between {start * 1e6:.3f} and {stop * 1e6:.3f} us")
    return bool(np.all(values[inside] < half))
