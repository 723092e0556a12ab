import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterise, lane, measure
from .agc_sense import time_pwl
from .characterise import CharacteriseError
from .lane import PERIOD, ROOT, LaneError

# 30 named draws, each a seed for the five samplers' threshold offsets
DRAWS = (
    ("alder", 30101), ("birch", 30117), ("cedar", 30133), ("dogwood", 30149), ("elm", 30161),
    ("fir", 30187), ("ginkgo", 30197), ("hazel", 30211), ("holly", 30223), ("juniper", 30241),
    ("larch", 30253), ("linden", 30259), ("maple", 30269), ("myrtle", 30271), ("oak", 30293),
    ("olive", 30307), ("pine", 30313), ("poplar", 30319), ("rowan", 30323), ("sequoia", 30341),
    ("spruce", 30347), ("sumac", 30367), ("tamarack", 30389), ("teak", 30391), ("tupelo", 30403),
    ("walnut", 30427), ("willow", 30431), ("witch_hazel", 30449), ("yew", 30467), ("zelkova", 30469),
)
SAMPLER_NAMES = ("sa0", "sa1", "sa2", "sa3", "monitor")
TRIM_BITS = characterise.TRIM_BITS
THRESHOLD_BITS = 8
THRESHOLD_ZERO = 128
PRESET = characterise.PRESET

# Searches: half span and halvings. The characterisation only feeds the logic, whose majorities see the
# model's noise, so it is coarser than the residual. A search that ends at its edge is repeated wide.
OFFSET_SPAN, OFFSET_STEPS = 0.032, 6
STEP_SPAN, STEP_STEPS = 0.008, 3
RESIDUAL_SPAN, RESIDUAL_STEPS = 0.008, 5
WIDE_SPAN, WIDE_STEPS = 0.064, 8
# The trim DAC's decision memory puts the trip point after the positive preset up to 5.3 mV above the one
# expected (1.6 mV on average in the mismatch run at typical), and after the negative preset as far below.
# The residual search therefore starts 2 mV off centre towards its preset, over half the span. It keeps the
# full search's grid, so a trip point inside both gives the same figure, and a slot that meets its edge is
# searched again in full.
NARROW_SPAN, NARROW_STEPS = 0.004, 4
NARROW_SHIFT = 0.002
# The step is a secant from code 0 to the code expected to trim the sampler, at least STEP_CODE away. The
# trim moves the trip point about 4 mV a code up and 2 mV a code down (a slice without mismatch at typical,
# codes 4 to 16 each way); these only centre the searches.
STEP_UP, STEP_DOWN = 4.0e-3, 2.0e-3
STEP_CODE = 4
# The monitor's trim moves its trip point about 6.2 mV a code up and 4.4 mV a code down (30 draws of a
# whole sign-off run at typical), past the data samplers' step window, so its step searches run in decks
# of their own, on the wide search's grid of 0.5 mV around the trip point expected from these.
MONITOR_STEP_UP, MONITOR_STEP_DOWN = 6.2e-3, 4.4e-3
MONITOR_STEP_SPAN, MONITOR_STEP_STEPS = 0.008, 5
# Slices in one deck. Every slice's decision adds its own time points to the others', so a deck of 75
# costs 0.71 CPU s a slice and transient, and one of 5 costs 0.29.
BATCH = 5
# 3 ps moved nine trip points at codes -16 to 16 by at most 0.5 mV against 2 ps, 4 ps by up to 2.5 mV.
TIME_STEP = "3p"
# From zero (uic) the slices settle well before the first clock edge at 60 ps: against 100 ps with PULSE
# sources, ten trip points moved by at most 0.3 mV on a 0.03 mV grid, and 40 ps moved them by up to 0.4 mV.
CLOCK_DELAY = 60e-12
PRESET_END, PRESET_FALL = 140e-12, 10e-12  # after the first decision the preset ramps to zero
STOP = 290e-12

# Sampler-input noise of the model at typical with the AGC at 0000 (bench model, noise_sampler_mvrms = 23.0).
# The model refers its noise to the input, so during calibration, with the AGC at its lowest gain, the
# logic's majorities see it scaled by that code's transimpedance against 0000's, taken from this run.
NOISE_RMS_AGC0 = 23.0e-3
CAL_AGC = 15
NOISE_SEED = 4409

