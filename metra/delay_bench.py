"""Monitor clock bench: delay from the selected source phase's edge to the monitor sampler's clock, every phase select and code."""

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import bench_sources, measure

ROOT = Path(__file__).resolve().parent.parent
UI = 1 / 25.6e9
PERIOD = 4 * UI
CLOCK_EDGE = 10e-12
CLOCK_SOURCE_OHMS = 50
CODE_EDGE = 10e-12
CODE_SOURCE_OHMS = 1000
STEP = 1e-12
# With the kit's OSDI models ngspice takes no truncation-error steps, so the ceiling sets the accuracy: 2 ps
# keeps every code step within 0.08 ps of a 0.5 ps run (first 32 settings, typical and fast), 3 ps does not.
MAX_STEP = 2e-12
LEAD = 120e-12
DRAIN = 620e-12
# The fine lines settle to 5 % within 60 ps of the code source's step at slow and 36 ps at fast, and the edge
# reaches the fine cell 80 ps and 60 ps after it, so the allowances below only catch a schedule that slipped.
FINE_ADVANCE = 20e-12
FINE_SETTLE = 30e-12
SEGMENT_SETTLE = 60e-12
GUARD = 5e-12
PHASES = 4
FINE_CODES = 16
SEGMENT_CODES = 8
CODES = FINE_CODES * SEGMENT_CODES
TAPS = [f"xmon.tap{k}" for k in range(9)]
FINE_IN, FINE_OUT, SEGMENT_IN, SEGMENT_OUT = 0, 1, 1, 8
SAMPLER_CM = 0.5
SAMPLER_DIFF = 0.02
LEVELS = ["spice/sampler.sp", "spice/monitor_clock.sp"]


class DelayError(Exception):
    pass


@dataclass(frozen=True)
class Slot:
    time: float      # nominal start of the selected source's rising edge
    phase: int
    code: int
    measured: bool


def schedule(fine_codes=tuple(range(FINE_CODES))):
    """Slots in time order, and the instants where the segment bits, the fine bits and the phase select change.

    Each segment setting is one window. Inside it every phase select runs one warm-up cycle and then the sixteen
    fine codes, one 6.4 GHz cycle each. Only the fine cell sits between the phase select and the segments, so the
    fine bits and the phase can change between cycles; the segment bits change only once the last edge has left
    the segments. The warm-up gives each measured edge a previous cycle on the same phase, as in the lane.
    """
    slots, segment_changes, fine_changes, phase_changes = [], [], [], []
    time = 0.0
    for segment in range(SEGMENT_CODES):
        segment_changes.append((time, segment))
        time += LEAD
        for phase in range(PHASES):
            for index, fine in enumerate([fine_codes[0], *fine_codes]):
                fine_changes.append((time - FINE_ADVANCE, fine))
                phase_changes.append((time - PERIOD / 4, phase))
                slots.append(Slot(time, phase, FINE_CODES * segment + fine, index > 0))
                time += PERIOD
        time += DRAIN - PERIOD
    return slots, segment_changes, fine_changes, phase_changes, time + DRAIN


def bit_points(changes, bit, vdd):
    """PWL points of one code bit, with CODE_EDGE ramps starting at each change."""
    level = ((changes[0][1] >> bit) & 1) * vdd
    points = [(0.0, level)]
    for time, value in changes[1:]:
        target = ((value >> bit) & 1) * vdd
        if target != level:
            points += [(time, level), (time + CODE_EDGE, target)]
            level = target
    return points


def clock_points(slots, phase, vdd):
    """One clock pulse of half a period for each slot that selects this phase, low otherwise."""
    points = [(0.0, 0.0)]
    for slot in slots:
        if slot.phase == phase:
            start = slot.time - CLOCK_EDGE / 2
            points += [(start, 0.0), (start + CLOCK_EDGE, vdd), (start + PERIOD / 2, vdd),
                       (start + PERIOD / 2 + CLOCK_EDGE, 0.0)]
    return points


