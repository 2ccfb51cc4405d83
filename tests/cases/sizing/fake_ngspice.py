import re
import sys
from pathlib import Path

# Stands in for ngspice in the runner's tests. It answers from the deck's
# title: "point 1" settles, "point 2" prints no figure, "point 3" exits with 1,
# "point 4" drifts on its first try and settles on its second, "point 5"
# settles with its branches 0.4 V apart.
deck = Path(sys.argv[-1]).read_text()
title = deck.splitlines()[0]
point = int(re.search(r"point (\d+)", title).group(1))
preset = float(re.search(r"v\(hv\)=([0-9.]+)", deck).group(1))
if point == 2:
    print("tran simulation(s) aborted")
    sys.exit(0)
if point == 3:
    print("error")
    sys.exit(1)
step = 0.04 if point == 4 and preset < 8.05 else 0.0
print(f"hv_trend1_v = {preset + step}")
print(f"hv_trend2_v = {preset + 1.5 * step}")
print(f"hv_trend3_v = {preset + 1.75 * step}")
print(f"hv_v = {preset + 1.75 * step}")
print("isunk_ua = 20.5")
print(f"slope_mv_per_us = {250 * step}")
print(f"balance_mv = {400.0 if point == 5 else 2.5}")
