import math

from decks.preset import STAGES

# LOAD POINTS
# Currents are totals drawn from HV: the load plus the divider's 0.25 uA.
DIVIDER_UA = 0.25
LOADS_UA = (0.5, 2.0)
REGULATED_UA = 1.0 + DIVIDER_UA

# REGULATION
TARGET_V = 7.0
WAKE_LEVEL_V = 6.65
LOAD_PF = 10.0
DIVIDER_SERIES_PF = 1.5
OUTPUT_PF = LOAD_PF + DIVIDER_SERIES_PF
COMPARATOR_DELAY_NS = 100.0

# LIMITS USED BY THE CHOICE
# Wake-up at half its 40 us row and ripple at half its 300 mV row, at every
# corner, so that the fits' errors and the model's fit inside the rows.
OPEN_LOOP_MIN_V = 7.94
WAKEUP_MAX_US = 20.0
RIPPLE_MAX_MV = 150.0
# An ideal two-branch ladder has Rout = N / (2 f C). This pump's load line
# between 0.75 and 2.25 uA is steeper than that with wide output switches,
# down to 0.42 of it in the design runs (Wp 12 um at 100 ns), so the floor is
# 0.3 of it. It keeps the fit from choosing a point where it predicts no
# output resistance.
ROUT_FLOOR_FACTOR = 0.3
# The fit is trusted where the leave-one-out error of Rout is under a third
# of its prediction.
ROUT_TRUST_SHARE = 1 / 3


def total_ua(load_ua):
    return load_ua + DIVIDER_UA


def load_line(hv_low_v, hv_high_v):
    low, high = (total_ua(load) for load in LOADS_UA)
    rout = (hv_low_v - hv_high_v) / (high - low)
    voc = hv_low_v + rout * low
    return voc, rout


def output_at(voc, rout, current_ua):
    return voc - rout * current_ua


def max_current_ua(voc, rout):
    return (voc - TARGET_V) / rout


def effective_pf(cpump_pf):
    # A stage stores about 2/3 of its two capacitors' charge change per volt at HV.
    return OUTPUT_PF + 2 * STAGES * cpump_pf / 3


def wakeup_us(voc, rout, cpump_pf):
    final = output_at(voc, rout, REGULATED_UA)
    if final <= WAKE_LEVEL_V or rout <= 0:
        return math.inf
    return rout * effective_pf(cpump_pf) * math.log(final / (final - WAKE_LEVEL_V))


def wakeup_margin_v(voc, rout, cpump_pf, limit_us=WAKEUP_MAX_US):
    # Same bound as wakeup_us <= limit, written as the final value it needs.
    # It stays smooth where the log form has no value (final below 6.65 V).
    if rout <= 0:
        return -math.inf
    needed = WAKE_LEVEL_V / -math.expm1(-limit_us / (rout * effective_pf(cpump_pf)))
    return output_at(voc, rout, REGULATED_UA) - needed


def ideal_rout_mohm(cpump_pf, tclk_ns):
    # N / (2 f C), with ns over pF in kOhm
    return STAGES * tclk_ns / (2000 * cpump_pf)


def rout_floor_mohm(cpump_pf, tclk_ns):
    return ROUT_FLOOR_FACTOR * ideal_rout_mohm(cpump_pf, tclk_ns)


def ripple_mv(voc, rout, tclk_ns, later_gate=True):
    # One half period of pumping, the run-on while the loop stops the clock,
    # then the droop over the period it takes to restart. The stop takes the
    # comparator and up to half a period in today's clock gate, and the bound
    # allows half a period more (later_gate), for a gate that waits for a
    # clean clock edge. The calibration compares today's gate with today's
    # latency. MOhm, uA, ns and pF give V and mV.
    peak = max_current_ua(voc, rout)
    stop_ns = COMPARATOR_DELAY_NS + tclk_ns / 2 + (tclk_ns / 2 if later_gate else 0.0)
    half_period = peak * tclk_ns / (2 * OUTPUT_PF)
    run_on = (peak - REGULATED_UA) * stop_ns / OUTPUT_PF
    droop = REGULATED_UA * tclk_ns / OUTPUT_PF
    return half_period + run_on + droop


def supply_line(isunk_low_ua, isunk_high_ua):
    low, high = (total_ua(load) for load in LOADS_UA)
    slope = (isunk_high_ua - isunk_low_ua) / (high - low)
    return isunk_low_ua - slope * low, slope


def regulated_supply_ua(isunk_low_ua, isunk_high_ua, voc, rout):
    # Skip mode runs the pump a duty REGULATED / Imax, at the current Imax
    # drawn at 7 V, so the mean supply current is the duty times
    # a + b Imax, which is REGULATED x (a / Imax + b).
    offset, slope = supply_line(isunk_low_ua, isunk_high_ua)
    return REGULATED_UA * (offset / max_current_ua(voc, rout) + slope)
