"""Logic bench: metra_logic around the real-number lane model at each corner, every case self-checked."""

import argparse
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import measure, training
from .training import ROOT, TrainingError

CORNERS = ["typical", "slow", "fast"]
TRACE = "training_trace.txt"
POINTS = "eye_scan_points.txt"
REPORTED = ["t0", "t1", "t2", "t3", "mtrim", "agc", "dsel", "mph", "mdly", "medge", "codes_per_ui", "eye_width",
            "eye_height"]

# RESTARTS
# Sequencer steps a restart can land in, as STATUS bits 11:8 number them: settle, calibration,
# light setup, light, light settle, AGC, PRBS lock and the eye scan.
RESTART_STEPS = 8
RESTARTS = 25
RESTART_SEED = 20260


def parameter_notes(values, amplitude_app=100e-6):
    """Known reasons in a parameter file for cases to fail, for the log."""
    notes = []
    swing = amplitude_app * values["agc_zt_ohm"][0]
    if swing <= values["detector_trip_vpp"][0]:
        notes.append(f"{amplitude_app * 1e6:.0f} uApp gives {swing * 1e3:.1f} mVpp at agc 0000, not above the lowest "
                     f"detector trip of {values['detector_trip_vpp'][0] * 1e3:.1f} mVpp, so bring-up ends without light")
    steps = np.diff(values["delay_s"][0])
    back = np.nonzero(steps < -1e-12)[0] + 1
    if back.size:
        notes.append(f"delay_s at phase select 0 steps back by more than 1 ps at codes {', '.join(map(str, back))}, "
                     "where the eye scan can see a false crossing")
    return notes


def restart_instants(corners=CORNERS, count=RESTARTS, seed=RESTART_SEED):
    """Seeded restart instants as (index, step, fraction of the step in thousandths) for each corner.

    Instant j lands in step j mod 8 and goes to corner j mod 3, so every corner gets every step."""
    draws = np.random.default_rng(seed).integers(0, 1000, size=count)
    instants = {corner: [] for corner in corners}
    for index, per_mille in enumerate(draws):
        instants[corners[index % len(corners)]].append((index, index % RESTART_STEPS, int(per_mille)))
    return instants


def restart_plusarg(instants):
    return "+restarts=" + ",".join(f"{index}:{step}:{per_mille}" for index, step, per_mille in instants)


def run_corner(image, folder, params_path, corner, trace=None, points=None, restarts=()):
    folder = Path(folder) / corner
    folder.mkdir(parents=True, exist_ok=True)
    copy, values = training.bench_params(params_path, folder)
    for note in parameter_notes(values):
        print(f"{corner}: note: {note}", file=sys.stderr)
    centre, width = training.model_eye(values)
    plusargs = [f"+rnm_phase={training.start_phase(values)}", f"+wait={training.BENCH_WAIT}",
                f"+eye_centre_steps={centre:.3f}", f"+eye_width_steps={width:.3f}"]
    if trace:
        plusargs.append(f"+trace={trace}")
    if points:
        plusargs.append(f"+points={points}")
    if restarts:
        plusargs.append(restart_plusarg(restarts))
    result = training.parse(training.run_bench(image, copy, folder, "all", plusargs))
    if result["corner"] != corner:
        raise TrainingError(f"{params_path} is the parameter file of corner {result['corner']}, not {corner}")
    codes = result["codes"].get("prbs7")
    if codes is None:
        raise TrainingError(f"no codes from the PRBS7 bring-up at {corner}")
    result["phase_correction_s"] = training.phase_correction(values, codes["mph"], codes["mdly"])
    return result


def run(folder, corners=CORNERS, params_dir=None, rtl=None):
    folder = Path(folder)
    params_dir = Path(params_dir) if params_dir else ROOT / "rnm" / "params"
    files = {corner: params_dir / f"{corner}.txt" for corner in corners}
    missing = [str(path) for path in files.values() if not path.is_file()]
    if missing:
        raise TrainingError(f"no parameter file {', '.join(missing)}")
    image = training.compile_bench(folder, rtl)
    for name in [TRACE, POINTS]:
        (folder / name).unlink(missing_ok=True)
    instants = restart_instants(list(corners))
    results = {}
    for corner in corners:
        typical = corner == "typical"
        results[corner] = run_corner(image, folder, files[corner], corner,
                                     trace=folder / TRACE if typical else None,
                                     points=folder / POINTS if typical else None,
                                     restarts=instants[corner])
        expected = len(instants[corner])
        ran = sum(name.startswith("restart_") for name in results[corner]["cases_run"])
        if ran != expected:
            raise TrainingError(f"{ran} of {expected} restart cases ran at {corner}")
    # A case that stops short leaves no trace or points; its checks have failed already.
    for name in [TRACE, POINTS]:
        path = folder / name
        if "typical" in corners and path.is_file():
            path.write_text(f"# parameters {source_name(files['typical'])}: {generator(files['typical'])}\n"
                            + path.read_text())
    return results


def generator(path):
    first = Path(path).read_text().split("\n", 1)[0]
    return first[1:].strip() if first.startswith("#") else ""


def source_name(path):
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def figures(results):
    values = {"failures": sum(result["failures"] + result["assertions"] for result in results.values()),
              "cases": sum(result["cases"] for result in results.values()),
              "checks": sum(result["checks"] for result in results.values())}
    restarts = failed = 0
    for result in results.values():
        names = {line.split()[1].rstrip(":") for line in result["failed"]}
        ran = [name for name in result["cases_run"] if name.startswith("restart_")]
        restarts += len(ran)
        failed += sum(name in names for name in ran)
    values["restarts"] = restarts
    values["restart_failures"] = failed
    for corner, result in results.items():
        codes = result["codes"]["prbs7"]
        for name in REPORTED:
            values[f"{corner}_{name}"] = codes[name]
        # Without a scan result the centre codes are the reset values
        if codes["codes_per_ui"] > 0:
            values[f"{corner}_phase_correction_ps"] = round(result["phase_correction_s"] * 1e12, 3)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else a temporary folder)")
    parser.add_argument("--corners", nargs="+", default=CORNERS, choices=CORNERS)
    parser.add_argument("--params-dir", help="folder of <corner>.txt parameter files in place of rnm/params")
    parser.add_argument("--rtl", nargs="+", help="RTL files in place of rtl/*.sv")
    args = parser.parse_args(argv)

    folder = args.out or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="logic_bench_")
    start = measure.cpu_seconds(own=False)
    try:
        results = run(folder, args.corners, args.params_dir, args.rtl)
    except (TrainingError, OSError) as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1

    for corner, result in results.items():
        for line in result["failed"]:
            print(f"{corner}: {line}", file=sys.stderr)
    values = figures(results)
    values["cpu_minutes"] = round((measure.cpu_seconds(own=False) - start) / 60, 3)
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
