"""Monitor 1:4 and capture: delay table, latency and capture instants on transistors, capture margin by arithmetic."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench_sources, delay_bench, demux_bench, lane, measure, monitor_nodes
from .characterise import DELAY_CODES, rising_edges
from .lane import EDGE, NUMBER, PERIOD, ROOT, UI, LaneError

WORD_PERIOD = 4 * PERIOD
PHASES = 4
LEVELS = ["spice/params.spice", "spice/sampler.sp", "spice/demux.sp", "spice/monitor_clock.sp",
          "spice/monitor_capture.sp"]
CELLS = ("clk_buf", "clk_sel", "dff", "clk_div4", "phase_mux", "dly_fine", "dly_cell", "strongarm", "trim_dac",
         "sr_latch")

# CODES MEASURED
# The delay, both edges of ckm, is read at both ends of the span at every phase select, and mid-span at
# phase select 0, and taken linearly between them. The word change moves one way with the code, so every
# margin is smallest at an end of the span; the codes between only place the jumps, to a few codes.
# The chain behind ckm is timed once on a clean clock: its word change follows a falling edge of ckm by a
# fixed time, so the latency at a setting is that run's latency plus the change of ckm's high time. The
# data word's load edge comes from a short run of the demux alone. The data samplers are left out of
# every deck, so the lane clocks carry about one sampler's clock load less than in the lane.
TABLE_CODES = (0, 64, 127)
ENDS = (0, 127)

# SCHEDULE
# A delay setting holds seven periods, and the codes change one UI in. A code change moves every edge
# inside the line, so an edge is read only once the edges in flight at the change have left (the last
# moved edge left 700 ps after a change at slow), and only if its falling edge leaves before the next
# change.
SETTING_PERIODS = 7
CODE_SETTLE = 60e-12
IN_FLIGHT = 720e-12
EXIT_GUARD = 10e-12
CHAIN_PERIODS = 13
EDGE_SWITCH_PERIODS = 7
# ck1g6 rises about half a period before an lck edge, clear of the sync flop's aperture at every corner
CK1G6_START = 2 * PERIOD
SYNC_CLEAR = 10e-12

# STIMULUS
# The monitor input is a square wave of eight decisions, so every word differs from the last in every
# bit and each load shows as a change on all four word lines.
MONITOR_SWING = 0.1
MONITOR_EDGE = 20e-12
MONITOR_CLOCK_DELAY = 50e-12
COMMON_MODE = 0.5
CODE_SOURCE_OHMS = 100
WORD_LOAD = "1f"
SAME_EDGE = 10e-12
# Repeated edges of one setting agree to this, at the 2 ps step ceiling
STEADY = 1e-12


class CaptureError(LaneError):
    pass


@dataclass
class Chain:
    latency: float           # newest decision's ckm edge to the word change, s
    sync_latency: float      # sync flop's lck edge to the word change, s
    lag: float               # lck after ckm, s
    skew: float              # first to last word line change, s
    high: float              # ckm's high time, s
    rise: float              # capture edge after the rising edge of ck1g6, medge 0, s
    fall: float              # the same with medge 1, s
    words: int
    setup_slack: float
    hold_slack: float


@dataclass(frozen=True)
class Setting:
    phase: int
    code: int
    edge: int = 0      # medge


@dataclass
class Timing:
    arrival: np.ndarray      # ckm edge after the ckb0 grid, s, by phase select and code, unwrapped along the codes
    own_phase: np.ndarray    # ckb<phase> edge after ckb0, s, by phase select
    latency: np.ndarray      # newest decision's ckm edge to the word change, s, by phase select and code
    sync_latency: np.ndarray # the sync flop's lck edge to the word change, s, by phase select and code
    lag: float               # lck after ckm, s
    skew: float              # first to last word line change, s
    rise: float              # capture edge after the rising edge of ck1g6, medge 0, s
    fall: float              # the same with medge 1, s
    load: float              # ck1g6 rising edge after the ckb0 grid, s, modulo PERIOD
    measured: dict           # (phase, code): rising and falling ckm edge after the ckb0 grid, s
    words_checked: int
    setup_slack: float       # smallest over the 1:4's flops, s
    hold_slack: float


# ARITHMETIC
# The sync flop takes ck1g6 on the first lck edge after its rising edge, and the word changes a fixed
# latency after that lck edge. Within the flop's setup and hold of the rising edge either lck edge may
# take it, so both outcomes are kept there.

def sync_instants(arrival, lag, load, setup=demux_bench.FLOP_SETUP, hold=demux_bench.FLOP_HOLD):
    """The lck edge that takes ck1g6 after its rising edge, s, by phase select and code, and the other edge
    where the flop's aperture leaves it open (NaN elsewhere)."""
    taken = np.mod(np.asarray(arrival, dtype=float) + lag - load, PERIOD)
    other = np.full_like(taken, np.nan)
    early, late = taken < setup, taken > PERIOD - hold
    other[early] = taken[early] + PERIOD
    other[late] = taken[late] - PERIOD
    return taken, other


