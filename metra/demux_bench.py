import os
import re
import sys
from pathlib import Path

import numpy as np

from . import bench_sources, lane, measure, prbs

ROOT = Path(__file__).resolve().parent.parent
DEMUX = ROOT / "spice/demux.sp"
LEVELS = ["spice/params.spice", "spice/sampler.sp", "spice/demux.sp"]

UI = 1 / 25.6e9
PERIOD = 4 * UI
WORD_PERIOD = 4 * PERIOD
WORD_BITS = 16
PHASES = (0, 90, 180, 270)

# STIMULUS
# ck0 leaves its source at CLOCK_DELAY, and each bit is centred on its sampler's clock edge, taken as
# 20 ps behind the source's 50 % point. The bench buffer takes about 34 ps at slow, so there the
# samplers decide late in each bit and some 5 mV decisions differ from the sent bits (word_errors_weak).
CLOCK_DELAY = 100e-12
CLOCK_EDGE = 10e-12
CLOCK_SOURCE_OHMS = 50
FIRST_BIT_CENTRE = CLOCK_DELAY + CLOCK_EDGE / 2 + 20e-12
DATA_EDGE = 10e-12
DATA_SOURCE_OHMS = 100
COMMON_MODE = 0.5
CASES = {"weak": 0.005, "strong": 0.150}
# The stream starts on the last bit of the PRBS7 period, the one before the run of six zeros.
STREAM_OFFSET = 126
WORD_LOAD = "1f"
CLOCK_LOAD = "2f"

# RUN AND MEASUREMENT
STEP = 0.5e-12
# Against a 1 ps ceiling, 1.5 ps moved the setup and hold slacks by at most 0.08 ps at typical and slow,
# for a quarter fewer time points.
MAX_STEP = 1.5e-12
STOP = 4150e-12
WINDOW = (1600e-12, 4100e-12)
# Setup and hold of the flop itself at typical, from a 10 % clock-to-q push-out sweep of each data
# polarity with the flop clocked by a clk_buf carrying 6 fF; they cover the divider's flops too.
FLOP_SETUP = 7.5e-12
FLOP_HOLD = 6e-12
# The divider's two flops sit inside clk_div4 and take the falling edge of lck0.
DIVIDER_FLOPS = {"divider_a": ("xdivider.bd4", "lck0", False), "divider_b": ("xdivider.ad4", "lck0", False)}
CLOCK_PERIODS = {"ck1g6": WORD_PERIOD}


class BenchError(Exception):
    pass


# WAVEFORM TIMING

