"""Monitor threshold transfer at the corner: the DAC's output at every code and the sampler's trip at a few."""

import re
from pathlib import Path

import numpy as np

from . import bench_sources, characterise, lane
from .lane import PERIOD, PRBS7_MEAN, AMPLITUDE, ROOT, LaneError

THRESHOLD_BITS = 8
TRIM_BITS = 6
CODES = 1 << THRESHOLD_BITS
ZERO_CODE = 128
LOW_CODE, HIGH_CODE = 0, CODES - 1
# About 10 mV each way at slow and 40 mV at fast, well inside the search (a trim code is 1 to 5 mV over the corners)
TRIM_HIGH, TRIM_LOW = 8, -8
PRESET = 0.04
# The search is centred on the DAC's own output, so it must cover the gain error from the DAC to the sampler
# input and the monitor's offset.
SEARCH_SPAN = 0.128
SEARCH_STEPS = 10  # 0.25 mV
LEVEL = ROOT / "spice/monitor_slice.sp"

# (threshold code, trim code, preset) of each parallel search. Both presets give the offset and the hysteresis
# at the zero and end codes; every difference below is taken after the same preset.
SEARCHES = [(ZERO_CODE, 0, PRESET), (ZERO_CODE, 0, -PRESET), (LOW_CODE, 0, PRESET), (HIGH_CODE, 0, PRESET),
            (ZERO_CODE, TRIM_HIGH, PRESET), (ZERO_CODE, TRIM_LOW, PRESET),
            (LOW_CODE, 0, -PRESET), (HIGH_CODE, 0, -PRESET)]


class ThresholdError(LaneError):
    pass


# CODES

def threshold_levels(code, vdd):
    """Bit levels of an offset-binary threshold code, bit 0 first."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code < CODES):
        raise ThresholdError(f"threshold code {code} is outside 0 to {CODES - 1}")
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(THRESHOLD_BITS)]


def trim_levels(code, vdd):
    """Bit levels of a two's-complement trim code, bit 0 first."""
    if not (isinstance(code, (int, np.integer)) and -(1 << (TRIM_BITS - 1)) <= code < (1 << (TRIM_BITS - 1))):
        raise ThresholdError(f"trim code {code} is outside -32 to 31")
    unsigned = int(code) % (1 << TRIM_BITS)
    return [vdd if (unsigned >> bit) & 1 else 0.0 for bit in range(TRIM_BITS)]


# NETLIST

def cell_nets(text, cell):
    """Ports and internal nets of one subcircuit of a netlist, supplies left out."""
    found = re.search(rf"(?ms)^\.subckt\s+{cell}\s+(.*?)$(.*?)^\.ends", text.replace("\n+", " "))
    if not found:
        raise ThresholdError(f"the netlists hold no subcircuit {cell}")
    ports = [word for word in found[1].split() if "=" not in word]
    nets = list(ports)
    for line in found[2].split("\n"):
        words = line.split()
        if not words or words[0][0] in "*.":
            continue
        count = {"n": 4, "r": 2, "c": 2}.get(words[0][0].lower())
        if count is None:
            raise ThresholdError(f"{cell} holds a device that is not a transistor, resistor or capacitor: {words[0]}")
        nets += words[1:1 + count]
    supplies = {"vdd", "vss", "0"}
    return ports, [net for net in dict.fromkeys(nets) if net not in supplies]


def slice_nets(netlist_text):
    """DAC nets as the slice names them (port or xthr.net), each with its name inside the DAC."""
    ports, nets = cell_nets(netlist_text, "thr_dac")
    inputs = {f"thr{bit}" for bit in range(THRESHOLD_BITS)}
    if not inputs <= set(ports) or not {"refp", "refn"} <= set(ports):
        raise ThresholdError(f"thr_dac's ports are {ports}, not thr0..thr7, refp, refn")
    return {net: net if net in ("refp", "refn") else f"xthr.{net}" for net in nets if net not in inputs}


# DECKS

def prelude(title, header, netlist):
    return [title, f".option seed={lane.LANE_MISMATCH_SEED}", f'.include "{header}"', f'.include "{netlist}"',
            f'.include "{ROOT / "spice/params.spice"}"', f'.include "{LEVEL}"', "",
            "Vdd vdd 0 {vdd}", "Vss vss 0 0", ""]