def margin_cases(arrival, sync_latency, lag, rise, fall, load, own_phase, skew=0.0):
    """Margin of each capture edge at every phase select and code, with the rule's choice.

    Returns one dict a phase select with the edges' jump codes (None without a jump), their smallest margins
    (s), the choice, and the codes where the word's framing steps by one decision. The word lines change
    over skew about the word change, which comes off every margin by half.
    """
    arrival, sync_latency = _table(arrival, "arrival"), _table(sync_latency, "sync_latency")
    if sync_latency.shape != arrival.shape:
        raise CaptureError(f"the latency table is {sync_latency.shape}, the delay table {arrival.shape}")
    own_phase = np.asarray(own_phase, dtype=float)
    if own_phase.shape != (arrival.shape[0],) or not np.isfinite(own_phase).all():
        raise CaptureError(f"own_phase needs one finite value a phase select, got {own_phase.shape}")
    for name, value in (("rise", rise), ("fall", fall), ("lag", lag), ("load", load)):
        if not np.isfinite(value):
            raise CaptureError(f"the {name} instant is not finite")
    if np.any(np.diff(arrival, axis=1) < 0):
        raise CaptureError("the delay table goes backwards, so the word change does not move one way")
    if not (np.isfinite(skew) and skew >= 0):
        raise CaptureError(f"the word's skew must be a non-negative time, got {skew}")
    if not PERIOD < (float(fall) - float(rise)) % WORD_PERIOD < 3 * PERIOD:
        raise CaptureError(f"the capture edges are {(fall - rise) * 1e12:.1f} ps apart, not about half a word "
                           "period")
    taken, other = sync_instants(arrival, lag, load)
    cases = []
    for phase in range(arrival.shape[0]):
        eye = eye_distance(arrival[phase] - own_phase[phase])
        changes = [taken[phase] + sync_latency[phase], other[phase] + sync_latency[phase]]
        jumps, worst = {}, {}
        for edge, instant in ((0, rise), (1, fall)):
            after = [value - float(instant) for value in changes]
            jumps[edge] = jump_code(after[0], after[1])
            worst[edge] = float(np.nanmin(np.concatenate([word_margin(value) for value in after]))) - skew / 2
        chosen = choose_edge(jumps, eye)
        if chosen is None:
            picked, other_margin = min(worst.values()), max(worst.values())
        else:
            picked, other_margin = worst[chosen], worst[1 - chosen]
        steps = [int(code) + 1 for code in np.flatnonzero(np.diff(taken[phase]) < 0)]
        cases.append({"phase": phase, "jumps": jumps, "margins": worst, "edge": chosen, "margin": picked,
                      "other": other_margin, "steps": steps})
    return cases


def _table(values, name):
    values = np.asarray(values, dtype=float)
    if values.ndim != 2 or values.shape[1] < 2 or not np.isfinite(values).all():
        raise CaptureError(f"{name} needs a finite table of phase selects by codes, got shape {values.shape}")
    return values


def word_margin(times):
    """Distance of each word change from the nearest capture edge, edges at whole word periods."""
    position = np.mod(np.asarray(times, dtype=float), WORD_PERIOD)
    return np.minimum(position, WORD_PERIOD - position)


def jump_code(times, other=None):
    """First code at which the word change, or its other outcome where there is one (NaN elsewhere), lies
    past another capture edge than at code 0 (edges at whole word periods), or None."""
    count = np.floor(np.asarray(times, dtype=float) / WORD_PERIOD)
    moved = count != count[0]
    if other is not None:
        other = np.asarray(other, dtype=float)
        defined = np.isfinite(other)
        moved |= defined & (np.floor(np.where(defined, other, 0.0) / WORD_PERIOD) != count[0])
    codes = np.flatnonzero(moved)
    return int(codes[0]) if codes.size else None


def eye_distance(sampling):
    """Time from each code's sampling instant to the nearest data sampler instant, a whole UI away."""
    position = np.mod(np.asarray(sampling, dtype=float), UI)
    return np.minimum(position, UI - position)


def choose_edge(jumps, eye):
    """The edge whose word does not jump in the span, or the jump farthest from the eye; None when the rule
    cannot tell the edges apart, since neither jumps and both read clean words."""
    clear = [edge for edge in (0, 1) if jumps[edge] is None]
    if len(clear) == 1:
        return clear[0]
    if len(clear) == 2:
        return None
    distance = {edge: eye[jumps[edge]] for edge in (0, 1)}
    if distance[0] == distance[1]:
        return None
    return max(distance, key=distance.get)


def summary(cases):
    if not cases:
        raise CaptureError("no capture cases")
    result = {"capture_margin_ps": min(case["margin"] for case in cases) * 1e12,
              "other_edge_margin_ps": min(case["other"] for case in cases) * 1e12,
              "capture_ties": sum(case["edge"] is None for case in cases),
              "capture_framing_steps": sum(len(case["steps"]) for case in cases)}
    for case in cases:
        result[f"capture_margin_ph{case['phase']}_ps"] = case["margin"] * 1e12
    return result


def interpolate(points, codes=DELAY_CODES):
    """A value at every code from {code: value}, linear between the measured codes."""
    measured = sorted(points)
    if len(measured) < 2 or measured[0] != 0 or measured[-1] != codes - 1:
        raise CaptureError(f"codes {measured} do not hold both ends of the span")
    return np.interp(np.arange(codes), measured, [points[code] for code in measured])


def unwrap(values):
    """Delays known modulo PERIOD, made to grow along the list; the delay grows with the code and spans
    less than a period."""
    result = [float(values[0])]
    for value in values[1:]:
        value = float(value) % PERIOD + np.floor(result[-1] / PERIOD) * PERIOD
        while value < result[-1]:
            value += PERIOD
        result.append(value)
    if result[-1] - result[0] >= PERIOD:
        raise CaptureError(f"the delays span {(result[-1] - result[0]) * 1e12:.1f} ps, a period or more")
    return result


# DECKS

def prelude(title, vdd):
    header, netlist = lane.setting("SIGNOFF_HEADER"), lane.setting("SIGNOFF_NETLIST")
    return [title, f".option seed={lane.LANE_MISMATCH_SEED}",
            f'.include "{header}"', f'.include "{netlist}"',
            *[f'.include "{ROOT / path}"' for path in LEVELS], "",
            f"Vdd vdd 0 {vdd}", "Vss vss 0 0", "",
            *clocks([0.0, UI, 2 * UI, 3 * UI]),
            *[f"xcb{phase} ck{phase} ckb{phase} vdd vss clk_buf" for phase in (0, 90, 180, 270)], ""]


