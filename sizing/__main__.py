import argparse
import sys
import time
from pathlib import Path

from . import calibrate, estimates, simulate
from .corners import CORNER_NAMES
from .design import face_centred
from .readme import write_readme
from .report import (choose, confirmation_rows, confirmed, fit_all, left_out_errors, read_calibration,
                     read_calibration_figures, write_calibration, write_choice, write_coefficients, write_confirmation, write_left_out,
                     write_residuals, write_screened)
from .table import TableError, read_table, write_table


def analyse(out, command, wall_s, runs, scale):
    try:
        fits, used, screened = fit_all(runs, CORNER_NAMES)
        write_screened(out / "screened.csv", screened)
        errors = left_out_errors(fits, used, CORNER_NAMES, scale)
        choice = choose(fits, CORNER_NAMES, scale, errors)
    except (TableError, ValueError) as error:
        write_readme(out / "README.md", command, wall_s, runs, None, None, None, failure=str(error))
        raise
    choice["screened"] = screened
    write_coefficients(out / "coefficients.csv", fits)
    write_residuals(out / "residuals.csv", fits, used)
    write_left_out(out / "left_out.csv", errors, CORNER_NAMES)
    write_choice(out / "choice.csv", choice)
    return fits, choice


def finish(out, command, wall_s, runs, fits, choice, netlists=None, origin=None):
    rows = confirmation_rows(runs, choice)
    write_table(out / "runs.csv", runs)
    write_confirmation(out / "confirmation.csv", rows)
    write_readme(out / "README.md", command, wall_s, runs, fits, choice, rows, netlists=netlists, origin=origin)
    names = ("wn", "wp", "cpump", "tclk")
    print("chosen " + ", ".join(f"{name} = {value:g}" for name, value in zip(names, choice["physical"])))
    print("confirmed" if confirmed(rows) else "not confirmed")


def run(arguments):
    started = time.monotonic()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    setup = simulate.default_setup(".", arguments.work, arguments.cells, arguments.limits, arguments.jobs)
    runner = simulate.Runner(setup, log=lambda line: print(line, flush=True))
    design = face_centred()
    _, _, centre = simulate.centre_of(design)
    extra = calibrate.jobs(setup, centre, setup.work)
    runs, centre_runs, simulated = simulate.run_design(runner, design, setup.corners, extra=extra)
    write_table(out / "runs.csv", runs)
    command = "python3 -m sizing run --out " + arguments.out

    # CALIBRATION
    calibrations = calibrate.factors(dict(simulated), calibrate.centre_lines(centre_runs), centre)
    write_calibration(out / "calibration.csv", calibrations)
    scale = {item.name: item.factor for item in calibrations}
    for item in calibrations:
        print(f"calibration {item.name} at {item.corner}: simulated {item.simulated:.4g}, "
              f"estimated {item.estimated:.4g}, factor {item.factor:.3f}", flush=True)

    fits, choice = analyse(out, command, time.monotonic() - started, runs, scale)
    predicted = {corner: {estimates.LOADS_UA[0]: figures["hv_low_v"], estimates.LOADS_UA[1]: figures["hv_high_v"]}
                 for corner, figures in choice["predicted"].items()}
    simulate.run_confirmation(runner, choice["coded"], predicted, setup.corners)
    finish(out, command, time.monotonic() - started, runner.runs, fits, choice, runner.netlists)


def refit(arguments):
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    runs = read_table(arguments.table)
    scale = read_calibration(Path(arguments.table).parent / "calibration.csv")
    command = f"python3 -m sizing fit --table {arguments.table} --out {arguments.out}"
    fits, choice = analyse(out, command, None, runs, scale)
    finish(out, command, None, runs, fits, choice)


def confirm(arguments):
    # Fits and chooses from the design runs of a recorded table, with the
    # estimates calibrated again from its recorded cycle figures, then runs
    # the confirmation of that choice. Earlier confirmation runs leave the
    # table, since they share its point name.
    started = time.monotonic()
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    table = Path(arguments.table)
    runs = [run for run in read_table(table) if run.kind != "confirmation"]
    simulated = read_calibration_figures(table.parent / "calibration.csv")
    _, _, centre = simulate.centre_of(face_centred())
    centre_runs = [run for run in runs if run.kind == "centre"]
    calibrations = calibrate.factors(simulated, calibrate.centre_lines(centre_runs), centre)
    write_calibration(out / "calibration.csv", calibrations)
    scale = {item.name: item.factor for item in calibrations}
    command = f"python3 -m sizing confirm --table {arguments.table} --out {arguments.out}"
    fits, choice = analyse(out, command, None, runs, scale)
    setup = simulate.default_setup(".", arguments.work, arguments.cells, arguments.limits, arguments.jobs)
    runner = simulate.Runner(setup, log=lambda line: print(line, flush=True))
    runner.runs = list(runs)
    predicted = {corner: {estimates.LOADS_UA[0]: figures["hv_low_v"], estimates.LOADS_UA[1]: figures["hv_high_v"]}
                 for corner, figures in choice["predicted"].items()}
    simulate.run_confirmation(runner, choice["coded"], predicted, setup.corners)
    origin = (f"The design runs and the calibration's cycle figures come from the table, {arguments.origin}. "
              "This command took only the confirmation runs." if arguments.origin else None)
    finish(out, command, time.monotonic() - started, runner.runs, fits, choice, runner.netlists, origin)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m sizing")
    commands = parser.add_subparsers(dest="command", required=True)
    simulation = commands.add_parser("run", help="simulate the design, fit, choose and confirm")
    simulation.add_argument("--out", default="runs/rsm")
    simulation.add_argument("--work", default="build/work_rsm/runs")
    simulation.add_argument("--cells", default="cells")
    simulation.add_argument("--limits", default="signoff/hvgen.limits.toml")
    simulation.add_argument("--jobs", type=int, default=3)
    simulation.set_defaults(action=run)
    fitting = commands.add_parser("fit", help="fit and choose from a recorded runs table")
    fitting.add_argument("--table", required=True)
    fitting.add_argument("--out", required=True)
    fitting.set_defaults(action=refit)
    confirmation = commands.add_parser("confirm", help="fit and choose from a recorded table, then confirm")
    confirmation.add_argument("--table", required=True)
    confirmation.add_argument("--out", required=True)
    confirmation.add_argument("--work", default="build/work_rsm/confirm")
    confirmation.add_argument("--cells", default="cells")
    confirmation.add_argument("--limits", default="signoff/hvgen.limits.toml")
    confirmation.add_argument("--jobs", type=int, default=3)
    confirmation.add_argument("--origin", help="where the recorded table came from, for the README")
    confirmation.set_defaults(action=confirm)
    arguments = parser.parse_args(argv)
    try:
        arguments.action(arguments)
    except (TableError, FileNotFoundError, RuntimeError, ValueError, calibrate.CalibrationError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
