import argparse
import os
import sys
from pathlib import Path

from decks.waveform import MeasureError, Waveforms

from . import cycle, early_trip, enable_restart, first_trip, powerdown, timeout_fault

BENCHES = {"cycle": cycle, "powerdown": powerdown, "timeout_fault": timeout_fault, "early_trip": early_trip,
           "enable_restart": enable_restart, "first_trip": first_trip}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"))
    args = parser.parse_args(argv)
    if args.dir is None or args.vdd is None:
        print("measure: the run folder and vdd are not given", file=sys.stderr)
        return 2

    bench = BENCHES[args.bench]
    try:
        waves = Waveforms.read(Path(args.dir) / f"{args.bench}.dat", bench.COLUMNS)
        values = bench.figures(waves, float(args.vdd))
    except MeasureError as error:
        # No equals sign, so that nothing here reads as a figure.
        print(f"measure {args.bench} failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


sys.exit(main())
