import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
CASES = ["reset", "four_phases", "tracking", "tracking_phase_0", "tracking_phase_2", "abort_first_pass",
         "abort_second_pass", "framing_steps", "one_phase_coarse", "dead_monitor", "no_phase", "frozen_phase",
         "unequal_phases"]


def verdicts(log):
    """No FAIL line, a PASS line for every case and the bench's count of no failures."""
    failures = [line for line in log.splitlines() if line.startswith("FAIL")]
    assert not failures, "\n".join(failures)
    passed = set(re.findall(r"^PASS (\S+)$", log, re.M))
    assert passed >= set(CASES), f"missing PASS lines: {sorted(set(CASES) - passed)}"
    assert re.search(r"^eye_scan_tb: 0 failures$", log, re.M), log


def test_verdicts_need_every_case_and_the_count():
    good = "".join(f"PASS {case}\n" for case in CASES) + "eye_scan_tb: 0 failures\n"
    verdicts(good)
    with pytest.raises(AssertionError):
        verdicts(good.replace("PASS framing_steps", "FAIL framing_steps: phase 0 window off"))
    with pytest.raises(AssertionError):
        verdicts(good.replace("PASS framing_steps\n", ""))
    with pytest.raises(AssertionError):
        verdicts(good.replace("eye_scan_tb: 0 failures\n", ""))


def test_eye_scan_unit(tmp_path):
    image = tmp_path / "eye_scan_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", "eye_scan_tb", "-o", str(image),
                               str(ROOT / "tb/unit/eye_scan_tb.sv"), str(ROOT / "rtl/eye_scan.sv")],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    verdicts(run.stdout)
