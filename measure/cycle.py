from decks import cycle

from . import forward_bias

# The cycle bench's post step: the cycle figures and, from the same waveform
# file, the forward bias of the pump's junctions after the disable.
COLUMNS = cycle.COLUMNS + tuple(name for name in forward_bias.DISABLE_COLUMNS if name not in cycle.COLUMNS)


def figures(waves, vdd):
    return cycle.figures(waves, vdd) | forward_bias.disable_figures(waves, vdd)
