import os
from pathlib import Path


class DeckError(Exception):
    pass


def signoff_paths():
    """Run folder, header and netlist that signoff gives a command bench.
    A missing one raises KeyError with its name."""
    return tuple(Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))


def run_deck(bench, header, netlist, root, cells):
    """A project deck as a run deck: the header and netlist after its title,
    its own copies of the named cells dropped, $ROOT filled in."""
    lines = bench.splitlines()
    if not lines:
        raise DeckError("the bench is empty")
    own = tuple(f"cells/{cell}.spice" for cell in cells)
    body = [line for line in lines[1:]
            if not (line.lower().startswith(".include") and line.rstrip().endswith(own))]
    text = "\n".join(body).replace("$ROOT", str(root))
    return "\n".join([lines[0], f".include {header}", f".include {netlist}", text]) + "\n"
