STAGES = 6


def ladder(vdd, hv):
    # Stage outputs on a straight line from VDD to HV.
    return [vdd + k * (hv - vdd) / STAGES for k in range(STAGES + 1)]


def preset_values(vdd, hv, instance="xpump"):
    # The clock driver holds PH2 and PH2B high while CLKP is low, so at the
    # start a pumped node on them (a of even stages, b of odd ones) sits at
    # its stage output and one on PH1 or PH1B at its stage input. A series
    # MIM middle is held through a high-value resistor at s2 (stage 5) or s3
    # (stage 6) and swings about a supply around it. Its time constant is
    # tens of microseconds, so a poor preset there never settles in a run.
    stage = ladder(vdd, hv)
    values = {}
    for k in range(1, STAGES):
        values[f"{instance}.s{k}"] = stage[k]
    values["hv"] = stage[STAGES]
    for k in range(1, STAGES + 1):
        for branch in "ab":
            high = (branch == "a") == (k % 2 == 0)
            values[f"{instance}.{branch}{k}"] = stage[k] if high else stage[k - 1]
    for k, bias in ((5, 2), (6, 3)):
        for branch in "ab":
            high = (branch == "a") == (k % 2 == 0)
            values[f"{instance}.{branch}{k}m"] = stage[bias] + (vdd / 2 if high else -vdd / 2)
    return values


def scaled(values, vdd, hv):
    # Stretch a recorded state about VDD so that its output reads hv.
    gain = (hv - vdd) / (values["hv"] - vdd)
    return {node: vdd + (value - vdd) * gain for node, value in values.items()}


def preset_lines(values):
    pairs = [f"v({node})={value:.4f}" for node, value in values.items()]
    return [".ic " + " ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6)]


def end_name(node):
    return "end_" + node.replace(".", "_") + "_v"