MONITOR_LEVEL = ROOT / "spice/monitor_slice.sp"
SLICE_LEVEL = ROOT / "spice/sampler.sp"
LOGIC = ROOT / "rtl/offset_cal.sv"
LOGIC_BENCH = ROOT / "tb/offset_cal_tb.sv"


class OffsetError(LaneError):
    pass


@dataclass
class Sampler:
    draw: int
    index: int  # 0 to 3 the data samplers, 4 the monitor
    cell: str
    devices: list  # paths below the slice
    deltas: np.ndarray  # threshold offsets, V


# DEVICES AND DRAWS

def device_fins(text):
    """Fin count of every transistor of every subcircuit as written: {cell: {device: text}}."""
    fins, current = {}, None
    text = re.sub(r"\n\+", " ", text)
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            fins[current] = {}
        elif keyword == ".ends":
            current = None
        elif current and keyword[0] == "n":
            found = re.search(r"\bnfin\s*=\s*(?:\{\s*([^}]*?)\s*\}|(\S+))", line)
            fins[current][keyword] = (found[1] or found[2]) if found else ""
    return fins


def path_fins(cells, fins, cell, path):
    """Fin count of the transistor at path (xarm.n8) below cell."""
    *instances, device = path.split(".")
    for instance in instances:
        children = dict(cells.get(cell, {}).get("instances", []))
        if instance not in children:
            raise OffsetError(f"no instance {instance} in {cell}")
        cell = children[instance]
    if device not in fins.get(cell, {}):
        raise OffsetError(f"no transistor {device} in {cell}")
    value = fins[cell][device]
    try:
        count = float(value)
    except ValueError:
        raise OffsetError(f"{device} in {cell} has nfin '{value}', not a number") from None
    if count < 1 or count != int(count):
        raise OffsetError(f"{device} in {cell} has nfin {value}")
    return int(count)


def sigmas(text, cell, sigma_two_fins):
    """Paths of every transistor below cell, and the threshold sigma of each, sigma_two_fins sqrt(2/nfin)."""
    cells, fins = characterise.subcircuits(text), device_fins(text)
    paths = characterise.device_paths(cells, cell)
    if not paths:
        raise OffsetError(f"{cell} holds no transistor")
    return paths, np.array([sigma_two_fins * np.sqrt(2 / path_fins(cells, fins, cell, path)) for path in paths])


def draw_deltas(seed, sampler_sigmas):
    """One draw: the threshold offsets of each sampler, from its own stream of the draw's seed."""
    return [np.random.default_rng([seed, index]).standard_normal(len(values)) * values
            for index, values in enumerate(sampler_sigmas)]


def monitor_cell(netlist_text):
    """The monitor's level and cell: its own slice with the threshold DAC when it and its leaf cells are
    in the netlist, else a data slice."""
    if not MONITOR_LEVEL.is_file():
        return SLICE_LEVEL, "sampler_slice"
    level = characterise.subcircuits(MONITOR_LEVEL.read_text())
    if "monitor_slice" not in level:
        raise OffsetError(f"{MONITOR_LEVEL} holds no .subckt monitor_slice")
    wanted = {cell for entry in level.values() for _, cell in entry["instances"]} - set(level)
    missing = sorted(wanted - set(characterise.subcircuits(netlist_text)))
    if missing:
        print(f"offset: the monitor is a data sampler slice, since the bench's netlist lacks "
              f"{', '.join(missing)} of monitor_slice", file=sys.stderr)
        return SLICE_LEVEL, "sampler_slice"
    return MONITOR_LEVEL, "monitor_slice"


