import math
import re

# UNITS
SCALE_NS = {"s": 1e9, "ms": 1e6, "us": 1e3, "ns": 1.0, "ps": 1e-3, "fs": 1e-6}

# Slacks are printed to four digits, so the worst path and the worst-slack
# line agree to half a unit of the last digit, after scaling.
AGREEMENT = 0.6e-4

SECTIONS = ("CORNER", "UNITS", "PARASITICS", "CHECKS", "SETUP", "HOLD", "END")


class ReportError(Exception):
    pass


def number(text, what):
    if not re.fullmatch(r"[-+]?\d+(\.\d+)?([eE][-+]?\d+)?", text):
        raise ReportError(f"{what}: '{text}' is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise ReportError(f"{what}: '{text}' is not finite")
    return value


# DETAILED ROUTER

def route_violations(log):
    # The router prints a count after each pass and again after each rerun
    # for antenna repair. The last one before the last completion counts.
    counts = [(match.start(), match.group(1))
              for match in re.finditer(r"^\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?$", log, re.M)]
    done = [match.start() for match in re.finditer(r"^\[INFO DRT-0198\] Complete detail routing\.", log, re.M)]
    if not counts:
        raise ReportError("route log: no violation count")
    if not done or done[-1] < counts[-1][0]:
        raise ReportError("route log: detailed routing did not complete after its last count")
    text = counts[-1][1]
    if not text.isdigit():
        raise ReportError(f"route log: violation count '{text}' is not a whole number")
    return int(text)


# TIMING

def sections(report):
    parts = {}
    current = None
    for line in report.splitlines():
        heading = re.fullmatch(r"== (\w+) ==", line.strip())
        if heading:
            current = heading.group(1)
            if current in parts:
                raise ReportError(f"timing report: section {current} twice")
            parts[current] = []
        elif current is not None:
            parts[current].append(line)
    missing = [name for name in SECTIONS if name not in parts]
    if missing:
        raise ReportError(f"timing report: missing sections {', '.join(missing)}")
    return {name: "\n".join(lines) for name, lines in parts.items()}


def time_scale(units):
    match = re.search(r"^\s*time\s+(\d+(?:\.\d+)?)?\s*(s|ms|us|ns|ps|fs)\s*$", units, re.M)
    if not match:
        raise ReportError("timing report: no time unit")
    return number(match.group(1) or "1", "time unit") * SCALE_NS[match.group(2)]


def worst(values):
    if not values:
        raise ReportError("no values to pick the worst from")
    return min(values)


def section_slack(text, kind, scale):
    # kind is max (setup) or min (hold). The worst-slack line of the other
    # kind in this section means the sections were swapped.
    other = "min" if kind == "max" else "max"
    if re.search(rf"^worst slack {other}\b", text, re.M):
        raise ReportError(f"timing report: 'worst slack {other}' under the {kind} section")
    lines = re.findall(rf"^worst slack {kind} (\S+)\s*$", text, re.M)
    if len(lines) != 1:
        raise ReportError(f"timing report: {len(lines)} 'worst slack {kind}' lines, one expected")
    stated = number(lines[0], f"worst slack {kind}")
    if re.search(r"^Path Type: (\w+)", text, re.M) is None:
        raise ReportError(f"timing report: no path under the {kind} section")
    for path_type in re.findall(r"^Path Type: (\w+)", text, re.M):
        if path_type != kind:
            raise ReportError(f"timing report: a {path_type} path under the {kind} section")
    paths = [number(value, "path slack")
             for value in re.findall(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", text, re.M)]
    if not paths:
        raise ReportError(f"timing report: no path slack under the {kind} section")
    picked = worst(paths)
    if abs(picked - stated) > AGREEMENT:
        raise ReportError(f"timing report: worst path slack {picked} against worst slack {kind} {stated}")
    return picked * scale


def timing(report, corner, liberty):
    # Setup and hold slack in ns of one corner's report, checked against the
    # corner and Liberty that the report should hold.
    parts = sections(report)
    named = re.findall(r"^corner (\S+)\s*$", parts["CORNER"], re.M)
    if named != [corner]:
        raise ReportError(f"timing report: corner {named} where {corner} was expected")
    libraries = re.findall(r"^liberty (\S+)\s*$", parts["CORNER"], re.M)
    if libraries != [liberty]:
        raise ReportError(f"timing report: Liberty {libraries} where {liberty} was expected")
    unannotated = re.findall(r"^unannotated loaded drivers (\S+)", parts["PARASITICS"], re.M)
    if len(unannotated) != 1:
        raise ReportError("timing report: no count of unannotated drivers")
    if number(unannotated[0], "unannotated drivers") != 0:
        raise ReportError(f"timing report: {unannotated[0]} loaded drivers have no parasitics")
    # check_setup prints nothing when every input and endpoint is constrained.
    findings = [line.strip() for line in parts["CHECKS"].splitlines() if line.strip()]
    if findings:
        raise ReportError(f"timing report: check_setup found {findings[0]}")
    scale = time_scale(parts["UNITS"])
    return {
        "setup": section_slack(parts["SETUP"], "max", scale),
        "hold": section_slack(parts["HOLD"], "min", scale),
    }