def clocks(delays):
    """The lane's four bench phases as behavioural sources, through the lane's source resistance."""
    lines = ["* CLOCK PHASES"]
    for phase, delay in zip((0, 90, 180, 270), delays):
        lines += [bench_sources.pulse(f"ck{phase}", f"cks{phase}", "0", delay, lane.CLOCK_EDGE,
                                      PERIOD / 2 - lane.CLOCK_EDGE, PERIOD, scale="{vdd}"),
                  f"Rck{phase} cks{phase} ck{phase} {lane.CLOCK_SOURCE_OHMS}"]
    return lines + [""]


def control(vectors, stop, data_file, draws=None):
    """Control lines; draws maps a device's delvtrand (@n.xcap.xretime.n1[delvtrand]) to the value set on it
    before the run."""
    alters = [f"alter {name} = {value:.6e}" for name, value in (draws or {}).items()]
    # The delay bench's integration and step ceiling
    return [".control", *alters, "set wr_singlescale", "set wr_vecnames", f"save {' '.join(vectors)}",
            "option method=trap reltol=2e-3 klu", f"tran {delay_bench.STEP} {stop:.6e} 0 {delay_bench.MAX_STEP}",
            f"wrdata {data_file} {' '.join(vectors)}", ".endc", ".end", ""]


def schedule(settings, periods=SETTING_PERIODS):
    """Start time of each setting, and the stop time."""
    starts = [index * periods * PERIOD for index in range(len(settings))]
    return starts, len(settings) * periods * PERIOD + PERIOD


def code_points(settings, starts, level):
    """PWL points of one control, changed one UI after each setting's start."""
    points = [(0.0, level(settings[0]))]
    for index in range(1, len(settings)):
        before, after = level(settings[index - 1]), level(settings[index])
        if before != after:
            change = starts[index] + UI
            points += [(change - EDGE / 2, before), (change + EDGE / 2, after)]
    return points


def code_sources(settings, starts, vdd, with_edge):
    controls = [("mph", bit, lambda setting, bit=bit: setting.phase >> bit & 1) for bit in range(2)]
    controls += [("mdly", bit, lambda setting, bit=bit: setting.code >> bit & 1) for bit in range(7)]
    if with_edge:
        controls += [("medge", None, lambda setting: setting.edge)]
    lines = ["* CODES"]
    for name, bit, level in controls:
        node = name if bit is None else f"{name}{bit}"
        points = [(time, value * vdd) for time, value in code_points(settings, starts, level)]
        lines += [bench_sources.timed(node, f"{node}s", "0", points), f"R{node} {node}s {node} {CODE_SOURCE_OHMS}"]
    return lines + [""]


def monitor_clock_call():
    return ("xmck ckb0 ckb90 ckb180 ckb270 mph0 mph1 " + " ".join(f"mdly{bit}" for bit in range(7)) +
            " ckm vdd vss monitor_clock")


def square_wave(start, stop):
    """Positive monitor input less the common mode: four periods high, four low, edges at start + 4n periods."""
    level = MONITOR_SWING / 2
    points, time = [(0.0, level)], start
    while time < stop:
        points += [(time - MONITOR_EDGE / 2, level), (time + MONITOR_EDGE / 2, -level)]
        level, time = -level, time + 4 * PERIOD
    return points


def square_cycle():
    """One cycle of square_wave from half an edge before its first (falling) edge: four periods low, four
    high."""
    level = MONITOR_SWING / 2
    return [(0.0, level), (MONITOR_EDGE, -level), (4 * PERIOD, -level), (4 * PERIOD + MONITOR_EDGE, level),
            (8 * PERIOD, level)]


def monitor_input(start, stop):
    """The square wave on the monitor sampler, edges at start + 4n periods until the deck stops at stop."""
    if start >= stop:
        raise CaptureError(f"the monitor input starts at {start * 1e12:.1f} ps, after the deck's stop")
    cycle = square_cycle()
    return [bench_sources.repeating("minp", "minps", "0", [(t, COMMON_MODE + v) for t, v in cycle], 8 * PERIOD,
                                    start - MONITOR_EDGE / 2),
            bench_sources.repeating("minn", "minns", "0", [(t, COMMON_MODE - v) for t, v in cycle], 8 * PERIOD,
                                    start - MONITOR_EDGE / 2),
            "Rminp minps minp 100", "Rminn minns minn 100",
            "xsam minp minn ckm vss vss vss vss vss vss qm qbm vdd vss sampler_slice"]


def demux_call():
    return ["* DEMUX, data held low: the lane's ck1g6",
            "xdmx vss vss vss vss ckb0 ckb90 ckb180 ckb270 " + " ".join(f"d{n}" for n in range(16)) +
            " ck1g6 vdd vss demux",
            *[f"Cword{n} d{n} 0 {WORD_LOAD}" for n in range(16)], ""]


DELAY_VECTORS = [f"v(ckb{phase})" for phase in (0, 90, 180, 270)] + ["v(ckm)"]


def delay_deck(settings, vdd, data_file):
    """The monitor clock with its lane loads on ckm: the monitor sampler and the capture's clock buffer."""
    starts, stop = schedule(settings)
    lines = [*prelude("METRA monitor clock, both edges at a few codes", vdd),
             *code_sources(settings, starts, vdd, with_edge=False),
             monitor_clock_call(),
             *monitor_input(4 * PERIOD + PERIOD / 2, stop),
             "xload ckm lck vdd vss clk_buf", "",
             *control(DELAY_VECTORS, stop, data_file)]
    return "\n".join(lines), starts, stop


