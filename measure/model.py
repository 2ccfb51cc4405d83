import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from decks import cycle
from decks.preset import end_name, preset_lines, preset_values, scaled
from decks.run import KIT_CELLS, SPICEINIT, DeckError, cell_paths, run_deck, signoff_head
from decks.waveform import MeasureError, Waveforms, average, crossings, first_crossing

from .command import signoff_paths

# The cycle deck runs in the background while the short benches run one after
# the other, so a corner takes two ngspice processes at most.

ROOT = Path(__file__).resolve().parents[1]
LIBRARY_CELLS = ("hv_clkgen", "hv_pump", "hv_divider", "hv_comp", "hv_discharge")
SEQUENCER = "rtl/hv_seq.sv"
SEQUENCER_COMPILED = "build/rtl/hv_seq.vvp"
MODEL_TOP = "tb/model_cycle.sv"
MODEL_SOURCES = ("model/hv_clock_gate_model.sv", "model/hv_comp_model.sv", "model/hv_discharge_model.sv",
                 "model/hv_divider_model.sv", "model/hv_pump_model.sv", "model/hv_model.sv")
CYCLE_DECK = "tb/cycle.sp"
COMPARATOR_DECK = "tb/comparator.sp"
GATE_CELL = "cells/hv_clock_gate.spice"
# The clock gate's run: a lead-in, then a window of whole periods.
GATE_CYCLES = 12
GATE_WINDOW_CYCLES = 8

# LOAD POINTS
# Sink currents beside the divider, the clock of the cycle deck, and the run:
# a lead-in, then two averaging windows of whole clock periods.
LOADS_UA = (0.5, 2.0)
CLOCK_NS = 250.0
CLOCK_EDGE_NS = 2.0
LEAD_CYCLES = 8
WINDOW_CYCLES = 8
MAX_STEP_NS = 1.0
# HV drifts on its 10 pF with a time constant of about 10 us. A point counts as
# settled when the mean of HV moves less than this between the two windows.
SETTLED_MV_PER_US = 10.0
ATTEMPTS = 3

# HELD POINTS
# The load line bends below about 8 V. The heavy-load line runs through the
# pump's output current with HV held at these shares of the regulated target.
# One of them is the operating point itself, so the regulated mean cannot show
# a wrong line. A third point, on neither line, checks the pump model.
HELD_SHARES = (0.5, 1.0)
CHECK_HV_V = 5.0
# With HV held only the stages settle. A point counts as settled when its
# output current moves less than this share between the two windows.
HELD_SETTLED_SHARE = 0.01
# First guess of the load line, Voc as a multiple of VDD and Rout, before the
# first runs measure it.
GUESS_GAIN = 6.3
GUESS_ROUT_OHM = 0.7e6
MISSING = -1e9

# PASSIVES
# The speed-up capacitors set what HV sees of the divider above a few kHz, so
# its capacitance is read at 100 kHz, between the wake-up and the ripple.
DIVIDER_HV_V = 7.0
DISCHARGE_HV_V = 1.0
DIVIDER_AC_HZ = 100e3

# STORED CHARGE
# HV held at the target steps down and back up, from the settled state of the
# held point there. The charge that the pump gives or takes beyond its new
# settled current, over each part, is the capacitance that it adds to HV: all
# of its stages with the clock running, and the part that stays on HV with the
# clock stopped low, as in skip mode. Each part lasts whole clock periods. At
# fast_hot the stopped stages' leakage moves the output current by about
# 1.7 nA between windows whatever the step, so the step is 0.6 V, which holds
# that drift under 2 % of the part's charge (0.3 V gave 2.8 %).
STEP_V = 0.6
STEP_EDGE_NS = 2.0
STEP_LEAD_CYCLES = 16
STEP_CYCLES = 80
# The current still moving between the last two windows of a part, over the
# whole part, stays under this share of the part's charge.
STEP_SETTLED_SHARE = 0.02

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|^\s*error:|simulation\(s\) aborted|Timestep too small|"
                         r"no such command|Unable to open input file|^Undefined parameter")


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Conditions:
    vdd: float
    vref: float
    iload: float
    cload: float


# LOAD-LINE ARITHMETIC

def load_line(hv1, iout1, hv2, iout2):
    """Voc (V) and Rout (Ohm) of the line through two output points (V, A)."""
    if iout1 == iout2:
        raise ModelError("the two load points draw the same output current")
    rout = (hv1 - hv2) / (iout2 - iout1)
    if not rout > 0:
        raise ModelError(f"the load line rises with the output current ({hv1:.4g} V at {iout1 * 1e6:.4g} uA, "
                         f"{hv2:.4g} V at {iout2 * 1e6:.4g} uA)")
    return hv1 + iout1 * rout, rout


def supply_line(iout1, supply1, iout2, supply2):
    """Quiescent current (A) and current gain of the supply against the output current."""
    if iout1 == iout2:
        raise ModelError("the two load points draw the same output current")
    gain = (supply2 - supply1) / (iout2 - iout1)
    if not gain > 0:
        raise ModelError(f"the supply current falls with the output current (gain {gain:.4g})")
    quiescent = supply1 - gain * iout1
    if not quiescent > 0:
        raise ModelError(f"the supply line gives {quiescent * 1e6:.4g} uA at zero output current")
    return quiescent, gain


