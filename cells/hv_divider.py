from math import sqrt
from pathlib import Path

# LEVELS
# TRIM sets HV to 7.0 V plus 0.25 V times the code read as a signed two-bit
# number. RAISE1 to RAISE3 are its thermometer lines, each one step over the
# lowest level.
REFERENCE = 1.2
LOWEST = 6.5
STEP = 0.25
RAISES = 3
NOMINAL = 7.0

# CHAIN
UPPER = 29
MIDDLE = 15

# UNIT
# 0.69 um is a width that the kit's generator draws. At 0.35 um the ten
# mismatch samples at tt reached +0.54 % of ratio error.
WIDTH = 0.69
LENGTH = 253.6
MISMATCH = 0.0464  # kit, per square root of um2
EDGE_PER_UM = 0.055e-15 * 2  # both edges
AREA_PER_UM2 = 0.106e-15

# KIT RESISTANCE
# Body and both heads of an xhigh_po piece, from the kit model
SHEET = 2000.0
LENGTH_LOSS = 0.0592
WIDTH_LOSS = 0.056
HEAD = 188.2
HEAD_WIDTH = 1.41

# MIM
MIM_PER_UM2 = 2e-15
MIM_SHRINK = 0.15  # kit, drawn side less effective side
PLATE_PER_UM2 = 12.4e-18
PLATE_PER_UM = 41e-18

# SPEED-UP CAPACITORS
UPPER_CAP = 4.0e-12
LOWER_CUT = 1.89e-12
SEGMENT_CUT = 0.046e-12

# SWITCHES
SWITCH = "sky130_fd_pr__nfet_01v8"
SWITCH_LENGTH = 0.15
JUNCTION = 0.29  # diffusion beside the gate
CHAIN_SWITCH = 2.0
PLATE_SWITCH = 0.42
CHAIN_SWITCH_ON = 390.0  # tt, gate at 1.8 V
PLATE_SWITCH_DRAIN = 0.4e-15  # off, kit model at 0 V


def level(raised):
    return LOWEST + STEP * raised


def ohms(length):
    body = WIDTH - WIDTH_LOSS
    return SHEET * (length - LENGTH_LOSS) / body + 2 * HEAD / (body + HEAD_WIDTH)


def length_for(resistance):
    body = WIDTH - WIDTH_LOSS
    return round(LENGTH_LOSS + (resistance - 2 * HEAD / (body + HEAD_WIDTH)) * body / SHEET, 2)


def lower_units(target):
    # Lower leg that puts the tap at the reference, in units
    return UPPER * REFERENCE / (target - REFERENCE)


def mim_side(capacitance):
    return round(sqrt(capacitance / MIM_PER_UM2) - MIM_SHRINK, 2)


def mim_value(side):
    return MIM_PER_UM2 * (side + MIM_SHRINK) ** 2


def plate(side):
    return PLATE_PER_UM2 * side * side + PLATE_PER_UM * 4 * side


def series(first, second):
    return first * second / (first + second)


def femto(value):
    return f"{value * 1e15:.3g} fF"


def pico(value):
    return f"{value * 1e12:.2f} pF"


def step_node(raise_line):
    return "VSS" if raise_line == 0 else f"step_{raise_line}"


def resistor(name, top, bottom, length):
    return f"x{name} {top} {bottom} VSS sky130_fd_pr__res_xhigh_po w={WIDTH} l={length:g}"


def transistor(name, drain, gate, width, reason):
    area = width * JUNCTION
    perimeter = 2 * (width + JUNCTION)
    return (f"x{name} {drain} {gate} VSS VSS {SWITCH} w={width:g} l={SWITCH_LENGTH:g} "
            f"ad={area:.3g} as={area:.3g} pd={perimeter:.3g} ps={perimeter:.3g} ; {reason}")


# LOWER LEG
# Whole units from the tap down as far as the highest level allows, the rest
# of that level's leg, then segments 3 to 1 down to VSS. RAISEk shorts the
# node over segment k to VSS. One chain switch is on at every level but the
# lowest, so the rest gives up its on-resistance and segment 1 takes it.
unit = ohms(LENGTH)
whole = int(lower_units(level(RAISES)))
rest_length = length_for((lower_units(level(RAISES)) - whole) * unit - CHAIN_SWITCH_ON)
segment_lengths = {
    raise_line: length_for((lower_units(level(raise_line - 1)) - lower_units(level(raise_line))) * unit
                           + (CHAIN_SWITCH_ON if raise_line == 1 else 0))
    for raise_line in range(1, RAISES + 1)}

pieces = [(f"unit_{index}", "HV" if index == 1 else f"chain_{index - 1}",
           "VTAP" if index == UPPER else f"chain_{index}", LENGTH) for index in range(1, UPPER + 1)]
