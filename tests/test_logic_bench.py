import shutil
from pathlib import Path

import numpy as np
import pytest

from metra import logic_bench, training
from metra.training import TrainingError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"


def result(failures, assertions, agc, restarts=(), failed=()):
    codes = {name: 0 for name in training.CODE_NAMES}
    codes.update(agc=agc, mdly=40, codes_per_ui=48)
    return {"failures": failures, "assertions": assertions, "cases": 9, "checks": 60, "codes": {"prbs7": codes},
            "phase_correction_s": -3.25e-12, "cases_run": ["prbs7_bringup", *restarts],
            "failed": [f"FAIL {name}: wrong" for name in failed]}


# FIGURES

@pytest.mark.parametrize("order", [["typical", "slow"], ["slow", "typical"]])
def test_failures_add_checks_and_assertions_of_every_corner(order):
    results = {"typical": result(0, 2, 0b0000), "slow": result(3, 0, 0b0111)}
    values = logic_bench.figures({corner: results[corner] for corner in order})
    assert values["failures"] == 5
    assert (values["cases"], values["checks"]) == (18, 120)
    assert (values["typical_agc"], values["slow_agc"]) == (0, 7)
    assert values["slow_mdly"] == 40 and values["typical_codes_per_ui"] == 48
    assert values["slow_phase_correction_ps"] == pytest.approx(-3.25)


def test_restart_failures_count_each_failed_case_once_at_its_own_corner():
    results = {"typical": result(2, 0, 0, ["restart_0", "restart_3"], ["restart_3", "restart_3", "prbs7_bringup"]),
               "slow": result(0, 0, 0, ["restart_1", "restart_4"]),
               "fast": result(1, 0, 0, ["restart_2"], ["restart_2"])}
    values = logic_bench.figures(results)
    assert (values["restarts"], values["restart_failures"]) == (5, 2)


def test_restart_instants_are_seeded_and_cover_every_step_at_every_corner():
    instants = logic_bench.restart_instants()
    assert instants == logic_bench.restart_instants()
    flat = sorted(item for corner in logic_bench.CORNERS for item in instants[corner])
    assert [index for index, _, _ in flat] == list(range(logic_bench.RESTARTS))
    for corner in logic_bench.CORNERS:
        assert {step for _, step, _ in instants[corner]} == set(range(logic_bench.RESTART_STEPS))
        assert all(0 <= per_mille < 1000 for _, _, per_mille in instants[corner])
    assert logic_bench.restart_instants(seed=1) != instants
    assert logic_bench.restart_plusarg([(7, 7, 447), (10, 2, 5)]) == "+restarts=7:7:447,10:2:5"


def test_no_phase_correction_without_a_scan_result():
    results = {"typical": result(1, 0, 0b0000)}
    results["typical"]["codes"]["prbs7"]["codes_per_ui"] = 0
    values = logic_bench.figures(results)
    assert "typical_phase_correction_ps" not in values and values["typical_mdly"] == 40


# MISSING OR BROKEN INPUT

def test_a_missing_parameter_file_fails(tmp_path, capsys):
    folder = tmp_path / "params"
    folder.mkdir()
    shutil.copy(ROOT / "rnm/params/typical.txt", folder / "typical.txt")
    with pytest.raises(TrainingError, match="slow.txt"):
        logic_bench.run(tmp_path / "run", ["typical", "slow"], folder)
    assert logic_bench.main(["--out", str(tmp_path / "run"), "--params-dir", str(folder)]) == 1
    assert "no parameter file" in capsys.readouterr().err


def test_a_compile_failure_fails(tmp_path, capsys):
    code = logic_bench.main(["--out", str(tmp_path), "--corners", "typical", "--rtl",
                             str(CASES / "logic_syntax_error.sv")])
    assert code == 1
    assert "iverilog" in capsys.readouterr().err


# SHORT RUNS OF THE BENCH

@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return training.compile_bench(tmp_path_factory.mktemp("logic"))


def test_the_unbracketed_case_passes_on_the_typical_model(image, tmp_path):
    copy, values = training.bench_params(ROOT / "rnm/params/typical.txt", tmp_path)
    log = training.run_bench(image, copy, tmp_path, "unbracketed_offset",
                             [f"+rnm_phase={training.start_phase(values)}", f"+wait={training.BENCH_WAIT}"])
    found = training.parse(log)
    assert found["passed"] == ["unbracketed_offset"]
    assert (found["cases"], found["failures"], found["assertions"]) == (1, 0, 0)
    assert found["checks"] >= 7