def samplers(netlist_text, sigma_two_fins, draws=None):
    monitor_level, monitor = monitor_cell(netlist_text)
    text = netlist_text + SLICE_LEVEL.read_text() + monitor_level.read_text()
    kinds = ["sampler_slice"] * 4 + [monitor]
    found = {cell: sigmas(text, cell, sigma_two_fins) for cell in set(kinds)}
    result = []
    for number, (_, seed) in enumerate(DRAWS if draws is None else draws):
        deltas = draw_deltas(seed, [found[cell][1] for cell in kinds])
        result += [Sampler(number, index, cell, found[cell][0], deltas[index]) for index, cell in enumerate(kinds)]
    return result


# TRIP POINT SEARCH ON TRANSISTORS

def code_levels(code, bits, vdd, signed=True):
    """Bit levels of a two's complement code, or of an offset binary one when not signed, bit 0 first."""
    low, high = (-(1 << (bits - 1)), 1 << (bits - 1)) if signed else (0, 1 << bits)
    if not low <= code < high:
        raise OffsetError(f"code {code} does not fit in {bits} bits")
    unsigned = code % (1 << bits)
    return [vdd if (unsigned >> bit) & 1 else 0.0 for bit in range(bits)]


def slice_lines(k, sampler, code, vdd):
    """Code sources and the slice instance of search slot k."""
    trims = [f"t{k}_{bit}" for bit in range(TRIM_BITS)]
    lines = [f"Vt{k}_{bit} t{k}_{bit} 0 {level:g}" for bit, level in enumerate(code_levels(code, TRIM_BITS, vdd))]
    ports = [f"inp{k}", f"inn{k}", f"ckb{k}"]
    if sampler.cell == "monitor_slice":
        lines += [f"Vthr{k}_{bit} thr{k}_{bit} 0 {level:g}"
                  for bit, level in enumerate(code_levels(THRESHOLD_ZERO, THRESHOLD_BITS, vdd, signed=False))]
        ports += [f"thr{k}_{bit}" for bit in range(THRESHOLD_BITS)]
    lines.append(f"xs{k} {' '.join(ports + trims)} q{k} qb{k} vdd vss {sampler.cell}")
    return lines


def clock_shape(delay=CLOCK_DELAY, stop=STOP):
    """Corners of the clock as a fraction of the supply: PULSE(0 1 delay edge edge period/2-edge period)."""
    edge = lane.CLOCK_EDGE
    times, values = [0.0], [0.0]
    rise = delay
    while rise < stop:
        times += [rise, rise + edge, rise + PERIOD / 2, rise + PERIOD / 2 + edge]
        values += [0.0, 1.0, 1.0, 0.0]
        rise += PERIOD
    return times, values


