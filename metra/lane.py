"""The transistor lane: PRBS7 photocurrent through the pad and trace, bits compared after the demux."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from . import measure, monitor_nodes, prbs

ROOT = Path(__file__).resolve().parent.parent
UI = 1 / 25.6e9
PERIOD = 4 * UI
WORD_BITS = 16
AMPLITUDE = 100e-6
SENT_BITS = 160
TAIL_UI = 32
MIN_COMPARED_BITS = 144  # nine whole words
LEAD_UI = 4
EDGE = 0.25 * UI
CLOCK_EDGE = 10e-12
CLOCK_SOURCE_OHMS = 50
STEP = 0.5e-12
MAX_STEP = 1e-12
DRIFT_LIMIT_MV = 1.0
LANE_MISMATCH_SEED = 7101
SEED_FILE = "lane_seed.sp"
REFERENCE = 50e-6
PRBS7_MEAN = 64 / 127

LEVELS = ["spice/metra_fe.sp", "spice/metra_amp.sp", "spice/sampler.sp", "spice/demux.sp", "spice/monitor_clock.sp",
          "spice/monitor_slice.sp", "spice/monitor_capture.sp", "spice/metra_lane.sp"]
PARTS = ["benches/parts/photodiode.sp", "benches/parts/trace.sp"]
LANE_LEVEL = ROOT / "spice/metra_lane.sp"
# Slow loop states, as seen from the bench
LOOP_NODES = {"dcoc_p": "xlane.offp", "dcoc_n": "xlane.offn", "mean_current": "xlane.xfe.xdc.vctrl"}
# SA0's clock, StrongARM and SR outputs and its path through the demux to d0, saved for the plots
SLICE_NODES = ["xlane.ckb0", "xlane.xsa0.outp", "xlane.xsa0.outn", "xlane.q0", "xlane.qb0", "xlane.xdmx.r0",
               "xlane.xdmx.t0", "xlane.xdmx.g0_0", "xlane.xdmx.g0_3", "d0"]
# Lane control inputs that the bench ties low: trims, AGC, cal and the monitor's codes
TIED_LOW = re.compile(r"^(t\d_\d|agc\d|cal|thr\d+|mtrim\d|mph\d|mdly\d|medge|dsel\d)$")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# OPERATING POINT METHODS
# ngspice 45 tries them in this order and prints a start, a failure or a completion for each but the first.
OP_METHODS = {0: "plain Newton", 1: "dynamic gmin stepping", 2: "true gmin stepping", 3: "source stepping",
              4: "transient operating point"}
OP_STARTS = {"Starting dynamic gmin stepping": 1, "Starting true gmin stepping": 2, "Starting spice3 gmin stepping": 2,
             "Starting source stepping": 3, "Transient op started": 4}
OP_COMPLETIONS = {"Dynamic gmin stepping completed": 1, "True gmin stepping completed": 2,
                  "spice3 gmin stepping completed": 2, "Source stepping completed": 3,
                  "Transient op finished successfully": 4}
OP_FAILURES = {"Dynamic gmin stepping failed": 1, "True gmin stepping failed": 2, "spice3 gmin stepping failed": 2,
               "source stepping failed": 3}


class LaneError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise LaneError(f"{name} is not set; run this through signoff")
    return value


def lane_ports(level=LANE_LEVEL):
    """Ports of metra_lane, in order, from its level file."""
    text = Path(level).read_text()
    found = re.search(r"(?ms)^\.subckt\s+metra_lane\s+(.*?)\n(?!\+)", text)
    if not found:
        raise LaneError(f"{level} holds no .subckt metra_lane")
    return found[1].replace("\n+", " ").split()


# Lane codes and their ports, least significant bit first
CODE_PORTS = {
    **{f"t{k}": [f"t{k}_{bit}" for bit in range(6)] for k in range(4)},
    "mtrim": [f"mtrim{bit}" for bit in range(6)],
    "thr": [f"thr{bit}" for bit in range(8)],
    "mph": ["mph0", "mph1"],
    "mdly": [f"mdly{bit}" for bit in range(7)],
    "medge": ["medge"],
    "agc": [f"agc{bit}" for bit in range(4)],
    "dsel": ["dsel0", "dsel1"],
    "cal": ["cal"],
}
TRIM_CODES = ("t0", "t1", "t2", "t3", "mtrim")
# The monitor's zero threshold; every other code is 0 unless set
DEFAULT_CODES = {"thr": 128}


def code_bits(codes):
    """Port name to bit for each code; a trim may be negative (two's complement)."""
    bits = {}
    for name, value in {**DEFAULT_CODES, **codes}.items():
        if name not in CODE_PORTS:
            raise LaneError(f"no lane code is named {name}")
        width = len(CODE_PORTS[name])
        low, high = (-(1 << (width - 1)), (1 << (width - 1)) - 1) if name in TRIM_CODES else (0, (1 << width) - 1)
        if not (isinstance(value, (int, np.integer)) and low <= value <= high):
            raise LaneError(f"code {name} = {value} is outside {low} to {high}")
        unsigned = int(value) % (1 << width)
        bits.update({port: (unsigned >> bit) & 1 for bit, port in enumerate(CODE_PORTS[name])})
    return bits


def lane_call(held=(), codes=None):
    """The lane instance. Control inputs are tied to vdd or vss by their codes (0 unless set), except those
    in held, which keep their own nodes."""
    bits = code_bits(codes or {})
    nodes = []
    for port in lane_ports():
        if port in held or not TIED_LOW.match(port):
            nodes.append(port)
        else:
            nodes.append("vdd" if bits.get(port, 0) else "vss")
    return f"xlane {' '.join(nodes)} metra_lane"


def trim_nodesets(codes):
    """Nodesets at 0 V on the trim plates that a set bit pulls low; the slices' own start them high."""
    lines = []
    for code, slice_name in [("t0", "xsa0"), ("t1", "xsa1"), ("t2", "xsa2"), ("t3", "xsa3")]:
        value = int(codes.get(code, 0)) % 64
        plates = [f"platep{bit}" for bit in range(5) if (value >> bit) & 1]
        plates += [f"platen{bit}" for bit in range(6)] if value >> 5 else []
        lines += [f".nodeset v(xlane.{slice_name}.xtrim.{plate})=0" for plate in plates]
    return lines


def monitor_nodesets(codes):
    """Nodesets of the monitor slice's DAC legs, ladder and trim plates, and of the capture's edge select,
    where the codes move them from their levels' own starting points."""
    merged = {**DEFAULT_CODES, **codes}
    try:
        return [*monitor_nodes.monitor_slice_nodesets("xlane.xmsa", merged["thr"], merged.get("mtrim", 0)),
                *monitor_nodes.capture_edge_nodesets("xlane.xmcap", merged.get("medge", 0))]
    except monitor_nodes.NodesetError as error:
        raise LaneError(str(error)) from None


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


def pwl(points):
    return " ".join(f"{time:.6e} {value:.6e}" for time, value in points)


def table(points, per_line=6):
    """Points as the pairs of a B-source pwl() call, a few to a continuation line."""
    pairs = [f"{time:.6e},{value:.6e}" for time, value in points]
    return ",\n+ ".join(", ".join(pairs[start:start + per_line]) for start in range(0, len(pairs), per_line))


def parameters():
    """The levels' parameters, then the TIA's wire-load factor when a row sets it with at.

    params.spice sets tia_wire to 2 after the header, and ngspice keeps the last value, so the
    header's own line would be overridden."""
    lines = [f'.include "{ROOT / "spice/params.spice"}"']
    wire = os.environ.get("SIGNOFF_TIA_WIRE")
    if wire is not None:
        try:
            factor = float(wire)
        except ValueError:
            raise LaneError(f"SIGNOFF_TIA_WIRE is not a number: {wire!r}") from None
        if factor <= 0:
            raise LaneError(f"SIGNOFF_TIA_WIRE must be positive, not {factor}")
        lines.append(f".param tia_wire={factor:g}")
    return lines


def seed_include():
    """The run's operating-point seed (metra.lane_seed), once written in its folder."""
    folder = os.environ.get("SIGNOFF_DIR")
    path = Path(folder) / SEED_FILE if folder else None
    return [f'.include "{path}"'] if path and path.is_file() else []


def prelude(title):
    """Title, the lane's mismatch draw, models, cells and levels, supply and reference."""
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    return [title,
            # Before the header, so this fixed draw wins over the header's default seed.
            f".option seed={LANE_MISMATCH_SEED}",
            # With the detector in the front end, dynamic gmin stepping failed at one corner or another
            # under the default tolerances, and true gmin stepping ran for more than 6 CPU minutes; these
            # converge at every corner in about a minute. 10 uV and 10 pA sit far below the lane's signals.
            ".option vntol=1e-5 abstol=1e-11 gmin=1e-10",
            f'.include "{header}"',
            f'.include "{netlist}"',
            *parameters(),
            *[f'.include "{ROOT / path}"' for path in LEVELS + PARTS],
            *seed_include(),
            "",
            "* SUPPLY AND REFERENCE",
            "Vdd vdd 0 {vdd}",
            "Vss vss 0 0",
            f"Iref vdd iref {REFERENCE}",
            "Rref vdd iref 1meg",
            ""]


def photodiode(current, extra=""):
    """The photocurrent: a DC source (extra may add its AC part) where current holds one level, else a
    B-source on time, which puts no breakpoint on its edges."""
    levels = {value for _, value in current}
    if not current:
        raise LaneError("the photocurrent has no points")
    if len(levels) == 1:
        source = f"Ipd pd 0 dc {current[0][1]:.6e}{extra}"
    elif extra:
        raise LaneError(f"a photocurrent that changes cannot take {extra.strip()!r}")
    else:
        # pwl() extrapolates past its last point, so one more point a second later holds the last level.
        held = [*current, (current[-1][0] + 1.0, current[-1][1])]
        source = f"Bpd pd 0 I=pwl(time, {table(held)})"
    return ["* PHOTODIODE, PAD AND TRACE",
            "xpd pd 0 photodiode",
            source,
            "xtrace pd iin 0 trace",
            ""]


def clocks(delays):
    """The four phases, each edge as a PULSE source would put it, from B-sources with no breakpoints."""
    lines = ["* CLOCK PHASES"]
    shape = table([(0.0, 0), (CLOCK_EDGE, 1), (PERIOD / 2, 1), (PERIOD / 2 + CLOCK_EDGE, 0), (PERIOD, 0)])
    for phase, delay in zip((0, 90, 180, 270), delays):
        # Low until the first edge, as a PULSE source is before its delay
        since = f"max(time-{delay:.6e},0)"
        lines += [f"Bck{phase} cks{phase} 0 V={{vdd}}*pwl({since}-{PERIOD:.6e}*floor({since}/{PERIOD:.6e}), "
                  f"{shape})",
                  f"Rck{phase} cks{phase} ck{phase} {CLOCK_SOURCE_OHMS}"]
    return lines + [""]


def clocks_low():
    """The four phases held low, as at the start of a run."""
    lines = ["* CLOCK PHASES HELD LOW"]
    for phase in (0, 90, 180, 270):
        lines += [f"Vck{phase} cks{phase} 0 0", f"Rck{phase} cks{phase} ck{phase} {CLOCK_SOURCE_OHMS}"]
    return lines + [""]


def deck(title, current, clock_delays, stop, saves, data_file, codes=None, nodesets=()):
    """A transient of the whole lane. Nodesets from an operating point at the same codes replace the trim
    nodesets."""
    codes = codes or {}
    lines = [*prelude(title), *photodiode(current), *clocks(clock_delays),
             "* LANE", lane_call(codes=codes), *(nodesets or [*trim_nodesets(codes), *monitor_nodesets(codes)]), "",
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
    """One ngspice run; fails on an error in its log or a missing data file. Returns the log's text."""
    path, log = folder / f"{name}.sp", folder / f"{name}.log"
    path.write_text(text)
    for file in expected:
        file.unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    log.write_text(output)
    bad = [line for line in output.split("\n")
           if re.search(r"^\s*(Error|ERROR|Fatal)|[Aa]borted|Timestep too small|[Nn]o convergence", line)]
    if done.returncode or bad:
        raise LaneError(f"ngspice failed on {path.name}: {(bad or [f'exit {done.returncode}'])[0].strip()}; see {log}")
    for file in expected:
        if not file.is_file():
            raise LaneError(f"ngspice wrote no {file.name}; see {log}")
    return output


def operating_point_method(log_text):
    """The method that completed the operating point, the highest over every one in the log, with the count of
    singular-matrix warnings.

    A method counts only when ngspice reports it completed. An operating point with no start of stepping was
    plain Newton, read only from a log in which an analysis wrote its rows.
    """
    messages = re.compile("|".join(re.escape(text) for text in [*OP_STARTS, *OP_COMPLETIONS, *OP_FAILURES]))
    method, trying = 0, None
    for found in messages.finditer(log_text):
        text = found[0]
        if text in OP_STARTS:
            if trying is not None and OP_STARTS[text] <= trying:
                raise LaneError(f"an operating point ended with {OP_METHODS[trying]} not completed")
            trying = OP_STARTS[text]
        elif text in OP_FAILURES:
            if trying != OP_FAILURES[text]:
                raise LaneError(f"the log reports \"{text}\" with no start of it")
        else:
            if trying != OP_COMPLETIONS[text]:
                raise LaneError(f"the log reports \"{text}\" with no start of it")
            method, trying = max(method, trying), None
    if trying is not None:
        raise LaneError(f"the operating point ended with {OP_METHODS[trying]} not completed")
    if not re.search(r"No\. of Data Rows\s*:\s*[1-9]", log_text):
        raise LaneError("the log shows no analysis that completed, so no operating point method can be read")
    return {"method": method, "singular_warnings": len(re.findall(r"(?i)singular matrix", log_text))}


def method_note(name):
    return f"{name}: {', '.join(f'{number} {text}' for number, text in OP_METHODS.items())}"


def read_nodesets(path):
    """Nodesets for every node of an operating point printed as "node = volts", branch currents and device
    internal nodes left out."""
    path = Path(path)
    if not path.is_file():
        raise LaneError(f"{path}: no such file")
    lines = []
    for number, line in enumerate(path.read_text().split("\n"), 1):
        if not line.strip():
            continue
        found = re.match(rf"^\s*(\S+)\s*=\s*({NUMBER})\s*$", line)
        if not found:
            raise LaneError(f"{path}:{number}: not a node and its value: {line.strip()}")
        name, value = found[1], float(found[2])
        if not np.isfinite(value):
            raise LaneError(f"{path}:{number}: {name} is not finite")
        if "#" not in name and not name.startswith("@"):
            lines.append(f".nodeset v({name})={value:.9e}")
    if not lines:
        raise LaneError(f"{path} holds no node voltage")
    return lines


def merge_nodesets(seeds, overrides):
    """Seeds, with the nodes that overrides also names taken from overrides."""
    named = {line.split("=")[0] for line in overrides}
    return [line for line in seeds if line.split("=")[0] not in named] + list(overrides)


def operating_point(folder, name, codes=None, seeds=()):
    """The whole lane's operating point at its codes, clocks low and the photocurrent at its mean, as at the
    start of every transient, from seeds where given. Returns its nodesets and how ngspice reached it."""
    codes = codes or {}
    solution = folder / f"{name}.op"
    mean = AMPLITUDE * PRBS7_MEAN
    lines = [*prelude("METRA lane operating point"), *photodiode([(0.0, mean), (1e-9, mean)]), *clocks_low(),
             "* LANE", lane_call(codes=codes),
             *merge_nodesets(seeds, [*trim_nodesets(codes), *monitor_nodesets(codes)]), "",
             ".control", "op", "set numdgt=10", f"print all > {solution.name}", ".endc", ".end", ""]
    log = run(folder, name, "\n".join(lines), [solution])
    return read_nodesets(solution), operating_point_method(log)


def first_crossing(time, value, level, after, rising=True):
    above = value > level
    edges = np.nonzero((above[1:] & ~above[:-1]) if rising else (~above[1:] & above[:-1]))[0]
    edges = edges[time[edges] >= after]
    if not len(edges):
        raise LaneError(f"no {'rising' if rising else 'falling'} crossing of {level:.3f} V after {after * 1e12:.1f} ps")
    i = edges[0]
    return time[i] + (level - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i])


def clock_delay(folder, vdd, codes=None, start=()):
    """Delay from a clock source's edge through its source resistance and buffer to the sampler, with the
    photocurrent at its mean and the lane at its codes. The second edge is read, clear of the start of the run.

    The lane's operating point is solved first, and its nodesets start this run and are returned for the
    lane's own. Returns the delay, the nodesets and the operating point methods.

    The op at the lane's codes is fragile. Solved from scratch it failed every method at slow (649 CPU s),
    and from the code-0 nodesets in start it ran for over 8 CPU minutes at fast, where from scratch it took
    53 s. So it is solved from scratch first and from start only when that fails, and the attempts are
    counted.
    """
    attempts = 1
    try:
        nodesets, solved = operating_point(folder, "clock_op", codes)
    except LaneError:
        if not start:
            raise
        attempts = 2
        nodesets, solved = operating_point(folder, "clock_op_seeded", codes, start)
    probe = folder / "clock.data"
    saves = ["v(xlane.ckb0)"]
    mean = AMPLITUDE * PRBS7_MEAN
    log = run(folder, "clock", deck("METRA lane clock delay", [(0.0, mean), (1e-9, mean)], (0.0, UI, 2 * UI, 3 * UI),
                                    1.6 * PERIOD, saves, probe, codes, nodesets), [probe])
    wave = measure.read_wrdata(probe, saves)
    # The source's ramp is centred CLOCK_EDGE/2 after its delay.
    delay = first_crossing(wave["time"], wave["v(xlane.ckb0)"], vdd / 2, PERIOD / 2) - PERIOD
    return delay, nodesets, {"clock_op_attempts": attempts, "clock_op_method": solved["method"],
                             "clock_op_singular_warnings": solved["singular_warnings"],
                             "clock_seeded_op_method": operating_point_method(log)["method"]}


def pattern(first_bit):
    """SENT_BITS of PRBS7, from the first place in the sequence where the bit is first_bit."""
    if first_bit not in (0, 1):
        raise LaneError(f"the pattern can start on 0 or 1, not {first_bit}")
    lead = int(np.argmax(prbs.prbs7(127) == first_bit))
    return prbs.prbs7(SENT_BITS + lead)[lead:]


def slice_saves(saved):
    """SLICE_NODES as vectors, less those already in saved, since wrdata refuses a vector twice."""
    return [f"v({node})" for node in SLICE_NODES if f"v({node})" not in saved]


def prbs_run(folder, vdd, bits, latency, delay, codes=None, nodesets=()):
    """The transistor lane on bits with its codes, SA k clocked latency after the centre of bit 4n+k at the input.
    Nodesets from the operating point at the same codes start it.

    Returns the figures, the sampler-input waveform and the start of the compared bits.
    """
    start = LEAD_UI * UI
    stop = start + (SENT_BITS + TAIL_UI) * UI
    delays = [(start + (k + 0.5) * UI + latency - delay) % PERIOD for k in range(4)]
    loops = [f"v({node})" for node in LOOP_NODES.values()]
    digital = [f"v(d{n})" for n in range(WORD_BITS)] + ["v(ck1g6)"]
    saves = ["v(xlane.sp)", "v(xlane.sn)", "i(vdd)", *digital, *loops, *slice_saves(digital)]
    data = folder / "lane.data"
    log = run(folder, "lane", deck("METRA lane PRBS7", photocurrent(bits, start), delays, stop, saves, data,
                                   codes, nodesets), [data])
    wave = measure.read_wrdata(data, saves)
    time = wave["time"]
    figures = {f"op_{name}": value for name, value in operating_point_method(log).items()}
    figures["time_points"] = time.size

    # SLOW LOOPS
    # Drift is read over the whole sent pattern, which holds the compared bits, and before the bits are
    # compared, so a run whose loops did not start settled is refused for that reason.
    drifts = {name: measure.drift_mv(time, wave[f"v({node})"], start, start + SENT_BITS * UI, 16, UI)
              for name, node in LOOP_NODES.items()}
    for name, value in drifts.items():
        figures[f"drift_{name}_mv"] = value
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
    result = measure.compare_bits(bits, words, word_bits=WORD_BITS, min_bits=MIN_COMPARED_BITS)

    # EYE AND ENERGY OVER THE COMPARED BITS
    first = result["first_bit"]
    compared_start = start + first * UI
    compared_stop = compared_start + result["compared"] * UI
    vdiff = wave["v(xlane.sp)"] - wave["v(xlane.sn)"]
    window = bits[first:first + result["compared"]]
    sampling = compared_start + UI / 2 + latency
    eye = measure.eye(time, vdiff, UI, sampling, window)
    centre = measure.eye_centre_ui(time, vdiff, UI, sampling, window)
    # The reference source hangs on vdd, so the supply current holds it too.
    current = -wave["i(vdd)"]
    energy = measure.energy_pj_per_bit(time, [(vdd, current)], compared_start, compared_stop, result["compared"])

    figures.update({"bit_errors": result["errors"], "bits_compared": result["compared"],
                    "eye_height_mv": eye["height_mv"], "eye_width_ui": eye["width_ui"],
                    # Positive when the samplers sit after the eye's centre
                    "phase_error_ui": -centre, "energy_pj_per_bit": energy})
    return {"figures": figures, "time": time, "vdiff": vdiff, "first_bit": first,
            "compared": result["compared"], "start": start}