# FLOPS OF THE 1:4
# Data net, clock net and edge (True rising). The sync flop is left out, since its lck edge crosses ck1g6
# somewhere in every phase select's span by design.
FLOPS = {"retime": ("qm", "xcap.lckb", True), "shift0": ("xcap.r", "xcap.lck", True),
         "half1": ("xcap.s0", "xcap.lckb", True), "shift1": ("xcap.h1", "xcap.lck", True),
         "half2": ("xcap.s1", "xcap.lckb", True), "shift2": ("xcap.h2", "xcap.lck", True),
         "half3": ("xcap.s2", "xcap.lckb", True), "shift3": ("xcap.h3", "xcap.lck", True),
         "settle": ("xcap.wsync", "xcap.lcks", True),
         **{f"load{bit}": (f"xcap.s{3 - bit}", "xcap.ckw", True) for bit in range(4)}}
FLOP_PERIODS = {"xcap.ckw": WORD_PERIOD}
CHAIN_VECTORS = sorted({"v(ckm)", "v(qm)", "v(ck1g6)", "v(xcap.ckc)", *[f"v(xcap.w{bit})" for bit in range(4)],
                        *[f"v({net})" for data, clock, _ in FLOPS.values() for net in (data, clock)]})


def capture_start(vdd, instance="xcap"):
    """.ic lines that hold every node the capture's level starts by nodeset at that level, scaled to vdd."""
    lines = []
    for line in (ROOT / "spice/monitor_capture.sp").read_text().splitlines():
        if line.startswith(".nodeset"):
            for node, value in re.findall(rf"v\(([\w.#]+)\)=({NUMBER})", line):
                lines.append(f".ic v({instance}.{node})={float(value) * vdd / monitor_nodes.LEVEL_VDD:.4f}")
    if not lines:
        raise CaptureError("the capture's level starts no node")
    return lines


def chain_deck(vdd, data_file, draws=None):
    """The 1:4 and capture on a clean monitor clock and a clean ck1g6, medge low and then high, with the
    deck's own mismatch draw or, for the devices in draws, the values given there."""
    stop = CHAIN_PERIODS * PERIOD
    switch = EDGE_SWITCH_PERIODS * PERIOD
    lines = ["METRA monitor 1:4 and capture on clean clocks", f".option seed={lane.LANE_MISMATCH_SEED}",
             f'.include "{lane.setting("SIGNOFF_HEADER")}"', f'.include "{lane.setting("SIGNOFF_NETLIST")}"',
             *[f'.include "{ROOT / path}"' for path in LEVELS], "",
             f"Vdd vdd 0 {vdd}", "Vss vss 0 0", "",
             "* CLOCKS: ckm through the monitor clock's own output buffer, ck1g6 from its source",
             bench_sources.pulse("ckm", "ckms", "0", MONITOR_CLOCK_DELAY, lane.CLOCK_EDGE,
                                 PERIOD / 2 - lane.CLOCK_EDGE, PERIOD, scale="{vdd}"),
             f"Rckm ckms ckmi {lane.CLOCK_SOURCE_OHMS}", "xckm ckmi ckm vdd vss clk_buf",
             bench_sources.pulse("ck1g6", "ck1g6s", "0", CK1G6_START, lane.CLOCK_EDGE,
                                 WORD_PERIOD / 2 - lane.CLOCK_EDGE, WORD_PERIOD, scale="{vdd}"),
             f"Rck1g6 ck1g6s ck1g6 {lane.CLOCK_SOURCE_OHMS}", "",
             # Input edges half a period from the sampling instants
             *monitor_input(MONITOR_CLOCK_DELAY + PERIOD / 2, stop),
             bench_sources.timed("medge", "medges", "0", [(0.0, 0), (switch, 0), (switch + EDGE, 1)], scale="{vdd}"),
             f"Rmedge medges medge {CODE_SOURCE_OHMS}",
             "xcap qm ckm ck1g6 medge m0 m1 m2 m3 vdd vss monitor_capture",
             *[f"Cm{bit} m{bit} 0 {WORD_LOAD}" for bit in range(4)], "",
             "* OPERATING POINT",
             "* The level's nodesets are lost once the operating point falls back to source stepping, and a drawn",
             "* latch can then settle to a one or in between, so the start state is held during the operating point.",
             *capture_start(vdd), "",
             *control(CHAIN_VECTORS, stop, data_file, draws)]
    return "\n".join(lines), switch, stop


LOAD_VECTORS = ["v(ckb0)", "v(ck1g6)"]
LOAD_PERIODS = 5


def load_deck(vdd, data_file):
    """The demux on the lane clocks, for the data word's load edge against the ckb0 grid."""
    stop = LOAD_PERIODS * PERIOD
    lines = [*prelude("METRA data word load edge", vdd), *demux_call(),
             "* the capture's clock select and the sync flop on ck1g6", "xedge ck1g6 vss ckc vdd vss clk_sel",
             "xsync ck1g6 vss wsync vdd vss dff", "",
             "* OPERATING POINT",
             "* Clock buffers low and the divider cleared, as the demux bench starts them. Without them KLU needed",
             "* source stepping at fast, and the load edge is the same with them.",
             *[f".nodeset v(xcb{phase}.x1)={vdd} v(ckb{phase})=0 v(xdmx.xbuf{phase}.x1)={vdd} v(xdmx.lck{phase})=0"
               for phase in (0, 90, 180, 270)],
             ".ic v(xdmx.xdivider.a)=0 v(xdmx.xdivider.b)=0", "",
             *control(LOAD_VECTORS, stop, data_file)]
    return "\n".join(lines), stop


def subcircuit_names(text):
    return {line.split()[1] for line in text.splitlines() if line.lower().startswith(".subckt")}


def check_cells():
    present = subcircuit_names(Path(lane.setting("SIGNOFF_NETLIST")).read_text())
    missing = [cell for cell in CELLS if cell not in present]
    if missing:
        raise CaptureError(f"the netlist lacks {', '.join(missing)}")