pieces += [(f"unit_{index}", "VTAP" if index == UPPER + 1 else f"chain_{index - 1}", f"chain_{index}", LENGTH)
           for index in range(UPPER + 1, UPPER + whole + 1)]
pieces.append(("rest", f"chain_{UPPER + whole}", step_node(RAISES), rest_length))
pieces += [(f"segment_{raise_line}", step_node(raise_line), step_node(raise_line - 1), segment_lengths[raise_line])
           for raise_line in range(RAISES, 0, -1)]


def lower_leg(raised):
    # With RAISE1 to RAISE<raised> on, and the on switch at tt
    shorted = {f"segment_{raise_line}" for raise_line in range(1, raised + 1)}
    return (sum(ohms(length) for name, _, _, length in pieces[UPPER:] if name not in shorted)
            + (CHAIN_SWITCH_ON if raised else 0))


upper_leg = UPPER * unit
lowest_step_node = LOWEST * (lower_leg(0) - lower_leg(RAISES)) / (lower_leg(0) + upper_leg)

# POLY EDGE
# Each node carries half the edge of the pieces on either side.
fringe = {}
for _, top, bottom, length in pieces:
    for end in (top, bottom):
        if end != "VSS":
            fringe[end] = fringe.get(end, 0) + EDGE_PER_UM * length / 2
unit_poly = AREA_PER_UM2 * (WIDTH - 0.056) * (LENGTH + 2.08) + EDGE_PER_UM * LENGTH

# CUP
# Halves in inverse ratio to the units they span
upper_units = MIDDLE
lower_units_cup = UPPER - MIDDLE
scale = UPPER_CAP * UPPER / (upper_units * lower_units_cup)
top_side = mim_side(scale * lower_units_cup)
bottom_side = mim_side(scale * upper_units)

# CLOW
# An off segment's plate floats, so the segment leaves its series with the
# floating plate on the tap. Each segment is that much larger, and the fixed
# part keeps the Clow of code 00 as before the trim.
segment_step = UPPER_CAP * STEP / REFERENCE - SEGMENT_CUT
segment_cap = segment_step
for _ in range(5):
    segment_side = mim_side(segment_cap)
    off_segment = series(mim_value(segment_side), plate(segment_side) + PLATE_SWITCH_DRAIN)
    segment_cap = segment_step + off_segment
segment_side = mim_side(segment_cap)
off_segment = series(mim_value(segment_side), plate(segment_side) + PLATE_SWITCH_DRAIN)
nominal_raised = round((NOMINAL - LOWEST) / STEP)
fixed_cap = (UPPER_CAP * (NOMINAL - REFERENCE) / REFERENCE - LOWER_CUT
             - nominal_raised * mim_value(segment_side) - (RAISES - nominal_raised) * off_segment)
lower_side = mim_side(fixed_cap)

