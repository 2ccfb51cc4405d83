from decks import cycle
from decks.waveform import first_crossing

from . import forward_bias, level

# The cycle bench's post step: the cycle figures at the level that the TRIM
# pins select and, from the same waveform file, the forward bias of the pump's
# junctions after the disable.
COLUMNS = cycle.COLUMNS + tuple(name for name in forward_bias.DISABLE_COLUMNS + level.COLUMNS
                                if name not in cycle.COLUMNS)


def figures(waves, vdd):
    t_enable = first_crossing(waves.time, waves["v(en)"], vdd / 2, True, what="EN")
    level_v = level.level(waves, vdd, t_enable)
    return cycle.figures(waves, vdd, level_v=level_v) | forward_bias.disable_figures(waves, vdd)
