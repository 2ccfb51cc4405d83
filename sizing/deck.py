import math
from dataclasses import dataclass

# The preset helpers live in decks, which the model bench shares. ladder is
# kept importable from here.
from decks.preset import STAGES, end_name, ladder, preset_lines, preset_values, scaled  # noqa: F401

# SETTINGS OF A RUN
CLOCK_EDGE_NS = 2.0
WINDOW_US = 1.0  # settle and average window, rounded up to whole periods
TREND_US = 2.5  # three windows of the trend that a rerun extrapolates
# The load line is a DC figure. The 10 pF of the macro's load would only slow
# the settling of HV, so the open-loop runs carry 1 pF.
LOAD_PF = 1.0
CLOCK_WIRE_FF = 10.0
MISSING = -1e9
# Longer steps miss part of the edge current (2 % of I_SUNK at 12.5 ns).
MAX_STEP_NS = 1.0

MEASURES = ("hv_before", "hv_last", "supply", "hv_trend1", "hv_trend2", "hv_trend3")
BRANCH_MEASURES = tuple(f"mean_{branch}{stage}" for stage in range(1, STAGES + 1) for branch in "ab")


@dataclass(frozen=True)
class Point:
    wn_um: float
    wp_um: float
    cpump_pf: float
    tclk_ns: float


def corner_header(corner, pdk_root):
    combined = f"{pdk_root}/sky130A/libs.tech/combined"
    res = "nom" if corner.res == "typical" else corner.res
    cap = "nom" if corner.cap == "typical" else corner.cap
    lines = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
        f".include {combined}/continuous/parameters_fet_{corner.process}.spice",
        f".include {combined}/continuous/parameters_res_{res}.spice",
        f".include {combined}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {combined}/continuous/models_{part}.spice")
    lines += [
        f".include {combined}/corners/{corner.process}.spice",
        f".include {combined}/corners/{corner.process}/specialized_cells.spice",
        f".include {combined}/rescap/res_{corner.res}__cap_{corner.cap}.spice",
        f".include {combined}/rescap/res_{corner.res}__cap_{corner.cap}__lin.spice",
        ".option seed=1",
        f".temp {corner.temp:g}",
        f".param vdd={corner.vdd:g}",
    ]
    return "\n".join(lines)


def window_cycles(tclk_ns, span_us=WINDOW_US):
    return math.ceil(span_us * 1000 / tclk_ns - 1e-9)


def deck_text(title, point, corner, load_ua, preset_hv, cycles, cells, kit_cells, pdk_root, state=None):
    period = point.tclk_ns
    window = window_cycles(period)
    trend = window_cycles(period, TREND_US)
    if cycles <= 3 * trend:
        raise ValueError(f"{cycles} cycles leave no room for three {trend}-cycle windows")
    stop = cycles * period
    values = scaled(state, corner.vdd, preset_hv) if state else preset_values(corner.vdd, preset_hv)
    edges = [stop - (2 - i) * window * period for i in range(3)]
    trends = [stop - (3 - i) * trend * period for i in range(4)]
    lines = [
        title,
        corner_header(corner, pdk_root),
        f".include {kit_cells}",
        *(f".include {path}" for path in cells),
        "",
        "* SUPPLIES",
        "* The clock buffer has its own source, so the supply current is that of",
        "* the clock driver and the pump alone.",
        "vdd_macro VDD 0 {vdd}",
        "vdd_bench VDDB 0 {vdd}",
        "",
        "* CLOCK",
        f"vclk clock_source 0 pulse(0 {{vdd}} 0 {CLOCK_EDGE_NS}n {CLOCK_EDGE_NS}n "
        f"{period / 2 - CLOCK_EDGE_NS:g}n {period:g}n)",
        "xbuffer clock_source 0 0 VDDB VDDB CLKP sky130_fd_sc_hd__buf_2",
        f"cwire CLKP 0 {CLOCK_WIRE_FF:g}f",
        "",
        "* DEVICE UNDER TEST",
        "xclkgen CLKP PH1 PH1B PH2 PH2B VDD 0 hv_clkgen",
        f"xpump PH1 PH1B PH2 PH2B HV VDD 0 hv_pump wn={point.wn_um:g} wp={point.wp_um:g} "
        f"cpump={point.cpump_pf:g}p",
        "",
        "* LOAD",
        "* Load point plus the divider current",
        f"iload HV 0 {load_ua:g}u",
        f"cload HV 0 {LOAD_PF:g}p",
        "",
        "* PRESET",
        *preset_lines(values),
        "",
        ".options method=gear",
        ".control",
        "set num_threads=1",
        "save i(vdd_macro) " + " ".join(f"v({node})" for node in values),
        f"tran {period / 50:g}n {stop:.10g}n 0 {MAX_STEP_NS:g}n",
        "",
        "* A failed measure keeps its old value, so each starts from a mark.",
        *(f"let {name} = {MISSING:g}" for name in MEASURES),
        f"meas tran hv_before avg v(hv) from={edges[0]:.10g}n to={edges[1]:.10g}n",
        f"meas tran hv_last avg v(hv) from={edges[1]:.10g}n to={edges[2]:.10g}n",
        f"meas tran supply avg i(vdd_macro) from={edges[1]:.10g}n to={edges[2]:.10g}n",
        *(f"meas tran hv_trend{i + 1} avg v(hv) from={trends[i]:.10g}n to={trends[i + 1]:.10g}n"
          for i in range(3)),
        "* Branch means over the last window",
        *(f"let {name} = {MISSING:g}" for name in BRANCH_MEASURES),
        *(f"meas tran {name} avg v(xpump.{name[5:]}) from={edges[1]:.10g}n to={edges[2]:.10g}n"
          for name in BRANCH_MEASURES),
        "if " + " or ".join(f"{name} < {MISSING / 10:g}" for name in MEASURES + BRANCH_MEASURES),
        "  echo \"rsm: a measure failed\"",
        "  quit 1",
        "end",
        f"let slope = (hv_last - hv_before) * 1000 / {window * period / 1000:g}",
        "let isunk = -supply * 1e6",
        "let balance = 0",
        *(line for stage in range(1, STAGES + 1) for line in (
            f"let difference = abs(mean_a{stage} - mean_b{stage}) * 1000",
            "if difference > balance",
            "  let balance = difference",
            "end")),
        "echo \"balance_mv = $&balance\"",
        *(f"echo \"hv_trend{i}_v = $&hv_trend{i}\"" for i in (1, 2, 3)),
        "echo \"hv_v = $&hv_last\"",
        "echo \"isunk_ua = $&isunk\"",
        "echo \"slope_mv_per_us = $&slope\"",
        "* State at the end, in the clock phase of the start, for a rerun",
        *(line for node in values for line in (
            f"let end_value = {MISSING:g}",
            f"meas tran end_value find v({node}) at={stop - 0.5:.10g}n",
            f"echo \"{end_name(node)} = $&end_value\"")),
        "quit 0",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)