def settled_hv(voc, rout, sink, divider_resistance):
    """HV where the line meets a sink current plus the divider."""
    return (voc - rout * sink) / (1 + rout / divider_resistance)


def pump_current(values, hv):
    """The model pump's output and supply current at hv, from the lower of
    its lines and that line's supply."""
    light = (values["OPEN_VOLTAGE"] - hv) / values["OUTPUT_RESISTANCE"]
    heavy = (values["HEAVY_OPEN_VOLTAGE"] - hv) / values["HEAVY_OUTPUT_RESISTANCE"]
    if light < heavy:
        current = max(0.0, light)
        return current, values["QUIESCENT_CURRENT"] + values["CURRENT_GAIN"] * current
    current = max(0.0, heavy)
    return current, values["HEAVY_QUIESCENT_CURRENT"] + values["HEAVY_CURRENT_GAIN"] * current


def relative_error_pct(model, transistor, what):
    if not transistor > 0:
        raise ModelError(f"the transistors' {what} is {transistor:.4g}, so no relative error can be taken")
    return 100 * (model - transistor) / transistor


# NGSPICE

def figures(text, names):
    """The values of the named figures among the 'name = number' lines of a log."""
    found = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match and match[1] in names:
            try:
                value = float(match[2])
            except ValueError:
                raise ModelError(f"{match[1]} is '{match[2]}', not a number") from None
            if not math.isfinite(value):
                raise ModelError(f"{match[1]} is not finite")
            if match[1] in found and found[match[1]] != value:
                raise ModelError(f"{match[1]} was printed twice with different values")
            found[match[1]] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise ModelError(f"no line '{missing[0]} = number' in the output")
    return found


def check_log(text, what):
    for line in text.splitlines():
        if SPICE_ERROR.search(line):
            raise ModelError(f"{what}: {line.strip()[:200]}")


