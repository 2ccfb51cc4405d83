import re
import subprocess
import sys
from pathlib import Path

from decks.netlist import subcircuit_lines
from decks.run import SPICEINIT, DeckError, cell_paths, run_deck, signoff_head

from .command import signoff_paths

# The pump_stage bench probes the drain currents of the four switches of
# stage 3. An extracted netlist renumbers the devices, so the bench runs as a
# command: this script finds each switch by its model, gate and channel nets
# in the pump netlist that signoff supplies, and writes its instance names
# into the deck in place of the schematic's.
NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"
SWITCHES = {
    "xmna3": (NFET, "ga3", {"s2", "a3"}),
    "xmnb3": (NFET, "gb3", {"s2", "b3"}),
    "xmpa3": (PFET, "gpa3", {"a3", "s3"}),
    "xmpb3": (PFET, "gpb3", {"b3", "s3"}),
}
PUMP_INSTANCE = "xpump"


class SwitchError(Exception):
    pass


def subcircuit_devices(text, name="hv_pump"):
    # (instance, nets, model) of each instance line of the subcircuit, with
    # continuation lines joined and parameters dropped.
    lines = [line for line in subcircuit_lines(text, name, SwitchError) if line[0].lower() == "x"]
    devices = []
    for line in lines:
        words = [word for word in line.split(";")[0].split() if "=" not in word]
        devices.append((words[0], words[1:-1], words[-1]))
    return devices


def find_switches(devices):
    found = {}
    for name, (model, gate, channel) in SWITCHES.items():
        matches = [instance for instance, nets, kind in devices
                   if kind.lower() == model and len(nets) == 4 and nets[1] == gate and {nets[0], nets[2]} == channel]
        if not matches:
            raise SwitchError(f"no {model} with gate {gate} between {' and '.join(sorted(channel))}")
        found[name] = [instance.lower() for instance in matches]
    return found


def probe(instance, model):
    return f"@m.{PUMP_INSTANCE}.{instance}.m{model}[id]"


def deck_text(bench, header, netlist, root, found):
    text = run_deck(bench, signoff_head(header, netlist), root, cell_paths(("hv_pump",)))
    for name, instances in found.items():
        model = SWITCHES[name][0]
        old = probe(name, model)
        if f"abs({old})" not in text or text.count(old) != 2:
            raise SwitchError(f"the bench does not save and read {old} once each")
        # Parallel pieces of one switch add up.
        total = " + ".join(f"abs({probe(instance, model)})" for instance in instances)
        text = text.replace(f"abs({old})", f"({total})")
        text = text.replace(old, " ".join(probe(instance, model) for instance in instances))
    return text


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m measure.switches BENCH", file=sys.stderr)
        return 2
    try:
        folder, header, netlist = signoff_paths()
    except KeyError as missing:
        print(f"switches: {missing} is not set", file=sys.stderr)
        return 2
    try:
        for path in (Path(argv[0]), header, netlist):
            if not path.is_file():
                raise SwitchError(f"no file {path}")
        found = find_switches(subcircuit_devices(netlist.read_text()))
        deck = deck_text(Path(argv[0]).read_text(), header, netlist, Path.cwd(), found)
    except (SwitchError, DeckError) as error:
        print(f"switches failed: {error}", file=sys.stderr)
        return 1
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    # The deck's own figure lines, and nothing else that could read as one.
    for line in result.stdout.splitlines():
        if re.match(r"^\w+ = \S+$", line):
            print(line)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
