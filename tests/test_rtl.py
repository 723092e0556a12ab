import os
import re
import subprocess
from pathlib import Path

import pytest

from metra import reset_bench
from metra.prbs import prbs7
from metra.reset_bench import ResetBenchError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
RTL = sorted((ROOT / "rtl").glob("*.sv"))
MODULES = ["sync2", "reset_sync", "rx_deser", "prbs_check", "offset_cal", "agc_loop", "eye_scan",
           "bringup_seq", "regs", "metra_logic"]
TOP_OUTPUT_BITS = 126


# HELPERS

def simulate(tmp_path, bench, sources, plusargs=()):
    image = tmp_path / f"{bench}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", bench, "-o", str(image),
                               str(ROOT / "tb" / "unit" / f"{bench}.sv"), *map(str, sources)],
                              capture_output=True, text=True)
    assert compiled.returncode == 0, compiled.stdout + compiled.stderr
    run = subprocess.run(["vvp", "-n", str(image), *plusargs], capture_output=True, text=True, cwd=tmp_path)
    assert run.returncode == 0, run.stdout + run.stderr
    return run.stdout


def verdicts(log, bench, expected):
    """Every expected PASS line present, no FAIL line, and the bench's count line with no failures."""
    failures = [line for line in log.splitlines() if line.startswith("FAIL")]
    assert not failures, "\n".join(failures)
    passed = set(re.findall(r"^PASS (\S+)$", log, re.M))
    assert passed >= set(expected), f"missing PASS lines: {sorted(set(expected) - passed)}\n{log}"
    summary = re.findall(rf"^{bench}: (\d+) checks, (\d+) failures$", log, re.M)
    assert len(summary) == 1, log
    checks, failed = map(int, summary[0])
    assert checks > 0 and failed == 0, log


# SOURCES

def test_every_module_has_its_file():
    names = {path.stem for path in RTL}
    assert set(MODULES) <= names, sorted(set(MODULES) - names)
    for path in RTL:
        text = path.read_text()
        assert re.search(rf"^module {path.stem}\b", text, re.M), path
        assert len(re.findall(r"^module\b", text, re.M)) == 1, path
        code = re.sub(r"//.*", "", text)
        assert not re.search(r"\binitial\b|#\s*\d|\breal\b", code), f"{path}: not synthesisable as written"


# UNIT BENCHES

def test_prbs_check_unit(tmp_path):
    stream = tmp_path / "prbs7.txt"
    stream.write_text("\n".join(str(bit) for bit in prbs7(127)) + "\n")
    log = simulate(tmp_path, "prbs_check_tb", [ROOT / "rtl" / "prbs_check.sv"], [f"+prbs7={stream}"])
    verdicts(log, "prbs_check_tb", ["prbs7_alignment", "prbs31_alignment", "prbs7_errors", "prbs31_errors",
                                    "prbs7_all_zero", "prbs7_all_one", "prbs31_all_zero", "prbs31_all_one",
                                    "wrong_mode", "saturation", "prbs7_loss_of_lock", "prbs31_loss_of_lock",
                                    "prbs7_inverted", "prbs31_inverted", "abort"])


def test_prbs_check_unit_refuses_a_reversed_stream(tmp_path):
    # The time-reversed PRBS7 obeys x^7 + x + 1, so a checker whose bit order is wrong cannot lock on it
    stream = tmp_path / "prbs7.txt"
    stream.write_text("\n".join(str(bit) for bit in prbs7(127)[::-1]) + "\n")
    log = simulate(tmp_path, "prbs_check_tb", [ROOT / "rtl" / "prbs_check.sv"], [f"+prbs7={stream}"])
    assert "FAIL prbs7_alignment" in log
    assert "PASS prbs31_alignment" in log


def test_prbs_check_unit_needs_its_stream(tmp_path):
    image = tmp_path / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tb" / "unit" / "prbs_check_tb.sv"),
                    str(ROOT / "rtl" / "prbs_check.sv")], check=True)
    run = subprocess.run(["vvp", "-n", str(image), f"+prbs7={tmp_path / 'missing.txt'}"],
                         capture_output=True, text=True)
    assert run.returncode != 0 or "PASS" not in run.stdout