def dac_deck(header, netlist, vdd, devices, nets):
    """The DAC alone, one operating point a code. The reference pair's gates draw no current, so this is its
    output in the slice, and the DAC is named xthr as in the slice. The node voltages at the searched codes start
    the trip deck's DACs settled. A DC sweep of the code would need gmin stepping at most points and fails at
    fast, so each code gets an operating point of its own."""
    lines = [*prelude("METRA monitor threshold DAC: output at every code", header, netlist),
             *[f"Vthr{bit} thr{bit} 0 0" for bit in range(THRESHOLD_BITS)],
             f"xthr {' '.join(f'thr{bit}' for bit in range(THRESHOLD_BITS))} refp refn vdd vss thr_dac", ""]
    control = [".control", *[f"print {' '.join(devices[start:start + 8])}" for start in range(0, len(devices), 8)]]
    searched = {code for code, _, _ in SEARCHES}
    previous = None
    for code in range(CODES):
        levels = threshold_levels(code, vdd)
        control += [f"alter vthr{bit} dc = {level}" for bit, level in enumerate(levels)
                    if previous is None or previous[bit] != level]
        previous = levels
        control += ["op", f'echo "refp_{code} = $&v(refp)"', f'echo "refn_{code} = $&v(refn)"']
        if code in searched:
            control += [f'echo "node_{code}_{name} = $&v({net})"' for net, name in node_names(nets)]
    return "\n".join(lines + control + [".endc", ".end", ""])


def node_names(nets):
    return [(net, re.sub(r"\W", "_", net)) for net in nets.values()]


def preset_pulse(preset):
    """Half the preset on one side: held through the first clock edge, then 0 for the trial's edge."""
    return f"{preset / 2:g} 0 180p 10p 10p 1n 2n"


def preset_points(preset):
    """Half the preset on one side: held through the first clock edge, then 0 for the trial's edge."""
    return [(0.0, preset / 2), (180e-12, preset / 2), (190e-12, 0.0)]


def trip_deck(header, netlist, vdd, common_mode, centres, slice_devices, dac_devices, dac_draws, start):
    """The searches of SEARCHES in parallel, one slice each, by bisection about their centres (V).

    Each run makes two decisions, a preset and then the trial, and reads the second. Runs start from zero (uic)
    but for the DACs, whose nodes start at their operating point, since their decoupling would take some 30 ns
    to settle. Every slice carries the first one's mismatch draw, and every DAC the DAC deck's draw.
    """
    edge = lane.CLOCK_EDGE
    lines = [*prelude("METRA monitor threshold: trip points at a few codes", header, netlist),
             "* CLOCK",
             bench_sources.pulse("ck", "cks", "0", 100e-12, edge, PERIOD / 2 - edge, PERIOD, scale="{vdd}"), "",
             "* INPUT: the preset, then the trial, 100 ohm a side",
             f"Vcm cm 0 {common_mode:.6f}"]
    for name, preset in (("high", PRESET), ("low", -PRESET)):
        lines += [bench_sources.timed(f"prep_{name}", f"pp_{name}", "cm", preset_points(preset)),
                  bench_sources.timed(f"pren_{name}", f"pn_{name}", "cm", preset_points(-preset))]
    lines.append("")
    for k, (code, trim, preset) in enumerate(SEARCHES):
        side = "high" if preset > 0 else "low"
        thr = " ".join(f"thr{k}_{bit}" for bit in range(THRESHOLD_BITS))
        mtrim = " ".join(f"mtrim{k}_{bit}" for bit in range(TRIM_BITS))
        lines += [f"* SEARCH {k}: code {code}, trim {trim}, preset {preset * 1e3:+.0f} mV",
                  f"Vofsp{k} ap{k} pp_{side} dc 0", f"Rinp{k} ap{k} inp{k} 100",
                  f"Vofsn{k} an{k} pn_{side} dc 0", f"Rinn{k} an{k} inn{k} 100",
                  f"Rck{k} cks ckr{k} {lane.CLOCK_SOURCE_OHMS}", f"xcb{k} ckr{k} ckb{k} vdd vss clk_buf",
                  *[f"Vthr{k}_{bit} thr{k}_{bit} 0 {level}" for bit, level in enumerate(threshold_levels(code, vdd))],
                  *[f"Vmtrim{k}_{bit} mtrim{k}_{bit} 0 {level}" for bit, level in enumerate(trim_levels(trim, vdd))],
                  f"xs{k} inp{k} inn{k} ckb{k} {thr} {mtrim} q{k} qb{k} vdd vss monitor_slice",
                  *[f".ic v(xs{k}.{net})={value:.6f}" for net, value in start[code].items()], ""]

    control = [".control", "option klu", f"save {' '.join(f'v(q{k})' for k in range(len(SEARCHES)))}"]
    for path in slice_devices:
        control.append(f"let draw = {characterise.delvt_name(path, 'xs0')}")
        control += [f"alter {characterise.delvt_name(path, f'xs{k}')} = $&draw" for k in range(1, len(SEARCHES))]
    for k in range(len(SEARCHES)):
        control += [f"alter {characterise.delvt_name(f'xthr.{path}', f'xs{k}')} = {value:.6e}"
                    for path, value in zip(dac_devices, dac_draws)]
    for k, centre in enumerate(centres):
        control += [f"set lo{k} = {centre - SEARCH_SPAN:.6f}", f"set hi{k} = {centre + SEARCH_SPAN:.6f}"]
    control.append(f"repeat {SEARCH_STEPS}")
    for k in range(len(SEARCHES)):
        control += [f"let middle = ($lo{k} + $hi{k})/2", f'set mid{k} = "$&middle"',
                    "let half = middle/2", f"alter vofsp{k} dc = $&half",
                    "let half = -middle/2", f"alter vofsn{k} dc = $&half"]
    control += ["tran 2p 400p uic", "let last = length(v(q0)) - 1"]
    for k in range(len(SEARCHES)):
        control += [f"if v(q{k})[$&last] > {0.5 * vdd}", f'set hi{k} = "$mid{k}"', "else",
                    f'set lo{k} = "$mid{k}"', "end"]
    control.append("end")
    for k in range(len(SEARCHES)):
        control += [f"let trip = ($lo{k} + $hi{k})/2", f'echo "trip_{k} = $&trip"']
    return "\n".join(lines + control + [".endc", ".end", ""])


