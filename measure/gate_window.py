import argparse
import os
import sys
from pathlib import Path

import numpy as np

from decks.cycle import clock_period
from decks.waveform import MeasureError, Waveforms, crossings

# RUNS
# The three runs of tb/gate_window.sp and the CMP pulses in each.
RUNS = {"rise": 61, "fall": 61, "far": 2}
SIGNALS = ("clkp", "ph1", "ph1b", "ph2", "ph2b")
PHASE_ONE = ("ph1", "ph1b")
PHASE_TWO = ("ph2", "ph2b")
COLUMNS = ("time", "v(clk)", "v(cmp)") + tuple(f"v({name})" for name in SIGNALS)


def run_file(folder, run):
    return Path(folder) / f"gate_window_{run}.dat"


# PULSES

def next_after(times, later):
    # For each time, the first of later after it, and which have one.
    index = np.searchsorted(later, times, side="right")
    found = index < len(later)
    return later[index[found]], found


def pulse_widths(time, values, level, start):
    # Complete pulses that begin after start: high from a rise to the next
    # fall, low from a fall to the next rise.
    rises = crossings(time, values, level, rising=True, after=start)
    falls = crossings(time, values, level, rising=False, after=start)
    ends, found = next_after(rises, falls)
    highs = ends - rises[found]
    ends, found = next_after(falls, rises)
    lows = ends - falls[found]
    return highs, lows


def high_intervals(time, values, level, start):
    # A signal high at start is high from start; one high at the end, to the end.
    rises = crossings(time, values, level, rising=True, after=start)
    falls = crossings(time, values, level, rising=False, after=start)
    if np.interp(start, time, values) > level:
        rises = np.insert(rises, 0, start)
    ends, found = next_after(rises, falls)
    ends = np.append(ends, np.full(np.count_nonzero(~found), time[-1]))
    return list(zip(np.concatenate([rises[found], rises[~found]]), ends))


def overlaps(first, second):
    # Pairs of high intervals that share some time.
    return sum(1 for a in first for b in second if min(a[1], b[1]) > max(a[0], b[0]))


# SETTLING
# For each edge of CLK, the last crossing of CLKP before the next edge of CLK.
# A runt counts by its second crossing, a late edge by its only one.

def settling(time, clk, clkp, level, start):
    edges = np.sort(np.concatenate([crossings(time, clk, level, rising=True, after=start),
                                    crossings(time, clk, level, rising=False, after=start)]))
    moves = np.sort(np.concatenate([crossings(time, clkp, level, rising=True, after=start),
                                    crossings(time, clkp, level, rising=False, after=start)]))
    bounds = np.append(edges[1:], time[-1])
    latest = 0.0
    for edge, bound in zip(edges, bounds):
        inside = moves[(moves >= edge) & (moves < bound)]
        if len(inside):
            latest = max(latest, float(inside[-1] - edge))
    return latest


# ONE RUN

def cmp_offsets(time, clk, cmp, level):
    # Each edge of CMP against the nearest edge of CLK, CMP later is positive.
    edges = np.sort(np.concatenate([crossings(time, clk, level, rising=True),
                                    crossings(time, clk, level, rising=False)]))
    moves = np.sort(np.concatenate([crossings(time, cmp, level, rising=True),
                                    crossings(time, cmp, level, rising=False)]))
    if len(edges) == 0:
        raise MeasureError("CLK has no edge")
    nearest = edges[np.abs(edges[None, :] - moves[:, None]).argmin(axis=1)]
    return moves - nearest


def run_figures(waves, vdd, pulses, what="run"):
    time, level = waves.time, vdd / 2
    clk, cmp = waves["v(clk)"], waves["v(cmp)"]
    half = clock_period(time, clk, level) / 2
    cmp_rises = crossings(time, cmp, level, rising=True)
    cmp_falls = crossings(time, cmp, level, rising=False)
    if len(cmp_rises) != pulses or len(cmp_falls) != pulses:
        raise MeasureError(f"{what}: CMP rises {len(cmp_rises)} and falls {len(cmp_falls)} times, not {pulses}")
    # From one period ahead of the first pulse of CMP to the end of the run.
    start = cmp_rises[0] - 2 * half
    if start < time[0]:
        raise MeasureError(f"{what}: the first pulse of CMP comes within a period of the start")

    values = {}
    for name in SIGNALS:
        highs, lows = pulse_widths(time, waves[f"v({name})"], level, start)
        if len(highs) == 0 or len(lows) == 0:
            raise MeasureError(f"{what}: {name.upper()} has no complete high and low pulse")
        values[f"{name}_shortest_high_pct"] = 100 * highs.min() / half
        values[f"{name}_shortest_low_pct"] = 100 * lows.min() / half
    count = 0
    for one in PHASE_ONE:
        for two in PHASE_TWO:
            count += overlaps(high_intervals(time, waves[f"v({one})"], level, start),
                              high_intervals(time, waves[f"v({two})"], level, start))
    values["phase_overlaps"] = count
    values["clkp_settle_ns"] = 1e9 * settling(time, clk, waves["v(clkp)"], level, start)
    offsets = cmp_offsets(time, clk, cmp, level)
    values["offset_first_ps"] = 1e12 * offsets.min()
    values["offset_last_ps"] = 1e12 * offsets.max()
    values["offset_nearest_ps"] = 1e12 * np.abs(offsets).min()
    values["steps"] = len(offsets)
    return values


# ALL RUNS
# The shortest pulse and the latest settling over the three runs, the overlaps
# and steps of all three, and the offsets that the sweeps covered. The added
# settling is the sweeps' latest less the far run's.

def figures(runs, vdd):
    """runs: a list of (name, waveforms, CMP pulses) for the sweeps and the far run."""
    each = {name: run_figures(waves, vdd, pulses, name) for name, waves, pulses in runs}
    sweeps = [values for name, values in each.items() if name != "far"]
    if not sweeps or "far" not in each:
        raise MeasureError("the sweeps or the far run are missing")
    out = {}
    for name in SIGNALS:
        for side in ("high", "low"):
            key = f"{name}_shortest_{side}_pct"
            out[key] = min(values[key] for values in each.values())
    for side in ("high", "low"):
        out[f"phase_shortest_{side}_pct"] = min(out[f"{name}_shortest_{side}_pct"] for name in SIGNALS[1:])
    out["phase_overlaps"] = sum(values["phase_overlaps"] for values in each.values())
    out["clkp_settle_ns"] = max(values["clkp_settle_ns"] for values in each.values())
    out["far_clkp_settle_ns"] = each["far"]["clkp_settle_ns"]
    swept = max(values["clkp_settle_ns"] for values in sweeps)
    out["clkp_settle_added_ps"] = 1000 * (swept - out["far_clkp_settle_ns"])
    out["sweep_first_ps"] = min(values["offset_first_ps"] for values in sweeps)
    out["sweep_last_ps"] = max(values["offset_last_ps"] for values in sweeps)
    out["far_nearest_ns"] = each["far"]["offset_nearest_ps"] / 1000
    out["steps"] = sum(values["steps"] for values in each.values())
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.gate_window")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    if args.dir is None or args.vdd is None:
        print("gate_window: the run folder and vdd are not given", file=sys.stderr)
        return 2
    try:
        runs = [(name, Waveforms.read(run_file(args.dir, name), COLUMNS), pulses) for name, pulses in RUNS.items()]
        values = figures(runs, float(args.vdd))
    except MeasureError as error:
        # No equals sign, so that nothing here reads as a figure.
        print(f"gate_window failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
