import argparse
import csv
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from decks import cycle
from decks.waveform import MeasureError, Waveforms

from .model import ROOT, Conditions, ModelError, model_run
from .provenance import ProvenanceError, provenance

# Records of the real-number model that take too long for CI. The supply
# sweep runs the model bench of the sign-off configuration at tt with the
# supply changed, so each supply has its own load points, comparator and
# transistor cycle. The load sweep and the train of writes run the model
# alone with the parameters extracted at 1.8 V.

CONFIG = "signoff/hvgen.toml"
BENCH = "model"
CORNER = "tt"
SUPPLIES = (1.62, 1.71, 1.8, 1.89, 1.98)
NOMINAL_SUPPLY = 1.8
LOADS_UA = (0.0, 0.25, 0.5, 0.75, 1.0, 1.25, 1.5, 1.75, 2.0)
VREF = 1.2
CLOAD = 10e-12
TYPICAL_LOAD = 1e-6
# The train repeats the cycle deck's write window: EN high from 0.5 to 50 us
# of every 56 us.
WRITES = 20
WRITE_NS = 56_000.0

# The model's parameters as the bench prints them, and their scale.
PRINTED = {
    "OPEN_VOLTAGE": ("open_voltage_v", 1.0),
    "OUTPUT_RESISTANCE": ("output_resistance_mohm", 1e6),
    "HEAVY_OPEN_VOLTAGE": ("heavy_open_voltage_v", 1.0),
    "HEAVY_OUTPUT_RESISTANCE": ("heavy_output_resistance_mohm", 1e6),
    "QUIESCENT_CURRENT": ("quiescent_ua", 1e-6),
    "CURRENT_GAIN": ("current_gain", 1.0),
    "HEAVY_QUIESCENT_CURRENT": ("heavy_quiescent_ua", 1e-6),
    "HEAVY_CURRENT_GAIN": ("heavy_current_gain", 1.0),
    "STORED_CAPACITANCE": ("stored_capacitance_pf", 1e-12),
    "IDLE_CAPACITANCE": ("idle_capacitance_pf", 1e-12),
    "OFFSET": ("offset_mv", 1e-3),
    "DELAY_NS": ("delay_ns", 1.0),
    "DELAY_FALL_NS": ("delay_fall_ns", 1.0),
    "COMPARATOR_CURRENT": ("comparator_ua", 1e-6),
    "GATE_CURRENT": ("gate_ua", 1e-6),
    "RATIO": ("ratio", 1.0),
    "DIVIDER_RESISTANCE": ("divider_mohm", 1e6),
    "DIVIDER_CAPACITANCE": ("divider_capacitance_pf", 1e-12),
    "ON_RESISTANCE": ("discharge_kohm", 1e3),
}
SUPPLY_COLUMNS = ("vdd_v", *(printed for printed, _ in PRINTED.values()),
                  "model_hv_mean_v", "transistor_hv_mean_v", "hv_mean_error_v", "model_ripple_mv",
                  "transistor_ripple_mv", "model_wakeup_us", "transistor_wakeup_us", "model_hv_ok_us",
                  "transistor_hv_ok_us", "model_power_uw", "transistor_power_uw", "model_burst_power_uw",
                  "transistor_burst_power_uw", "wakeup_error_pct", "ripple_error_pct", "power_error_pct",
                  "check_error_pct", "model_regulating")
LOAD_COLUMNS = ("load_ua", "hv_mean_v", "ripple_mv", "wakeup_us", "hv_ok_us", "power_uw", "duty", "regulating")
TRAIN_COLUMNS = ("write", "wakeup_us", "hv_ok_us", "hv_mean_v", "ripple_mv", "power_uw", "discharge_us",
                 "regulating")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
RECORD_PATHS = ("cells", "tb", "model", "rtl", "measure/model.py", "measure/model_records.py", "decks",
                "layout")


class RecordError(Exception):
    pass


# SUPPLY SWEEP

def point_folder(out, vdd):
    return out / "spec" / BENCH / re.sub(r"[^\w.+-]", "_", f"{CORNER} vdd={vdd:g}")