lines = [
    "* Generated by hv_divider.py beside this file, which holds its comments too.",
    ".subckt hv_divider HV VTAP RAISE1 RAISE2 RAISE3 VSS",
    "",
    "* LEVELS",
    "* RAISE1 to RAISE3 are thermometer lines from the sequencer's TRIM decoder.",
    "* Each line shortens the lower leg by one resistor segment and adds one",
    "* capacitor segment to Clow, for 0.25 V more at HV. The lower leg counts the",
    "* on switch at tt.",
    "*",
    "* RAISE3 RAISE2 RAISE1   level    lower leg     ratio",
    *[f"*   {int(raised >= 3)}      {int(raised >= 2)}      {int(raised >= 1)}      "
      f"{level(raised):.2f} V   {lower_leg(raised) * 1e-6:.4f} MOhm   "
      f"{lower_leg(raised) / (lower_leg(raised) + upper_leg):.6f}"
      for raised in range(RAISES + 1)],
    "",
    "* UPPER LEG",
    f"* Units of {LENGTH} um at w = {WIDTH} um are 0.8 MOhm each, {upper_leg * 1e-6:.1f} MOhm for the leg.",
    f"* The width sets the mismatch of the ratio, {100 * MISMATCH / sqrt(WIDTH * LENGTH):.2f} % a unit in the kit model.",
    *[resistor(*piece) for piece in pieces[:UPPER]],
    "",
    "* LOWER LEG",
    f"* {whole} units, the rest of the {level(RAISES):.2f} V leg, and segments 3 to 1 down to VSS.",
    "* RAISEk shorts the node over segment k to VSS. Each length comes from the",
    "* kit's body and head resistance, so that the lower leg is 1.2 / (level - 1.2)",
    f"* of the upper leg at every level. At {NOMINAL:.2f} V the rest, segment 3 and the on",
    "* switch make the sixth unit of the chain before the trim.",
    *[resistor(*piece) for piece in pieces[UPPER:]],
    "",
    "* CHAIN SWITCHES",
    "* The switches that carry the divider's current sit at the ground end of the",
    f"* lower leg. At {LOWEST:.2f} V, with all three off, the node over segment 3 sits",
    f"* at {lowest_step_node * 1e3:.0f} mV.",
    *[transistor(f"chain_switch_{raise_line}", step_node(raise_line), f"RAISE{raise_line}", CHAIN_SWITCH,
                 "0.42 kOhm at slow_cold, 0.2 % of a segment, and 13 pA off at fast_hot")
      for raise_line in range(RAISES, 0, -1)],
    "",
    "* POLY EDGE CAPACITANCE",
    "* The kit model carries the area part of the poly to substrate capacitance",
    f"* ({femto(AREA_PER_UM2 * (WIDTH - 0.056) * (LENGTH + 2.08))} a unit) but no edge part. "
    "We add 55 aF/um on both edges, the",
    f"* extraction figure of the kit, so {femto(EDGE_PER_UM * LENGTH)} a unit, half at each end. "
    "It follows",
    "* the poly capacitance corner of the kit.",
    *[f"cfringe_{node} {node} VSS {{{share * 1e15:.3g}e-15*sw_fox_poly_cap}}" for node, share in fringe.items()],
    "",
    "* SPEED-UP CAPACITORS",
    f"* Cup is {pico(UPPER_CAP)}, over three times the {pico(unit_poly * UPPER)} of poly "
    "on the upper leg, in two",
    f"* halves that share the unit-{MIDDLE} node, so that neither sees more than 5.0 V.",
    f"* The halves are in inverse ratio to the units they span ({lower_units_cup} to {upper_units}), "
    "so the",
    "* shared node carries no net current.",
    f"xcup_top HV chain_{MIDDLE} sky130_fd_pr__cap_mim_m3_1 w={top_side} l={top_side}",
    f"xcup_bottom VTAP chain_{MIDDLE} sky130_fd_pr__cap_mim_m3_1 w={bottom_side} l={bottom_side}",
    "",
    "* LOWER CAPACITOR",
    "* Clow matched to the chain is Cup x (level - 1.2) / 1.2, linear in the level",
    f"* where the lower leg is not, so each RAISE line adds the same {pico(UPPER_CAP * STEP / REFERENCE)}.",
    f"* At {NOMINAL:.2f} V Clow is Cup x {UPPER}/6 less {pico(LOWER_CUT)}, set on the ramp bench at tt.",
    "* The poly lag against the 4.0 MOhm of the legs in parallel accounts for most",
    f"* of the cut, the comparator gate for 30 fF and the unit-{MIDDLE} node for the rest.",
    f"* The cut grows with the level too, by {femto(SEGMENT_CUT)} a step, set on the same bench",
    "* at the codes 01 and 10.",
    f"xclow VTAP VSS sky130_fd_pr__cap_mim_m3_1 w={lower_side} l={lower_side}",
    "",
    "* CAPACITOR SEGMENTS",
    "* Each segment's met3 plate goes to VSS through a switch on the same RAISE line",
    "* as its resistor segment. The plate of an off segment floats and follows the",
    f"* tap, so the segment leaves its series with that plate ({femto(off_segment)}) on the",
    "* tap. Each segment carries that much more.",
    *[f"xclow_{raise_line} VTAP plate_{raise_line} sky130_fd_pr__cap_mim_m3_1 w={segment_side} l={segment_side}"
      for raise_line in range(RAISES, 0, -1)],
    *[transistor(f"plate_switch_{raise_line}", f"plate_{raise_line}", f"RAISE{raise_line}", PLATE_SWITCH,
                 "least drain and leakage on the floating plate, 2.8 kOhm x 0.8 pF is 2.3 ns at slow_cold")
      for raise_line in range(RAISES, 0, -1)],
    "",
    "* BOTTOM PLATES",
    "* The met3 plate (c1) to substrate, 12.4 aF/um2 and 41 aF/um of edge from the",
    "* extraction figures of the kit, is about 1% of each capacitor. Both halves of",
    f"* Cup have their met3 plate on the unit-{MIDDLE} node, Clow has it on VSS and each",
    "* segment on its switch.",
    f"cbottom_top chain_{MIDDLE} VSS {plate(top_side) * 1e15:.0f}f",
    f"cbottom_bottom chain_{MIDDLE} VSS {plate(bottom_side) * 1e15:.0f}f",
    *[f"cbottom_{raise_line} plate_{raise_line} VSS {plate(segment_side) * 1e15:.1f}f"
      for raise_line in range(RAISES, 0, -1)],
    ".ends hv_divider",
]

Path(__file__).with_suffix(".spice").write_text("\n".join(lines) + "\n")