def front_deck():
    """The lane's front at its operating point, for the sampler input's common mode at the corner."""
    mean = AMPLITUDE * PRBS7_MEAN
    lines = [*lane.prelude("METRA lane front: sampler-input common mode"), characterise.front_level(), "",
             *lane.photodiode([(0.0, mean), (1e-9, mean)]),
             lane.lane_call().replace(" metra_lane", " metra_lane_front"), "",
             ".control", "op", "let common_mode_v = (v(xlane.sp)+v(xlane.sn))/2",
             'echo "common_mode_v = $&common_mode_v"', ".endc", ".end", ""]
    return "\n".join(lines)


# LOG READING

def values(text, names):
    """Values printed as "name = number" in an ngspice log, for each of names; every one must be there."""
    try:
        return characterise.figures(text, names)
    except characterise.CharacteriseError as error:
        raise ThresholdError(str(error)) from None


def dac_output(text):
    """Differential DAC output (V) and its common mode at every code, from the DAC deck's log."""
    found = values(text, [f"ref{side}_{code}" for code in range(CODES) for side in "pn"])
    positive = np.array([found[f"refp_{code}"] for code in range(CODES)])
    negative = np.array([found[f"refn_{code}"] for code in range(CODES)])
    return positive - negative, (positive + negative) / 2


# FIGURES