def search_deck(vdd, common_mode, slots, presets, span, steps, shifts=None):
    """Every slot (sampler, trim code, centre) in its own slice, searched in parallel by bisection.

    As in the lane's characterisation, each run makes a preset decision and then the trial, and reads the
    second; runs start from zero (uic) with the first clock edge at CLOCK_DELAY.
    """
    header, netlist = lane.setting("SIGNOFF_HEADER"), lane.setting("SIGNOFF_NETLIST")
    levels = dict.fromkeys(SLICE_LEVEL if slot[0].cell == "sampler_slice" else MONITOR_LEVEL for slot in slots)
    preset_shape = ([0.0, PRESET_END, PRESET_END + PRESET_FALL], [1.0, 1.0, 0.0])
    lines = ["METRA sampler mismatch run: trip points of drawn samplers",
             f'.include "{header}"', f'.include "{netlist}"', f'.include "{ROOT / "spice/params.spice"}"',
             *[f'.include "{level}"' for level in levels], "",
             "Vdd vdd 0 {vdd}", "Vss vss 0 0", "",
             "* CLOCK",
             "* Behavioural sources of the PULSE shapes, because a PULSE puts a breakpoint on every corner and",
             "* those, not the ceiling, would set the time step.",
             f"Bck cks 0 V = {{vdd}}*{time_pwl('time', *clock_shape())}", "",
             "* INPUT: the preset, then the trial, 100 ohm a side",
             f"Vcm cm 0 {common_mode:.6f}",
             f"Vpreset preset 0 dc {presets[0] / 2:g}",
             f"Bprep pp 0 V = v(cm) + v(preset)*{time_pwl('time', *preset_shape)}",
             f"Bpren pn 0 V = v(cm) - v(preset)*{time_pwl('time', *preset_shape)}", ""]
    for k, (sampler, code, _) in enumerate(slots):
        lines += [f"Vofsp{k} ap{k} pp dc 0", f"Rinp{k} ap{k} inp{k} 100",
                  f"Vofsn{k} an{k} pn dc 0", f"Rinn{k} an{k} inn{k} 100",
                  f"Rck{k} cks ckr{k} {lane.CLOCK_SOURCE_OHMS}", f"xcb{k} ckr{k} ckb{k} vdd vss clk_buf",
                  *slice_lines(k, sampler, code, vdd), ""]

    control = [".control", f"save {' '.join(f'v(q{k})' for k in range(len(slots)))}"]
    for k, (sampler, _, _) in enumerate(slots):
        control += [f"alter {characterise.delvt_name(path, f'xs{k}')} = {value:.6e}"
                    for path, value in zip(sampler.devices, sampler.deltas)]
    for number, (preset, shift) in enumerate(zip(presets, shifts or [0.0] * len(presets))):
        control += [f"alter vpreset dc = {preset / 2:g}"]
        for k, (_, _, centre) in enumerate(slots):
            control += [f"set lo{k} = {centre + shift - span:.6e}", f"set hi{k} = {centre + shift + span:.6e}"]
        control += [f"repeat {steps}"]
        for k in range(len(slots)):
            control += ["let middle = ($lo%d + $hi%d)/2" % (k, k), f'set mid{k} = "$&middle"',
                        "let half = middle/2", f"alter vofsp{k} dc = $&half",
                        "let half = -middle/2", f"alter vofsn{k} dc = $&half"]
        control += [f"tran {TIME_STEP} {STOP:.6e} uic", "let last = length(v(q0)) - 1"]
        for k in range(len(slots)):
            control += [f"if v(q{k})[$&last] > {0.5 * vdd}", f'set hi{k} = "$mid{k}"', "else",
                        f'set lo{k} = "$mid{k}"', "end"]
        control += ["end"]
        for k in range(len(slots)):
            control += [f"let trip = ($lo{k} + $hi{k})/2", f'echo "trip{k}_{number} = $&trip"']
    return "\n".join(lines + control + [".endc", ".end", ""])


def trips(values, slots, presets, span, steps, shifts=None):
    """Trip point of each slot and preset from the log's figures, and the slots whose search met its edge."""
    found = np.array([[values[f"trip{k}_{number}"] for number in range(len(presets))] for k in range(len(slots))])
    centres = np.array([[centre] for _, _, centre in slots]) + np.array([shifts or [0.0] * len(presets)])
    edge = span * (1 - 2.0 ** -steps)
    clipped = sorted({k for k, _ in np.argwhere(np.abs(found - centres) >= edge * (1 - 1e-9))})
    return found, clipped


class Searcher:
    def __init__(self, folder, vdd, common_mode):
        self.folder, self.vdd, self.common_mode = folder, vdd, common_mode
        self.runs = 0

    def run(self, name, slots, presets, span, steps, shifts=None):
        """One search over slots, BATCH slices a deck."""
        found, clipped = [], []
        for start in range(0, len(slots), BATCH):
            batch = slots[start:start + BATCH]
            text = search_deck(self.vdd, self.common_mode, batch, presets, span, steps, shifts)
            log = lane.run(self.folder, f"{name}_{start // BATCH:02d}", text, [])
            self.runs += 1
            names = [f"trip{k}_{number}" for k in range(len(batch)) for number in range(len(presets))]
            values, edges = trips(characterise.figures(log, names), batch, presets, span, steps, shifts)
            found.append(values)
            clipped += [start + k for k in edges]
        return np.concatenate(found), clipped

    def search(self, name, slots, presets, span, steps, shifts=None, full=None):
        """Trip points. A slot whose search met its edge is searched again centred over full (span and
        steps) where that is given, and then over the whole span."""
        found, clipped = self.run(name, slots, presets, span, steps, shifts)
        if clipped and full:
            again = [slots[k] for k in clipped]
            values, still = self.run(f"{name}_full", again, presets, *full)
            found[clipped] = values
            clipped = [clipped[k] for k in still]
        if clipped and (span, steps) != (WIDE_SPAN, WIDE_STEPS):
            again = [(sampler, code, 0.0) for sampler, code, _ in (slots[k] for k in clipped)]
            wide, still = self.run(f"{name}_wide", again, presets, WIDE_SPAN, WIDE_STEPS)
            found[clipped] = wide
            clipped = [clipped[k] for k in still]
        if clipped:
            sampler = slots[clipped[0]][0]
            raise OffsetError(f"{len(clipped)} trip points lie beyond {WIDE_SPAN * 1e3:g} mV in {name}, first "
                              f"{DRAWS[sampler.draw][0]} {SAMPLER_NAMES[sampler.index]}")
        return found


