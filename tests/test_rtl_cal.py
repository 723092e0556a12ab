import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
MODULES = ["offset_cal", "agc_loop", "eye_scan"]

CASES_PASSED = {
    "offset_cal": ["reset", "in_range", "beyond_range", "two_beyond", "rerun", "abort"],
    "agc_loop": ["reset", "weak", "nominal", "one_step", "three_steps", "overload", "near_upper_trip",
                 "step_back", "no_wait", "abort"],
    "eye_scan": ["reset", "four_phases", "one_phase_coarse", "dead_monitor", "no_phase", "frozen_phase", "unequal_phases"],
}


# HELPERS

def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def simulate(tmp_path, module, extra=(), tops=()):
    bench = f"{module}_tb"
    image = tmp_path / f"{bench}.vvp"
    command = [tool("iverilog"), "-g2012", "-o", str(image), "-s", bench]
    for top in tops:
        command += ["-s", top]
    command += [str(ROOT / "rtl" / f"{module}.sv"), str(ROOT / "tb" / "unit" / f"{bench}.sv"), *map(str, extra)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run([tool("vvp"), "-n", str(image)], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def failures(log):
    return [line for line in log.splitlines() if line.startswith("FAIL")]


def check_verdicts(log, module, expected):
    failed = failures(log)
    assert not failed, "\n".join(failed)
    passed = set(re.findall(r"^PASS (\S+)$", log, re.M))
    assert passed >= set(expected), f"missing PASS lines: {sorted(set(expected) - passed)}\n{log}"
    summary = re.findall(rf"^{module}_tb: (\d+) failures$", log, re.M)
    assert summary == ["0"], log


# UNIT BENCHES

@pytest.mark.parametrize("module", MODULES)
def test_unit_bench(tmp_path, module):
    check_verdicts(simulate(tmp_path, module), module, CASES_PASSED[module])


def test_offset_cal_bench_sees_a_short_settle(tmp_path):
    # Counting before the new trim has reached the words must spoil the search
    log = simulate(tmp_path, "offset_cal", [CASES / "offset_cal_settle_short.sv"], ["settle_short"])
    assert failures(log), log
    assert not re.search(r"^offset_cal_tb: 0 failures$", log, re.M), log


def test_verdicts_refuse_a_missing_pass():
    log = "PASS reset\nPASS in_range\noffset_cal_tb: 0 failures\n"
    with pytest.raises(AssertionError):
        check_verdicts(log, "offset_cal", CASES_PASSED["offset_cal"])


# LINT AND SYNTHESIS FRONT END

@pytest.mark.parametrize("module", MODULES)
def test_verilator_lint(module):
    lint = subprocess.run([tool("verilator"), "--lint-only", "-Wall", str(ROOT / "rtl" / f"{module}.sv")],
                          capture_output=True, text=True)
    assert lint.returncode == 0, lint.stdout + lint.stderr
    assert "%Warning" not in lint.stderr and "%Error" not in lint.stderr, lint.stderr


@pytest.mark.parametrize("module", MODULES)
def test_yosys_elaborates(tmp_path, module):
    script = f"read_slang {ROOT / 'rtl' / f'{module}.sv'}; hierarchy -check -top {module}; proc; check -assert"
    run = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