def simulate(folder, name, text, vectors, stop):
    data = folder / f"{name}.data"
    text = text.replace("DATA_FILE", data.name)
    try:
        lane.run(folder, name, text, [data])
        wave = measure.read_wrdata(data, vectors)
    except (LaneError, measure.MeasureError) as error:
        raise CaptureError(str(error)) from error
    if wave["time"][-1] < stop * (1 - 1e-6):
        raise CaptureError(f"{name}: the run ends at {wave['time'][-1] * 1e12:.1f} ps, short of {stop * 1e12:.0f} ps")
    return wave


# WAVEFORM MEASUREMENT

def last_before(edges, times, limit, what):
    """For each time, the index of the last edge before it, which must lie within limit."""
    edges, times = np.asarray(edges, dtype=float), np.atleast_1d(np.asarray(times, dtype=float))
    index = np.searchsorted(edges, times, side="right") - 1
    if np.any(index < 0) or np.any(times - edges[np.maximum(index, 0)] > limit):
        raise CaptureError(f"no {what} within {limit * 1e12:.0f} ps before {times[0] * 1e12:.1f} ps")
    return index


def falling_edges(time, values, level):
    return demux_bench.crossings(time, values, level, -1)


def word_changes(time, lines, vdd, last=False):
    """Instants where the word changes: the first crossing on any word line (or the last, with last), the
    crossings within SAME_EDGE of each other taken as one change."""
    every = np.sort(np.concatenate([demux_bench.crossings(time, values, vdd / 2) for values in lines]))
    if every.size == 0:
        return every
    starts = np.flatnonzero(np.diff(every) > SAME_EDGE) + 1
    return every[np.concatenate((starts - 1, [every.size - 1]))] if last else every[np.concatenate(([0], starts))]


def state(time, values, when, vdd):
    return bool(np.interp(when, time, values) > vdd / 2)


def inside(times, window):
    times = np.asarray(times)
    return times[(times >= window[0]) & (times < window[1])]


def grid_offset(grid, edges):
    """Each edge's time after the last ckb0 edge."""
    edges = np.atleast_1d(edges)
    return edges - grid[last_before(grid, edges, PERIOD * 1.01, "ckb0 edge")]


def delay_points(wave, settings, starts, vdd):
    """{(phase, code): (rising, falling)} ckm edges after the ckb0 grid, and each phase's own ckb edge."""
    time, level = wave["time"], vdd / 2
    grid = rising_edges(time, wave["v(ckb0)"], level)
    rising, falling = rising_edges(time, wave["v(ckm)"], level), falling_edges(time, wave["v(ckm)"], level)
    points = {}
    for setting, start in zip(settings, starts):
        change = start + UI
        next_change = start + SETTING_PERIODS * PERIOD + UI
        window = (change + CODE_SETTLE + IN_FLIGHT, next_change - PERIOD / 2 - EXIT_GUARD)
        edges = inside(rising, window)
        if edges.size == 0:
            raise CaptureError(f"setting {setting}: no clean monitor clock edge")
        after = falling[np.searchsorted(falling, edges)]
        high = after - edges
        if np.any(high > PERIOD) or np.ptp(high) > STEADY:
            raise CaptureError(f"setting {setting}: the monitor clock's high time is not steady")
        offsets = grid_offset(grid, edges)
        if np.ptp(offsets) > STEADY:
            raise CaptureError(f"setting {setting}: the monitor clock moves {np.ptp(offsets) * 1e12:.2f} ps "
                               "within one setting")
        points[(setting.phase, setting.code)] = (float(offsets.mean()), float(offsets.mean() + high.mean()))
    own = np.array([float(np.median(grid_offset(grid, rising_edges(time, wave[f"v(ckb{phase})"], level)[1:])))
                    for phase in (0, 90, 180, 270)])
    return points, own


