"""Lane bench: PRBS7 photocurrent through the pad and trace into the transistor lane, bits compared after the demux."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import measure, prbs

ROOT = Path(__file__).resolve().parent.parent
UI = 1 / 25.6e9
PERIOD = 4 * UI
WORD_BITS = 16
AMPLITUDE = 100e-6
SENT_BITS = 192
TAIL_UI = 32
LEAD_UI = 4
EDGE = 0.25 * UI
CLOCK_EDGE = 10e-12
CLOCK_SOURCE_OHMS = 50
STEP = 0.5e-12
MAX_STEP = 1e-12
DRIFT_LIMIT_MV = 1.0
LANE_MISMATCH_SEED = 7101
REFERENCE = 50e-6
PRBS7_MEAN = 64 / 127

LEVELS = ["spice/metra_fe.sp", "spice/metra_amp.sp", "spice/sampler.sp", "spice/demux.sp", "spice/metra_lane.sp"]
PARTS = ["benches/parts/photodiode.sp", "benches/parts/trace.sp"]
# Slow loop states, as seen from the bench
LOOP_NODES = {"dcoc_p": "xlane.offp", "dcoc_n": "xlane.offn", "mean_current": "xlane.xfe.xdc.vctrl"}


class LaneError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise LaneError(f"{name} is not set; run this through signoff")
    return value


def lane_ports():
    trims = [f"t{k}_{bit}" for k in range(4) for bit in range(6)]
    return ["iin", "iref", "ck0", "ck90", "ck180", "ck270", *trims, "agc0", "agc1", "agc2", "agc3", "cal",
            *[f"d{n}" for n in range(WORD_BITS)], "ck1g6", "vdd", "vss"]


def photocurrent(bits, start):
    """PWL points: the PRBS7 mean (64 ones in 127 bits) until start, then the bits with linear edges of EDGE."""
    mean = AMPLITUDE * PRBS7_MEAN
    points = [(0.0, mean), (start - EDGE, mean)]
    level = mean
    for index, bit in enumerate(bits):
        edge = start + index * UI
        target = AMPLITUDE * bit
        if target != level:
            points += [(edge - EDGE / 2, level), (edge + EDGE / 2, target)]
            level = target
    return points


def pulse_current(start):
    return [(0.0, 0.0), (start - EDGE / 2, 0.0), (start + EDGE / 2, AMPLITUDE),
            (start + UI - EDGE / 2, AMPLITUDE), (start + UI + EDGE / 2, 0.0)]


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in points)


def deck(title, current, clock_delays, stop, saves, data_file):
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    lines = [title,
             # Before the header, so this fixed draw wins over the header's default seed.
             f".option seed={LANE_MISMATCH_SEED}",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f'.include "{ROOT / "spice/params.spice"}"',
             *[f'.include "{ROOT / path}"' for path in LEVELS + PARTS],
             "",
             "* SUPPLY AND REFERENCE",
             "Vdd vdd 0 {vdd}",
             "Vss vss 0 0",
             f"Iref vdd iref {REFERENCE}",
             "Rref vdd iref 1meg",
             "",
             "* PHOTODIODE, PAD AND TRACE",
             "xpd pd 0 photodiode",
             f"Ipd pd 0 PWL({pwl(current)})",
             "xtrace pd iin 0 trace",
             "",
             "* CLOCK PHASES"]
    for phase, delay in zip((0, 90, 180, 270), clock_delays):
        lines += [f"Vck{phase} cks{phase} 0 PULSE(0 {{vdd}} {delay:.6e} {CLOCK_EDGE} {CLOCK_EDGE} "
                  f"{PERIOD / 2 - CLOCK_EDGE:.6e} {PERIOD:.6e})",
                  f"Rck{phase} cks{phase} ck{phase} {CLOCK_SOURCE_OHMS}"]
    ports = " ".join(lane_ports())
    ports = re.sub(r"\b(t\d_\d|agc\d|cal)\b", "vss", ports)
    lines += ["", "* LANE: trims and AGC at code 0, cal low", f"xlane {ports} metra_lane", "",
              ".control", "set wr_singlescale", "set wr_vecnames",
              f"save {' '.join(saves)}",
              # Gear integration with a 1 ps step ceiling runs the flop-heavy demux about twice as fast as
              # the trapezoidal default. A 2 ps ceiling stalled once on a clock edge.
              "option method=gear",
              f"tran {STEP} {stop} 0 {MAX_STEP}",
              f"wrdata {data_file} {' '.join(saves)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def run(folder, name, text, expected):
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(text)
    expected.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    bad = [line for line in (done.stdout + done.stderr).split("\n")
           if re.search(r"^\s*(Error|ERROR|Fatal)|[Aa]borted|Timestep too small", line)]
    if done.returncode or bad:
        raise LaneError(f"ngspice failed on {path.name}: {(bad or [f'exit {done.returncode}'])[0].strip()}; see {log}")
    if not expected.is_file():
        raise LaneError(f"ngspice wrote no {expected.name}; see {log}")


def first_crossing(time, value, level, after, rising=True):
    above = value > level
    edges = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    edges = edges[time[edges] >= after]
    if not len(edges):
        raise LaneError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {after * 1e12:.1f} ps")
    i = edges[0]
    return time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i])


def pulse_centre(time, vdiff, after):
    """Midpoint of the half-height crossings of a pulse response, which a saturated, flat-topped pulse keeps at
    its eye centre where its peak does not."""
    baseline = float(np.median(vdiff[time < after]))
    height = float(np.max(vdiff[time >= after])) - baseline
    if height <= 0.01:
        raise LaneError(f"the pulse response at the sampler input peaks at only {height * 1e3:.1f} mV")
    level = baseline + height / 2
    rise = first_crossing(time, vdiff, level, after)
    fall = first_crossing(time, vdiff, level, rise, rising=False)
    return (rise + fall) / 2


def place_clocks(folder, vdd):
    """Sampling phase from the lane's own pulse response, and the clock's delay from the source's edge through
    its source resistance and buffer to the sampler."""
    start = 10 * UI
    probe = folder / "pulse.data"
    saves = ["v(xlane.sp)", "v(xlane.sn)", "v(xlane.ckb0)"]
    run(folder, "pulse", deck("METRA lane pulse response", pulse_current(start), (0.0, UI, 2 * UI, 3 * UI),
                              start + 16 * UI, saves, probe), probe)
    wave = measure.read_wrdata(probe, saves)
    time = wave["time"]
    latency = pulse_centre(time, wave["v(xlane.sp)"] - wave["v(xlane.sn)"], start) - (start + UI / 2)
    # The second edge, clear of the start of the run; the source's ramp is centred CLOCK_EDGE/2 after its delay.
    clock_delay = first_crossing(time, wave["v(xlane.ckb0)"], vdd / 2, PERIOD / 2) - PERIOD
    return latency, clock_delay


def pattern(first_bit):
    """SENT_BITS of PRBS7, from the first place in the sequence where the bit is first_bit."""
    if first_bit not in (0, 1):
        raise LaneError(f"the pattern can start on 0 or 1, not {first_bit}")
    lead = int(np.argmax(prbs.prbs7(127) == first_bit))
    return prbs.prbs7(SENT_BITS + lead)[lead:]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--first-bit", type=int, default=0, help="start the pattern on this bit (R3 runs both)")
    args = parser.parse_args(argv)
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))

    latency, clock_delay = place_clocks(folder, vdd)

    # PRBS7 RUN
    bits = pattern(args.first_bit)
    start = LEAD_UI * UI
    stop = start + (SENT_BITS + TAIL_UI) * UI
    # SA k samples bit 4n+k at the centre of its eye at the sampler input.
    delays = []
    for k in range(4):
        edge = start + (k + 0.5) * UI + latency - clock_delay
        delays.append(edge % PERIOD)
    loops = [f"v({node})" for node in LOOP_NODES.values()]
    digital = [f"v(d{n})" for n in range(WORD_BITS)] + ["v(ck1g6)"]
    saves = ["v(xlane.sp)", "v(xlane.sn)", "i(vdd)", *digital, *loops]
    data = folder / "lane.data"
    run(folder, "lane", deck("METRA lane PRBS7", photocurrent(bits, start), delays, stop, saves, data), data)
    wave = measure.read_wrdata(data, saves)
    time = wave["time"]

    # SLOW LOOPS
    # Drift is read over the whole sent pattern, which holds the compared bits, and before the bits are
    # compared, so a run whose loops did not start settled is refused for that reason.
    drifts = {name: measure.drift_mv(time, wave[f"v({node})"], start, start + SENT_BITS * UI, 16, UI)
              for name, node in LOOP_NODES.items()}
    for name, value in drifts.items():
        print(f"drift_{name}_mv = {value:.3f}")
    worst = max(drifts, key=lambda name: abs(drifts[name]))
    if abs(drifts[worst]) > DRIFT_LIMIT_MV:
        raise LaneError(f"the {worst} loop drifted {drifts[worst]:.3f} mV over the sent bits, more than "
                        f"{DRIFT_LIMIT_MV} mV, so the loops did not start settled")

    # WORDS AFTER THE DEMUX
    loads = []
    after = 0.0
    while True:
        try:
            edge = first_crossing(time, wave["v(ck1g6)"], vdd / 2, after)
        except LaneError:
            break
        loads.append(edge)
        after = edge + PERIOD
    words = []
    for edge in loads:
        when = edge + 2 * PERIOD
        if when > time[-1]:
            break
        levels = [np.interp(when, time, wave[f"v(d{n})"]) > vdd / 2 for n in range(WORD_BITS)]
        words.append(sum(int(level) << n for n, level in enumerate(levels)))
    result = measure.compare_bits(bits, words, word_bits=WORD_BITS, min_bits=127)

    # EYE AND ENERGY OVER THE COMPARED BITS
    first = result["first_bit"]
    compared_start = start + first * UI
    compared_stop = compared_start + result["compared"] * UI
    vdiff = wave["v(xlane.sp)"] - wave["v(xlane.sn)"]
    window = bits[first:first + result["compared"]]
    eye = measure.eye(time, vdiff, UI, compared_start + UI / 2 + latency, window)
    # The reference source hangs on vdd, so the supply current holds it too.
    current = -wave["i(vdd)"]
    energy = measure.energy_pj_per_bit(time, [(vdd, current)], compared_start, compared_stop, result["compared"])

    print(f"latency_ps = {latency * 1e12:.2f}")
    print(f"clock_delay_ps = {clock_delay * 1e12:.2f}")
    print(f"bit_errors = {result['errors']}")
    print(f"bits_compared = {result['compared']}")
    print(f"eye_height_mv = {eye['height_mv']:.2f}")
    print(f"eye_width_ui = {eye['width_ui']:.3f}")
    print(f"energy_pj_per_bit = {energy:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, measure.MeasureError) as error:
        print(f"lane: {error}", file=sys.stderr)
        sys.exit(1)