def expected_trip(offset, code):
    return offset + code * (STEP_UP if code > 0 else STEP_DOWN)


def monitor_centre(offset, code):
    """Trip point expected of the monitor, rounded to the wide search's grid."""
    cell = 2 * WIDE_SPAN / 2 ** WIDE_STEPS
    expected = offset + code * (MONITOR_STEP_UP if code > 0 else MONITOR_STEP_DOWN)
    return round(expected / cell) * cell


def step_codes(offsets, target=0.0):
    """Code expected to bring each trip point to target, at least STEP_CODE from zero and inside the range."""
    distance = np.asarray(offsets, dtype=float) - target
    codes = np.round(-distance / np.where(distance > 0, STEP_DOWN, STEP_UP))
    codes = np.clip(codes, -(1 << (TRIM_BITS - 1)), (1 << (TRIM_BITS - 1)) - 1)
    small = np.abs(codes) < STEP_CODE
    codes[small] = np.where(distance[small] > 0, -STEP_CODE, STEP_CODE)
    return codes.astype(int)


def characterise_samplers(searcher, drawn, target=0.0):
    """Trip point of each sampler at code 0 after the positive preset, and its trim step, a secant out to the
    code expected to trim it to target through the mean of both presets there."""
    offsets = searcher.search("offsets", [(sampler, 0, 0.0) for sampler in drawn], [PRESET],
                              OFFSET_SPAN, OFFSET_STEPS)[:, 0]
    codes = step_codes(offsets, target)
    monitors = [k for k, sampler in enumerate(drawn) if sampler.cell == "monitor_slice"]
    data = [k for k, sampler in enumerate(drawn) if sampler.cell != "monitor_slice"]
    moved = np.zeros((len(drawn), 2))
    moved[data] = searcher.search("steps", [(drawn[k], int(codes[k]), expected_trip(offsets[k], codes[k]))
                                            for k in data], [PRESET, -PRESET], STEP_SPAN, STEP_STEPS)
    if monitors:
        moved[monitors] = searcher.search("steps_monitor",
                                          [(drawn[k], int(codes[k]), monitor_centre(offsets[k], codes[k]))
                                           for k in monitors], [PRESET, -PRESET], MONITOR_STEP_SPAN, MONITOR_STEP_STEPS)
    return offsets, (moved.mean(axis=1) - offsets) / codes


def residuals(searcher, drawn, trims, expected):
    """Trip point at the logic's codes after each preset, each search about the trip point expected from
    the characterisation."""
    presets = [PRESET, -PRESET]
    return searcher.search("residuals", [(sampler, int(code), float(centre))
                                         for sampler, code, centre in zip(drawn, trims, expected)],
                           presets, NARROW_SPAN, NARROW_STEPS, [np.sign(preset) * NARROW_SHIFT for preset in presets],
                           full=(RESIDUAL_SPAN, RESIDUAL_STEPS))


# THE LOGIC'S TRIMS

