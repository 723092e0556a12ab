"""Reset bench: the logic top in Icarus, counting output bits that are x or z during and after reset."""

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tb" / "reset_tb.sv"
SUMMARY = re.compile(r"^reset_tb: samples = (\d+), output_bits = (\d+), unknown_outputs = (\d+)$", re.M)


class ResetBenchError(Exception):
    pass


def rtl_sources():
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    if not sources:
        raise ResetBenchError(f"no RTL in {ROOT / 'rtl'}")
    return sources


def parse(log):
    """Figures from the bench's summary line, which must appear exactly once."""
    matches = SUMMARY.findall(log)
    if len(matches) != 1:
        raise ResetBenchError(f"expected one summary line from reset_tb, found {len(matches)}")
    samples, bits, unknown = (int(value) for value in matches[0])
    if samples == 0 or bits == 0:
        raise ResetBenchError(f"reset_tb checked nothing ({samples} samples of {bits} bits)")
    return {"unknown_outputs": unknown, "samples": samples, "output_bits": bits, "checked_bits": samples * bits}


def run(folder, sources=None):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [Path(path) for path in (sources or rtl_sources())]
    image = folder / "reset_tb.vvp"

    compile_run = subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image), str(BENCH),
                                  *map(str, sources)], capture_output=True, text=True)
    (folder / "compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0:
        raise ResetBenchError(f"iverilog exited with {compile_run.returncode}: {compile_run.stderr.strip()[:2000]}")

    sim_run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    log = sim_run.stdout + sim_run.stderr
    (folder / "run.log").write_text(log)
    if sim_run.returncode != 0:
        raise ResetBenchError(f"vvp exited with {sim_run.returncode}: {log.strip()[-2000:]}")
    return parse(log)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default $SIGNOFF_DIR, else a temporary folder)")
    parser.add_argument("--rtl", nargs="+", help="RTL files in place of rtl/*.sv")
    args = parser.parse_args(argv)

    folder = args.out or os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp(prefix="reset_bench_")
    try:
        figures = run(folder, args.rtl)
    except ResetBenchError as error:
        print(f"reset: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
