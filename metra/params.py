"""Parameter file of the real-number lane models, written from a characterisation and its fitted model."""

import argparse
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import delay_bench, lane, measure
from .characterise import AGC_CODES, DELAY_CODES
from .lane import PERIOD, ROOT, UI

WORD_PERIOD = 4 * PERIOD
PHASES = 4
CLOCK_NAMES = ["ck0", "ck90", "ck180", "ck270"]
VALUES_A_LINE = 8

# DESIGN VALUES
# Used for an entry that no block run characterises yet; each one is named in the file's header.
THRESHOLD_STEP_V = 2.3e-3
THRESHOLD_ZERO_CODE = 128
MONITOR_OFFSET_V = 0.0
DETECTOR_TRIP_VPP = [60e-3 * 10 ** (3 * k / 20) for k in range(4)]
# The monitor's 1:4 retimes each decision on its next clock edge (4 UI) and loads the word half a
# period later, on ck1g6 retimed into its own clock, plus one flop's clock-to-output. A design value.
MONITOR_LATENCY_S = 6 * UI + 15e-12
CAPTURE_S = [0.0, WORD_PERIOD / 2]
# Sampler-input DC settled to 1 mV after a light step to 0.5 mA mean, bench loops
LOOP_SETTLE_S = {"slow": 13.3e-6}
LOOP_SETTLE_OTHER_S = 10.7e-6
# Typical only: 277 ps at code 0 (bench model_params at typical) and about 0.8 ps a code
DESIGN_DELAY_FIRST_S = 277e-12
DESIGN_DELAY_STEP_S = 0.8e-12

# FILE LAYOUT
# Keys in their order; counted entries give their count first, and pairs count as one.
KEYS = ["corner", "ui_s", "step_s", "pulse", "sweep", "noise_rms_a", "jitter_rms_s", "agc_zt_ohm", "offset_v",
        "trim_step_v", "threshold_v", "delay_s", "monitor_latency_s", "capture_s", "detector_trip_vpp",
        "loop_settle_s"]
FIXED_COUNTS = {"agc_zt_ohm": (5,), "offset_v": (5,), "trim_step_v": (5,), "delay_s": (PHASES, DELAY_CODES),
                "capture_s": (2,), "detector_trip_vpp": (4,)}
PAIRED = {"sweep", "threshold_v"}
COUNTED = {"pulse", "sweep", "threshold_v", *FIXED_COUNTS}
COMMAND = "make model-params"


class ParamsError(ValueError):
    pass


# MONITOR DELAY TABLE

def monitor_delays(folder, vdd, fine_codes=tuple(range(delay_bench.FINE_CODES))):
    """Monitor clock delay after its own phase's data sampler clock, every phase select and code, s.

    The delay bench's deck on transistors, with the buffered phases probed too: each setting's delay is from
    the buffered phase that it selects, the data sampler's clock, to the monitor sampler's clock. With fewer
    fine codes the others are interpolated inside each segment.
    """
    data = Path(folder) / "delay.data"
    text, slots, (segment_changes, fine_changes) = delay_bench.deck(
        lane.setting("SIGNOFF_HEADER"), lane.setting("SIGNOFF_NETLIST"), vdd, data.name, fine_codes)
    saved = delay_bench.saved_vectors()
    probes = [f"v(ckb_{name})" for name in CLOCK_NAMES]
    line = f"wrdata {data.name} {' '.join(saved)}"
    kept = f"save {' '.join(saved)}"
    if line not in text or kept not in text:
        raise ParamsError("the delay bench's deck has changed its save or wrdata line")
    text = text.replace(line, f"{line} {' '.join(probes)}").replace(kept, f"{kept} {' '.join(probes)}")
    delay_bench.run_ngspice(Path(folder), text, data)
    wave = measure.read_wrdata(data, saved + probes, single_scale=True)
    stages = delay_bench.track(wave, slots, vdd)
    delay_bench.check_codes_settled(slots, stages, segment_changes, fine_changes)
    edges = [delay_bench.crossings(wave["time"], wave[probe], vdd / 2, True) for probe in probes]
    return delays_after_clock(slots, stages, edges, fine_codes)


