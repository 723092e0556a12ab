from pathlib import Path

import numpy as np
import pytest

from metra import params, training
from metra.training import TrainingError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
UI = 39.0625e-12


def delay_values():
    """A delay table whose entry at (mph, mdly) is 300 ps + mph ps + mdly * 0.8 ps."""
    select, code = np.meshgrid(np.arange(4), np.arange(128), indexing="ij")
    return {"ui_s": UI, "delay_s": 300e-12 + select * 1e-12 + code * 0.8e-12}


# ARITHMETIC

@pytest.mark.parametrize("fraction, wrapped", [(0.3, 0.3), (0.7, -0.3), (-0.3, -0.3), (-0.7, 0.3), (1.2, 0.2),
                                               (-2.2, -0.2), (7.0, 0.0)])
def test_wrap_moves_by_whole_uis_to_within_half_a_ui(fraction, wrapped):
    assert training.wrap(fraction * UI, UI) == pytest.approx(wrapped * UI, abs=1e-18)


def test_phase_correction_reads_the_table_by_phase_select_then_code():
    values = delay_values()
    # 309 ps is 8 UI (312.5 ps) less 3.5 ps
    assert training.phase_correction(values, 1, 10) == pytest.approx(-3.5e-12, abs=1e-16)
    # Swapped indices give another delay
    assert training.phase_correction(values, 2, 0) == pytest.approx(302e-12 - 8 * UI, abs=1e-16)
    assert training.phase_correction(values, 0, 2) == pytest.approx(301.6e-12 - 8 * UI, abs=1e-16)
    # 328.6 ps is 3.4 ps short of 8.5 UI and stays positive; 335 ps is past it and wraps negative
    assert training.phase_correction(values, 3, 32) == pytest.approx(328.6e-12 - 8 * UI, abs=1e-16)
    assert training.phase_correction(values, 3, 40) == pytest.approx(335e-12 - 9 * UI, abs=1e-16)


@pytest.mark.parametrize("mph, mdly", [(4, 0), (0, 128), (-1, 3)])
def test_phase_correction_refuses_a_code_off_the_table(mph, mdly):
    with pytest.raises(TrainingError):
        training.phase_correction(delay_values(), mph, mdly)


def test_start_phase_is_the_pulse_peak():
    pulse = np.zeros(200)
    pulse[37] = 0.5
    pulse[120] = 0.9
    pulse[121] = 0.8
    assert training.start_phase({"pulse": pulse}) == 120


# PARAMETER FILE

def test_bench_params_speeds_up_only_the_loops(tmp_path):
    source = ROOT / "rnm/params/typical.txt"
    copy, values = training.bench_params(source, tmp_path)
    original = params.read(source)
    assert values["loop_settle_s"] == pytest.approx(original["loop_settle_s"] / training.LOOP_SCALE, rel=1e-8)
    assert np.array_equal(values["delay_s"], original["delay_s"])
    assert np.array_equal(values["pulse"], original["pulse"])
    assert copy.read_text().startswith("# ")
    assert training.BENCH_WAIT * training.LOOP_SCALE == training.REGISTER_WAIT


@pytest.mark.parametrize("case", ["params_garbled.txt", "params_missing_key.txt", "no_such_file.txt"])
def test_a_bad_parameter_file_fails(tmp_path, case):
    with pytest.raises(TrainingError):
        training.bench_params(CASES / case, tmp_path)


def test_model_eye_lies_within_one_ui_of_the_peak():
    values = params.read(ROOT / "rnm/params/typical.txt")
    centre, width = training.model_eye(values)
    steps = round(values["ui_s"] / values["step_s"])
    assert abs(centre - training.start_phase(values)) < steps
    assert steps / 2 < width < steps


# BENCH OUTPUT

def test_parse_reads_counts_and_codes():
    result = training.parse((CASES / "logic_log.txt").read_text())
    assert (result["corner"], result["cases"], result["checks"]) == ("typical", 3, 29)
    assert (result["failures"], result["assertions"]) == (1, 2)
    assert result["passed"] == ["dark_calibration", "eye_scan"]
    assert result["failed"] == ["FAIL prbs7_bringup: sampler 1 trim -1, offset 3.88 mV wants -4"]
    codes = result["codes"]["prbs7"]
    assert (codes["t1"], codes["t2"], codes["agc"], codes["mdly"], codes["medge"]) == (-1, -9, 3, 28, 1)


def test_parse_refuses_a_codes_line_with_a_code_missing():
    with pytest.raises(TrainingError, match="codes line"):
        training.parse((CASES / "logic_log_garbled.txt").read_text())


@pytest.mark.parametrize("change", ["drop", "twice", "no checks"])
def test_parse_refuses_a_missing_doubled_or_empty_summary(change):
    text = (CASES / "logic_log.txt").read_text()
    summary = text.splitlines()[-1]
    if change == "drop":
        text = text.replace(summary, "")
    elif change == "twice":
        text += summary + "\n"
    else:
        text = text.replace("29 checks", "0 checks")
    with pytest.raises(TrainingError):
        training.parse(text)


@pytest.mark.parametrize("amplitude, pattern", [(100e-6, "prbs15"), (0.0, "prbs7"), (20e-3, "prbs7")])
def test_train_refuses_a_pattern_or_amplitude_it_cannot_run(tmp_path, amplitude, pattern):
    with pytest.raises(TrainingError):
        training.train(tmp_path, ROOT / "rnm/params/typical.txt", amplitude, pattern)


# A SHORT BRING-UP

def test_agc_code_at_1_mapp_is_the_first_code_under_the_upper_threshold(tmp_path):
    values = params.read(ROOT / "rnm/params/slow.txt")
    swings = 1e-3 * np.asarray(values["agc_zt_ohm"])
    # The logic's upper detector level is dsel 3
    upper = values["detector_trip_vpp"][3]
    index = int(np.argmax(swings <= upper)) if np.any(swings <= upper) else 4
    assert training.agc_code(tmp_path, ROOT / "rnm/params/slow.txt", 1e-3) == training.AGC_CODES[index]
