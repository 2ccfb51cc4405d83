from decks.waveform import first_crossing, window

STAGES = 6
DRAINS = ("a6", "b6")


def columns(pump):
    nodes = [f"s{k}" for k in range(1, STAGES)] + list(DRAINS)
    return tuple(f"v({pump}.{node})" for node in nodes)


def largest(time, anode, cathode, start, stop):
    _, samples = window(time, anode - cathode, start, stop)
    return float(samples.max())


def figures(waves, pump, start, stop, supply="v(vdd)", output="v(hv)"):
    # The extraction carries the wells as fixed capacitances, so a junction
    # that goes forward shows only here, as its anode above its cathode.
    time = waves.time
    stage = [waves[supply]] + [waves[f"v({pump}.s{k})"] for k in range(1, STAGES)] + [waves[output]]
    values = {}

    # P-WELL OVER DEEP N-WELL
    # Stage k sits in a p-well on s(k-1) over a deep n-well on s(k).
    for k in range(1, STAGES + 1):
        values[f"well{k}_forward_v"] = largest(time, stage[k - 1], stage[k], start, stop)

    # STAGE 6 PMOS DRAINS
    # Their n-well is on HV.
    for node in DRAINS:
        values[f"drain_{node}_forward_v"] = largest(time, waves[f"v({pump}.{node})"], stage[STAGES], start, stop)

    values["forward_max_v"] = max(values.values())
    return values


# DISABLE IN THE CYCLE BENCH
DISABLE_PUMP = "xtop.xpump"
DISABLE_COLUMNS = ("time", "v(en)", "v(hv)", "v(vdd)") + columns(DISABLE_PUMP)


def disable_figures(waves, vdd):
    # From EN falling, where the discharge starts, to the end of the run.
    time, half = waves.time, vdd / 2
    t_enable = first_crossing(time, waves["v(en)"], half, True, what="EN")
    t_disable = first_crossing(time, waves["v(en)"], half, False, after=t_enable, what="EN")
    return figures(waves, DISABLE_PUMP, t_disable, time[-1])
