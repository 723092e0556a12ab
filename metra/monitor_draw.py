"""The monitor slice's offset and zero-trim step with the lane's own mismatch draw, for the model."""

from pathlib import Path

import numpy as np

from . import characterise, lane, monitor_capture, monitor_nodes
from .characterise import PRESET, TRIM_CODES, searches
from .lane import PRBS7_MEAN, ROOT

LEVEL = ROOT / "spice/monitor_slice.sp"
INSTANCE = "xlane.xmsa"
LANE_LEVELS = ["spice/monitor_clock.sp", "spice/monitor_capture.sp", "spice/metra_lane.sp"]
ZERO_CODE = monitor_nodes.LEVEL_THRESHOLD
# The zero trim is about 7 mV a code at fast, so trim 8 moves the trip some 60 mV.
SEARCH_SPAN = 0.128
SEARCH_STEPS = 10  # 0.25 mV


class DrawError(lane.LaneError):
    pass


def slice_devices(netlist_text, level_text):
    """Transistor paths of monitor_slice, the threshold DAC's (xthr.) among them."""
    paths = characterise.device_paths(characterise.subcircuits(netlist_text + level_text), "monitor_slice")
    if not paths or not any(path.startswith("xthr.") for path in paths):
        raise DrawError("the monitor slice holds no transistor of its threshold DAC")
    return paths


def cell_at(cells, top, path):
    """The cell of the instance at path (xmck.xbuf) below top, or None."""
    cell = top
    for instance in path.split("."):
        cell = dict(cells.get(cell, {}).get("instances", [])).get(instance)
        if cell is None:
            return None
    return cell


def chain_devices(netlist_text, levels_text):
    """{lane name: chain deck name} of the delvtrand of every transistor in the monitor's capture and its
    clock's output buffer, the instances the chain deck stands in for."""
    cells = characterise.subcircuits(netlist_text + levels_text)
    names = {}
    for lane_instance, cell, deck_instance in monitor_capture.CHAIN_PARTS:
        path = lane_instance.split(".", 1)[1]
        if cell_at(cells, "metra_lane", path) != cell:
            raise DrawError(f"{lane_instance} is not a {cell} in the lane's levels")
        paths = characterise.device_paths(cells, cell)
        if not paths:
            raise DrawError(f"{cell} holds no transistor")
        names.update({characterise.delvt_name(device, lane_instance): characterise.delvt_name(device, deck_instance)
                      for device in paths})
    return names


# LANE DRAW

def draw_deck(names):
    """The whole lane at its seeded operating point with the clocks low: the sampler input's common mode and
    the monitor slice's drawn threshold offsets."""
    mean = lane.AMPLITUDE * PRBS7_MEAN
    lines = [*lane.prelude("METRA lane: the monitor slice's drawn offsets and the sampler input's common mode"),
             *lane.photodiode([(0.0, mean), (1e-9, mean)]), *lane.clocks_low()]
    lines += ["* LANE", lane.lane_call(), "",
              ".control", "op", "let common_mode_v = (v(xlane.sp)+v(xlane.sn))/2",
              'echo "common_mode_v = $&common_mode_v"',
              *[f"print {' '.join(names[start:start + 8])}" for start in range(0, len(names), 8)],
              ".endc", ".end", ""]
    return "\n".join(lines)


# TRIP SEARCH


def trip_deck(vdd, common_mode, paths, draws, reference):
    """One monitor slice a search, each with the lane's draw and the threshold at its zero code, searched in
    parallel by bisection as the data samplers are.

    Runs start from zero (uic) but for the DAC's outputs, which start at their operating point because
    their decoupling takes some 30 ns to settle."""
    thresholds = monitor_nodes.threshold_bits(ZERO_CODE)
    lines = characterise.search_prelude("METRA monitor slice: offset and zero-trim step with the lane's drawn offsets",
                                        [ROOT / "spice/sampler.sp", LEVEL], common_mode)
    for k, (trim, preset) in enumerate(searches()):
        trims = [(int(trim) % 64 >> bit) & 1 for bit in range(monitor_nodes.TRIM_BITS)]
        thr = " ".join("vdd" if bit else "vss" for bit in thresholds)
        mtrim = " ".join("vdd" if bit else "vss" for bit in trims)
        side = ("pp", "pn") if preset > 0 else ("pn", "pp")
        lines += [f"Vofsp{k} ap{k} {side[0]} dc 0", f"Rinp{k} ap{k} inp{k} 100",
                  f"Vofsn{k} an{k} {side[1]} dc 0", f"Rinn{k} an{k} inn{k} 100",
                  f"Rck{k} cks ckr{k} {lane.CLOCK_SOURCE_OHMS}", f"xcb{k} ckr{k} ckb{k} vdd vss clk_buf",
                  f"xs{k} inp{k} inn{k} ckb{k} {thr} {mtrim} q{k} qb{k} vdd vss monitor_slice",
                  f".ic v(xs{k}.refp)={reference[0]:.6f} v(xs{k}.refn)={reference[1]:.6f}", ""]

    count = len(searches())
    control = [".control", f"save {' '.join(f'v(q{k})' for k in range(count))}"]
    for k in range(count):
        control += [f"alter {characterise.delvt_name(path, f'xs{k}')} = {value:.6e}" for path, value in zip(paths, draws)]
    control += characterise.bisection(count, SEARCH_SPAN, SEARCH_STEPS, vdd)
    for k in range(count):
        control += [f"let trip = ($lo{k} + $hi{k})/2", f'echo "trip_{k} = $&trip"']
    return "\n".join(lines + control + [".endc", ".end", ""])


