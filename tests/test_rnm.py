import subprocess
from pathlib import Path

import numpy as np
import pytest

from metra import params, prbs
from metra.lane import AMPLITUDE
from metra.model import PATTERN, WienerModel

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
SOURCES = ["rnm/rnm_params.sv", "rnm/rnm_front.sv", "rnm/rnm_sampler.sv", "rnm/rnm_monitor.sv", "rnm/rnm_demux.sv",
           "rnm/rnm_agc_sense.sv", "rnm/lane_model.sv", "tb/unit/rnm_eye_tb.sv"]
CORNERS = ["typical", "slow", "fast"]
BITS = 3 * PATTERN


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    image = tmp_path_factory.mktemp("rnm") / "rnm_eye"
    done = subprocess.run(["iverilog", "-g2012", "-o", str(image), *[str(ROOT / source) for source in SOURCES]],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return image


def run(image, parameter_file, dump, *options):
    return subprocess.run(["vvp", "-n", str(image), f"+rnm_params={parameter_file}", f"+dump={dump}",
                           f"+bits={BITS}", *options], capture_output=True, text=True, cwd=ROOT)


def read_dump(path):
    lines = Path(path).read_text().splitlines()
    assert lines[0].startswith("phase ")
    rows = np.array([line.split() for line in lines[1:]], dtype=float)
    return int(lines[0].split()[1]), rows[:, 0].astype(int), rows[:, 1].astype(int), rows[:, 2]


def python_model(parameter_file):
    values = params.read(parameter_file)
    return WienerModel(pulse=values["pulse"], step=values["step_s"], sweep_current=values["sweep"][:, 0],
                       sweep_output=values["sweep"][:, 1], noise_rms=values["noise_rms_a"],
                       offsets=values["offset_v"][:4], jitter_rms=values["jitter_rms_s"])


def inner_height(levels, ones):
    return levels[ones].min() - levels[~ones].max()


@pytest.mark.parametrize("corner", CORNERS)
def test_eye_matches_the_python_model_on_the_same_bits(bench, tmp_path, corner):
    parameter_file = ROOT / "rnm/params" / f"{corner}.txt"
    done = run(bench, parameter_file, tmp_path / "eye.txt")
    assert done.returncode == 0, done.stdout + done.stderr
    phase, index, sent, levels = read_dump(tmp_path / "eye.txt")
    assert index.tolist() == list(range(BITS))
    assert np.array_equal(sent, prbs.prbs7(BITS))

    fitted = python_model(parameter_file)
    eye = fitted.prbs_eye(AMPLITUDE)
    assert abs(phase - eye["centre"]) <= 1.0

    # The last period, clear of the start, where both see the same repeating bits
    last = index >= BITS - PATTERN
    linear, _, ones = fitted.levels(AMPLITUDE, phase)
    expected = fitted.limiter(linear)[index[last] % PATTERN]
    # The model takes bits beyond the pulse's window at the mean photocurrent.
    assert np.max(np.abs(levels[last] - expected)) < 2e-3
    height = inner_height(levels[last], sent[last] == 1)
    assert height == pytest.approx(eye["height_mv"] * 1e-3, rel=0.05)
    assert height == pytest.approx(inner_height(fitted.limiter(linear), ones), rel=0.05)


def test_prbs31_follows_the_python_generator(bench, tmp_path):
    done = run(bench, ROOT / "rnm/params/typical.txt", tmp_path / "eye.txt", "+rnm_pattern=1")
    assert done.returncode == 0, done.stdout + done.stderr
    _, index, sent, levels = read_dump(tmp_path / "eye.txt")
    assert np.array_equal(sent, prbs.prbs31(BITS))
    # The levels follow the bits
    assert levels[sent == 1].mean() > levels[sent == 0].mean() + 0.1


@pytest.mark.parametrize("case, message", [("params_garbled.txt", "noise_rms_a"),
                                           ("params_missing_key.txt", "trim_step_v")])
def test_a_bad_parameter_file_stops_the_model(bench, tmp_path, case, message):
    done = run(bench, CASES / case, tmp_path / "eye.txt")
    assert done.returncode != 0
    assert "FATAL" in done.stdout + done.stderr and message in done.stdout + done.stderr


def test_a_missing_parameter_file_stops_the_model(bench, tmp_path):
    done = run(bench, tmp_path / "none.txt", tmp_path / "eye.txt")
    assert done.returncode != 0
    assert "cannot open" in done.stdout + done.stderr


def test_the_small_case_file_runs(bench, tmp_path):
    """The bad cases differ from a good file only where they are broken."""
    good = tmp_path / "good.txt"
    text = (CASES / "params_garbled.txt").read_text().replace("7.0e-6uA", "7.0e-6")
    good.write_text(text)
    params.read(good)
    done = run(bench, good, tmp_path / "eye.txt")
    assert done.returncode == 0, done.stdout + done.stderr