def test_a_wait_that_is_not_a_power_of_two_stops_the_run(image, tmp_path):
    # The registers hold every wait as 2^n, so a bench wait of 96 cycles cannot be written
    copy, values = training.bench_params(ROOT / "rnm/params/typical.txt", tmp_path)
    with pytest.raises(TrainingError, match="not a power of two"):
        training.run_bench(image, copy, tmp_path, "unbracketed_offset",
                           [f"+rnm_phase={training.start_phase(values)}", "+wait=96"])


def test_an_unreadable_restart_instant_stops_the_run(image, tmp_path):
    copy, values = training.bench_params(ROOT / "rnm/params/typical.txt", tmp_path)
    with pytest.raises(TrainingError, match="vvp"):
        training.run_bench(image, copy, tmp_path, "restarts",
                           [f"+rnm_phase={training.start_phase(values)}", "+restarts=3:4"])


def test_a_restart_without_a_timed_bringup_fails(image, tmp_path):
    copy, values = training.bench_params(ROOT / "rnm/params/typical.txt", tmp_path)
    log = training.run_bench(image, copy, tmp_path, "restarts",
                             [f"+rnm_phase={training.start_phase(values)}", "+restarts=0:2:500"])
    found = training.parse(log)
    assert found["cases_run"] == ["restart_0"] and found["failures"] == 1
    assert "no clean bring-up timed step 2" in found["failed"][0]


def test_a_run_that_selects_no_case_fails(image, tmp_path):
    copy, values = training.bench_params(ROOT / "rnm/params/typical.txt", tmp_path)
    log = training.run_bench(image, copy, tmp_path, "no_such_case", [f"+rnm_phase={training.start_phase(values)}"])
    with pytest.raises(TrainingError, match="checked nothing"):
        training.parse(log)


def test_a_bad_parameter_file_stops_the_run(image, tmp_path):
    with pytest.raises(TrainingError, match="vvp"):
        training.run_bench(image, CASES / "params_garbled.txt", tmp_path, "all", ["+rnm_phase=100"])


# NOTES ON THE PARAMETER FILE

def test_notes_name_a_detector_above_the_swing_and_a_delay_that_steps_back():
    delays = np.tile(300e-12 + 0.8e-12 * np.arange(128), (4, 1))
    values = {"agc_zt_ohm": [347.0, 217.0, 144.0, 97.0, 65.0], "detector_trip_vpp": [0.03, 0.042, 0.06, 0.085],
              "delay_s": delays}
    assert logic_bench.parameter_notes(values) == []
    values["detector_trip_vpp"] = [0.06, 0.085, 0.12, 0.17]
    delays[0, 16] += 8e-12
    delays[0, 80] += 3e-12
    notes = logic_bench.parameter_notes(values)
    assert len(notes) == 2
    assert "34.7 mVpp" in notes[0] and "60.0 mVpp" in notes[0]
    assert "codes 17, 81" in notes[1]


# NEW CASES ON THE TYPICAL MODEL

def short_run(image, folder, cases, extra=()):
    copy, values = training.bench_params(ROOT / "rnm/params/typical.txt", folder)
    log = training.run_bench(image, copy, folder, cases,
                             [f"+rnm_phase={training.start_phase(values)}", f"+wait={training.BENCH_WAIT}", *extra])
    return training.parse(log), log


def test_an_inverted_prbs31_stream_locks_flagged_and_counts_the_injected_errors(image, tmp_path):
    found, log = short_run(image, tmp_path, "inverted_prbs31")
    assert found["passed"] == ["inverted_prbs31"] and found["failures"] == 0
    assert "inverted flag 1, 24 errors counted for 24 injected" in log


def test_a_restart_in_the_agc_step_ends_with_the_clean_codes(image, tmp_path):
    found, log = short_run(image, tmp_path, "dark_calibration,prbs7_bringup,restarts", ["+restarts=4:5:300"])
    assert found["passed"] == ["dark_calibration", "prbs7_bringup", "restart_4"]
    assert (found["failures"], found["assertions"]) == (0, 0)
    assert "(in step 5)" in log


def test_a_restart_case_catches_an_agc_loop_that_ignores_the_restart(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    for path in (ROOT / "rtl").glob("*.sv"):
        (rtl / path.name).write_text(path.read_text())
    top = rtl / "metra_logic.sv"
    text = top.read_text()
    assert text.count(".start(agc_start), .abort(restart)") == 1
    top.write_text(text.replace(".start(agc_start), .abort(restart)", ".start(agc_start), .abort(1'b0)"))
    image = training.compile_bench(tmp_path / "build", sorted(rtl.glob("*.sv")))
    found, _ = short_run(image, tmp_path, "dark_calibration,prbs7_bringup,restarts", ["+restarts=4:5:300"])
    assert "restart_4" in found["cases_run"] and "restart_4" not in found["passed"]
    assert any("AGC 1" in line for line in found["failed"])