def chain_points(wave, switch, vdd, steady_sync=True):
    """Latency from the newest decision's ckm edge to the word change, from the sync flop's lck edge to the
    word change, lck after ckm, ckm's high time, the capture edges after the rising edge of ck1g6 with
    medge 0 and 1, the words checked and the 1:4's flop slacks.

    steady_sync False drops the check that every word changes the same time after its sync edge, for a
    caller that does not use that latency. The word's midpoint moves with the lines that change and their
    direction, and on the lane's draw the load flops' rising and falling outputs differ by 2 to 4 ps."""
    time, level = wave["time"], vdd / 2
    clock = rising_edges(time, wave["v(ckm)"], level)
    high = falling_edges(time, wave["v(ckm)"], level)
    local = rising_edges(time, wave["v(xcap.lck)"], level)
    loads = rising_edges(time, wave["v(xcap.ckw)"], level)
    word_clock = rising_edges(time, wave["v(ck1g6)"], level)
    capture = rising_edges(time, wave["v(xcap.ckc)"], level)
    lines = [wave[f"v(xcap.w{bit})"] for bit in range(4)]
    if word_clock.size < 2 or loads.size < 2 or clock.size < 8:
        raise CaptureError(f"{word_clock.size} ck1g6, {loads.size} word and {clock.size} monitor clock edges")
    changes, settled = word_changes(time, lines, vdd), word_changes(time, lines, vdd, last=True)

    # The load edge can follow the next shift edge by less than the shift's clock-to-output (slow), so
    # the word holds the shift whose output had changed before the load.
    shifted = demux_bench.crossings(time, wave["v(xcap.s0)"], level)
    shifted = shifted[shifted > local[0] + PERIOD / 2]
    if shifted.size == 0:
        raise CaptureError("s0 never changes")
    output = float(np.median(shifted - local[last_before(local, shifted, PERIOD / 2, "lck edge")]))

    latencies = []
    for change, last in zip(changes, settled):
        load = loads[last_before(loads, change, PERIOD / 2, "monitor word clock edge")[0]]
        shift = local[last_before(local, load - output, PERIOD, "local monitor clock edge")[0]]
        newest = last_before(clock, shift, PERIOD / 2, "monitor clock edge")[0] - 1
        if newest < 3:
            continue
        expected = [state(time, wave["v(qm)"], clock[index + 1], vdd) for index in range(newest - 3, newest + 1)]
        held = [state(time, values, change + PERIOD / 4, vdd) for values in lines]
        if expected != held:
            raise CaptureError(f"the word at {change * 1e12:.1f} ps holds {_bits(held)}, the decisions were "
                               f"{_bits(expected)} (m0 first)")
        latencies.append((change - clock[newest], last - clock[newest]))
    if not latencies:
        raise CaptureError("no word from four decisions")
    early, late = min(first for first, _ in latencies), max(last for _, last in latencies)
    if late - early > SAME_EDGE:
        raise CaptureError(f"the word lines change over {(late - early) * 1e12:.2f} ps")

    # Sync flop's lck edge to the word change, from the second word on
    syncs = []
    for rising in word_clock[1:][word_clock[1:] < time[-1] - 2 * PERIOD]:
        taken = local[np.searchsorted(local, rising)]
        if not demux_bench.FLOP_SETUP + SYNC_CLEAR < taken - rising < PERIOD - demux_bench.FLOP_HOLD - SYNC_CLEAR:
            raise CaptureError(f"ck1g6 rises {(taken - rising) * 1e12:.1f} ps before an lck edge, inside the "
                               "sync flop's aperture")
        after = np.flatnonzero(changes > taken)
        if after.size == 0 or changes[after[0]] - taken > 2 * PERIOD:
            raise CaptureError(f"no word change within two periods of the sync edge at {taken * 1e12:.1f} ps")
        syncs.append((changes[after[0]] + settled[after[0]]) / 2 - taken)
    if not syncs or (steady_sync and np.ptp(syncs) > STEADY):
        raise CaptureError(f"the word changes {syncs} s after the sync edge, not a steady time")
    local = local[local > clock[0]]
    lags = local - clock[last_before(clock, local, PERIOD / 2, "monitor clock edge")]

    delays = {}
    for edge, window in ((0, (2 * PERIOD, switch)), (1, (switch + PERIOD, time[-1]))):
        edges = inside(capture, window)
        if edges.size == 0:
            raise CaptureError(f"no capture edge with medge {edge}")
        delay = edges - word_clock[last_before(word_clock, edges, WORD_PERIOD, "ck1g6 rising edge")]
        if np.ptp(delay) > STEADY:
            raise CaptureError(f"the capture edge with medge {edge} moves {np.ptp(delay) * 1e12:.2f} ps")
        delays[edge] = float(delay.mean())
    steady = clock[(clock > 2 * PERIOD) & (clock < time[-1] - PERIOD)]
    high_time = float(np.mean(high[np.searchsorted(high, steady)] - steady))
    setup, hold = flop_slacks(wave, vdd)
    return Chain(latency=(early + late) / 2, sync_latency=float(np.mean(syncs)), lag=float(np.mean(lags)),
                 skew=late - early, high=high_time, rise=delays[0], fall=delays[1], words=len(latencies),
                 setup_slack=setup, hold_slack=hold)


def flop_slacks(wave, vdd):
    """Smallest setup and hold slack over the 1:4's flops, in s, from the data changes after the first two
    periods and the flop's first clock edge; the flop's own setup and hold are the demux bench's."""
    time, level = wave["time"], vdd / 2
    setups, holds = [], []
    for name, (data, clock, rising) in FLOPS.items():
        edges = demux_bench.crossings(time, wave[f"v({clock})"], level, 1 if rising else -1)
        if edges.size < 2:
            raise CaptureError(f"flop {name}: its clock has {edges.size} edges")
        edges = np.append(edges, edges[-1] + FLOP_PERIODS.get(clock, PERIOD))
        changes = demux_bench.crossings(time, wave[f"v({data})"], level)
        changes = changes[changes > max(2 * PERIOD, edges[0])]
        if changes.size == 0:
            raise CaptureError(f"flop {name}: its data never changes")
        try:
            setup, hold = demux_bench.flop_slack(changes, edges, demux_bench.FLOP_SETUP, demux_bench.FLOP_HOLD)
        except measure.MeasureError as error:
            raise CaptureError(f"flop {name}: {error}") from None
        setups.append(setup)
        holds.append(hold)
    return min(setups), min(holds)


def load_point(wave, vdd):
    """The data word's load edge after the ckb0 grid, modulo a period."""
    time, level = wave["time"], vdd / 2
    grid = rising_edges(time, wave["v(ckb0)"], level)
    loads = rising_edges(time, wave["v(ck1g6)"], level)
    loads = loads[loads > grid[0]]
    if loads.size == 0:
        raise CaptureError("ck1g6 has no rising edge")
    return float(np.mod(grid_offset(grid, loads), PERIOD).mean())


def _bits(states):
    return "".join(str(int(value)) for value in states)


def delay_settings():
    return [Setting(phase, code) for phase in range(PHASES) for code in TABLE_CODES if phase == 0 or code in ENDS]


def build_timing(points, own_phase, chain, load):
    arrival = np.zeros((PHASES, DELAY_CODES))
    high = np.zeros((PHASES, DELAY_CODES))
    for phase in range(PHASES):
        codes = sorted(code for select, code in points if select == phase)
        rising = unwrap([points[(phase, code)][0] for code in codes])
        arrival[phase] = interpolate(dict(zip(codes, rising)))
        high[phase] = interpolate({code: points[(phase, code)][1] - points[(phase, code)][0] for code in codes})
    # Both latencies end on a load edge that follows a falling edge of ckm
    return Timing(arrival=arrival, own_phase=np.asarray(own_phase), latency=chain.latency + high - chain.high,
                  sync_latency=chain.sync_latency + high - chain.high, lag=chain.lag, skew=chain.skew,
                  rise=chain.rise, fall=chain.fall, load=load, measured=points, words_checked=chain.words,
                  setup_slack=chain.setup_slack, hold_slack=chain.hold_slack)


