import argparse
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from decks.waveform import MeasureError, Waveforms, first_crossing, value_at

from .provenance import ProvenanceError, provenance
from .sequence import never_high, wake_start

# The transistor cycle deck at fast_hot, where the first trip comes earliest,
# with the least load capacitance that the datasheet allows and no load
# current. The sequencer raises TIMEOUT for a trip within its minimum count.

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/hvgen.toml"
BENCH = "cycle"
CORNER = "fast_hot"
LOAD_F = 8e-12
LOAD_A = 0.0
# The sequencer's minimum count, as its RTL writes it in nanoseconds
MIN_COUNT_US = float(re.search(r"MIN_CYCLES\s*=\s*\((\d[\d_]*)", (ROOT / "rtl" / "hv_seq.sv").read_text())
                     .group(1).replace("_", "")) / 1000
COLUMNS = ("time", "v(en)", "v(hv)", "v(hv_ok)", "v(timeout)", "v(xtop.cmp)", "v(xtop.pump_allow)")
RECORD_PATHS = ("cells", "tb", "rtl", "layout", "signoff/hvgen.toml", "measure/minimum_load.py")


class RecordError(Exception):
    pass


def figures(waves, vdd):
    time, half = waves.time, vdd / 2
    t_enable = first_crossing(time, waves["v(en)"], half, True, what="EN")
    t_disable = first_crossing(time, waves["v(en)"], half, False, after=t_enable, what="EN")
    t_wake = wake_start(time, waves["v(xtop.pump_allow)"], half, t_enable)
    t_trip = first_crossing(time, waves["v(xtop.cmp)"], half, True, after=t_wake, what="CMP")
    t_ok = first_crossing(time, waves["v(hv_ok)"], half, True, after=t_enable, what="HV_OK")
    if t_ok >= t_disable:
        raise MeasureError("HV_OK rose only after EN fell")
    held = (time >= t_ok) & (time <= t_disable)
    return {
        "trip_us": (t_trip - t_wake) * 1e6,
        "hv_ok_us": (t_ok - t_wake) * 1e6,
        "margin_us": (t_trip - t_wake) * 1e6 - MIN_COUNT_US,
        "trip_hv_v": value_at(time, waves["v(hv)"], t_trip),
        "timeout_low": int(never_high(time, waves["v(timeout)"], half, t_enable, t_disable, "TIMEOUT")),
        "hv_ok_held": int(bool(np.all(waves["v(hv_ok)"][held] > half))),
    }


def run_folder(out):
    folders = sorted(path.parent for path in (out / "spec" / BENCH).glob(f"{CORNER}*/cycle.dat"))
    if len(folders) != 1:
        raise RecordError(f"{len(folders)} run folders with a cycle.dat under {out / 'spec' / BENCH}, not one")
    return folders[0]


def check_deck(path):
    """The run deck sets the load of the record, and nothing else."""
    text = Path(path).read_text() if Path(path).is_file() else ""
    for name, wanted in (("cload", LOAD_F), ("iload", LOAD_A)):
        values = [float(value) for value in re.findall(rf"^\.param {name}=(\S+)\s*$", text, re.M)]
        if not values or any(abs(value - wanted) > 1e-3 * abs(wanted) + 1e-18 for value in values):
            raise RecordError(f"{path} sets {name} to {values or 'nothing'}, not {wanted:g}")


def simulate(out, signoff):
    command = [signoff, "sim", CONFIG, BENCH, "--corner", CORNER, "--samples", "0", "--at", f"cload={LOAD_F:g}",
               "--at", f"iload={LOAD_A:g}", "-j", "1", "--out", str(out.relative_to(ROOT))]
    log = out.parent / f"{out.name}.log"
    out.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with log.open("w") as handle:
        status = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
    return {"command": " ".join(command), "seconds": time.monotonic() - start, "status": status,
            "folder": str(out.relative_to(ROOT))}


def corner_vdd(limits=ROOT / "signoff" / "hvgen.limits.toml"):
    corners = tomllib.loads(Path(limits).read_text()).get("corner", [])
    found = [corner["vdd"] for corner in corners if corner.get("name") == CORNER and "vdd" in corner]
    if len(found) != 1:
        raise RecordError(f"no single supply for {CORNER} in {limits}")
    return float(found[0])


def readme(found, run, source):
    passed = found["timeout_low"] and found["hv_ok_held"] and found["margin_us"] > 0
    verdict = ("HV_OK rose at the first trip and stayed high, and TIMEOUT stayed low, so 8 pF is enough here."
               if passed else
               "The run does not confirm the 8 pF minimum: "
               + ("TIMEOUT rose. " if not found["timeout_low"] else "")
               + ("HV_OK did not stay high. " if not found["hv_ok_held"] else "")
               + ("The first trip came within the minimum count." if found["margin_us"] <= 0 else ""))
    rows = [
        ("first trip after wake-up", f"{found['trip_us']:.2f} us"),
        ("HV at the first trip", f"{found['trip_hv_v']:.3f} V"),
        ("HV_OK after wake-up", f"{found['hv_ok_us']:.2f} us"),
        ("margin over the minimum count", f"{found['margin_us']:.2f} us"),
        ("TIMEOUT low to disable", "yes" if found["timeout_low"] else "no"),
        ("HV_OK high to disable", "yes" if found["hv_ok_held"] else "no"),
    ]
    lines = [
        "# Minimum load capacitance",
        "",
        "This file is generated by `python3 -m measure.minimum_load`, which `make minimum_load` runs. Change the "
        "generator, not this file.",
        "",
        f"The sequencer raises TIMEOUT when the first trip comes within its minimum count of {MIN_COUNT_US:g} us "
        "after wake-up, and the load capacitance sets how early a valid trip can come. The datasheet asks for "
        f"{LOAD_F * 1e12:g} pF or more on HV. Here the transistor cycle deck runs at {CORNER}, where the pump is "
        f"strongest, with {LOAD_F * 1e12:g} pF and {LOAD_A * 1e6:g} uA of load, the extracted pump and the other "
        "blocks as schematics.",
        "",
        "| figure | value |",
        "|---|---|",
        *(f"| {name} | {value} |" for name, value in rows),
        "",
        verdict,
        "",
        "## Run",
        "",
        source,
        "",
        f"The run is `{run['command']}`, which took {run['seconds'] / 60:.1f} minutes and exited with status "
        f"{run['status']} (signoff sim also exits with 1 when a row is missed). Its run folder is under "
        f"{run['folder']}.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.minimum_load")
    parser.add_argument("--out", default="runs/model")
    parser.add_argument("--work", default="build/minimum_load")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)
    out, work = ROOT / args.out, ROOT / args.work
    try:
        source = provenance(RECORD_PATHS, "the design or the benches")
        run = simulate(work, args.signoff)
        folder = run_folder(work)
        check_deck(folder / "run.sp")
        found = figures(Waveforms.read(folder / "cycle.dat", COLUMNS), corner_vdd())
    except (RecordError, ProvenanceError, MeasureError, OSError) as error:
        print(f"minimum load record failed: {error}", file=sys.stderr)
        return 1
    text = readme(found, run, source)
    out.mkdir(parents=True, exist_ok=True)
    (out / "minimum_load.md").write_text(text)
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
