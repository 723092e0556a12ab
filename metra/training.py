"""The logic's bring-up and eye scan on the real-number lane model, and the codes they leave."""

import math
import re
import subprocess
from pathlib import Path

import numpy as np

from . import params
from .model import WienerModel

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "logic_tb.sv"
MODEL = ["rnm_params.sv", "rnm_front.sv", "rnm_sampler.sv", "rnm_monitor.sv", "rnm_demux.sv", "rnm_agc_sense.sv",
         "lane_model.sv"]
PATTERNS = {"prbs7": 0, "prbs31": 1}
AGC_CODES = [0b0000, 0b0001, 0b0011, 0b0111, 0b1111]

# The bench shortens every wait from the register default of 16,384 word cycles by LOOP_SCALE and
# speeds the model's loops up by the same factor, so a wait covers the loops' settling by the
# margin it has in the lane at a fraction of the simulated time.
LOOP_SCALE = 256
REGISTER_WAIT = 16384
BENCH_WAIT = REGISTER_WAIT // LOOP_SCALE

# The settle and change waits are stored in steps of 64 cycles, so a scaled wait must be whole steps.
if BENCH_WAIT % 64:
    raise ImportError(f"a bench wait of {BENCH_WAIT} cycles is not a whole number of the registers' 64-cycle steps")

SUMMARY = re.compile(r"^logic_tb: corner (\S+): (\d+) cases, (\d+) checks, (\d+) failures, (\d+) assertion failures$",
                     re.M)
CODES = re.compile(r"^codes (\w+): (.*)$", re.M)
CODE_NAMES = ["t0", "t1", "t2", "t3", "mtrim", "agc", "dsel", "mph", "mdly", "medge", "codes_per_ui", "eye_width",
              "eye_height", "phase"]


class TrainingError(Exception):
    pass


# BUILD

def sources(rtl=None):
    model = [ROOT / "rnm" / name for name in MODEL]
    rtl = [Path(path) for path in rtl] if rtl else sorted((ROOT / "rtl").glob("*.sv"))
    if not rtl:
        raise TrainingError(f"no RTL in {ROOT / 'rtl'}")
    missing = [str(path) for path in [*model, BENCH, *rtl] if not path.is_file()]
    if missing:
        raise TrainingError(f"missing source {', '.join(missing)}")
    return [*model, BENCH, *rtl]