def test_rx_deser_unit(tmp_path):
    log = simulate(tmp_path, "rx_deser_tb", [ROOT / "rtl" / "rx_deser.sv", ROOT / "rtl" / "reset_sync.sv"])
    verdicts(log, "rx_deser_tb", ["rx_deser_data_order", "rx_deser_monitor_order", "rx_deser_word_clock"])


def test_metra_logic_unit(tmp_path):
    log = simulate(tmp_path, "metra_logic_tb", RTL)
    verdicts(log, "metra_logic_tb", ["bringup_ready", "override", "fail_calibration", "fail_light", "fail_prbs",
                                     "fail_agc", "fail_scan"])


def test_verdicts_catch_a_failure_and_a_missing_pass():
    good = "PASS a\nPASS b\nbench: 4 checks, 0 failures\n"
    verdicts(good, "bench", ["a", "b"])
    with pytest.raises(AssertionError):
        verdicts(good.replace("PASS b", "FAIL b: wrong"), "bench", ["a", "b"])
    with pytest.raises(AssertionError):
        verdicts("PASS a\nbench: 4 checks, 0 failures\n", "bench", ["a", "b"])
    with pytest.raises(AssertionError):
        verdicts("PASS a\nPASS b\n", "bench", ["a", "b"])


# LINT AND SYNTHESIS

def test_verilator_lint():
    run = subprocess.run(["verilator", "--lint-only", "-Wall", "--top-module", "metra_logic", *map(str, RTL)],
                         capture_output=True, text=True)
    assert run.returncode == 0, run.stdout + run.stderr


def test_yosys_synthesis(tmp_path):
    log = tmp_path / "yosys.log"
    script = (f"read_slang {' '.join(map(str, RTL))} --top metra_logic; hierarchy -check -top metra_logic; "
              "synth -top metra_logic; check -assert; stat")
    run = subprocess.run(["yosys", "-q", "-l", str(log), "-p", script], capture_output=True, text=True,
                         env=dict(os.environ, TMPDIR="/tmp", TERM=os.environ.get("TERM", "dumb")))
    text = log.read_text() if log.exists() else ""
    assert run.returncode == 0, run.stdout + run.stderr + text[-3000:]
    assert "Latch inferred" not in text
    assert not re.search(r"\$_DLATCH", text)
    assert re.search(r"\$_DFF", text), "no flops in the synthesised logic"


# RESET BENCH

def test_reset_bench_on_the_logic(tmp_path):
    figures = reset_bench.run(tmp_path)
    assert figures["unknown_outputs"] == 0
    assert figures["output_bits"] == TOP_OUTPUT_BITS
    assert figures["samples"] > 256


def test_reset_bench_counts_an_unreset_flop(tmp_path):
    figures = reset_bench.run(tmp_path, [CASES / "reset_unreset_flop.sv"])
    assert figures["output_bits"] == TOP_OUTPUT_BITS
    assert figures["unknown_outputs"] == figures["samples"]


def test_reset_bench_fails_on_a_compile_error(tmp_path):
    with pytest.raises(ResetBenchError, match="iverilog"):
        reset_bench.run(tmp_path, [CASES / "reset_syntax_error.sv"])
    assert reset_bench.main(["--out", str(tmp_path / "cli"), "--rtl", str(CASES / "reset_syntax_error.sv")]) != 0


def test_reset_bench_summary():
    line = "reset_tb: samples = 3, output_bits = 126, unknown_outputs = 5\n"
    assert reset_bench.parse("noise\n" + line) == {"unknown_outputs": 5, "samples": 3, "output_bits": 126,
                                                    "checked_bits": 378}
    with pytest.raises(ResetBenchError):
        reset_bench.parse("reset_tb: samples = 3, output_bits = 126\n")
    with pytest.raises(ResetBenchError):
        reset_bench.parse(line + line)
    with pytest.raises(ResetBenchError):
        reset_bench.parse("reset_tb: samples = 0, output_bits = 126, unknown_outputs = 0\n")
    with pytest.raises(ResetBenchError):
        reset_bench.parse("")