def start_ngspice(folder, name, deck):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    log = (folder / f"{name}.log").open("w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    log.close()
    return process


def finish_ngspice(process, folder, name):
    status = process.wait()
    text = (folder / f"{name}.log").read_text()
    if status != 0:
        raise ModelError(f"ngspice exited with {status} on {folder / name}.sp; see {name}.log")
    check_log(text, f"{folder / name}.log")
    return text


def run_ngspice(folder, name, deck):
    return finish_ngspice(start_ngspice(folder, name, deck), folder, name)


# DECKS

def bench_deck(bench, header, netlist, root=ROOT):
    return run_deck(bench, signoff_head(header, netlist), root, cell_paths(LIBRARY_CELLS))


def point_deck(title, load, preset, header, netlist, root=ROOT):
    """A run of clock driver and pump from a preset, clock always on, with
    the load lines given. Prints the means of HV, of the pump's output current
    and of the supply current over two windows of whole periods, and the end
    state."""
    cycles = LEAD_CYCLES + 2 * WINDOW_CYCLES
    stop = cycles * CLOCK_NS
    edges = [stop - (2 - i) * WINDOW_CYCLES * CLOCK_NS for i in range(3)]
    measures = ("hv_before", "hv_last", "out_before", "out_last", "supply_last")
    lines = [
        title,
        f".include {header}",
        f".include {netlist}",
        f".include {root / KIT_CELLS}",
        "",
        "* SUPPLIES",
        "* Clock driver and pump have their own source.",
        "vdd_macro VDD 0 {vdd}",
        "vdd_bench VDDB 0 {vdd}",
        "",
        "* CLOCK",
        f"vclk clock_source 0 pulse(0 {{vdd}} 0 {CLOCK_EDGE_NS:g}n {CLOCK_EDGE_NS:g}n "
        f"{CLOCK_NS / 2 - CLOCK_EDGE_NS:g}n {CLOCK_NS:g}n)",
        "xbuffer clock_source 0 0 VDDB VDDB CLKP sky130_fd_sc_hd__buf_2",
        "cwire CLKP 0 10f",
        "",
        "* DEVICE UNDER TEST",
        "* The sense source carries the pump's output current.",
        "xclkgen CLKP PH1 PH1B PH2 PH2B VDD 0 hv_clkgen",
        "xpump PH1 PH1B PH2 PH2B PUMP_OUT VDD 0 hv_pump",
        "vsense PUMP_OUT HV 0",
        "",
        "* LOAD",
        *load,
        "",
        "* PRESET",
        *preset_lines(preset),
        "",
        ".options method=gear",
        ".control",
        "set num_threads=1",
        "save v(hv) i(vsense) i(vdd_macro) " + " ".join(f"v({node})" for node in preset if node != "hv"),
        f"tran {CLOCK_NS / 50:g}n {stop:.10g}n 0 {MAX_STEP_NS:g}n",
        "",
        "* A failed measure keeps its old value, so each starts from a mark.",
        *(f"let {name} = {MISSING:g}" for name in measures),
        f"meas tran hv_before avg v(hv) from={edges[0]:.10g}n to={edges[1]:.10g}n",
        f"meas tran hv_last avg v(hv) from={edges[1]:.10g}n to={edges[2]:.10g}n",
        f"meas tran out_before avg i(vsense) from={edges[0]:.10g}n to={edges[1]:.10g}n",
        f"meas tran out_last avg i(vsense) from={edges[1]:.10g}n to={edges[2]:.10g}n",
        f"meas tran supply_last avg i(vdd_macro) from={edges[1]:.10g}n to={edges[2]:.10g}n",
        "if " + " or ".join(f"{name} < {MISSING / 10:g}" for name in measures),
        "  echo \"model point: a measure failed\"",
        "  quit 1",
        "end",
        "let supply_last = -supply_last",
        *(f"echo \"{name}_v = $&{name}\"" for name in ("hv_before", "hv_last")),
        *(f"echo \"{name}_a = $&{name}\"" for name in ("out_before", "out_last", "supply_last")),
        "* State at the end, in the clock phase of the start, for a rerun",
        *(line for node in preset for line in (
            f"let end_value = {MISSING:g}",
            f"meas tran end_value find v({node}) at={stop - 0.5:.10g}n",
            f"echo \"{end_name(node)} = $&end_value\"")),
        "quit 0",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def load_deck(load_ua, preset, header, netlist, root=ROOT):
    return point_deck(
        f"model load point: clock driver and pump, {load_ua:g} uA and the divider, clock always on",
        ["* The divider at TRIM code 00, RAISE1 and RAISE2 high and RAISE3 low",
         "xdivider HV VTAP VDDB VDDB 0 0 hv_divider", "cw_vtap VTAP 0 5f", f"iload HV 0 {load_ua:g}u",
         "cload HV 0 {cload}"],
        preset, header, netlist, root)


def held_deck(hv, preset, header, netlist, root=ROOT):
    return point_deck(f"model held point: clock driver and pump, HV held at {hv:.4g} V, clock always on",
                      [f"vhold HV 0 {hv:.6g}"], preset, header, netlist, root)


def step_deck(hv, preset, header, netlist, running=True, root=ROOT):
    """Clock driver and pump from a settled state at hv, the clock always on
    or held low, HV stepped down by STEP_V and back. Prints the mean output
    current before the first step, over each part after a step, and over the
    last two windows of each part."""
    low = hv - STEP_V
    down = STEP_LEAD_CYCLES * CLOCK_NS
    up = down + STEP_CYCLES * CLOCK_NS
    stop = up + STEP_CYCLES * CLOCK_NS
    window = WINDOW_CYCLES * CLOCK_NS
    windows = {
        "out_start": (down - window, down),
        "out_low_before": (up - 2 * window, up - window),
        "out_low": (up - window, up),
        "out_high_before": (stop - 2 * window, stop - window),
        "out_high": (stop - window, stop),
        "out_down": (down, up),
        "out_up": (up, stop),
    }
    measures = tuple(windows)
    lines = [
        f"model step: clock driver and pump, HV held at {hv:.4g} V, stepped to {low:.4g} V and back, "
        + ("clock always on" if running else "clock held low"),
        f".include {header}",
        f".include {netlist}",
        f".include {root / KIT_CELLS}",
        "",
        "* SUPPLIES",
        "vdd_macro VDD 0 {vdd}",
        "vdd_bench VDDB 0 {vdd}",
        "",
        "* CLOCK",
        (f"vclk clock_source 0 pulse(0 {{vdd}} 0 {CLOCK_EDGE_NS:g}n {CLOCK_EDGE_NS:g}n "
         f"{CLOCK_NS / 2 - CLOCK_EDGE_NS:g}n {CLOCK_NS:g}n)" if running else "vclk clock_source 0 0"),
        "xbuffer clock_source 0 0 VDDB VDDB CLKP sky130_fd_sc_hd__buf_2",
        "cwire CLKP 0 10f",
        "",
        "* DEVICE UNDER TEST",
        "* The sense source carries the pump's output current.",
        "xclkgen CLKP PH1 PH1B PH2 PH2B VDD 0 hv_clkgen",
        "xpump PH1 PH1B PH2 PH2B PUMP_OUT VDD 0 hv_pump",
        "vsense PUMP_OUT HV 0",
        "",
        "* HELD OUTPUT",
        f"vhold HV 0 pwl(0 {hv:.6g} {down:g}n {hv:.6g} {down + STEP_EDGE_NS:g}n {low:.6g} "
        f"{up:g}n {low:.6g} {up + STEP_EDGE_NS:g}n {hv:.6g})",
        "",
        "* PRESET",
        *preset_lines(preset),
        "",
        ".options method=gear",
        ".control",
        "set num_threads=1",
        "save v(hv) i(vsense)",
        f"tran {CLOCK_NS / 50:g}n {stop:.10g}n 0 {MAX_STEP_NS:g}n",
        "",
        "* A failed measure keeps its old value, so each starts from a mark.",
        *(f"let {name} = {MISSING:g}" for name in measures),
        "* Means, not integ, which gave 0.2 % less charge than the mean times the",
        "* span on this pulsed current.",
        *(f"meas tran {name} avg i(vsense) from={start:.10g}n to={end:.10g}n"
          for name, (start, end) in windows.items()),
        "if " + " or ".join(f"{name} < {MISSING / 10:g}" for name in measures),
        "  echo \"model step: a measure failed\"",
        "  quit 1",
        "end",
        *(f"echo \"{name}_a = $&{name}\"" for name in windows),
        "quit 0",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def passives_deck(header, netlist):
    return "\n".join([
        "model passives: divider at 7.0 V and discharge switch at 1.0 V, operating point",
        f".include {header}",
        f".include {netlist}",
        "",
        "* DIVIDER",
        "* TRIM code 00, RAISE1 and RAISE2 high and RAISE3 low",
        f"vhv HV 0 dc {DIVIDER_HV_V:g} ac 1",
        "vraise RAISE 0 {vdd}",
        "xdivider HV VTAP RAISE RAISE 0 0 hv_divider",
        "",
        "* DISCHARGE SWITCH",
        "* The gate at VDD, as the kit buffer drives it.",
        f"vdisch_hv HVD 0 {DISCHARGE_HV_V:g}",
        "vgate DISCH 0 {vdd}",
        "xdischarge HVD DISCH 0 hv_discharge",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let ratio = v(vtap) / v(hv)",
        "let divider_current = -i(vhv)",
        "let sink_current = -i(vdisch_hv)",
        "echo \"ratio = $&ratio\"",
        "echo \"divider_current_a = $&divider_current\"",
        "echo \"sink_current_a = $&sink_current\"",
        f"ac lin 1 {DIVIDER_AC_HZ:g} {DIVIDER_AC_HZ:g}",
        f"let divider_capacitance = imag(-i(vhv)) / (2 * pi * {DIVIDER_AC_HZ:g})",
        "echo \"divider_capacitance_f = $&divider_capacitance\"",
        "quit 0",
        ".endc",
        ".end",
        "",
    ])


def gate_deck(header, netlist, root=ROOT):
    """The clock gate with the clock running and the gate closed, as between
    the bursts of skip mode. Prints its mean supply current."""
    stop = GATE_CYCLES * CLOCK_NS
    start = stop - GATE_WINDOW_CYCLES * CLOCK_NS
    return "\n".join([
        "model gate: clock gate between bursts, supply current",
        f".include {header}",
        f".include {netlist}",
        f".include {root / KIT_CELLS}",
        f".include {root / GATE_CELL}",
        "",
        "* SUPPLIES",
        "vdd_macro VDD 0 {vdd}",
        "vdd_bench VDDB 0 {vdd}",
        "",
        "* STIMULUS",
        "* CMP high closes the gate. PUMP_ALLOW and RST_N are high.",
        f"vclk clock_source 0 pulse(0 {{vdd}} 0 {CLOCK_EDGE_NS:g}n {CLOCK_EDGE_NS:g}n "
        f"{CLOCK_NS / 2 - CLOCK_EDGE_NS:g}n {CLOCK_NS:g}n)",
        "xbuffer_clock clock_source 0 0 VDDB VDDB CLK sky130_fd_sc_hd__buf_2",
        "xbuffer_cmp VDDB 0 0 VDDB VDDB CMP sky130_fd_sc_hd__buf_2",
        "xbuffer_allow VDDB 0 0 VDDB VDDB PUMP_ALLOW sky130_fd_sc_hd__buf_2",
        "xbuffer_reset VDDB 0 0 VDDB VDDB RST_N sky130_fd_sc_hd__buf_2",
        "",
        "* DEVICE UNDER TEST",
        "xgate CLK CMP PUMP_ALLOW RST_N CLKP VDD 0 hv_clock_gate",
        "cwire CLKP 0 10f",
        "",
        ".control",
        "set num_threads=1",
        f"tran {CLOCK_NS / 500:g}n {stop:g}n",
        f"let gate_current = {MISSING:g}",
        f"let clkp_high = {MISSING:g}",
        f"meas tran gate_current avg i(vdd_macro) from={start:g}n to={stop:g}n",
        f"meas tran clkp_high max v(clkp) from={start:g}n to={stop:g}n",
        f"if gate_current < {MISSING / 10:g} or clkp_high < {MISSING / 10:g}",
        "  echo \"model gate: a measure failed\"",
        "  quit 1",
        "end",
        "let gate_current = -gate_current",
        "echo \"gate_current_a = $&gate_current\"",
        "echo \"clkp_high_v = $&clkp_high\"",
        "quit 0",
        ".endc",
        ".end",
        "",
    ])


# PARAMETER BENCHES

@dataclass
class Point:
    name: str
    held: bool
    hv: float
    out: float
    supply: float
    slope_mv_per_us: float
    out_change: float
    state: dict

    @property
    def settled(self):
        if self.held:
            return abs(self.out_change) <= HELD_SETTLED_SHARE * self.out
        return abs(self.slope_mv_per_us) <= SETTLED_MV_PER_US

    def describe(self):
        return (f"{self.name}: HV {self.hv:.4f} V, output {self.out * 1e6:.4f} uA "
                f"(moved {self.out_change * 1e6:+.4f} uA), supply {self.supply * 1e6:.3f} uA, "
                f"slope {self.slope_mv_per_us:.2f} mV/us")


def read_point(text, name, held, nodes):
    found = figures(text, ("hv_before_v", "hv_last_v", "out_before_a", "out_last_a", "supply_last_a"))
    ends = figures(text, [end_name(node) for node in nodes])
    if found["out_last_a"] <= 0:
        raise ModelError(f"{name}: the pump delivers no current ({found['out_last_a']:.4g} A)")
    if found["supply_last_a"] <= 0:
        raise ModelError(f"{name}: the supply delivers no current ({found['supply_last_a']:.4g} A)")
    window_us = WINDOW_CYCLES * CLOCK_NS / 1000
    return Point(
        name=name, held=held, hv=found["hv_last_v"], out=found["out_last_a"], supply=found["supply_last_a"],
        slope_mv_per_us=(found["hv_last_v"] - found["hv_before_v"]) * 1e3 / window_us,
        out_change=found["out_last_a"] - found["out_before_a"],
        state={node: ends[end_name(node)] for node in nodes})


def point_name(kind, value, attempt):
    return f"{kind}_{value:.4g}_{attempt}".replace(".", "p")


def run_load_points(work, conditions, header, netlist, divider_resistance, log):
    """The light-load points, rerun from their end states until HV settles."""
    vdd = conditions.vdd
    voc, rout = GUESS_GAIN * vdd, GUESS_ROUT_OHM
    points = {}
    states = {load: preset_values(vdd, settled_hv(voc, rout, load * 1e-6, divider_resistance))
              for load in LOADS_UA}
    for attempt in range(1, ATTEMPTS + 1):
        for load in LOADS_UA:
            if load in points and points[load].settled:
                continue
            name = point_name("load", load, attempt)
            text = run_ngspice(work / name, name, load_deck(load, states[load], header, netlist))
            points[load] = read_point(text, name, False, states[load])
            log(points[load].describe())
        if all(point.settled for point in points.values()):
            return [points[load] for load in LOADS_UA]
        # The next try starts from each end state, stretched to the output at
        # which the line of this try meets its load.
        low, high = (points[load] for load in LOADS_UA)
        voc, rout = load_line(low.hv, low.out, high.hv, high.out)
        for load in LOADS_UA:
            states[load] = scaled(points[load].state, vdd, settled_hv(voc, rout, load * 1e-6, divider_resistance))
    unsettled = [f"{point.name} ({point.slope_mv_per_us:.1f} mV/us)" for point in points.values() if not point.settled]
    raise ModelError(f"after {ATTEMPTS} tries the load points {', '.join(unsettled)} have not settled "
                     f"to {SETTLED_MV_PER_US:g} mV/us")


def held_levels(conditions, ratio):
    target = conditions.vref / ratio
    return [share * target for share in HELD_SHARES]


def run_held_points(work, conditions, header, netlist, levels, log):
    """Points with HV held, rerun from their end states until the output
    current settles."""
    points = {}
    states = {hv: preset_values(conditions.vdd, hv) for hv in levels}
    for attempt in range(1, ATTEMPTS + 1):
        for hv in levels:
            if hv in points and points[hv].settled:
                continue
            name = point_name("held", hv, attempt)
            text = run_ngspice(work / name, name, held_deck(hv, states[hv], header, netlist))
            points[hv] = read_point(text, name, True, states[hv])
            states[hv] = points[hv].state
            log(points[hv].describe())
        if all(point.settled for point in points.values()):
            return [points[hv] for hv in levels]
    unsettled = [point.name for point in points.values() if not point.settled]
    raise ModelError(f"after {ATTEMPTS} tries the output current of {', '.join(unsettled)} still moves more than "
                     f"{HELD_SETTLED_SHARE:.0%} between windows")


@dataclass
class Step:
    running: bool
    start: float
    low: float
    low_before: float
    high: float
    high_before: float
    mean_down: float
    mean_up: float

    @property
    def down_capacitance(self):
        # Beyond its settled current at the lower level, the pump delivers the
        # charge that its stages give up.
        return (self.mean_down - self.low) * STEP_CYCLES * CLOCK_NS * 1e-9 / STEP_V

    @property
    def up_capacitance(self):
        return (self.high - self.mean_up) * STEP_CYCLES * CLOCK_NS * 1e-9 / STEP_V

    def check(self, reference=None):
        """The step as read, or an error. A stopped pump gives little charge,
        so its settling may be judged against the running pump's capacitance
        as the reference. Only its step down is judged, since that is the
        one used: on the way back up its current drifts with the leakage of
        the stopped stages, by a few nanoamperes at 1.89 V."""
        clock = "running" if self.running else "stopped"
        if self.running and not (self.low > self.start and self.high < self.low):
            raise ModelError(f"with the clock running the output current does not rise when HV steps down and "
                             f"fall when it steps back ({self.start * 1e6:.4g}, {self.low * 1e6:.4g}, "
                             f"{self.high * 1e6:.4g} uA)")
        parts = [("down", "lower", self.low, self.low_before, self.down_capacitance)]
        if self.running:
            parts.append(("up", "upper", self.high, self.high_before, self.up_capacitance))
        for name, _, _, _, value in parts:
            if not value > 0:
                raise ModelError(f"the step {name} with the clock {clock} gives {value * 1e12:.4g} pF")
        span = STEP_CYCLES * CLOCK_NS * 1e-9
        for _, name, last, before, capacitance in parts:
            capacitance = max(capacitance, reference or 0.0)
            drift = abs(last - before) * span
            if drift > STEP_SETTLED_SHARE * capacitance * STEP_V:
                raise ModelError(f"with the clock {clock}, after the step to the {name} level the output current "
                                 f"still moves {(last - before) * 1e9:+.3f} nA between windows, "
                                 f"{drift * 1e15:.1f} fC over the part against {STEP_SETTLED_SHARE:.0%} of its "
                                 f"{capacitance * STEP_V * 1e15:.0f} fC")
        return self


def read_step(text, running, reference=None):
    found = figures(text, ("out_start_a", "out_low_a", "out_low_before_a", "out_high_a", "out_high_before_a",
                           "out_down_a", "out_up_a"))
    return Step(running=running, start=found["out_start_a"], low=found["out_low_a"],
                low_before=found["out_low_before_a"],
                high=found["out_high_a"], high_before=found["out_high_before_a"],
                mean_down=found["out_down_a"], mean_up=found["out_up_a"]).check(reference)


def run_steps(work, header, netlist, target):
    """The pump's capacitance at HV with the clock running, then stopped, from
    the settled state of the held point at the target."""
    text = run_ngspice(work / "step_running", "step_running",
                       step_deck(target.hv, target.state, header, netlist, running=True))
    running = read_step(text, True)
    text = run_ngspice(work / "step_stopped", "step_stopped",
                       step_deck(target.hv, target.state, header, netlist, running=False))
    return running, read_step(text, False, reference=running.up_capacitance)


def step_capacitances(running, stopped):
    """Stored and idle capacitance. HV rises while the pump runs, in wake-up
    and in each burst, and falls while the clock is stopped in skip mode, so
    each takes the step in its own direction."""
    stored, idle = running.up_capacitance, stopped.down_capacitance
    if not idle < stored:
        raise ModelError(f"the pump shows {idle * 1e12:.4g} pF with the clock stopped, not less than the "
                         f"{stored * 1e12:.4g} pF with it running")
    return stored, idle


def run_passives(work, header, netlist):
    text = run_ngspice(work / "passives", "passives", passives_deck(header, netlist))
    found = figures(text, ("ratio", "divider_current_a", "sink_current_a", "divider_capacitance_f"))
    if not 0 < found["ratio"] < 1:
        raise ModelError(f"the divider ratio is {found['ratio']:.4g}")
    if found["divider_current_a"] <= 0 or found["sink_current_a"] <= 0:
        raise ModelError("the divider or the discharge switch draws no current")
    if found["divider_capacitance_f"] <= 0:
        raise ModelError("the divider shows no capacitance at HV")
    return {
        "divider_capacitance": found["divider_capacitance_f"],
        "ratio": found["ratio"],
        "divider_resistance": DIVIDER_HV_V / found["divider_current_a"],
        "on_resistance": DISCHARGE_HV_V / found["sink_current_a"],
    }


def run_comparator(work, header, netlist):
    deck = bench_deck((ROOT / COMPARATOR_DECK).read_text(), header, netlist)
    text = run_ngspice(work / "comparator", "comparator", deck)
    found = figures(text, ("threshold_mv", "delay_ns", "delay_fall_ns", "on_current_ua"))
    if found["delay_ns"] <= 0 or found["delay_fall_ns"] <= 0 or found["on_current_ua"] <= 0:
        raise ModelError("the comparator bench gives no delay or no supply current")
    return found


def run_gate(work, header, netlist, vdd):
    text = run_ngspice(work / "gate", "gate", gate_deck(header, netlist))
    found = figures(text, ("gate_current_a", "clkp_high_v"))
    if found["clkp_high_v"] > vdd / 2:
        raise ModelError("the pump clock ran with the gate closed")
    if found["gate_current_a"] <= 0:
        raise ModelError("the clock gate draws no current")
    return {"gate_current": found["gate_current_a"]}


def parameters(load_points, held_points, steps, passives, comparator, gate):
    low, high = load_points
    voc, rout = load_line(low.hv, low.out, high.hv, high.out)
    heavy_voc, heavy_rout = load_line(*(value for point in held_points for value in (point.hv, point.out)))
    quiescent, gain = supply_line(low.out, low.supply, high.out, high.supply)
    heavy_quiescent, heavy_gain = supply_line(*(value for point in held_points for value in (point.out, point.supply)))
    stored, idle = step_capacitances(*steps)
    return {
        "OPEN_VOLTAGE": voc,
        "OUTPUT_RESISTANCE": rout,
        "HEAVY_OPEN_VOLTAGE": heavy_voc,
        "HEAVY_OUTPUT_RESISTANCE": heavy_rout,
        "QUIESCENT_CURRENT": quiescent,
        "CURRENT_GAIN": gain,
        "HEAVY_QUIESCENT_CURRENT": heavy_quiescent,
        "HEAVY_CURRENT_GAIN": heavy_gain,
        "STORED_CAPACITANCE": stored,
        "IDLE_CAPACITANCE": idle,
        "OFFSET": comparator["threshold_mv"] * 1e-3,
        "DELAY_NS": comparator["delay_ns"],
        "DELAY_FALL_NS": comparator["delay_fall_ns"],
        "COMPARATOR_CURRENT": comparator["on_current_ua"] * 1e-6,
        "GATE_CURRENT": gate["gate_current"],
        "RATIO": passives["ratio"],
        "DIVIDER_RESISTANCE": passives["divider_resistance"],
        "DIVIDER_CAPACITANCE": passives["divider_capacitance"],
        "ON_RESISTANCE": passives["on_resistance"],
    }


# MODEL

def model_run(folder, values, conditions, top="model_cycle", extra=None, root=ROOT):
    """Compile the model's cycle bench with these parameters and run it in
    folder. Returns the path of its waveform file."""
    folder.mkdir(parents=True, exist_ok=True)
    settings = dict(values) | {"VDD": conditions.vdd, "VREF": conditions.vref, "ILOAD": conditions.iload,
                               "CLOAD": conditions.cload} | (extra or {})
    arguments = [f"-P{top}.{name}={value!r}" for name, value in settings.items()]
    sources = [str(root / path) for path in (MODEL_TOP, *MODEL_SOURCES, SEQUENCER)]
    compiled = folder / f"{top}.vvp"
    output = folder / "model_cycle.dat"
    output.unlink(missing_ok=True)
    command = ["iverilog", "-g2012", "-s", top, "-o", str(compiled), *arguments, *sources]
    build = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "iverilog.log").write_text(" ".join(command) + "\n" + build.stdout + build.stderr)
    if build.returncode != 0 or build.stderr.strip():
        raise ModelError(f"iverilog failed on the model: {(build.stderr or build.stdout).strip()[:200]}")
    done = subprocess.run(["vvp", "-n", str(compiled)], cwd=folder, capture_output=True, text=True)
    (folder / "vvp.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"(?im)^(error|fatal|warning)\b|\bFATAL\b", done.stdout + done.stderr):
        raise ModelError(f"vvp failed on the model: {(done.stderr or done.stdout).strip()[:200]}")
    if not output.is_file():
        raise ModelError("the model wrote no model_cycle.dat")
    return output


def burst_power(waves, vdd, window_s=cycle.WINDOW_S):
    """Mean supply power over the whole skip cycles of the cycle measure's
    regulation window, from the first burst that starts in it after another
    to the last. A fixed window holds one burst more or less depending on
    where its ends fall, which moves its mean by up to a tenth."""
    time, half = waves.time, vdd / 2
    t_enable = first_crossing(time, waves["v(en)"], half, True, what="EN")
    t_ok = first_crossing(time, waves["v(hv_ok)"], half, True, after=t_enable, what="HV_OK")
    t_disable = first_crossing(time, waves["v(en)"], half, False, after=t_enable, what="EN")
    t_end = min(t_ok + window_s, t_disable)
    period = cycle.clock_period(time, waves["v(clk)"], half)
    rises = crossings(time, waves["v(xtop.clkp)"], half, rising=True)
    rises = rises[(rises > t_ok) & (rises < t_end)]
    starts = [rise for previous, rise in zip(rises, rises[1:]) if rise - previous > 1.5 * period]
    if len(starts) < 3:
        raise MeasureError(f"{len(starts)} bursts start in the regulation window, fewer than three")
    # Both ends a quarter period ahead of a burst, where the supply is quiet.
    lead = period / 4
    return -average(time, waves["i(vdd_macro)"], starts[0] - lead, starts[-1] - lead) * vdd


def measured(path, vdd):
    try:
        waves = Waveforms.read(path, cycle.COLUMNS)
        return cycle.figures(waves, vdd) | {"burst_power_uw": burst_power(waves, vdd) * 1e6}
    except MeasureError as error:
        raise ModelError(f"{path.name}: {error}") from None


# RUN

def conditions_from(environment):
    try:
        return Conditions(*(float(environment[f"SIGNOFF_{name}"]) for name in ("VDD", "VREF", "ILOAD", "CLOAD")))
    except KeyError as missing:
        raise ModelError(f"{missing} is not set") from None
    except ValueError as error:
        raise ModelError(f"a corner setting is not a number: {error}") from None


def check_inputs(header, netlist, root=ROOT):
    for path in (header, netlist, root / KIT_CELLS, root / SEQUENCER_COMPILED, root / CYCLE_DECK,
                 root / COMPARATOR_DECK, root / MODEL_TOP):
        if not Path(path).is_file():
            raise ModelError(f"no file {path} (make all first)")
    # The cycle deck runs the compiled sequencer and the model its source.
    if (root / SEQUENCER_COMPILED).stat().st_mtime < (root / SEQUENCER).stat().st_mtime:
        raise ModelError(f"{SEQUENCER_COMPILED} is older than {SEQUENCER} (make rtl)")


@dataclass
class Extraction:
    values: dict
    load_points: list
    held_points: list
    check_point: Point
    steps: tuple


@dataclass
class Results:
    extraction: Extraction
    transistor: dict
    model: dict


def extract(work, header, netlist, conditions, log):
    """The model's parameters at one corner, from the short benches run one
    after the other."""
    passives = run_passives(work, header, netlist)
    comparator = run_comparator(work, header, netlist)
    gate = run_gate(work, header, netlist, conditions.vdd)
    load_points = run_load_points(work, conditions, header, netlist, passives["divider_resistance"], log)
    levels = held_levels(conditions, passives["ratio"])
    *held_points, check_point = run_held_points(work, conditions, header, netlist, [*levels, CHECK_HV_V], log)
    target = max(held_points, key=lambda point: point.hv)
    steps = run_steps(work, header, netlist, target)
    for step in steps:
        log(f"step with the clock {'running' if step.running else 'stopped'}: "
            f"{step.down_capacitance * 1e12:.4f} pF down, {step.up_capacitance * 1e12:.4f} pF up")
    values = parameters(load_points, held_points, steps, passives, comparator, gate)
    return Extraction(values, load_points, held_points, check_point, steps)


def simulate(work, header, netlist, conditions, log):
    """Every simulation of the bench at one corner, the cycle deck in the
    background while the short benches run."""
    check_inputs(header, netlist)
    cycle_folder = work / "cycle"
    cycle_process = start_ngspice(cycle_folder, "cycle",
                                  bench_deck((ROOT / CYCLE_DECK).read_text(), header, netlist))
    try:
        extraction = extract(work, header, netlist, conditions, log)
    except BaseException:
        cycle_process.kill()
        cycle_process.wait()
        raise
    model = measured(model_run(work / "model", extraction.values, conditions), conditions.vdd)
    log("model run")
    text = finish_ngspice(cycle_process, cycle_folder, "cycle")
    figures(text, ("hv_reset_v",))
    transistor = measured(cycle_folder / "cycle.dat", conditions.vdd)
    log("cycle run")
    return Results(extraction, transistor, model)


def parameter_figures(values):
    lines = {
        "open_voltage_v": values["OPEN_VOLTAGE"],
        "output_resistance_mohm": values["OUTPUT_RESISTANCE"] * 1e-6,
        "heavy_open_voltage_v": values["HEAVY_OPEN_VOLTAGE"],
        "heavy_output_resistance_mohm": values["HEAVY_OUTPUT_RESISTANCE"] * 1e-6,
        "quiescent_ua": values["QUIESCENT_CURRENT"] * 1e6,
        "current_gain": values["CURRENT_GAIN"],
        "heavy_quiescent_ua": values["HEAVY_QUIESCENT_CURRENT"] * 1e6,
        "heavy_current_gain": values["HEAVY_CURRENT_GAIN"],
        "stored_capacitance_pf": values["STORED_CAPACITANCE"] * 1e12,
        "idle_capacitance_pf": values["IDLE_CAPACITANCE"] * 1e12,
        "offset_mv": values["OFFSET"] * 1e3,
        "delay_ns": values["DELAY_NS"],
        "delay_fall_ns": values["DELAY_FALL_NS"],
        "comparator_ua": values["COMPARATOR_CURRENT"] * 1e6,
        "gate_ua": values["GATE_CURRENT"] * 1e6,
        "ratio": values["RATIO"],
        "divider_mohm": values["DIVIDER_RESISTANCE"] * 1e-6,
        "divider_capacitance_pf": values["DIVIDER_CAPACITANCE"] * 1e12,
        "discharge_kohm": values["ON_RESISTANCE"] * 1e-3,
    }
    return lines


def report(results):
    model, transistor, extraction = results.model, results.transistor, results.extraction
    check = extraction.check_point
    check_model, check_supply = pump_current(extraction.values, check.hv)
    lines = {
        "hv_mean_error_v": abs(model["hv_mean_v"] - transistor["hv_mean_v"]),
        "wakeup_error_pct": relative_error_pct(model["wakeup_us"], transistor["wakeup_us"], "wake-up"),
        "ripple_error_pct": relative_error_pct(model["ripple_mv"], transistor["ripple_mv"], "ripple"),
        "power_error_pct": relative_error_pct(model["burst_power_uw"], transistor["burst_power_uw"], "power"),
        "window_power_error_pct": relative_error_pct(model["power_uw"], transistor["power_uw"], "power"),
        "check_error_pct": relative_error_pct(check_model, check.out, "output current at the check point"),
        "check_supply_error_pct": relative_error_pct(check_supply, check.supply, "supply current at the check point"),
        "model_hv_mean_v": model["hv_mean_v"],
        "model_ripple_mv": model["ripple_mv"],
        "model_wakeup_us": model["wakeup_us"],
        "model_hv_ok_us": model["hv_ok_us"],
        "model_power_uw": model["power_uw"],
        "model_burst_power_uw": model["burst_power_uw"],
        "model_regulating": model["regulating"],
        "transistor_hv_mean_v": transistor["hv_mean_v"],
        "transistor_ripple_mv": transistor["ripple_mv"],
        "transistor_wakeup_us": transistor["wakeup_us"],
        "transistor_hv_ok_us": transistor["hv_ok_us"],
        "transistor_power_uw": transistor["power_uw"],
        "transistor_burst_power_uw": transistor["burst_power_uw"],
        **parameter_figures(extraction.values),
        **{f"step_{'running' if step.running else 'stopped'}_{direction}_pf": value * 1e12
           for step in extraction.steps
           for direction, value in (("down", step.down_capacitance), ("up", step.up_capacitance))},
        "check_hv_v": check.hv,
        "check_output_ua": check.out * 1e6,
        "check_model_ua": check_model * 1e6,
        "check_supply_ua": check.supply * 1e6,
        "check_model_supply_ua": check_supply * 1e6,
    }
    for kind, points in (("load", extraction.load_points), ("held", extraction.held_points)):
        for index, point in enumerate(points, start=1):
            lines[f"{kind}{index}_hv_v"] = point.hv
            lines[f"{kind}{index}_output_ua"] = point.out * 1e6
            lines[f"{kind}{index}_supply_ua"] = point.supply * 1e6
    return lines


def main():
    start = time.monotonic()
    try:
        work, header, netlist = signoff_paths()
    except KeyError as missing:
        print(f"model: {missing} is not set", file=sys.stderr)
        return 2
    progress = work / "model_bench.log"

    def log(line):
        with progress.open("a") as handle:
            handle.write(f"{time.monotonic() - start:7.1f} s  {line}\n")

    try:
        conditions = conditions_from(os.environ)
        results = simulate(work, header, netlist, conditions, log)
    except (ModelError, DeckError, OSError) as error:
        # No equals sign, so that nothing here reads as a figure.
        print(f"model failed: {error}", file=sys.stderr)
        return 1
    for name, value in report(results).items():
        print(f"{name} = {value:.6g}")
    log("done")
    return 0


if __name__ == "__main__":
    sys.exit(main())
