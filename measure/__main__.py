import argparse
import os
import sys
from pathlib import Path

from decks import cycle
from decks.waveform import MeasureError, Waveforms

from . import early_trip, enable_restart, first_trip, forward_bias, powerdown, timeout_fault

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
        # The cycle bench writes its junction waveforms to a file of their own.
        if args.bench == "cycle":
            junctions = Waveforms.read(Path(args.dir) / forward_bias.DISABLE_FILE, forward_bias.DISABLE_COLUMNS)
            values.update(forward_bias.disable_figures(junctions, float(args.vdd)))
    except MeasureError as error:
        # No equals sign, so that nothing here reads as a figure.
        print(f"measure {args.bench} failed: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


sys.exit(main())