def deck(header, netlist, vdd, data_file, fine_codes=tuple(range(FINE_CODES))):
    slots, segment_changes, fine_changes, phase_changes, stop = schedule(fine_codes)
    lines = ["METRA monitor clock delay",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f'.include "{ROOT / "spice/params.spice"}"',
             *[f'.include "{ROOT / path}"' for path in LEVELS],
             "",
             "* SUPPLIES",
             "* The monitor clock has its own source, so its current is read alone.",
             "Vdd vdd 0 {vdd}",
             "Vmon vdd_monitor 0 {vdd}",
             "Vss vss 0 0",
             "",
             "* CLOCK PHASES THROUGH THEIR SOURCE RESISTANCE AND LANE BUFFERS",
             "* Clocks and codes are behavioural sources, since the corners of PWL sources are breakpoints that",
             "* would set the time step below the ceiling. Clocks, phase select and fine bits repeat every window."]
    names = ["ck0", "ck90", "ck180", "ck270"]
    window = segment_changes[1][0]
    for phase, name in enumerate(names):
        lines += [bench_sources.windowed(name, f"src_{name}", "0", clock_points(slots, phase, vdd), window,
                                         SEGMENT_CODES),
                  f"R{name} src_{name} in_{name} {CLOCK_SOURCE_OHMS}",
                  f"xbuf_{name} in_{name} ckb_{name} vdd vss clk_buf"]
    lines += ["", "* PHASE SELECT AND DELAY CODE"]
    for bit in range(2):
        lines += [bench_sources.windowed(f"mph{bit}", f"src_mph{bit}", "0", bit_points(phase_changes, bit, vdd),
                                         window, SEGMENT_CODES),
                  f"Rmph{bit} src_mph{bit} mph{bit} {CODE_SOURCE_OHMS}"]
    for bit in range(7):
        if bit < 4:
            source = bench_sources.windowed(f"mdly{bit}", f"src_mdly{bit}", "0", bit_points(fine_changes, bit, vdd),
                                            window, SEGMENT_CODES)
        else:
            source = bench_sources.timed(f"mdly{bit}", f"src_mdly{bit}", "0",
                                         bit_points(segment_changes, bit - 4, vdd))
        lines += [source, f"Rmdly{bit} src_mdly{bit} mdly{bit} {CODE_SOURCE_OHMS}"]
    codes = " ".join(f"mdly{bit}" for bit in range(7))
    lines += ["", "* DEVICE UNDER TEST",
              f"xmon {' '.join(f'ckb_{name}' for name in names)} mph0 mph1 {codes} ckd vdd_monitor vss monitor_clock",
              "", "* MONITOR SAMPLER: its own clock load, trims at code 0",
              f"Vinp inp_source 0 {SAMPLER_CM + SAMPLER_DIFF / 2}",
              f"Vinn inn_source 0 {SAMPLER_CM - SAMPLER_DIFF / 2}",
              "Rinp inp_source inp 100",
              "Rinn inn_source inn 100",
              "xsam inp inn ckd vss vss vss vss vss vss q qb vdd vss sampler_slice",
              "", ".control", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(saved_vectors())}",
              # Floors of 0.1 mV and 1 nA on the Newton test save 6 % of the iterations and move no delay
              # by more than 0.01 ps.
              "option method=trap reltol=2e-3 vntol=1e-4 abstol=1e-9 klu",
              f"tran {STEP} {stop:.6e} 0 {MAX_STEP}",
              f"wrdata {data_file} {' '.join(saved_vectors())}",
              ".endc", ".end", ""]
    return "\n".join(lines), slots, (segment_changes, fine_changes)


def saved_vectors():
    return [f"v(src_{name})" for name in ("ck0", "ck90", "ck180", "ck270")] + [f"v({tap})" for tap in TAPS] + \
           ["v(ckd)", "i(vmon)"]


# MEASUREMENT

