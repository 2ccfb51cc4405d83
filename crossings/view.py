import re

# KIT TEMPERATURE COEFFICIENT
# The body of res_xhigh_po in the kit's model card. tc1 moves with the sheet
# resistance, which the res corner sets (2000 ohm per square, 300 either way).
TC1 = -1.47e-3
TC1_PER_OHM = -5e-7
TC2 = 2.7e-6
NOMINAL_TEMP = 25.0
SHEET = {"nominal": 2000.0, "high": 2300.0, "low": 1700.0}
SHEET_PARAMETER = "sw_sky130_fd_pr__res_xhigh_po_rs"

RESISTOR = "xbias_resistor"


class ViewError(Exception):
    pass


def scale(temp, res="nominal"):
    """Resistance at temp over resistance at 25 C, by the kit's coefficient."""
    if res not in SHEET:
        raise ViewError(f"unknown resistor corner {res!r}")
    tc1 = TC1 + TC1_PER_OHM * SHEET[res]
    delta = temp - NOMINAL_TEMP
    return 1 + tc1 * delta + TC2 * delta * delta


def bias_view(netlist):
    """The comparator with its bias resistor's length scaled by the kit's
    coefficient at the corner parameter resistor_temp."""
    lines = netlist.splitlines()
    found = [index for index, line in enumerate(lines) if line.split()[:1] == [RESISTOR]]
    if len(found) != 1:
        raise ViewError(f"{len(found)} lines of {RESISTOR} in the comparator netlist, expected one")
    index = found[0]
    line = lines[index]
    if "sky130_fd_pr__res_xhigh_po" not in line.split():
        raise ViewError(f"{RESISTOR} is not a res_xhigh_po")
    lengths = re.findall(r"(?<=\sl=)([0-9.eE+-]+)(?=\s|$)", line)
    if len(lengths) != 1:
        raise ViewError(f"{RESISTOR} has no plain length")
    delta = f"(resistor_temp-{NOMINAL_TEMP:g})"
    tc1 = f"({TC1:g}{TC1_PER_OHM:+g}*{SHEET_PARAMETER})"
    factor = f"(1+{tc1}*{delta}+{TC2:g}*{delta}*{delta})"
    lines[index] = re.sub(r"(?<=\sl=)[0-9.eE+-]+(?=\s|$)", f"{{{lengths[0]}*{factor}}}", line, count=1)
    header = [
        "* Typed out by python3 -m crossings from the comparator's netlist. The bias",
        "* resistor's length carries the kit's temperature coefficient, which ngspice",
        "* drops, at the corner parameter resistor_temp.",
    ]
    return "\n".join(header + lines) + "\n"
