import sys
from pathlib import Path

import numpy as np

# Writes the waveform cases of the gate window measure, as ngspice's wrdata
# would: a clock of 100 ns from kit-like sources, with 1 ns edges centred on
# the listed crossing times (ns). Every signal starts low unless it is listed
# in HIGH_AT_START. Run it from anywhere to rewrite the .dat files beside it.
VDD = 1.8
END_NS = 700.0
RAMP_NS = 1.0
NAMES = ("clk", "cmp", "clkp", "ph1", "ph1b", "ph2", "ph2b")
HIGH_AT_START = ("ph2", "ph2b")

CLK = [100, 150, 200, 250, 300, 350, 400, 450, 500, 550, 600, 650]

# KNOWN
# One CMP pulse from 20 ps before a rising edge to 30 ps after the next. The
# CLKP pulse at 200 ns rises 12.5 ns late (high 38 ns, 76 % of the half
# period) and the pulse at 400 ns is missing. PH1 and PH1B follow CLKP with
# PH1B's short pulse 2 ns shorter (72 and 68 %), and PH2's shortest low is
# 40.5 ns (81 %).
KNOWN = {
    "clk": CLK,
    "cmp": [199.98, 300.03],
    "clkp": [100.5, 150.5, 212.5, 250.5, 300.5, 350.5, 500.5, 550.5, 600.5, 650.5],
    "ph1": [101.5, 149.5, 213.5, 249.5, 301.5, 349.5, 501.5, 549.5, 601.5, 649.5],
    "ph1b": [101.5, 149.5, 213.5, 247.5, 301.5, 349.5, 501.5, 549.5, 601.5, 649.5],
    "ph2": [99.0, 151.5, 211.0, 251.5, 299.0, 351.5, 499.0, 551.5, 599.0, 651.5],
    "ph2b": [99.0, 151.5, 211.0, 251.5, 299.0, 351.5, 499.0, 551.5, 599.0, 651.5],
}

# OVERLAP
# PH2 falls 1 ns after PH1 and PH1B rise at 301.5 ns, and PH2B rises 1 ns
# before PH1 falls at 549.5 ns, where PH1B has already fallen: three pairs.
OVERLAP = dict(KNOWN)
OVERLAP["ph2"] = [99.0, 151.5, 211.0, 251.5, 302.5, 351.5, 499.0, 551.5, 599.0, 651.5]
OVERLAP["ph2b"] = [99.0, 151.5, 211.0, 251.5, 299.0, 351.5, 499.0, 548.5, 599.0, 651.5]
OVERLAP["ph1b"] = [101.5, 149.5, 213.5, 247.5, 301.5, 349.5, 501.5, 548.0, 601.5, 649.5]

# ORDER
# Two late CLKP edges, 12.5 ns and 5 ns, in either order.
LATE_FIRST = dict(KNOWN)
LATE_FIRST["clkp"] = [100.5, 150.5, 212.5, 250.5, 300.5, 350.5, 505.0, 550.5, 600.5, 650.5]
LATE_SECOND = dict(KNOWN)
LATE_SECOND["clkp"] = [100.5, 150.5, 205.0, 250.5, 300.5, 350.5, 512.5, 550.5, 600.5, 650.5]

# MILD
# One CLKP edge 5 ns late (90 %), for the worst over runs in either order.
MILD = dict(KNOWN)
MILD["clkp"] = [100.5, 150.5, 205.0, 250.5, 300.5, 350.5, 500.5, 550.5, 600.5, 650.5]

# STUCK
# CLKP never moves.
STUCK = dict(KNOWN)
STUCK["clkp"] = []

CASES = {"known": KNOWN, "overlap": OVERLAP, "late_first": LATE_FIRST, "late_second": LATE_SECOND,
         "mild": MILD, "stuck": STUCK}


def corners(edges, high):
    # Time and value pairs of one signal's straight-line waveform.
    level = VDD if high else 0.0
    points = [(0.0, level)]
    for edge in edges:
        points.append((edge - RAMP_NS / 2, level))
        level = VDD - level
        points.append((edge + RAMP_NS / 2, level))
    points.append((END_NS, level))
    return points


def waveforms(case):
    shapes = {name: corners(case[name], name in HIGH_AT_START) for name in NAMES}
    grid = np.unique(np.concatenate([[t for t, _ in shape] for shape in shapes.values()]))
    columns = [grid * 1e-9]
    for name in NAMES:
        times, values = zip(*shapes[name])
        columns.append(np.interp(grid, times, values))
    return np.column_stack(columns)


def write(folder):
    header = "time " + " ".join(f"v({name})" for name in NAMES)
    for name, case in CASES.items():
        rows = [" ".join(f"{value:.9e}" for value in row) for row in waveforms(case)]
        (folder / f"{name}.dat").write_text("\n".join([header] + rows) + "\n")


if __name__ == "__main__":
    write(Path(sys.argv[1]) if len(sys.argv) > 1 else Path(__file__).resolve().parent)