def transfer(dac, trips):
    """Threshold at the sampler input at every code, from the DAC output and the trips of SEARCHES.

    Each half of the code range takes its own gain from the DAC output to the sampler input, measured between the
    zero code's trip and its end code's trip. Every step is then the DAC's own step at that code times its half's
    gain, so the steps and reversals are those of the DAC at every code, scaled to the sampler input.
    """
    dac = np.asarray(dac, dtype=float)
    if dac.shape != (CODES,) or not np.isfinite(dac).all():
        raise ThresholdError(f"the DAC output needs {CODES} finite codes, got shape {dac.shape}")
    trips = np.asarray(trips, dtype=float)
    if trips.shape != (len(SEARCHES),) or not np.isfinite(trips).all():
        raise ThresholdError(f"the trips need {len(SEARCHES)} finite values, got shape {trips.shape}")
    trip = {setting: value for setting, value in zip(SEARCHES, trips)}
    zero = trip[ZERO_CODE, 0, PRESET]
    low, high = trip[LOW_CODE, 0, PRESET] - zero, trip[HIGH_CODE, 0, PRESET] - zero
    if not (low < 0 < high):
        raise ThresholdError(f"the threshold does not rise with the code: {low * 1e3:.1f} mV at code {LOW_CODE} "
                             f"and {high * 1e3:.1f} mV at code {HIGH_CODE} against code {ZERO_CODE}")
    span_low, span_high = dac[LOW_CODE] - dac[ZERO_CODE], dac[HIGH_CODE] - dac[ZERO_CODE]
    if not (span_low < 0 < span_high):
        raise ThresholdError("the DAC output does not rise from its low code through zero to its high code")
    gain_low, gain_high = low / span_low, high / span_high
    codes = np.arange(CODES)
    threshold = np.where(codes < ZERO_CODE, gain_low, gain_high) * (dac - dac[ZERO_CODE])
    steps = np.diff(threshold)
    offset = (trip[ZERO_CODE, 0, PRESET] + trip[ZERO_CODE, 0, -PRESET]) / 2
    trim_step = (trip[ZERO_CODE, TRIM_HIGH, PRESET] - trip[ZERO_CODE, TRIM_LOW, PRESET]) / (TRIM_HIGH - TRIM_LOW)
    return {"threshold_low_mv": -low * 1e3,
            "threshold_high_mv": high * 1e3,
            "threshold_step_mv": float(np.abs(steps).max() * 1e3),
            "threshold_reversals": int((steps < 0).sum()),
            "threshold_gain_low": float(gain_low),
            "threshold_gain_high": float(gain_high),
            "offset_mv": offset * 1e3,
            "hysteresis_mv": (trip[ZERO_CODE, 0, -PRESET] - trip[ZERO_CODE, 0, PRESET]) * 1e3,
            "hysteresis_low_mv": (trip[LOW_CODE, 0, -PRESET] - trip[LOW_CODE, 0, PRESET]) * 1e3,
            "hysteresis_high_mv": (trip[HIGH_CODE, 0, -PRESET] - trip[HIGH_CODE, 0, PRESET]) * 1e3,
            "trim_step_mv": trim_step * 1e3,
            "pairs": [(int(code), float(value)) for code, value in zip(codes, threshold)]}


# RUN

def common_mode(folder):
    log = lane.run(Path(folder), "monitor_front", front_deck(), [])
    return values(log, ["common_mode_v"])["common_mode_v"]


def threshold_transfer(folder, vdd, common_mode_v=None):
    """Threshold figures at the corner and the (code, volts) pairs at the sampler input, on transistors."""
    folder = Path(folder)
    header, netlist = lane.setting("SIGNOFF_HEADER"), lane.setting("SIGNOFF_NETLIST")
    text = Path(netlist).read_text() + LEVEL.read_text()
    cells = characterise.subcircuits(text)
    dac_devices = characterise.device_paths(cells, "thr_dac")
    slice_devices = [path for path in characterise.device_paths(cells, "monitor_slice")
                     if not path.startswith("xthr.")]
    nets = slice_nets(text)
    if common_mode_v is None:
        common_mode_v = common_mode(folder)

    draw_names = [characterise.delvt_name(path, "xthr") for path in dac_devices]
    log = lane.run(folder, "monitor_dac", dac_deck(header, netlist, vdd, draw_names, nets), [])
    dac, dac_common = dac_output(log)
    draws = list(values(log, draw_names).values())
    start = {}
    for code in {code for code, _, _ in SEARCHES}:
        found = values(log, [f"node_{code}_{name}" for _, name in node_names(nets)])
        start[code] = {net: found[f"node_{code}_{name}"] for net, name in node_names(nets)}

    centres = [dac[code] for code, _, _ in SEARCHES]
    deck = trip_deck(header, netlist, vdd, common_mode_v, centres, slice_devices, dac_devices, draws, start)
    log = lane.run(folder, "monitor_trips", deck, [])
    trips = np.array(list(values(log, [f"trip_{k}" for k in range(len(SEARCHES))]).values()))
    edge = SEARCH_SPAN * (1 - 2 ** -SEARCH_STEPS)
    if any(abs(trip - centre) >= edge for trip, centre in zip(trips, centres)):
        raise ThresholdError(f"a trip point is at the edge of its search: {np.round((trips - centres) * 1e3, 2)} "
                             "mV from the DAC output")
    result = transfer(dac, trips)
    result["common_mode_v"] = common_mode_v
    result["dac_common_mode_v"] = float(dac_common[ZERO_CODE])
    return result
