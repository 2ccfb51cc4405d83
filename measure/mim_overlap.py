import re
import subprocess
import sys
from pathlib import Path

from decks.run import SPICEINIT, DeckError, cell_paths, run_deck, signoff_head

from .command import signoff_paths

# Magic extracts the metal4 over metal3 overlap of every cap_mim_m3_1 as a
# capacitor between the device's two terminals. In silicon the MIM's top plate
# shields it, and the kit's model already covers the device, so this command
# drops those capacitors from the extracted netlist and runs a project deck
# around what is left.
MIM = "sky130_fd_pr__cap_mim_m3_1"
ALTERED = "hv_pump_no_overlap.spice"
NEEDED = ("hv_v",)
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
          "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?")
SPICE_ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|^\s*error:|simulation\(s\) aborted|Timestep too small|"
                         r"no such command|Unable to open input file|^Undefined parameter")
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class OverlapError(Exception):
    pass


def spice_number(text):
    match = NUMBER.fullmatch(text.lower())
    if match is None:
        raise ValueError(text)
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def statements(text):
    # Each statement as (its first line's number, its physical lines, its
    # words), with continuation lines joined and comments after ';' dropped.
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith("+") and found:
            found[-1][1].append(line)
            found[-1][2].extend(line[1:].split(";")[0].split())
            continue
        found.append((number, [line], line.split(";")[0].split()))
    return found


def remove_overlap(text):
    """The netlist without the capacitors that stand across a MIM, and the
    count of MIMs, the count of capacitors removed and their total in F."""
    parsed = statements(text)

    # MIM TERMINALS
    # Net names are local to a subcircuit, so pairs are kept for each.
    pairs, scope = set(), None
    mims = 0
    for number, _, words in parsed:
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            scope = words[1].lower() if len(words) > 1 else None
        elif keyword == ".ends":
            scope = None
        elif keyword.startswith("x") and any(word.lower() == MIM for word in words[1:]):
            nets = [word for word in words[1:] if "=" not in word]
            if len(nets) != 3 or nets[-1].lower() != MIM:
                raise OverlapError(f"line {number}: a {MIM} without two terminals and its model last")
            pairs.add((scope, frozenset(net.lower() for net in nets[:2])))
            mims += 1
    if mims == 0:
        raise OverlapError(f"the netlist has no {MIM}")

    # CAPACITORS
    kept, removed, total, scope = [], 0, 0.0, None
    for number, lines, words in parsed:
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt":
            scope = words[1].lower() if len(words) > 1 else None
        elif keyword == ".ends":
            scope = None
        elif keyword.startswith("c"):
            if len(words) < 4:
                raise OverlapError(f"line {number}: a capacitor without two nets and a value")
            try:
                value = spice_number(words[3])
            except ValueError:
                raise OverlapError(f"line {number}: capacitor value {words[3]} is not a number") from None
            if (scope, frozenset(net.lower() for net in words[1:3])) in pairs:
                removed += 1
                total += value
                continue
        kept.extend(lines)
    if removed == 0:
        raise OverlapError(f"no capacitor stands across any of the {mims} MIMs")
    return "\n".join(kept) + "\n", mims, removed, total


def check_log(text):
    for line in text.splitlines():
        if SPICE_ERROR.search(line):
            raise OverlapError(f"ngspice: {line.strip()[:200]}")


def deck_figures(text):
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise OverlapError(f"figure line '{line}' holds no number") from None
    for name in NEEDED:
        if name not in figures:
            raise OverlapError(f"the deck printed no {name}")
    return figures


def run(bench, folder, header, netlist, root):
    for path in (bench, header, netlist):
        if not path.is_file():
            raise OverlapError(f"no file {path}")
    altered, mims, removed, total = remove_overlap(netlist.read_text())
    (folder / ALTERED).write_text(altered)
    deck = run_deck(bench.read_text(), signoff_head(header, folder / ALTERED), root, cell_paths(("hv_pump",)))
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise OverlapError(f"ngspice exited with {result.returncode}; see run.log")
    check_log(log)
    figures = deck_figures(result.stdout)
    figures.update({"mim_count": mims, "removed_count": removed, "removed_ff": total * 1e15})
    return figures


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m measure.mim_overlap BENCH", file=sys.stderr)
        return 2
    try:
        folder, header, netlist = signoff_paths()
    except KeyError as missing:
        print(f"mim_overlap: {missing} is not set", file=sys.stderr)
        return 2
    try:
        figures = run(Path(argv[0]), folder, header, netlist, Path.cwd())
    except (OverlapError, DeckError) as error:
        # No equals sign, so that nothing here reads as a figure.
        print(f"mim_overlap failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