def write_cal_input(path, offsets, steps, noise, seed):
    """Draws for the logic bench: each line the five samplers' trip point at code 0 and trim step, V."""
    offsets, steps = np.asarray(offsets, dtype=float), np.asarray(steps, dtype=float)
    if offsets.shape != steps.shape or offsets.ndim != 2 or offsets.shape[1] != len(SAMPLER_NAMES):
        raise OffsetError(f"offsets and steps must be draws by {len(SAMPLER_NAMES)} samplers, not {offsets.shape} "
                          f"and {steps.shape}")
    if not (np.isfinite(offsets).all() and np.isfinite(steps).all()):
        raise OffsetError("an offset or trim step is not finite")
    lines = [f"noise_v {noise:.6e} seed {seed}", f"draws {len(offsets)}"]
    for number, (row, step_row) in enumerate(zip(offsets, steps)):
        lines.append(f"draw {number} " + " ".join(f"{value:.6e} {step:.6e}" for value, step in zip(row, step_row)))
    Path(path).write_text("\n".join(lines + ["end", ""]))


def read_cal_output(text, draws):
    """Trims (draws by samplers, signed) and unbracketed flags from the logic bench's printout."""
    trims = np.full((draws, len(SAMPLER_NAMES)), np.nan)
    flags = np.zeros((draws, len(SAMPLER_NAMES)), dtype=int)
    fails = np.zeros(draws, dtype=int)
    fields = " ".join([r"(-?\d+)"] * len(SAMPLER_NAMES))
    pattern = rf"^trims (\d+) {fields} unbracketed ([01]{{{len(SAMPLER_NAMES)}}}) fail ([01]) words \d+$"
    finished = None
    for line in text.split("\n"):
        line = line.strip()
        if match := re.match(pattern, line):
            number = int(match[1])
            if number >= draws or not np.isnan(trims[number]).all():
                raise OffsetError(f"the logic bench gives draw {number} twice or out of range")
            codes = [int(value) for value in match.groups()[1:1 + len(SAMPLER_NAMES)]]
            if any(not -32 <= code <= 31 for code in codes):
                raise OffsetError(f"the logic bench gives a trim outside -32..31 in draw {number}")
            trims[number] = codes
            # bit 4, the monitor, comes first in the printed vector
            flags[number] = [int(bit) for bit in reversed(match[2 + len(SAMPLER_NAMES)])]
            fails[number] = int(match[3 + len(SAMPLER_NAMES)])
        elif match := re.match(r"^finished (\d+)$", line):
            finished = int(match[1])
        elif line.startswith("trims"):
            raise OffsetError(f"the logic bench printed a garbled line: {line}")
    if finished != draws:
        raise OffsetError(f"the logic bench did not finish its {draws} draws")
    if np.isnan(trims).any():
        missing = int(np.argwhere(np.isnan(trims))[0][0])
        raise OffsetError(f"the logic bench gives no trims for draw {missing}")
    if (fails != flags.any(axis=1)).any():
        raise OffsetError("the logic's fail output disagrees with its unbracketed flags")
    return trims.astype(int), flags


