import os
from pathlib import Path


def signoff_paths():
    """Run folder, header and netlist that signoff gives a command bench.
    A missing one raises KeyError with its name."""
    return tuple(Path(os.environ[name]) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
