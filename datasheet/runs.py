import re
import subprocess
from pathlib import Path

from decks.waveform import MeasureError, Waveforms

CONFIG = "signoff/hvgen.toml"
CORNERS = ("tt", "slow_cold", "fast_hot")
FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:e[-+]?[0-9]+)?)\s*$", re.IGNORECASE)


class RunError(Exception):
    pass


def simulate(bench, out, at=None, jobs=3):
    command = ["signoff", "sim", CONFIG, bench, "--corner", ",".join(CORNERS), "--samples", "0",
               "-j", str(jobs), "--out", str(out)]
    if at:
        command += ["--at", at]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise RunError(f"{' '.join(command)} ended with {done.returncode}\n{done.stdout[-2000:]}{done.stderr[-2000:]}")


def run_folder(out, bench, corner, suffix=""):
    folder = Path(out) / "spec" / bench / (corner + suffix)
    if not folder.is_dir():
        raise RunError(f"no run folder {folder}")
    return folder


def sweep_folders(out, bench, corner, name):
    # Run folders of an --at sweep, by the swept value: CORNER_NAME_VALUE.
    found = {}
    prefix = f"{corner}_{name}_"
    for folder in (Path(out) / "spec" / bench).glob(prefix + "*"):
        try:
            found[float(folder.name[len(prefix):])] = folder
        except ValueError:
            raise RunError(f"run folder {folder} does not end in a number") from None
    if not found:
        raise RunError(f"no run folders {prefix}* under {out}")
    return found


def point(folders, value):
    for key, folder in folders.items():
        if abs(key - value) <= 1e-6 * max(abs(value), 1e-12):
            return folder
    raise RunError(f"no run at {value:g}")


def figures(folder):
    # Every "name = number" line of the run's log and of its post step's log.
    # A name printed twice keeps its last value.
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        raise RunError(f"no run log in {folder}")
    values = {}
    for path in (log, folder / "post.log"):
        if not path.is_file():
            continue
        for line in path.read_text(errors="replace").splitlines():
            match = FIGURE.match(line.strip())
            if match:
                values[match.group(1)] = float(match.group(2))
    if not values:
        raise RunError(f"{folder} holds no figure")
    return values


def figure(values, name, folder):
    if name not in values:
        raise RunError(f"{folder} does not print {name}")
    return values[name]


def waveforms(folder, name, needed):
    try:
        return Waveforms.read(Path(folder) / name, needed)
    except MeasureError as error:
        raise RunError(str(error)) from None