def crossings(time, values, level, rising):
    """Times where values cross level in one direction, linearly interpolated."""
    above = values > level
    index = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def next_crossing(times, after, limit, what):
    index = np.searchsorted(times, after, side="right")
    if index == len(times) or times[index] > after + limit:
        raise DelayError(f"no {what} within {limit * 1e12:.0f} ps after {after * 1e12:.1f} ps")
    return times[index]


def track(wave, slots, vdd):
    """Delay of each slot and each stage's time, following the edge tap by tap.

    The cells invert, so tap k rises on the source's rising edge for even k. Each stage is under half a period,
    which keeps the edge of one cycle from being taken for the next.
    """
    level = vdd / 2
    time = wave["time"]
    sources = [crossings(time, wave[f"v(src_{name})"], level, True) for name in ("ck0", "ck90", "ck180", "ck270")]
    taps = [crossings(time, wave[f"v({tap})"], level, k % 2 == 0) for k, tap in enumerate(TAPS)]
    clock = crossings(time, wave["v(ckd)"], level, True)
    for name, edges in [("tap0", taps[0]), ("ckd", clock)]:
        if len(edges) != len(slots):
            raise DelayError(f"{name} has {len(edges)} rising edges for {len(slots)} clock cycles")
    stage_limit = PERIOD / 2
    result = []
    for slot in slots:
        start = next_crossing(sources[slot.phase], slot.time - CLOCK_EDGE, 2 * CLOCK_EDGE,
                              f"edge of source phase {slot.phase}")
        stages = [start]
        for k, edges in enumerate(taps):
            stages.append(next_crossing(edges, stages[-1], stage_limit if k else PERIOD, f"edge at {TAPS[k]}"))
        stages.append(next_crossing(clock, stages[-1], PERIOD, "edge at ckd"))
        result.append(stages)
    return np.array(result)


def check_codes_settled(slots, stages, segment_changes, fine_changes):
    """Every code bit must be settled while a measured edge crosses the cells that it switches."""
    problems = []
    times = np.array([slot.time for slot in slots])
    for change_time, _ in fine_changes:
        index = int(np.searchsorted(times, change_time))
        if index == len(slots):
            raise DelayError(f"a fine code change at {change_time * 1e12:.1f} ps comes after the last cycle")
        arrival = stages[index][1 + FINE_IN]
        if change_time + CODE_EDGE + FINE_SETTLE > arrival:
            problems.append(f"fine code at {change_time * 1e12:.0f} ps settles after the edge reaches the fine cell")
        if index and change_time < stages[index - 1][1 + FINE_OUT] + GUARD:
            problems.append(f"fine code at {change_time * 1e12:.0f} ps changes before the last edge leaves the fine cell")
    for change_time, _ in segment_changes[1:]:
        first = int(np.searchsorted(times, change_time))
        if first in (0, len(slots)):
            raise DelayError(f"a segment code change at {change_time * 1e12:.1f} ps is outside the cycles")
        last = first - 1
        if change_time + CODE_EDGE + SEGMENT_SETTLE > stages[first][1 + SEGMENT_IN]:
            problems.append(f"segment code at {change_time * 1e12:.0f} ps settles after the next edge arrives")
        if change_time < stages[last][1 + SEGMENT_OUT] + GUARD:
            problems.append(f"segment code at {change_time * 1e12:.0f} ps changes before the last edge leaves")
    if problems:
        raise DelayError(f"{len(problems)} code changes overlap a measured edge, first: {problems[0]}")


def delay_table(slots, stages):
    """Delays in ps, one row for each phase select and one column for each code."""
    table = np.full((PHASES, CODES), np.nan)
    for slot, times in zip(slots, stages):
        if slot.measured:
            if not np.isnan(table[slot.phase, slot.code]):
                raise DelayError(f"phase {slot.phase} code {slot.code} measured twice")
            table[slot.phase, slot.code] = (times[-1] - times[0]) * 1e12
    if np.isnan(table).any():
        missing = np.argwhere(np.isnan(table))[0]
        raise DelayError(f"no delay for phase {missing[0]} code {missing[1]}")
    return table


