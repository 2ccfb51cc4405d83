import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from decks import cycle
from decks.run import KIT_CELLS, SPICEINIT, cell_paths, run_deck
from decks.waveform import MeasureError, Waveforms

from . import estimates
from .deck import corner_header

# The wake-up estimate is calibrated at slow_cold and the ripple estimate at
# fast_hot, where their limits bind.
CALIBRATION = (("wakeup", "slow_cold", "wakeup_us"), ("ripple", "fast_hot", "ripple_mv"))
CELLS = ("hv_clkgen", "hv_pump", "hv_divider", "hv_comp", "hv_discharge")
PUMP_INSTANCE = re.compile(r"^(xpump .* hv_pump)\s*$", re.M)
CLOCK_PARAMETER = re.compile(r"^\.param tclk=\S+", re.M)


class CalibrationError(RuntimeError):
    pass


@dataclass
class Calibration:
    name: str
    corner: str
    simulated: float
    estimated: float

    @property
    def factor(self):
        return self.simulated / self.estimated


def top_with_point(top_text, point):
    # The macro's netlist with the pump instance sized to the point.
    text, count = PUMP_INSTANCE.subn(
        lambda match: f"{match.group(1)} wn={point.wn_um:g} wp={point.wp_um:g} cpump={point.cpump_pf:g}p",
        top_text)
    if count != 1:
        raise CalibrationError(f"the macro netlist has {count} pump instances, not one")
    return text


def cycle_deck(bench_text, point, corner, root, cells, kit_cells, pdk_root):
    # The cycle bench as signoff runs it: the corner's models, the kit cells
    # and the blocks in front, the project root for $ROOT, the point's period.
    if not bench_text.splitlines():
        raise CalibrationError("the cycle bench is empty")
    bench_text, count = CLOCK_PARAMETER.subn(f".param tclk={point.tclk_ns:g}n", bench_text)
    if count != 1:
        raise CalibrationError("the cycle bench sets no clock period")
    head = [corner_header(corner, pdk_root),
            *(f".param {name}={value:g}" for name, value in corner.params.items()),
            f".include {kit_cells}", *(f".include {path}" for path in cells)]
    return run_deck(bench_text, head, root, (KIT_CELLS, *cell_paths((*CELLS, "hv_top"))))


def run_cycle(setup, point, corner_name, work, measure):
    corner = setup.corners[corner_name]
    folder = Path(work) / f"calibration_{corner_name}"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    cells = []
    for name in CELLS:
        source = setup.root / "cells" / f"{name}.spice"
        if not source.is_file():
            raise CalibrationError(f"no netlist {source}")
        cells.append(str(source) if name != "hv_pump" else str(setup.work / "hv_pump.spice"))
    top = folder / "hv_top.spice"
    top.write_text(top_with_point((setup.root / "cells" / "hv_top.spice").read_text(), point))
    cells.append(str(top))
    deck = folder / "cycle.sp"
    deck.write_text(cycle_deck((setup.root / "tb" / "cycle.sp").read_text(), point, corner, setup.root,
                               cells, setup.kit_cells, setup.pdk_root))
    with (folder / "run.log").open("w") as handle:
        finished = subprocess.run([*setup.ngspice, "-b", deck.name], cwd=folder, stdout=handle,
                                  stderr=subprocess.STDOUT)
    if finished.returncode != 0:
        raise CalibrationError(f"cycle run at {corner_name} exited {finished.returncode}, see {folder}/run.log")
    return measure(folder, corner.vdd)


def factors(simulated, lines, point):
    # simulated: {"wakeup": us at slow_cold, "ripple": mV at fast_hot}
    # lines: {corner: (Voc, Rout)} of the centre's design runs
    results = []
    for name, corner, _ in CALIBRATION:
        if name not in simulated or corner not in lines:
            raise CalibrationError(f"no {name} figure or no load line at {corner}")
        voc, rout = lines[corner]
        if name == "wakeup":
            estimated = estimates.wakeup_us(voc, rout, point.cpump_pf)
        else:
            estimated = estimates.ripple_mv(voc, rout, point.tclk_ns, later_gate=False)
        value = simulated[name]
        if not (estimated > 0 and estimated < float("inf")) or not value > 0:
            raise CalibrationError(f"{name} at {corner}: simulated {value}, estimated {estimated}")
        results.append(Calibration(name, corner, value, estimated))
    return results


def measure_cycle(folder, vdd):
    # The cycle bench's own post step, on the waveforms of the run folder.
    try:
        return cycle.figures(Waveforms.read(Path(folder) / "cycle.dat", cycle.COLUMNS), vdd)
    except MeasureError as error:
        raise CalibrationError(f"cycle run in {folder}: {error}") from None


def jobs(setup, point, work):
    # One cycle run a calibrated estimate, each returning (name, value).
    def job(name, corner, figure):
        return lambda: (name, run_cycle(setup, point, corner, work, measure_cycle)[figure])
    return [job(name, corner, figure) for name, corner, figure in CALIBRATION]


def centre_lines(centre_runs):
    low, high = estimates.LOADS_UA
    lines = {}
    for corner in {run.corner for run in centre_runs}:
        by_load = {run.load_ua: run for run in centre_runs if run.corner == corner and run.ok}
        if low in by_load and high in by_load:
            lines[corner] = estimates.load_line(by_load[low].hv_v, by_load[high].hv_v)
    return lines
