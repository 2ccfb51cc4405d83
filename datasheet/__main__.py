import argparse
import csv
import sys
from pathlib import Path

from measure.provenance import git

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .runs import CORNERS, RunError, figure, figures, point, run_folder, simulate, sweep_folders, waveforms  # noqa: E402

LOADS_UA = (0.0, 0.5, 1.0, 2.0, 3.0)
COLOURS = {"tt": "tab:blue", "slow_cold": "tab:orange", "fast_hot": "tab:red"}
CYCLE_COLUMNS = ("time", "v(en)", "v(hv)", "v(hv_ok)")
PICTURE = {"figsize": (6.4, 3.4), "dpi": 110}


def commit():
    dirty = git("status", "--porcelain", "--untracked-files=no").strip()
    return git("rev-parse", "--short", "HEAD").strip() + (" with changes" if dirty else "")


# REGULATION

def regulation(work, doc, rows):
    out = work / "cycle"
    simulate("cycle", out)
    figure_, (whole, zoom) = plt.subplots(1, 2, **PICTURE)
    for corner in CORNERS:
        folder = run_folder(out, "cycle", corner)
        waves = waveforms(folder, "cycle.dat", CYCLE_COLUMNS)
        values = figures(folder)
        time_us = waves.time * 1e6
        whole.plot(time_us, waves["v(hv)"], color=COLOURS[corner], lw=0.8, label=corner)
        zoom.plot(time_us, waves["v(hv)"], color=COLOURS[corner], lw=0.8)
        for name in ("wakeup_us", "hv_mean_v", "ripple_mv", "power_uw", "discharge_us"):
            rows.append(("cycle", corner, name, figure(values, name, folder)))
    whole.set(xlabel="time (us)", ylabel="HV (V)", title="enable at 0.5 us, disable at 50 us")
    whole.axhline(6.65, color="grey", lw=0.5, ls="--")
    whole.legend(fontsize=7)
    zoom.set(xlabel="time (us)", xlim=(40, 50), ylim=(6.6, 7.4), title="skip-mode regulation, 1 uA")
    for axes in (whole, zoom):
        axes.grid(alpha=0.3)
    figure_.tight_layout()
    figure_.savefig(doc / "datasheet_regulation.png")
    plt.close(figure_)


# OPEN LOOP

def open_loop(work, doc, rows):
    out = work / "open_loop"
    loads = ",".join(f"{load * 1e-6:g}" for load in LOADS_UA)
    simulate("open_loop", out, at=f"iload={loads}")
    figure_, (output, supply) = plt.subplots(1, 2, **PICTURE)
    for corner in CORNERS:
        hv, current = [], []
        folders = sweep_folders(out, "open_loop", corner, "iload")
        for load in LOADS_UA:
            folder = point(folders, load * 1e-6)
            values = figures(folder)
            hv.append(figure(values, "hv_v", folder))
            current.append(figure(values, "supply_ua", folder))
            rows.append(("open_loop", f"{corner} iload={load:g}u", "hv_v", hv[-1]))
            rows.append(("open_loop", f"{corner} iload={load:g}u", "supply_ua", current[-1]))
            rows.append(("open_loop", f"{corner} iload={load:g}u", "settle_mv_per_us",
                         figure(values, "settle_mv_per_us", folder)))
        output.plot(LOADS_UA, hv, "o-", color=COLOURS[corner], ms=3, label=corner)
        supply.plot(LOADS_UA, current, "o-", color=COLOURS[corner], ms=3)
    output.axhline(7.0, color="grey", lw=0.5, ls="--")
    output.set(xlabel="load (uA)", ylabel="HV (V)", title="open loop, 16 us from a preset")
    supply.set(xlabel="load (uA)", ylabel="supply current (uA)", title="clock driver and pump")
    output.legend(fontsize=7)
    for axes in (output, supply):
        axes.grid(alpha=0.3)
    figure_.tight_layout()
    figure_.savefig(doc / "datasheet_open_loop.png")
    plt.close(figure_)


# COMPARATOR

def comparator(work, doc, rows):
    out = work / "comparator"
    simulate("comparator", out)
    threshold, rise, fall = [], [], []
    for corner in CORNERS:
        folder = run_folder(out, "comparator", corner)
        values = figures(folder)
        threshold.append(figure(values, "threshold_mv", folder))
        rise.append(figure(values, "delay_ns", folder))
        fall.append(figure(values, "delay_fall_ns", folder))
        for name, value in (("threshold_mv", threshold[-1]), ("delay_ns", rise[-1]), ("delay_fall_ns", fall[-1])):
            rows.append(("comparator", corner, name, value))
    figure_, (offset, delay) = plt.subplots(1, 2, **PICTURE)
    places = range(len(CORNERS))
    offset.bar(places, threshold, color=[COLOURS[corner] for corner in CORNERS])
    offset.axhline(0, color="black", lw=0.5)
    offset.set(xticks=list(places), xticklabels=CORNERS, ylabel="trip point, tap - VREF (mV)",
               title="threshold")
    delay.plot(places, rise, "o-", label="tap rising", ms=4)
    delay.plot(places, fall, "s-", label="tap falling", ms=4)
    delay.axhline(100, color="grey", lw=0.5, ls="--")
    delay.set(xticks=list(places), xticklabels=CORNERS, ylabel="delay (ns)", ylim=(0, 1.15 * max(rise + fall + [100])),
              title="delay at 10 mV overdrive")
    delay.legend(fontsize=7)
    for axes in (offset, delay):
        axes.grid(alpha=0.3)
    figure_.tight_layout()
    figure_.savefig(doc / "datasheet_comparator.png")
    plt.close(figure_)


# NOISE

def noise(work, doc, rows):
    out = work / "noise"
    simulate("noise", out)
    for corner in CORNERS:
        folder = run_folder(out, "noise", corner)
        values = figures(folder)
        for name in ("gain", "tap_noise_uv", "hv_noise_uv", "unit_noise_ratio"):
            rows.append(("noise", corner, name, figure(values, name, folder)))


STEPS = {"regulation": regulation, "open_loop": open_loop, "comparator": comparator, "noise": noise}


def write_record(record, rows, made):
    record.mkdir(parents=True, exist_ok=True)
    with open(record / "figures.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(("bench", "where", "figure", "value"))
        for bench, where, name, value in rows:
            writer.writerow((bench, where, name, f"{value:.6g}"))
    lines = [
        "# Datasheet runs",
        "",
        "Written by `make datasheet` (python3 -m datasheet), which also draws the datasheet's curves in doc/.",
        f"The runs simulated commit {made} with `signoff sim signoff/hvgen.toml`, the extracted pump and the "
        "schematics of the other blocks, at tt, slow_cold and fast_hot with no mismatch. figures.csv holds each "
        "run's figures.",
        "",
    ]
    (record / "README.md").write_text("\n".join(lines))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m datasheet")
    parser.add_argument("--work", default="build/datasheet")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--record", default="runs/datasheet")
    parser.add_argument("steps", nargs="*", help="some of " + ", ".join(STEPS) + ", all by default")
    args = parser.parse_args(argv)
    unknown = [step for step in args.steps if step not in STEPS]
    if unknown:
        parser.error(f"no step {unknown[0]}")
    work, doc = Path(args.work), Path(args.doc)
    made = commit()
    rows = []
    try:
        for step in args.steps or list(STEPS):
            STEPS[step](work, doc, rows)
    except RunError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    write_record(Path(args.record), rows, made)
    return 0


sys.exit(main())