def figures(table):
    """Span, reversals and largest step over the phase selects, then each phase select's own figures."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[1] < 2 or not np.isfinite(table).all():
        raise DelayError(f"a delay table needs finite rows of two codes or more, got shape {table.shape}")
    steps = np.diff(table, axis=1)
    spans = table[:, -1] - table[:, 0]
    result = {"span_ps": float(spans.min()),
              "reversals": int((steps < 0).sum()),
              "max_step_ps": float(np.abs(steps).max())}
    for phase, row in enumerate(table):
        span = row[-1] - row[0]
        result[f"delay_min_ph{phase}_ps"] = float(row[0])
        result[f"span_ph{phase}_ps"] = float(span)
        result[f"codes_per_ui_ph{phase}"] = float((len(row) - 1) * UI * 1e12 / span) if span > 0 else 0.0
    return result


def edge_time_ps(time, values, vdd, after_times, window):
    """Largest 20-80 % rise time in ps, over the first rising edge after each of after_times."""
    low, high = crossings(time, values, 0.2 * vdd, True), crossings(time, values, 0.8 * vdd, True)
    worst = 0.0
    for after in after_times:
        start = next_crossing(low, after, window, "20 % crossing at ckd")
        worst = max(worst, next_crossing(high, start, window, "80 % crossing at ckd") - start)
    return worst * 1e12


def cell_range_ps(slots, stages):
    """Largest change of one cell's own delay over the measured codes, fine cell and segments."""
    measured = np.array([times for slot, times in zip(slots, stages) if slot.measured])
    cells = np.diff(measured[:, 1:1 + len(TAPS)], axis=1)
    return float((cells.max(axis=0) - cells.min(axis=0)).max() * 1e12)


# RUN

def setting(name):
    value = os.environ.get(name)
    if not value:
        raise DelayError(f"{name} is not set; run this through signoff")
    return value


def run_ngspice(folder, text, data):
    path, log = folder / "delay.sp", folder / "delay.log"
    path.write_text(text)
    data.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).split("\n")
           if re.search(r"^\s*(Error|ERROR|Fatal)|[Aa]borted|Timestep too small", line)]
    if done.returncode or bad:
        raise DelayError(f"ngspice failed: {(bad or [f'exit {done.returncode}'])[0].strip()}; see {log}")
    if not data.is_file():
        raise DelayError(f"ngspice wrote no {data.name}; see {log}")


def read_waveforms(path):
    try:
        return measure.read_wrdata(path, saved_vectors(), single_scale=True)
    except measure.MeasureError as error:
        raise DelayError(str(error)) from error


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    data = folder / "delay.data"
    text, slots, (segment_changes, fine_changes) = deck(setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"), vdd,
                                                       data.name)
    run_ngspice(folder, text, data)
    wave = read_waveforms(data)

    stages = track(wave, slots, vdd)
    check_codes_settled(slots, stages, segment_changes, fine_changes)
    result = figures(delay_table(slots, stages))
    measured = [times[-2] for slot, times in zip(slots, stages) if slot.measured]
    result["ckd_edge_ps"] = edge_time_ps(wave["time"], wave["v(ckd)"], vdd, measured, PERIOD / 2)
    result["max_cell_ps"] = cell_range_ps(slots, stages)
    time = wave["time"]
    span = (time >= slots[0].time) & (time <= slots[-1].time + PERIOD)
    result["supply_ua"] = float(-np.trapezoid(wave["i(vmon)"][span], time[span]) / (time[span][-1] - time[span][0]) * 1e6)
    result["settings"] = int(sum(slot.measured for slot in slots))
    result["time_points"] = int(time.size)
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except DelayError as error:
        print(f"delay: {error}", file=sys.stderr)
        sys.exit(1)