def capture_timing(folder, vdd):
    check_cells()
    folder = Path(folder)
    settings = delay_settings()
    text, starts, stop = delay_deck(settings, vdd, "DATA_FILE")
    points, own_phase = delay_points(simulate(folder, "capture_delay", text, DELAY_VECTORS, stop), settings, starts,
                                     vdd)
    text, switch, stop = chain_deck(vdd, "DATA_FILE")
    chain = chain_points(simulate(folder, "capture_chain", text, CHAIN_VECTORS, stop), switch, vdd)
    text, stop = load_deck(vdd, "DATA_FILE")
    load = load_point(simulate(folder, "capture_load", text, LOAD_VECTORS, stop), vdd)
    return build_timing(points, own_phase, chain, load)


def capture_figures(folder, vdd):
    """Capture margin of the chosen edge over every phase select and code, on the transistor timing at the corner."""
    timing = capture_timing(folder, vdd)
    cases = margin_cases(timing.arrival, timing.sync_latency, timing.lag, timing.rise, timing.fall, timing.load,
                         timing.own_phase, timing.skew)
    result = summary(cases)
    result.update({"monitor_latency_ps": float(timing.latency.mean()) * 1e12,
                   "monitor_latency_spread_ps": float(np.ptp(timing.latency)) * 1e12,
                   "monitor_word_skew_ps": timing.skew * 1e12,
                   "capture_sync_latency_ps": float(timing.sync_latency.mean()) * 1e12,
                   "capture_sync_lag_ps": timing.lag * 1e12,
                   "capture_rise_ps": timing.rise * 1e12,
                   "capture_fall_ps": timing.fall * 1e12,
                   "capture_load_ps": timing.load * 1e12,
                   "capture_setup_slack_ps": timing.setup_slack * 1e12,
                   "capture_hold_slack_ps": timing.hold_slack * 1e12,
                   "capture_codes_measured": len(timing.measured),
                   "capture_words_checked": timing.words_checked})
    return result


def capture_parameters(figures):
    """The parameter file's monitor_latency_s and capture_s from capture_figures' result."""
    try:
        return {"monitor_latency_s": figures["monitor_latency_ps"] * 1e-12,
                "capture_s": [figures["capture_rise_ps"] * 1e-12, figures["capture_fall_ps"] * 1e-12]}
    except KeyError as error:
        raise CaptureError(f"the capture figures lack {error}") from None


# THE LANE'S OWN DRAW
# The chain deck alone, with the lane's drawn values on the capture and on the monitor clock's output
# buffer, gives the parameter file's latency and capture instants. The ckm high time of the chain deck
# stands for every setting's, which the monitor bench finds within 0.6 ps of it.

# Lane instance, its cell, and the chain deck's instance that stands for it
CHAIN_PARTS = [("xlane.xmcap", "monitor_capture", "xcap"), ("xlane.xmck.xbuf", "clk_buf", "xckm")]


def chain_parameters(chain):
    """The parameter file's monitor_latency_s and capture_s from a chain run, with its figures for the log."""
    values = [chain.latency, chain.rise, chain.fall, chain.high]
    if not np.all(np.isfinite(values)):
        raise CaptureError("the chain run gives a time that is not finite")
    if not 0 < chain.latency < 2 * WORD_PERIOD:
        raise CaptureError(f"a monitor latency of {chain.latency * 1e12:.1f} ps is outside 0 to two word periods")
    if not 0 <= chain.rise < chain.fall < WORD_PERIOD:
        raise CaptureError(f"the capture edges at {chain.rise * 1e12:.1f} and {chain.fall * 1e12:.1f} ps are not "
                           "in order within a word period")
    if not PERIOD < chain.fall - chain.rise < 3 * PERIOD:
        raise CaptureError(f"the capture edges are {(chain.fall - chain.rise) * 1e12:.1f} ps apart, not about "
                           "half a word period")
    parameters = {"monitor_latency_s": chain.latency, "capture_s": [chain.rise, chain.fall]}
    figures = {"monitor_latency_ps": chain.latency * 1e12, "capture_rise_ps": chain.rise * 1e12,
               "capture_fall_ps": chain.fall * 1e12, "monitor_word_skew_ps": chain.skew * 1e12,
               "capture_sync_lag_ps": chain.lag * 1e12, "capture_setup_slack_ps": chain.setup_slack * 1e12,
               "capture_hold_slack_ps": chain.hold_slack * 1e12, "capture_words_checked": chain.words}
    return parameters, figures


def drawn_chain(folder, vdd, draws):
    """Latency and capture instants of the 1:4 and capture with the lane's drawn values, as chain_parameters
    gives them. draws maps each chain deck device's delvtrand to the lane's value."""
    check_cells()
    if not draws:
        raise CaptureError("no drawn values for the chain deck")
    bad = [name for name, value in draws.items() if not np.isfinite(value)]
    if bad:
        raise CaptureError(f"the drawn value of {bad[0]} is not finite")
    text, switch, stop = chain_deck(vdd, "DATA_FILE", draws)
    wave = simulate(Path(folder), "capture_chain_drawn", text, CHAIN_VECTORS, stop)
    return chain_parameters(chain_points(wave, switch, vdd, steady_sync=False))


# FULL SWEEP
# Every phase select, code and edge on transistors, the captured word read at each capture edge. About
# a CPU minute a setting, so it runs outside CI and can be split by phase select and code.

SWEEP_PERIODS = 14
# A word change follows a falling edge of ckm by about 100 ps, so one that leaves the capture by 80 ps after
# the next code change came from a ckm edge that left the line before it.
CHANGE_AFTER_CODE = 80e-12
SWEEP_VECTORS = ["v(ckm)", "v(xcap.ckc)", *[f"v(xcap.w{bit})" for bit in range(4)], *[f"v(m{bit})" for bit in range(4)]]