def crossings(time, values, level, direction=0):
    """Times where values cross level, linearly interpolated: direction 1 rising, -1 falling, 0 both."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise measure.MeasureError(f"crossings: {values.size} values for {time.size} time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))) or np.any(np.diff(time) <= 0):
        raise measure.MeasureError("crossings: time must increase and every value be finite")
    above = values > level
    index = np.flatnonzero(above[1:] != above[:-1])
    if direction > 0:
        index = index[above[index + 1]]
    elif direction < 0:
        index = index[~above[index + 1]]
    start, stop = values[index], values[index + 1]
    return time[index] + (level - start) * (time[index + 1] - time[index]) / (stop - start)


def since_edge(changes, edges):
    """For each change, the time since the last clock edge before it."""
    changes, edges = _timed(changes, edges)
    before = np.searchsorted(edges, changes, side="right") - 1
    if before.min() < 0:
        raise measure.MeasureError(f"a data change at {changes[before < 0][0] * 1e12:.1f} ps has no clock edge "
                                   "before it")
    return changes - edges[before]


def until_edge(changes, edges):
    """For each change, the time to the first clock edge after it."""
    changes, edges = _timed(changes, edges)
    after = np.searchsorted(edges, changes, side="right")
    if after.max() == edges.size:
        raise measure.MeasureError(f"a data change at {changes[after == edges.size][0] * 1e12:.1f} ps has no "
                                   "clock edge after it")
    return edges[after] - changes


def _timed(changes, edges):
    changes = np.asarray(changes, dtype=float)
    if changes.size == 0:
        raise measure.MeasureError("no data change to time")
    if np.size(edges) == 0:
        raise measure.MeasureError("no clock edge")
    return changes, np.sort(np.asarray(edges, dtype=float))


def flop_slack(changes, edges, setup, hold):
    """Smallest setup and hold slack, in seconds, of a flop whose data changes at changes."""
    return float(until_edge(changes, edges).min() - setup), float(since_edge(changes, edges).min() - hold)


def worst(slacks):
    """Name and value of the smallest setup slack and of the smallest hold slack in {name: (setup, hold)}."""
    if not slacks:
        raise measure.MeasureError("no flops to judge")
    setup = min(slacks, key=lambda name: slacks[name][0])
    hold = min(slacks, key=lambda name: slacks[name][1])
    return setup, slacks[setup][0], hold, slacks[hold][1]


def in_window(times, window=WINDOW):
    times = np.asarray(times)
    return times[(times > window[0]) & (times < window[1])]


# DEMUX LEVEL

def demux_flops(text):
    """Ports of the demux subcircuit, and its flops as {name: (data net, clock net, rising edge)}."""
    ports = None
    flops = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == "demux":
            ports = words[2:]
        elif words[0][0] in "xX" and words[-1] == "dff":
            if len(words) != 7:
                raise BenchError(f"a dff instance needs five nodes: {line}")
            flops[words[0][1:].lower()] = (words[1], words[2], True)
    if ports is None:
        raise BenchError("no demux subcircuit")
    if not flops:
        raise BenchError("the demux has no dff instances")
    return ports, flops


def net(case, name, ports):
    return f"{name}_{case}" if name in ports else f"xdemux_{case}.{name}"


def stage(name):
    return re.match(r"[a-z]+", name)[0]


# DECK

def bit_stream(count):
    return prbs.prbs7(STREAM_OFFSET + count)[STREAM_OFFSET:]


def data_points(bits, amplitude):
    """PWL points of the positive input less COMMON_MODE; the line rests at a zero before the first bit."""
    level = 0
    points = [(0.0, level)]
    for index, bit in enumerate(bits):
        if bit != level:
            boundary = FIRST_BIT_CENTRE + (index - 0.5) * UI
            points += [(boundary - DATA_EDGE / 2, level), (boundary + DATA_EDGE / 2, bit)]
            level = bit
    return [(time, (bit - 0.5) * amplitude) for time, bit in points]


def levels(points, sign):
    return [(time, round(COMMON_MODE + sign * value, 6)) for time, value in points]


def deck(header, netlist, bits, ports, saves, data_file):
    lines = ["METRA demux timing behind four sampler slices",
             f'.include "{header}"',
             f'.include "{netlist}"',
             *[f'.include "{ROOT / path}"' for path in LEVELS],
             "",
             "* Mismatch is off, so 5 mV is 5 mV about every sampler's trip point.",
             ".param mm=0",
             "",
             "* SUPPLIES",
             "* The clock buffers and samplers have their own supply, so Vdd reads the demux alone.",
             "Vdd vdd 0 {vdd}",
             "Vdd_lane vdd_lane 0 {vdd}",
             "",
             "* BENCH PHASES"]
    for phase in PHASES:
        delay = CLOCK_DELAY + phase / 360 * PERIOD
        lines.append(bench_sources.pulse(f"phase{phase}", f"source{phase}", "0", delay, CLOCK_EDGE,
                                         PERIOD / 2 - CLOCK_EDGE, PERIOD, scale="{vdd}"))
    for case, amplitude in CASES.items():
        points = data_points(bits, amplitude)
        lines += ["", f"* {case.upper()} INPUT, {amplitude * 1e3:g} MV",
                  bench_sources.timed(f"inp_{case}", f"inp_{case}_source", "0", levels(points, 1)),
                  bench_sources.timed(f"inn_{case}", f"inn_{case}_source", "0", levels(points, -1)),
                  f"Rinp_{case} inp_{case}_source inp_{case} {DATA_SOURCE_OHMS}",
                  f"Rinn_{case} inn_{case}_source inn_{case} {DATA_SOURCE_OHMS}"]
        for k, phase in enumerate(PHASES):
            buffer = f"xbuffer{phase}_{case}"
            lines += [f"Rphase{phase}_{case} source{phase} clock_in{phase}_{case} {CLOCK_SOURCE_OHMS}",
                      f"{buffer} clock_in{phase}_{case} ck{phase}_{case} vdd_lane 0 clk_buf",
                      f".nodeset v({buffer}.x1)=0.7 v(ck{phase}_{case})=0",
                      f"xsampler{k}_{case} inp_{case} inn_{case} ck{phase}_{case} 0 0 0 0 0 0 q{k}_{case} "
                      f"qb{k}_{case} vdd_lane 0 sampler_slice"]
        pins = ["vdd" if port == "vdd" else "0" if port == "vss" else f"{port}_{case}" for port in ports]
        lines += [f"xdemux_{case} {' '.join(pins)} demux",
                  "* logic inputs: one flop D on each bit and a small clock tree on ck1g6",
                  *[f"Cword{n}_{case} d{n}_{case} 0 {WORD_LOAD}" for n in range(WORD_BITS)],
                  f"Cword_clock_{case} ck1g6_{case} 0 {CLOCK_LOAD}",
                  f".ic v(xdemux_{case}.xdivider.a)=0 v(xdemux_{case}.xdivider.b)=0"]
    lines += ["",
              ".control",
              "set wr_singlescale",
              "set wr_vecnames",
              f"save {' '.join(saves)}",
              # A 2 ps step ceiling stopped at the first clock edge (timestep too small), with trap or gear.
              "option method=gear klu",
              f"tran {STEP} {STOP} 0 {MAX_STEP}",
              f"wrdata {data_file} {' '.join(saves)}",
              ".endc",
              ".end",
              ""]
    return "\n".join(lines)


def run(folder, text, expected):
    """Runs the deck, and returns how many times the operating point needed gmin or source stepping."""
    try:
        output = lane.run(folder, "demux", text, [expected])
    except lane.LaneError as error:
        raise BenchError(str(error)) from error
    return len(re.findall(r"(?im)^\s*Note: Starting (?:dynamic |true )?(?:gmin|source) stepping", output))


def read_run(path, saves):
    wave = measure.read_wrdata(path, saves)
    if wave["time"][-1] < STOP * (1 - 1e-6):
        raise BenchError(f"{path}: the run ends at {wave['time'][-1] * 1e12:.1f} ps, short of {STOP * 1e12:.0f} ps")
    return wave


# MEASUREMENT

def saved_vectors(ports, flops):
    clocks = {clock for _, clock, _ in flops.values()}
    names = ({data for data, _, _ in flops.values()} | clocks | {f"d{n}" for n in range(WORD_BITS)}
             | {f"q{k}" for k in range(len(PHASES))} | {f"lck{phase}" for phase in PHASES} | {"ck1g6"})
    saves = ["i(vdd)"]
    for case in CASES:
        saves += [f"v({net(case, name, ports)})" for name in sorted(names)]
        saves += [f"v(ck{phase}_{case})" for phase in PHASES]
    return saves


def flop_slacks(wave, case, ports, flops, vdd):
    """{flop: (setup slack, hold slack)} in seconds, over the data changes inside WINDOW."""
    time = wave["time"]
    half = vdd / 2
    slacks = {}
    for name, (data, clock, rising) in flops.items():
        edges = crossings(time, wave[f"v({net(case, clock, ports)})"], half, 1 if rising else -1)
        if edges.size < 2:
            raise BenchError(f"flop {name}, {case} input: clock {clock} has {edges.size} edges")
        # The clocks are periodic, so the edge after the end of the run is taken one period after the last.
        edges = np.append(edges, edges[-1] + CLOCK_PERIODS.get(clock, PERIOD))
        changes = in_window(crossings(time, wave[f"v({net(case, data, ports)})"], half))
        try:
            slacks[name] = flop_slack(changes, edges, FLOP_SETUP, FLOP_HOLD)
        except measure.MeasureError as error:
            raise BenchError(f"flop {name}, {case} input: {error}") from None
    return slacks


def sampler_delays(wave, case, ports, vdd):
    """Each sampler output change after the clock edge at its own sampler, in seconds."""
    time = wave["time"]
    delays = []
    for k, phase in enumerate(PHASES):
        edges = crossings(time, wave[f"v(ck{phase}_{case})"], vdd / 2, 1)
        changes = in_window(crossings(time, wave[f"v({net(case, f'q{k}', ports)})"], vdd / 2))
        delays += list(since_edge(changes, edges))
    return delays


def clock_to_output(wave, case, ports, vdd):
    """Smallest delay from a rising ck1g6 edge to a change of any word output, in seconds."""
    time = wave["time"]
    edges = crossings(time, wave[f"v({net(case, 'ck1g6', ports)})"], vdd / 2, 1)
    changes = np.concatenate([in_window(crossings(time, wave[f"v({net(case, f'd{n}', ports)})"], vdd / 2))
                              for n in range(WORD_BITS)])
    return float(since_edge(changes, edges).min())


def edge_time(time, values, vdd):
    """20 to 80 % time of the last rising edge."""
    return crossings(time, values, 0.8 * vdd, 1)[-1] - crossings(time, values, 0.2 * vdd, 1)[-1]


def words(wave, case, ports, vdd):
    """Words read half a word period after each load edge inside WINDOW, bit n from d<n>."""
    time = wave["time"]
    loads = crossings(time, wave[f"v({net(case, 'ck1g6', ports)})"], vdd / 2, 1)
    result = []
    for when in in_window(loads + WORD_PERIOD / 2):
        states = [np.interp(when, time, wave[f"v({net(case, f'd{n}', ports)})"]) > vdd / 2
                  for n in range(WORD_BITS)]
        result.append(sum(int(state) << n for n, state in enumerate(states)))
    return result


def word_errors(sent, received):
    """Fewest bit errors of the received words against the sent bits at any offset that holds them all."""
    stream = np.array([(word >> n) & 1 for word in received for n in range(WORD_BITS)], dtype=np.uint8)
    sent = np.asarray(sent, dtype=np.uint8)
    if stream.size == 0:
        raise measure.MeasureError("no words to compare")
    if stream.size > sent.size:
        raise measure.MeasureError(f"{stream.size} received bits against {sent.size} sent")
    return min(int(np.count_nonzero(stream != sent[offset:offset + stream.size]))
               for offset in range(sent.size - stream.size + 1))


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    ports, flops = demux_flops(DEMUX.read_text())
    if clash := set(flops) & set(DIVIDER_FLOPS):
        raise BenchError(f"demux flops named like the divider's: {sorted(clash)}")
    flops.update(DIVIDER_FLOPS)

    saves = saved_vectors(ports, flops)
    bits = bit_stream(int(np.ceil((STOP - FIRST_BIT_CENTRE) / UI)) + 1)
    data = folder / "demux.data"
    stepping = run(folder, deck(setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"), bits, ports, saves, data),
                   data)
    wave = read_run(data, saves)
    report(wave, ports, flops, bits, vdd, folder)
    print(f"op_stepping = {stepping}")
    print(f"time_points = {wave['time'].size}")


def report(wave, ports, flops, bits, vdd, folder):
    time = wave["time"]

    slacks = {}
    delays = []
    edges = []
    outputs = []
    table = ["flop,case,setup_ps,hold_ps"]
    for case in CASES:
        for name, (setup, hold) in flop_slacks(wave, case, ports, flops, vdd).items():
            slacks[(name, case)] = (setup, hold)
            table.append(f"{name},{case},{setup * 1e12:.2f},{hold * 1e12:.2f}")
        delays += sampler_delays(wave, case, ports, vdd)
        outputs.append(clock_to_output(wave, case, ports, vdd))
        edges += [edge_time(time, wave[f"v(ck{phase}_{case})"], vdd) for phase in PHASES]
        edges += [edge_time(time, wave[f"v({net(case, f'lck{phase}', ports)})"], vdd) for phase in PHASES]
        received = words(wave, case, ports, vdd)
        print(f"words_compared_{case} = {len(received)}")
        print(f"word_errors_{case} = {word_errors(bits, received)}")
    (folder / "slack.csv").write_text("\n".join(table) + "\n")

    for group in sorted({stage(name) for name, _ in slacks}):
        _, setup, _, hold = worst({key: value for key, value in slacks.items() if stage(key[0]) == group})
        print(f"setup_{group}_ps = {setup * 1e12:.2f}")
        print(f"hold_{group}_ps = {hold * 1e12:.2f}")
    setup_flop, setup, hold_flop, hold = worst(slacks)
    print(f"setup_slack_ps = {setup * 1e12:.2f}")
    print(f"hold_slack_ps = {hold * 1e12:.2f}")
    print(f"sr_delay_min_ps = {min(delays) * 1e12:.2f}")
    print(f"sr_delay_max_ps = {max(delays) * 1e12:.2f}")
    print(f"ck1g6_to_word_min_ps = {min(outputs) * 1e12:.2f}")
    print(f"clock_edge_max_ps = {max(edges) * 1e12:.2f}")
    current = -np.interp(np.linspace(2e-9, 4e-9, 2001), time, wave["i(vdd)"]).mean()
    print(f"demux_power_uw = {current * vdd * 1e6 / len(CASES):.2f}")
    print(f"demux: worst setup at {' '.join(setup_flop)}, worst hold at {' '.join(hold_flop)}", file=sys.stderr)


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this through signoff")
    return value


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"demux: {error}", file=sys.stderr)
        sys.exit(1)
