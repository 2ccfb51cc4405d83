from decks.waveform import MeasureError, value_at

# Level of each TRIM code, TRIM1 first
LEVELS_V = {(0, 0): 7.0, (0, 1): 7.25, (1, 0): 6.5, (1, 1): 6.75}
COLUMNS = ("v(trim1)", "v(trim0)")
# A pin between these shares of VDD reads as neither level.
LOW_SHARE = 0.2
HIGH_SHARE = 0.8


def pin(time, wave, vdd, when, name):
    level = value_at(time, wave, when)
    if level <= LOW_SHARE * vdd:
        return 0
    if level >= HIGH_SHARE * vdd:
        return 1
    raise MeasureError(f"{name} at {level:.3f} V is neither low nor high")


def level(waves, vdd, when):
    # The level that the TRIM pins select at the given time.
    code = tuple(pin(waves.time, waves[column], vdd, when, column) for column in COLUMNS)
    return LEVELS_V[code]