def logic_trims(folder, offsets, steps, noise, logic=LOGIC, bench=LOGIC_BENCH, seed=NOISE_SEED):
    """Runs offset_cal in Icarus on every draw's characterised samplers; returns its trims and flags."""
    for path in (logic, bench):
        if not Path(path).is_file():
            raise OffsetError(f"{path} is not built, so the logic's trims cannot be found")
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise OffsetError(f"{tool} is not installed")
    folder = Path(folder)
    draws, compiled, log = folder / "offset_draws.txt", folder / "offset_cal_tb.vvp", folder / "offset_cal_tb.log"
    write_cal_input(draws, offsets, steps, noise, seed)
    built = subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(bench), str(logic)],
                           capture_output=True, text=True)
    if built.returncode:
        log.write_text(built.stdout + built.stderr)
        raise OffsetError(f"iverilog failed on the logic bench; see {log}")
    done = subprocess.run(["vvp", "-n", str(compiled), f"+draws={draws}"], capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode or re.search(r"(?im)^(FATAL|ERROR)", done.stdout + done.stderr):
        raise OffsetError(f"the logic bench failed; see {log}")
    return read_cal_output(done.stdout, len(offsets))


# FIGURES

def summary(offsets, steps, residual, flags):
    """Figures of the run; every array holds draws by samplers, in V."""
    offsets, steps, residual = (np.asarray(values, dtype=float) for values in (offsets, steps, residual))
    flags = np.asarray(flags)
    shapes = {offsets.shape, steps.shape, residual.shape, flags.shape}
    if len(shapes) != 1 or offsets.ndim != 2 or offsets.shape[1] != len(SAMPLER_NAMES) or not offsets.size:
        raise OffsetError(f"the results must share one shape of draws by {len(SAMPLER_NAMES)} samplers, not {shapes}")
    if not all(np.isfinite(values).all() for values in (offsets, steps, residual)):
        raise OffsetError("a result is not finite")
    worst = np.unravel_index(int(np.argmax(np.abs(residual))), residual.shape)
    return {"residual_mv": float(np.abs(residual).max() * 1e3),
            "residual_data_mv": float(np.abs(residual[:, :4]).max() * 1e3),
            "residual_monitor_mv": float(np.abs(residual[:, 4]).max() * 1e3),
            "residual_signed_mv": float(residual[worst] * 1e3),
            "residual_worst_draw": int(worst[0]),
            "residual_worst_sampler": int(worst[1]),
            "residual_sigma_mv": float(residual.std(ddof=1) * 1e3) if residual.size > 1 else 0.0,
            "samplers": int(residual.size),
            "unbracketed": int(np.count_nonzero(flags)),
            "offset_mean_mv": float(offsets.mean() * 1e3),
            "offset_sigma_mv": float(offsets.std(ddof=1) * 1e3) if offsets.size > 1 else 0.0,
            "offset_worst_mv": float(np.abs(offsets).max() * 1e3),
            "trim_step_mean_mv": float(steps.mean() * 1e3),
            "trim_step_min_mv": float(steps.min() * 1e3)}


def preset_figures(trips):
    """Worst trip point after either preset, and the largest difference between the two, from samplers by
    presets in V."""
    trips = np.asarray(trips, dtype=float)
    if trips.ndim != 2 or trips.shape[1] != 2 or not trips.size or not np.isfinite(trips).all():
        raise OffsetError(f"the trip points after the presets must be finite samplers by 2, not {trips.shape}")
    return {"residual_either_preset_mv": float(np.abs(trips).max() * 1e3),
            "preset_difference_mv": float(np.abs(trips[:, 0] - trips[:, 1]).max() * 1e3)}


# RUN

def main():
    folder = Path(lane.setting("SIGNOFF_DIR"))
    vdd = float(lane.setting("SIGNOFF_VDD"))
    sigma = float(lane.setting("SIGNOFF_VT_SIGMA_2FIN"))
    for path in (LOGIC, LOGIC_BENCH):
        if not path.is_file():
            raise OffsetError(f"{path.relative_to(ROOT)} is not built, so the logic's trims cannot be found")

    drawn = samplers(Path(lane.setting("SIGNOFF_NETLIST")).read_text(), sigma)
    # Sampler-input common mode of the lane at this corner, from its front's operating point
    front = characterise.large_signal(folder, vdd, characterise.probe_device())
    common_mode = front["common_mode"]
    noise = NOISE_RMS_AGC0 * 10 ** ((front["transimpedance"][CAL_AGC] - front["transimpedance"][0]) / 20)
    searcher = Searcher(folder, vdd, common_mode)

    shape = (len(DRAWS), len(SAMPLER_NAMES))
    offsets, steps = (values.reshape(shape) for values in characterise_samplers(searcher, drawn))
    trims, flags = logic_trims(folder, offsets, steps, noise)
    after = residuals(searcher, drawn, trims.ravel(), (offsets + trims * steps).ravel())

    result = summary(offsets, steps, after.mean(axis=1).reshape(shape), flags)
    result |= preset_figures(after)
    result["monitor_threshold_dac"] = int(drawn[4].cell == "monitor_slice")
    result["common_mode_v"] = common_mode
    result["noise_mv"] = noise * 1e3
    result["trim_mean"] = float(trims.mean())
    result["trim_largest"] = int(np.abs(trims).max())
    result["simulations"] = searcher.runs + 1
    result["cpu_s"] = measure.cpu_seconds()
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, CharacteriseError) as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