def dac_deck(paths, draws):
    """The slice's DAC alone at its zero code, with the lane's draw, for the outputs the searches start from."""
    header, netlist = lane.setting("SIGNOFF_HEADER"), lane.setting("SIGNOFF_NETLIST")
    thr = " ".join("vdd" if bit else "vss" for bit in monitor_nodes.threshold_bits(ZERO_CODE))
    lines = ["METRA monitor threshold DAC at its zero code with the lane's draw",
             f".option seed={lane.LANE_MISMATCH_SEED}",
             f'.include "{header}"', f'.include "{netlist}"', *lane.parameters(), "",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", f"xthr {thr} refp refn vdd vss thr_dac",
             *[f".nodeset v({net if net.startswith('ref') else 'xthr.' + net})={value:.4f}"
               for net, value in monitor_nodes.dac_levels(ZERO_CODE).items()], "",
             ".control"]
    lines += [f"alter {characterise.delvt_name(path[len('xthr.'):], 'xthr')} = {value:.6e}"
              for path, value in zip(paths, draws) if path.startswith("xthr.")]
    lines += ["op", 'echo "refp = $&v(refp)"', 'echo "refn = $&v(refn)"', ".endc", ".end", ""]
    return "\n".join(lines)


def offset_and_step(trips):
    """Offset (V, mean of both presets at trim 0) and trim step (V a code, between the trim codes' trips)."""
    trips = np.asarray(trips, dtype=float)
    if trips.shape != (len(searches()),) or not np.isfinite(trips).all():
        raise DrawError(f"expected {len(searches())} finite trips, got {trips}")
    edge = SEARCH_SPAN * (1 - 2 ** -SEARCH_STEPS)
    if np.any(np.abs(trips) >= edge):
        raise DrawError(f"a monitor trip is at the edge of its search: {np.round(trips * 1e3, 2)} mV")
    found = dict(zip(searches(), trips))
    offset = (found[0, PRESET] + found[0, -PRESET]) / 2
    high, low = max(TRIM_CODES), min(TRIM_CODES)
    step = (found[high, PRESET] - found[low, PRESET]) / (high - low)
    if step == 0:
        raise DrawError("the monitor's zero trim does not move its trip")
    return float(offset), float(step)


def monitor_offset(folder, vdd):
    """The lane's monitor slice at its zero threshold code: offset and zero-trim step (V), the common mode
    it was searched at, the count of its drawn devices, and the drawn values of the capture and its clock
    buffer keyed by their names in the chain deck."""
    folder = Path(folder)
    netlist = Path(lane.setting("SIGNOFF_NETLIST")).read_text()
    paths = slice_devices(netlist, LEVEL.read_text())
    names = [characterise.delvt_name(path, INSTANCE) for path in paths]
    chain = chain_devices(netlist, "".join((ROOT / level).read_text() for level in LANE_LEVELS))

    # The capture's draw is read from the same operating point, for the latency and capture instants.
    log = lane.run(folder, "monitor_draw", draw_deck([*names, *chain]), [])
    found = characterise.figures(log, ["common_mode_v", *names, *chain])
    draws = [found[name] for name in names]

    log = lane.run(folder, "monitor_dac", dac_deck(paths, draws), [])
    reference = characterise.figures(log, ["refp", "refn"])

    log = lane.run(folder, "monitor_trips", trip_deck(vdd, found["common_mode_v"], paths, draws,
                                                     (reference["refp"], reference["refn"])), [])
    trips = characterise.figures(log, [f"trip_{k}" for k in range(len(searches()))])
    offset, step = offset_and_step([trips[f"trip_{k}"] for k in range(len(searches()))])
    return {"offset_v": offset, "trim_step_v": step, "common_mode_v": found["common_mode_v"],
            "draws": len(draws), "chain_draws": {deck: found[name] for name, deck in chain.items()}}