def read_command_log(path):
    if not path.is_file():
        raise RecordError(f"no bench output {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise RecordError(f"{path}: {match[1]} is '{match[2]}', not a number") from None
    missing = [name for name in SUPPLY_COLUMNS[1:] if name not in found]
    if missing:
        raise RecordError(f"{path} has no figure {missing[0]}")
    return found


def supply_sweep(out, signoff):
    command = [signoff, "sim", CONFIG, BENCH, "--corner", CORNER, "--samples", "0",
               "--at", "vdd=" + ",".join(f"{vdd:g}" for vdd in SUPPLIES), "-j", "1",
               "--out", str(out.relative_to(ROOT))]
    log = out.parent / f"{out.name}.log"
    out.parent.mkdir(parents=True, exist_ok=True)
    start = time.monotonic()
    with log.open("w") as handle:
        status = subprocess.run(command, cwd=ROOT, stdout=handle, stderr=subprocess.STDOUT).returncode
    seconds = time.monotonic() - start
    rows = []
    for vdd in SUPPLIES:
        found = read_command_log(point_folder(out, vdd) / "command.log")
        rows.append({"vdd_v": vdd, **{name: found[name] for name in SUPPLY_COLUMNS[1:]}})
    return rows, {"command": " ".join(command), "seconds": seconds, "status": status,
                  "folder": str(out.relative_to(ROOT))}


def parameters_of(row):
    return {name: row[printed] * scale for name, (printed, scale) in PRINTED.items()}


# MODEL SWEEPS

def slices(waves, count, period_s):
    """Waveforms of each write window of a train."""
    for write in range(count):
        inside = (waves.time >= write * period_s) & (waves.time < (write + 1) * period_s)
        yield Waveforms({name: values[inside] for name, values in waves.columns.items()})


def load_sweep(folder, values, vdd):
    rows = []
    for load in LOADS_UA:
        conditions = Conditions(vdd=vdd, vref=VREF, iload=load * 1e-6, cload=CLOAD)
        path = model_run(folder / f"load_{load:g}u".replace(".", "p"), values, conditions)
        found = cycle.figures(Waveforms.read(path, cycle.COLUMNS), vdd)
        rows.append({"load_ua": load, **{name: found[name] for name in LOAD_COLUMNS[1:]}})
    return rows


def train(folder, values, vdd):
    conditions = Conditions(vdd=vdd, vref=VREF, iload=TYPICAL_LOAD, cload=CLOAD)
    extra = {"WRITES": WRITES, "WRITE_NS": WRITE_NS, "STOP_NS": WRITES * WRITE_NS}
    path = model_run(folder / "train", values, conditions, extra=extra)
    waves = Waveforms.read(path, cycle.COLUMNS)
    rows = []
    for write, window in enumerate(slices(waves, WRITES, WRITE_NS * 1e-9), start=1):
        found = cycle.figures(window, vdd)
        rows.append({"write": write, **{name: found[name] for name in TRAIN_COLUMNS[1:]}})
    return rows


# OUTPUT

def write_csv(path, columns, rows):
    with path.open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([f"{row[name]:.6g}" if isinstance(row[name], float) else row[name] for name in columns])


def markdown(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def comparison(supply):
    def spread(name, scale=1.0):
        values = [row[name] * scale for row in supply]
        return f"{min(values):+.0f} to {max(values):+.0f}"

    mean = [(row["model_hv_mean_v"] - row["transistor_hv_mean_v"]) * 1e3 for row in supply]
    return (f"Across the supply the model's mean differs from the transistors' by {min(mean):+.0f} to "
            f"{max(mean):+.0f} mV, against the 150 mV of the model_agreement row. Its wake-up differs by "
            f"{spread('wakeup_error_pct')} %, its ripple by {spread('ripple_error_pct')} % and its power over whole "
            f"skip cycles by {spread('power_error_pct')} %, against the 10, 25 and 10 % of the model_wakeup, "
            f"model_ripple and model_power rows. At HV held at 5 V its output current differs by "
            f"{spread('check_error_pct')} %.")


def quiet_loads(loads):
    """A note on the loads where the cycle measure sees no skip mode."""
    quiet = [row for row in loads if not row["regulating"]]
    if not quiet:
        return []
    return [
        "The cycle measure counts regulation only with the pump clock running in 2 to 90 % of the periods of "
        "each of the last two quarters of its 20 us window. At "
        + ", ".join(f"{row['load_ua']:g} uA" for row in quiet)
        + " the divider draws most of the current, the bursts come further apart than a quarter window, and "
        "the row reads 0 though the mean holds its level.",
        "",
    ]


def readme(supply, loads, writes, run, source):
    spread = {name: (min(row[name] for row in writes), max(row[name] for row in writes))
              for name in ("wakeup_us", "hv_ok_us", "hv_mean_v", "ripple_mv")}
    lines = [
        "# Model records",
        "",
        "This file is generated by `python3 -m measure.model_records`, which `make model_records` runs. Change "
        "the generator, not this file. The tables come from supply.csv, load.csv and train.csv beside it.",
        "",
        "The model bench of the sign-off configuration extracts the parameters of the real-number model from "
        "short transistor benches (extracted pump, schematic netlists of the other blocks), runs the "
        "transistor cycle deck and the model with the same timing, and compares the regulated means. Here "
        f"it runs at tt and 25 C with the supply changed from {SUPPLIES[0]:g} to {SUPPLIES[-1]:g} V, so every "
        "supply has its own load points, comparator and cycle. The load sweep and the train of writes run the "
        f"model alone with the parameters extracted at {NOMINAL_SUPPLY:g} V, with VREF at {VREF:g} V and "
        f"{CLOAD * 1e12:g} pF on HV.",
        "",
        "## Regulation over the supply",
        "",
        comparison(supply),
        "",
        markdown(["VDD", "Voc, Rout", "heavy Voc, Rout", "Iq, gain", "stored, idle", "offset, delays", "model mean",
                  "transistor mean", "error", "ripple model, transistor", "wake-up model, transistor",
                  "power model, transistor"],
                 [[f"{row['vdd_v']:g} V", f"{row['open_voltage_v']:.2f} V, {row['output_resistance_mohm']:.3f} MOhm",
                   f"{row['heavy_open_voltage_v']:.1f} V, {row['heavy_output_resistance_mohm']:.2f} MOhm",
                   f"{row['quiescent_ua']:.1f} uA, {row['current_gain']:.2f}",
                   f"{row['stored_capacitance_pf']:.2f}, {row['idle_capacitance_pf']:.2f} pF",
                   f"{row['offset_mv']:.2f} mV, {row['delay_ns']:.1f}, {row['delay_fall_ns']:.0f} ns",
                   f"{row['model_hv_mean_v']:.3f} V", f"{row['transistor_hv_mean_v']:.3f} V",
                   f"{row['hv_mean_error_v'] * 1e3:.0f} mV",
                   f"{row['model_ripple_mv']:.0f}, {row['transistor_ripple_mv']:.0f} mV",
                   f"{row['model_wakeup_us']:.1f}, {row['transistor_wakeup_us']:.1f} us",
                   f"{row['model_burst_power_uw']:.1f}, {row['transistor_burst_power_uw']:.1f} uW"]
                  for row in supply]),
        "",
        f"## Regulation over the load, model at {NOMINAL_SUPPLY:g} V",
        "",
        markdown(["load", "mean", "ripple", "wake-up", "HV_OK", "power", "duty", "regulating"],
                 [[f"{row['load_ua']:g} uA", f"{row['hv_mean_v']:.3f} V", f"{row['ripple_mv']:.0f} mV",
                   f"{row['wakeup_us']:.1f} us", f"{row['hv_ok_us']:.1f} us", f"{row['power_uw']:.1f} uW",
                   f"{row['duty']:.2f}", int(row["regulating"])] for row in loads]),
        "",
        *quiet_loads(loads),
        f"## Train of {WRITES} writes, model at {NOMINAL_SUPPLY:g} V",
        "",
        f"EN is high from 0.5 to 50 us of every {WRITE_NS / 1000:g} us, with {TYPICAL_LOAD * 1e6:g} uA "
        "following it, and each window is measured as the cycle deck's. "
        f"{sum(int(row['regulating']) for row in writes)} of the {WRITES} writes regulate with HV_OK raised. "
        "The model keeps no state from one window to the next but HV, which the discharge switch empties in "
        "each gap, so the windows repeat to the last digit unless the sequencer or the integration misbehaves.",
        "",
        markdown(["figure", "least", "greatest"],
                 [["wake-up", f"{spread['wakeup_us'][0]:.2f} us", f"{spread['wakeup_us'][1]:.2f} us"],
                  ["HV_OK", f"{spread['hv_ok_us'][0]:.2f} us", f"{spread['hv_ok_us'][1]:.2f} us"],
                  ["mean", f"{spread['hv_mean_v'][0]:.4f} V", f"{spread['hv_mean_v'][1]:.4f} V"],
                  ["ripple", f"{spread['ripple_mv'][0]:.0f} mV", f"{spread['ripple_mv'][1]:.0f} mV"]]),
        "",
        "## Run",
        "",
        source,
        "",
        f"The supply sweep is `{run['command']}`, which took {run['seconds'] / 60:.0f} minutes and exited "
        f"with status {run['status']} (signoff sim also exits with 1 when a row is missed). Its run folders "
        f"are under {run['folder']}.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m measure.model_records")
    parser.add_argument("--out", default="runs/model")
    parser.add_argument("--work", default="build/model_records")
    parser.add_argument("--signoff", default="signoff")
    args = parser.parse_args(argv)
    out, work = ROOT / args.out, ROOT / args.work
    try:
        source = provenance(RECORD_PATHS, "the design, model or benches")
        supply, run = supply_sweep(work / "supply", args.signoff)
        nominal = next(row for row in supply if row["vdd_v"] == NOMINAL_SUPPLY)
        values = parameters_of(nominal)
        loads = load_sweep(work / "load", values, NOMINAL_SUPPLY)
        writes = train(work / "train", values, NOMINAL_SUPPLY)
    except (RecordError, ProvenanceError, ModelError, MeasureError, OSError) as error:
        print(f"model records failed: {error}", file=sys.stderr)
        return 1
    # Every text is made before the first file is written, so that a failure
    # leaves the last run's records whole.
    text = readme(supply, loads, writes, run, source)
    out.mkdir(parents=True, exist_ok=True)
    write_csv(out / "supply.csv", SUPPLY_COLUMNS, supply)
    write_csv(out / "load.csv", LOAD_COLUMNS, loads)
    write_csv(out / "train.csv", TRAIN_COLUMNS, writes)
    (out / "README.md").write_text(text)
    print(f"model records written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
