"""Starting levels of the monitor slice's threshold DAC and zero trim in the lane, by code."""

import numpy as np

THRESHOLD_BITS = 8
TRIM_BITS = 6
LEVEL_VDD = 0.7  # the levels' own nodesets are written at the typical supply
LEVEL_THRESHOLD = 128  # the code that monitor_slice.sp starts from

# R-2R ladder of thr_dac, ohms at res_scale 1
LEG = 80e3
RUNG = 40.45e3
PULL_UP = 49.1e3
PULL_DOWN = 603e3


class NodesetError(Exception):
    pass


def threshold_bits(code):
    if not (isinstance(code, (int, np.integer)) and 0 <= code < 1 << THRESHOLD_BITS):
        raise NodesetError(f"threshold code {code} is outside 0 to {(1 << THRESHOLD_BITS) - 1}")
    return [(int(code) >> bit) & 1 for bit in range(THRESHOLD_BITS)]


def ladder(legs, termination, vdd):
    """Node voltages of one side of the ladder (a0 to a6, then ref) driven by its leg levels.

    Every resistor scales with res_scale, so the result does not depend on it. The leg inverters are
    taken as ideal, which is close enough for a starting point."""
    nodes = THRESHOLD_BITS
    conductance = np.zeros((nodes, nodes))
    current = np.zeros(nodes)

    def tie(node, level, ohms):
        conductance[node, node] += 1 / ohms
        current[node] += level / ohms

    def link(first, second, ohms):
        for a, b in ((first, second), (second, first)):
            conductance[a, a] += 1 / ohms
            conductance[a, b] -= 1 / ohms

    tie(0, termination, LEG)
    for node, level in enumerate(legs):
        tie(node, level, LEG)
    for node in range(nodes - 1):
        link(node, node + 1, RUNG)
    tie(nodes - 1, vdd, PULL_UP)
    tie(nodes - 1, 0.0, PULL_DOWN)
    return np.linalg.solve(conductance, current)


def dac_levels(code, vdd=LEVEL_VDD):
    """Net name inside thr_dac to its voltage at code: legs, terminations, ladder and outputs."""
    bits = threshold_bits(code)
    levels = {}
    for bit, value in enumerate(bits):
        levels[f"legp{bit}"] = vdd * value
        levels[f"legn{bit}"] = vdd * (1 - value)
    levels["termp"], levels["termn"] = 0.0, vdd

    # Leg i drives node a_i (and the last leg the output), termination into a0
    positive = ladder([levels[f"legp{bit}"] for bit in range(THRESHOLD_BITS)], levels["termp"], vdd)
    negative = ladder([levels[f"legn{bit}"] for bit in range(THRESHOLD_BITS)], levels["termn"], vdd)
    for node in range(THRESHOLD_BITS - 1):
        levels[f"ap{node}"], levels[f"an{node}"] = positive[node], negative[node]
    levels["refp"], levels["refn"] = positive[-1], negative[-1]
    return levels


def trim_plates_low(code):
    """Plates of trim_dac that a two's-complement code pulls low."""
    low, high = -(1 << (TRIM_BITS - 1)), (1 << (TRIM_BITS - 1)) - 1
    if not (isinstance(code, (int, np.integer)) and low <= code <= high):
        raise NodesetError(f"trim code {code} is outside {low} to {high}")
    unsigned = int(code) % (1 << TRIM_BITS)
    plates = [f"platep{bit}" for bit in range(TRIM_BITS - 1) if (unsigned >> bit) & 1]
    return plates + ([f"platen{bit}" for bit in range(TRIM_BITS)] if unsigned >> (TRIM_BITS - 1) else [])


def capture_edge_nodesets(path, medge):
    """.nodeset lines for the capture at path (xlane.xmcap) when medge picks the inverted ck1g6.

    ck1g6 is low at the start, so with medge high the select cell and both delay cells hold their clock
    high, and the capture flops see a high clock. Their level starts them for medge low."""
    if medge not in (0, 1):
        raise NodesetError(f"capture edge {medge} is not 0 or 1")
    if not medge:
        return []
    high = LEVEL_VDD
    lines = [f".nodeset v({path}.xedge.ckb)={high} v({path}.xedge.selb)=0 v({path}.xedge.x)={high} "
             f"v({path}.xedge.xb)=0 v({path}.cke)={high}"]
    for cell, output in (("xlate1", "ckl"), ("xlate2", "ckc")):
        lines.append(f".nodeset v({path}.{cell}.ckb)=0 v({path}.{cell}.selb)={high} v({path}.{cell}.x)={high} "
                     f"v({path}.{cell}.xb)=0 v({path}.{output})={high}")
    lines += [f".nodeset v({path}.xcapture{bit}.ckb)=0" for bit in range(4)]
    return lines


def monitor_slice_nodesets(path, threshold, trim):
    """.nodeset lines for the monitor slice at path (xlane.xmsa) where its codes move a node from the
    level's own starting point."""
    lines = []
    dac = dac_levels(threshold)
    if threshold != LEVEL_THRESHOLD:
        lines += [f".nodeset v({path}.xthr.{net})={value:.4f}" for net, value in dac.items()
                  if net not in ("refp", "refn")]
        lines += [f".nodeset v({path}.{net})={dac[net]:.4f}" for net in ("refp", "refn")]
    return lines + [f".nodeset v({path}.xtrim.{plate})=0" for plate in trim_plates_low(trim)]
