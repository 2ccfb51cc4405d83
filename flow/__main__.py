import os
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

from . import reports

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
LIBRARIES = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
FLOW_MINUTES = 30
TIMING_MINUTES = 5


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env, minutes):
    # Each tool runs in a session of its own, so a time-out ends it and all
    # that it started, and nothing else.
    with open(log, "w") as out:
        process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, env=env,
                                   start_new_session=True)
        try:
            code = process.wait(timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            fail(f"{command[0]} passed {minutes} minutes, see {log}")
    if code != 0:
        fail(f"{command[0]} ended with status {code}, see {log}")


# Variables by which a calling make hands its jobs and its jobserver down.
MAKE_SETTINGS = ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")


def flow_environment(base, work):
    # The stock flow's steps race under a parallel make (a missing
    # 2_1_floorplan.sdc), so a make that runs the tests two at a time must
    # not pass its jobs on. Yosys's abc hangs on a long TMPDIR where TERM is
    # unset or dumb.
    env = {name: value for name, value in base.items() if name not in MAKE_SETTINGS}
    env.update(TMPDIR="/tmp", WORK_HOME=str(work), DESIGN_CONFIG=str(FLOW / "config.mk"))
    return env


def main():
    start = time.monotonic()
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            fail(f"{tool} is not on PATH")
    flow_home = Path(os.environ["FLOW_HOME"])
    library_dir = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    for library in LIBRARIES.values():
        if not (library_dir / library).is_file():
            fail(f"no Liberty {library_dir / library}")

    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    # A stale result would let make skip a step.
    for part in ("logs", "objects", "reports", "results", "timing"):
        shutil.rmtree(work / part, ignore_errors=True)

    env = flow_environment(os.environ, work)

    # FLOW
    run(["make", "-C", str(flow_home), "finish"], work / "flow.log", env, FLOW_MINUTES)
    stage = work / "logs/sky130hd/hv_seq/base"
    results = work / "results/sky130hd/hv_seq/base"
    route_log = stage / "5_2_route.log"
    for path in (route_log, results / "6_final.odb", results / "6_final.spef"):
        if not path.is_file():
            fail(f"the flow left no {path}")

    # TIMING
    (work / "timing").mkdir()
    figures = {}
    try:
        figures["route_violations"] = reports.route_violations(route_log.read_text())
        for corner, library in LIBRARIES.items():
            report = work / "timing" / f"{corner}.rpt"
            corner_env = dict(env, HV_SEQ_CORNER=corner, HV_SEQ_LIB=str(library_dir / library),
                              HV_SEQ_ODB=str(results / "6_final.odb"),
                              HV_SEQ_SPEF=str(results / "6_final.spef"),
                              HV_SEQ_SDC=str(FLOW / "hv_seq.sdc"))
            run(["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(FLOW / "timing.tcl")],
                report, corner_env, TIMING_MINUTES)
            slack = reports.timing(report.read_text(), corner, library)
            figures[f"setup_slack_{corner}_ns"] = slack["setup"]
            figures[f"hold_slack_{corner}_ns"] = slack["hold"]
    except reports.ReportError as error:
        fail(str(error))

    print(f"route_violations = {figures['route_violations']}")
    for corner in LIBRARIES:
        for check in ("setup", "hold"):
            name = f"{check}_slack_{corner}_ns"
            print(f"{name} = {figures[name]:.4f}")
    print(f"flow: {time.monotonic() - start:.0f} s in {work}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