def fill_fine_codes(table, fine_codes):
    """Codes between the measured fine codes of each segment, linear in the fine code."""
    fine_codes = sorted(fine_codes)
    if fine_codes[0] != 0 or fine_codes[-1] != delay_bench.FINE_CODES - 1:
        raise ParamsError("the measured fine codes must include both ends of a segment")
    filled = table.copy()
    for phase in range(PHASES):
        for segment in range(DELAY_CODES // delay_bench.FINE_CODES):
            base = segment * delay_bench.FINE_CODES
            measured = [table[phase, base + fine] for fine in fine_codes]
            filled[phase, base:base + delay_bench.FINE_CODES] = np.interp(
                np.arange(delay_bench.FINE_CODES), fine_codes, measured)
    return filled


def delays_after_clock(slots, stages, edges, fine_codes=None):
    """Each measured slot's delay from its phase's buffered clock edge to the monitor clock's edge."""
    table = np.full((PHASES, DELAY_CODES), np.nan)
    for slot, times in zip(slots, stages):
        if not slot.measured:
            continue
        later = edges[slot.phase][edges[slot.phase] >= times[0]]
        if not later.size or later[0] > times[0] + PERIOD / 2:
            raise ParamsError(f"no buffered clock edge for phase {slot.phase} code {slot.code}")
        if np.isfinite(table[slot.phase, slot.code]):
            raise ParamsError(f"phase {slot.phase} code {slot.code} measured twice")
        table[slot.phase, slot.code] = times[-1] - later[0]
    if fine_codes is not None and len(fine_codes) < delay_bench.FINE_CODES:
        table = fill_fine_codes(table, fine_codes)
    if np.isnan(table).any():
        phase, code = np.argwhere(np.isnan(table))[0]
        raise ParamsError(f"no delay for phase {phase} code {code}")
    if np.any(table <= 0):
        raise ParamsError("the monitor clock comes before its data sampler clock")
    return table


def design_delays():
    codes = np.arange(DELAY_CODES)
    return np.tile(DESIGN_DELAY_FIRST_S + DESIGN_DELAY_STEP_S * codes, (PHASES, 1))


# ENTRIES

def need(mapping, keys, what):
    missing = [key for key in keys if key not in mapping]
    if missing:
        raise ParamsError(f"the {what} gives no {', '.join(missing)}")
    return [mapping[key] for key in keys]


def entries(blocks, fitted, corner, delays=None, design_delay=False, threshold=None, trips=None, capture=None,
            loop_settle_s=None, monitor_draw=None):
    """Every entry of the file, and the keys written from design values.

    delays is the table from monitor_delays(); without it the design table is used only when design_delay
    is set. threshold, trips and capture are the dicts of metra.monitor_threshold,
    metra.agc_sense and metra.monitor_capture. monitor_draw, the dict of metra.monitor_draw, gives the
    monitor's offset and trim step from the lane's own draw where threshold is None.
    """
    design = []
    values = {"corner": corner, "ui_s": UI, "step_s": fitted.step, "pulse": fitted.pulse,
              "sweep": np.column_stack([fitted.sweep_current, fitted.sweep_output]),
              "noise_rms_a": fitted.noise_rms, "jitter_rms_s": fitted.jitter_rms}
    missing = [code for code in AGC_CODES if code not in blocks.transimpedance_dbohm]
    if missing:
        raise ParamsError(f"no transimpedance at AGC code {missing[0]}")
    values["agc_zt_ohm"] = [10 ** (blocks.transimpedance_dbohm[code] / 20) for code in AGC_CODES]

    offsets, steps = list(blocks.offsets), list(blocks.trim_steps)
    if threshold is None:
        codes = np.array([0, 255])
        values["threshold_v"] = np.column_stack([codes, (codes - THRESHOLD_ZERO_CODE) * THRESHOLD_STEP_V])
        design.append("threshold_v")
        if monitor_draw is None:
            # The monitor's trim is drawn like the data samplers'.
            offsets.append(MONITOR_OFFSET_V)
            steps.append(float(np.mean(blocks.trim_steps)))
            design += ["offset_v[4]", "trim_step_v[4]"]
        else:
            offset, step = need(monitor_draw, ["offset_v", "trim_step_v"], "monitor draw")
            offsets.append(offset)
            steps.append(step)
    else:
        codes, volts, offset, step = need(threshold, ["codes", "volts", "offset_v", "trim_step_v"],
                                          "monitor threshold transfer")
        values["threshold_v"] = np.column_stack([codes, volts])
        offsets.append(offset)
        steps.append(step)
    values["offset_v"], values["trim_step_v"] = offsets, steps

    if delays is not None:
        values["delay_s"] = np.asarray(delays, dtype=float)
    elif design_delay:
        values["delay_s"] = design_delays()
        design.append("delay_s")
    else:
        raise ParamsError("the monitor delay table is not characterised; the design table (0.8 ps a code, "
                          "typical) is written only when asked for")

    if capture is None:
        values["monitor_latency_s"], values["capture_s"] = MONITOR_LATENCY_S, CAPTURE_S
        design += ["monitor_latency_s", "capture_s"]
    else:
        values["monitor_latency_s"], values["capture_s"] = need(capture, ["monitor_latency_s", "capture_s"],
                                                                "capture figures")
    if trips is None:
        values["detector_trip_vpp"] = DETECTOR_TRIP_VPP
        design.append("detector_trip_vpp")
    else:
        values["detector_trip_vpp"], = need(trips, ["trip_vpp"], "detector trip levels")
    if loop_settle_s is None:
        values["loop_settle_s"] = LOOP_SETTLE_S.get(corner, LOOP_SETTLE_OTHER_S)
        design.append("loop_settle_s")
    else:
        values["loop_settle_s"] = loop_settle_s
    values = {key: values[key] for key in KEYS}
    check(values)
    return values, design


# CHECKS

def shape_of(key, value):
    array = np.asarray(value, dtype=float)
    if key in PAIRED:
        if array.ndim != 2 or array.shape[1] != 2:
            raise ParamsError(f"{key} must be pairs")
        return (array.shape[0],), array
    if key in COUNTED:
        return array.shape, array
    if array.ndim:
        raise ParamsError(f"{key} must be one number")
    return (), array


def check(values):
    if list(values) != KEYS:
        raise ParamsError(f"the entries must be {', '.join(KEYS)} in that order")
    if not isinstance(values["corner"], str) or not values["corner"] or any(c.isspace() for c in values["corner"]):
        raise ParamsError(f"the corner must be one word, not {values['corner']!r}")
    for key in KEYS[1:]:
        shape, array = shape_of(key, values[key])
        if key in FIXED_COUNTS and shape != FIXED_COUNTS[key]:
            raise ParamsError(f"{key} needs {' by '.join(map(str, FIXED_COUNTS[key]))} values, not {shape}")
        if key in COUNTED and (not shape or shape[0] < 1):
            raise ParamsError(f"{key} is empty")
        if not np.all(np.isfinite(array)):
            raise ParamsError(f"{key} holds a value that is not finite")
    for key in ["ui_s", "step_s", "noise_rms_a", "monitor_latency_s", "loop_settle_s"]:
        if not values[key] > 0:
            raise ParamsError(f"{key} must be positive")
    samples = values["ui_s"] / values["step_s"]
    if abs(samples - round(samples)) > 1e-6:
        raise ParamsError(f"the UI is not a whole number of pulse steps ({samples:.4f})")
    for key in ["agc_zt_ohm", "detector_trip_vpp"]:
        if np.any(np.asarray(values[key]) <= 0):
            raise ParamsError(f"{key} must be positive")
    sweep = np.asarray(values["sweep"])
    if sweep.shape[0] < 3 or np.any(np.diff(sweep[:, 0]) <= 0) or np.any(np.diff(sweep[:, 1]) <= 0):
        raise ParamsError("the sweep needs three or more points, rising in current and in voltage")
    threshold = np.asarray(values["threshold_v"])
    codes = threshold[:, 0]
    if threshold.shape[0] < 2 or np.any(np.diff(codes) <= 0) or np.any(codes != np.round(codes)) \
            or codes[0] < 0 or codes[-1] > 255:
        raise ParamsError("threshold_v needs two or more whole codes from 0 to 255, rising")
    if np.any(np.asarray(values["delay_s"]) <= 0):
        raise ParamsError("delay_s must be positive")


# WRITING AND READING

def number(value):
    return f"{float(value):.9e}"


def text(values, design, generator):
    check(values)
    lines = [f"# {generator}", f"# corner {values['corner']}"]
    if design:
        lines.append(f"# design values, not characterised: {' '.join(design)}")
    for key in KEYS:
        value = values[key]
        if key == "corner":
            lines.append(f"corner {value}")
            continue
        shape, array = shape_of(key, value)
        if key not in COUNTED:
            lines.append(f"{key} {number(array)}")
            continue
        lines.append(f"{key} {' '.join(map(str, shape))}")
        flat = [number(v) if key != "threshold_v" or index % 2 else str(int(v))
                for index, v in enumerate(array.ravel())]
        width = VALUES_A_LINE * (2 if key in PAIRED else 1)
        lines += ["  " + " ".join(flat[start:start + width]) for start in range(0, len(flat), width)]
    return "\n".join(lines) + "\n"


def write(path, values, design, generator):
    Path(path).write_text(text(values, design, generator))


def read(path):
    """The file's entries, each checked for its key and count; anything else fails."""
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    start = 0
    while start < len(lines) and lines[start].startswith("#"):
        start += 1
    words = " ".join(lines[start:]).split()
    if any(word.startswith("#") for word in words):
        raise ParamsError(f"{path}: a comment after the first entry")
    position = 0

    def take(what):
        nonlocal position
        if position >= len(words):
            raise ParamsError(f"{path}: the file ends before {what}")
        position += 1
        return words[position - 1]

    def count(key):
        word = take(f"the count of {key}")
        if not word.isdigit() or int(word) < 1:
            raise ParamsError(f"{path}: {key} has the count {word!r}")
        return int(word)

    def real(key):
        word = take(f"a value of {key}")
        try:
            return float(word)
        except ValueError:
            raise ParamsError(f"{path}: {key} has the value {word!r}") from None

    values = {}
    for key in KEYS:
        found = take(key)
        if found != key:
            raise ParamsError(f"{path}: {found!r} where {key} belongs")
        if key == "corner":
            values[key] = take("the corner's name")
            continue
        if key not in COUNTED:
            values[key] = real(key)
            continue
        shape = tuple(count(key) for _ in FIXED_COUNTS.get(key, (0,)))
        if key in FIXED_COUNTS and shape != FIXED_COUNTS[key]:
            raise ParamsError(f"{path}: {key} has the count {shape}, not {FIXED_COUNTS[key]}")
        items = int(np.prod(shape)) * (2 if key in PAIRED else 1)
        array = np.array([real(key) for _ in range(items)])
        values[key] = array.reshape((-1, 2) if key in PAIRED else shape)
    if position != len(words):
        raise ParamsError(f"{path}: {words[position]!r} after the last entry")
    try:
        check(values)
    except ParamsError as error:
        raise ParamsError(f"{path}: {error}") from None
    return values


# MAKE MODEL-PARAMS

def generate(corners, out, config="signoff/metra.toml"):
    """The model_params bench at each corner side by side, each params.txt copied to rnm/params/.

    A corner that passes is kept even when another fails, and the failures are raised at the end.
    """
    out = Path(out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    runs = {}
    for corner in corners:
        command = ["signoff", "sim", config, "model_params", "--corner", corner, "--out", str(out / corner)]
        log = open(out / f"{corner}.log", "w")
        runs[corner] = (command, subprocess.Popen(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT), log)
    failed = []
    for corner, (command, process, log) in runs.items():
        process.wait()
        log.close()
        if process.returncode:
            failed.append(f"{corner} (exit {process.returncode}, see {log.name})")
        else:
            keep(corner, out / corner / "spec/model_params" / corner / "params.txt", command)
    if failed:
        raise ParamsError(f"model_params failed at {', '.join(failed)}")


def keep(corner, source, command):
    read(source)
    target = ROOT / "rnm/params" / f"{corner}.txt"
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(f"# Generated by {COMMAND} ({' '.join(command[:6])}); do not edit\n" + source.read_text())
    read(target)
    print(f"{target.relative_to(ROOT)} from {source}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run bench model_params and keep each corner's parameter file")
    parser.add_argument("--corners", nargs="+", default=["typical", "slow", "fast"])
    parser.add_argument("--out", default="build/model_params")
    args = parser.parse_args(argv)
    try:
        generate(args.corners, args.out)
    except (ParamsError, OSError) as error:
        print(f"model-params: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
