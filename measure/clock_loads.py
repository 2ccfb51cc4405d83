import os
import re
import sys
from pathlib import Path

from decks.netlist import subcircuit_lines as netlist_lines

# The four clock tracks' capacitance to VSS in the extracted pump, summed over
# every capacitor between a clock and VSS inside the hv_pump subcircuit, and
# their spread, (largest - smallest) / smallest. The signoff bench runs it on
# the netlist of its corner; by hand it reads the netlist named.
CLOCKS = ("PH1", "PH2", "PH1B", "PH2B")
GROUND = "VSS"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$", re.IGNORECASE)


class LoadError(Exception):
    pass


def spice_value(text):
    match = NUMBER.match(text)
    if not match:
        raise LoadError(f"not a capacitance: {text}")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALES[match.group(2).lower()]
    return value


def subcircuit_lines(text, name="hv_pump"):
    return netlist_lines(text, name, LoadError)


def clock_loads(text, clocks=CLOCKS, ground=GROUND):
    """Capacitance in farads from each clock to ground."""
    loads = {clock: 0.0 for clock in clocks}
    counted = {clock: 0 for clock in clocks}
    for line in subcircuit_lines(text):
        words = line.split(";")[0].split()
        if not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise LoadError(f"a capacitor without nodes and value: {line}")
        nodes = words[1:3]
        if ground not in nodes:
            continue
        other = nodes[1] if nodes[0] == ground else nodes[0]
        if other in loads:
            loads[other] += spice_value(words[3])
            counted[other] += 1
    missing = [clock for clock in clocks if counted[clock] == 0]
    if missing:
        raise LoadError(f"no capacitance to {ground} on {', '.join(missing)}")
    return loads


def spread(loads):
    smallest = min(loads.values())
    if smallest <= 0:
        raise LoadError("a clock's capacitance to ground is not positive")
    return (max(loads.values()) - smallest) / smallest


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    elif "SIGNOFF_NETLIST" in os.environ:
        path = Path(os.environ["SIGNOFF_NETLIST"])
    else:
        print("clock_loads: no netlist given", file=sys.stderr)
        return 2
    try:
        loads = clock_loads(path.read_text())
        figure = spread(loads)
    except (OSError, LoadError) as error:
        # No equals sign, so that nothing here reads as a figure.
        print(f"clock_loads failed: {error}", file=sys.stderr)
        return 1
    for clock, value in loads.items():
        print(f"{clock.lower()}_ff = {value * 1e15:.4g}")
    print(f"spread_pct = {figure * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