def compile_bench(folder, rtl=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "logic_tb.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "logic_tb", "-o", str(image), *map(str, sources(rtl))],
                          capture_output=True, text=True)
    (folder / "compile.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or not image.is_file():
        raise TrainingError(f"iverilog exited with {done.returncode}: {done.stderr.strip()[:2000]}")
    return image


# PARAMETER FILE

def read_params(path):
    try:
        return params.read(path)
    except params.ParamsError as error:
        raise TrainingError(str(error)) from None


def bench_params(path, folder):
    """A copy of the parameter file with the loops LOOP_SCALE times faster, and its values."""
    values = read_params(path)
    values["loop_settle_s"] = values["loop_settle_s"] / LOOP_SCALE
    Path(folder).mkdir(parents=True, exist_ok=True)
    copy = Path(folder) / "params.txt"
    params.write(copy, values, [], f"{path} with loop_settle_s divided by {LOOP_SCALE} for the logic bench")
    return copy, read_params(copy)


def start_phase(values):
    """Data sampling instant a designer picks without the model's eye: the pulse's peak, in pulse steps."""
    return int(np.argmax(values["pulse"]))


def model_eye(values, amplitude_app=100e-6):
    """Centre and width in pulse steps of the model's noise-free PRBS7 eye."""
    fitted = WienerModel(pulse=values["pulse"], step=values["step_s"], sweep_current=values["sweep"][:, 0],
                         sweep_output=values["sweep"][:, 1], noise_rms=values["noise_rms_a"],
                         offsets=values["offset_v"][:4], jitter_rms=values["jitter_rms_s"])
    eye = fitted.prbs_eye(amplitude_app)
    if not eye["width_ui"] > 0:
        raise TrainingError(f"the model's eye at {amplitude_app:g} App is closed")
    return float(eye["centre"]), float(eye["width_ui"]) * fitted.samples_per_ui


def wrap(time_s, ui_s):
    """time_s moved by whole UIs to within half a UI of zero."""
    return time_s - ui_s * math.floor(time_s / ui_s + 0.5)


def phase_correction(values, mph, mdly):
    """Time of the monitor at (mph, mdly) after the data samplers' instant, wrapped to within half a UI."""
    table = np.asarray(values["delay_s"])
    if not (0 <= mph < table.shape[0] and 0 <= mdly < table.shape[1]):
        raise TrainingError(f"no delay for phase select {mph} and code {mdly}")
    return wrap(float(table[mph, mdly]), float(values["ui_s"]))


# RUN AND READ

def run_bench(image, params_path, folder, cases, plusargs=()):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["vvp", "-n", str(image), f"+rnm_params={params_path}", f"+cases={cases}", *plusargs]
    done = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    log = done.stdout + done.stderr
    (folder / "run.log").write_text(" ".join(command) + "\n" + log)
    if done.returncode != 0 or "FATAL" in log:
        raise TrainingError(f"vvp exited with {done.returncode}: {log.strip()[-2000:]}")
    return log


def parse(log):
    """Counts, codes and failed checks from the bench's output; the summary must appear exactly once."""
    summaries = SUMMARY.findall(log)
    if len(summaries) != 1:
        raise TrainingError(f"expected one summary line from logic_tb, found {len(summaries)}")
    corner, cases, checks, failures, assertions = summaries[0]
    result = {"corner": corner, "cases": int(cases), "checks": int(checks), "failures": int(failures),
              "assertions": int(assertions), "codes": {},
              "failed": [line for line in log.splitlines() if line.startswith("FAIL ")],
              "passed": re.findall(r"^PASS (\S+)$", log, re.M),
              "cases_run": re.findall(r"^CASE (\S+) at ", log, re.M)}
    if result["cases"] == 0 or result["checks"] == 0:
        raise TrainingError(f"logic_tb checked nothing ({result['cases']} cases, {result['checks']} checks)")
    for label, text in CODES.findall(log):
        found = dict(re.findall(r"(\w+) = (-?\d+)", text))
        if set(found) != set(CODE_NAMES):
            raise TrainingError(f"codes line {label} holds {sorted(found)}")
        result["codes"][label] = {name: int(found[name]) for name in CODE_NAMES}
    return result


def bringup(folder, params_path, amplitude_app, pattern, scan, rtl=None):
    if pattern not in PATTERNS:
        raise TrainingError(f"pattern {pattern!r} is not one of {', '.join(PATTERNS)}")
    if not (0 < amplitude_app <= 10e-3):
        raise TrainingError(f"amplitude {amplitude_app:g} App is outside the model's range")
    folder = Path(folder)
    copy, values = bench_params(params_path, folder)
    image = compile_bench(folder, rtl)
    label = "train" if scan else "bringup"
    log = run_bench(image, copy, folder, label,
                    [f"+rnm_phase={start_phase(values)}", f"+wait={BENCH_WAIT}", f"+amplitude={amplitude_app:.6e}",
                     f"+pattern={PATTERNS[pattern]}"])
    result = parse(log)
    if result["failures"] or result["assertions"] or label not in result["codes"]:
        raise TrainingError(f"the bring-up at {amplitude_app:g} App did not finish cleanly: "
                            + "; ".join(result["failed"] or [f"{result['assertions']} assertion failures"]))
    return result["codes"][label], values


def train(folder, params_path, amplitude_app=100e-6, pattern="prbs7", rtl=None):
    """Bring-up and eye scan at the parameter file; the codes left and the data samplers' phase correction."""
    codes, values = bringup(folder, params_path, amplitude_app, pattern, True, rtl)
    found = {name: codes[name] for name in ["t0", "t1", "t2", "t3", "mtrim", "agc", "dsel", "codes_per_ui"]}
    found["mph"], found["mdly"], found["medge"] = codes["mph"], codes["mdly"], codes["medge"]
    found["start_phase_steps"] = codes["phase"]
    found["phase_correction_s"] = phase_correction(values, codes["mph"], codes["mdly"])
    return found


def agc_code(folder, params_path, amplitude_app, rtl=None):
    """Thermometer code that agc_loop settles on at the amplitude, as an integer (0b0111 is 7)."""
    codes, _ = bringup(folder, params_path, amplitude_app, "prbs7", False, rtl)
    if codes["agc"] not in AGC_CODES:
        raise TrainingError(f"agc code {codes['agc']:04b} is not a thermometer code")
    return codes["agc"]


def scan_map(folder, params_path, threshold_step=8, rtl=None):
    """The eye scan from Ready on the corner's model: its points, written to scan_points.txt in folder, and the
    codes it ran at.

    The bench scans every 32nd threshold code by default; every 8th (about 18 mV at the sampler input) leaves
    the edges fine enough to hold the scanned height to a transistor eye."""
    folder = Path(folder)
    copy, values = bench_params(params_path, folder)
    centre, width = model_eye(values)
    image = compile_bench(folder, rtl)
    points = folder / "scan_points.txt"
    points.unlink(missing_ok=True)
    log = run_bench(image, copy, folder, "dark_calibration,prbs7_bringup,eye_scan",
                    [f"+rnm_phase={start_phase(values)}", f"+wait={BENCH_WAIT}", f"+amplitude={100e-6:.6e}",
                     f"+pattern={PATTERNS['prbs7']}", f"+eye_centre_steps={centre:.3f}",
                     f"+eye_width_steps={width:.3f}", f"+scan_thr_step={threshold_step}", f"+points={points}"])
    result = parse(log)
    if result["failures"] or result["assertions"] or "PASS eye_scan" not in log:
        raise TrainingError("the eye scan did not finish cleanly: "
                            + "; ".join(result["failed"] or [f"{result['assertions']} assertion failures"]))
    if not points.is_file() or "prbs7" not in result["codes"]:
        raise TrainingError(f"the eye scan wrote no {points.name} or no codes")
    return points, result["codes"]["prbs7"]