def sweep_deck(settings, vdd, data_file):
    starts, stop = schedule(settings, SWEEP_PERIODS)
    lines = [*prelude("METRA monitor capture sweep", vdd), *demux_call(),
             *code_sources(settings, starts, vdd, with_edge=True),
             monitor_clock_call(),
             *monitor_input(4 * PERIOD + PERIOD / 2, stop),
             "xcap qm ckm ck1g6 medge m0 m1 m2 m3 vdd vss monitor_capture",
             *[f"Cm{bit} m{bit} 0 {WORD_LOAD}" for bit in range(4)], "",
             *control(SWEEP_VECTORS, stop, data_file)]
    return "\n".join(lines), starts, stop


def sweep_points(wave, settings, starts, vdd, periods=SWEEP_PERIODS):
    """Each setting's capture edges: time since the last word change, time to the next, and whether the
    captured word is the one at the flop's input."""
    time = wave["time"]
    words = [wave[f"v(xcap.w{bit})"] for bit in range(4)]
    captured = [wave[f"v(m{bit})"] for bit in range(4)]
    changes = word_changes(time, words, vdd)
    capture = rising_edges(time, wave["v(xcap.ckc)"], vdd / 2)
    rows = []
    for setting, start in zip(settings, starts):
        window = (start + UI + CODE_SETTLE + IN_FLIGHT, start + periods * PERIOD + UI + CHANGE_AFTER_CODE)
        clean = inside(changes, window)
        for edge in inside(capture, (clean[0], clean[-1])) if clean.size > 1 else []:
            before, after = clean[clean < edge][-1], clean[clean > edge][0]
            expected = [state(time, values, edge - 1e-12, vdd) for values in words]
            held = [state(time, values, edge + PERIOD, vdd) for values in captured]
            rows.append({"phase": setting.phase, "code": setting.code, "edge": setting.edge,
                         "after_change_ps": (edge - before) * 1e12, "before_change_ps": (after - edge) * 1e12,
                         "correct": expected == held})
        if not any(row["phase"] == setting.phase and row["code"] == setting.code and row["edge"] == setting.edge
                   for row in rows):
            raise CaptureError(f"setting {setting}: no capture edge between two clean word changes")
    return rows


def sweep_summary(rows):
    """Per phase select and edge: the code where the captured word's age wraps (a jump), the smallest
    margin, and the wrong captures; then the rule's choice per phase select."""
    result, chosen = {}, []
    for phase in sorted({row["phase"] for row in rows}):
        margins, jumps = {}, {}
        for edge in (0, 1):
            own = sorted((row for row in rows if row["phase"] == phase and row["edge"] == edge),
                         key=lambda row: row["code"])
            if not own:
                raise CaptureError(f"phase select {phase}: no captures with medge {edge}")
            ages = np.array([row["after_change_ps"] for row in own])
            wraps = np.flatnonzero(np.diff(ages) < -2 * PERIOD * 1e12)
            jumps[edge] = own[wraps[0] + 1]["code"] if wraps.size else None
            margins[edge] = min(min(row["after_change_ps"], row["before_change_ps"]) for row in own)
            result[f"sweep_wrong_ph{phase}_e{edge}"] = sum(not row["correct"] for row in own)
            result[f"sweep_margin_ph{phase}_e{edge}_ps"] = margins[edge]
            result[f"sweep_jump_ph{phase}_e{edge}"] = -1 if jumps[edge] is None else jumps[edge]
        clear = [edge for edge in (0, 1) if jumps[edge] is None]
        chosen.append(margins[clear[0]] if len(clear) == 1 else min(margins.values()))
    result["sweep_capture_margin_ps"] = min(chosen)
    return result


def run_sweep(folder, vdd, phases, codes):
    check_cells()
    settings = [Setting(phase, code, edge) for phase in phases for edge in (0, 1) for code in codes]
    text, starts, stop = sweep_deck(settings, vdd, "DATA_FILE")
    wave = simulate(Path(folder), "capture_sweep", text, SWEEP_VECTORS, stop)
    rows = sweep_points(wave, settings, starts, vdd)
    table = ["phase,code,medge,after_change_ps,before_change_ps,correct"]
    table += [f"{row['phase']},{row['code']},{row['edge']},{row['after_change_ps']:.2f},"
              f"{row['before_change_ps']:.2f},{int(row['correct'])}" for row in rows]
    (Path(folder) / "capture_sweep.csv").write_text("\n".join(table) + "\n")
    return sweep_summary(rows)


def code_list(text):
    codes = sorted({int(word) for word in text.split(",")})
    if not codes or codes[0] < 0 or codes[-1] >= DELAY_CODES:
        raise CaptureError(f"codes must lie in 0 to {DELAY_CODES - 1}: {text}")
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sweep", action="store_true", help="every phase select, code and edge on transistors")
    parser.add_argument("--phases", default="0,1,2,3", help="phase selects of the sweep")
    parser.add_argument("--codes", default=f"0-{DELAY_CODES - 1}", help="delay codes of the sweep, a list or a range")
    options = parser.parse_args(argv)
    folder = Path(lane.setting("SIGNOFF_DIR"))
    vdd = float(lane.setting("SIGNOFF_VDD"))
    if options.sweep:
        first, _, last = options.codes.partition("-")
        codes = list(range(int(first), int(last) + 1)) if last else code_list(options.codes)
        phases = code_list(options.phases)
        if phases[-1] >= PHASES:
            raise CaptureError(f"phase selects must lie in 0 to {PHASES - 1}: {options.phases}")
        result = run_sweep(folder, vdd, phases, code_list(",".join(map(str, codes))))
    else:
        result = capture_figures(folder, vdd)
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (LaneError, measure.MeasureError, ValueError) as error:
        print(f"monitor_capture: {error}", file=sys.stderr)
        sys.exit(1)
