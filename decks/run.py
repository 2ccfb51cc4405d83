SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""
KIT_CELLS = "build/kit/sc_hd_cells.spice"


class DeckError(Exception):
    pass


def cell_paths(cells):
    return tuple(f"cells/{cell}.spice" for cell in cells)


def signoff_head(header, netlist):
    """The corner header and the netlist that signoff gives a command bench."""
    return [f".include {header}", f".include {netlist}"]


def run_deck(bench, head, root, dropped=()):
    """A project bench as a run deck: its title, the head lines, then its body
    with every include of a path ending in one of dropped left out and $ROOT
    filled in."""
    lines = bench.splitlines()
    if not lines:
        raise DeckError("the bench is empty")
    dropped = tuple(dropped)
    body = [line for line in lines[1:]
            if not (dropped and line.lower().startswith(".include") and line.rstrip().endswith(dropped))]
    text = "\n".join(body).replace("$ROOT", str(root))
    return "\n".join([lines[0], *head, text]) + "\n"
