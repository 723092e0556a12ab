"""Monitor bench: threshold range, step and reversals, the monitor's offset and zero-trim step, then its capture."""

import sys
from pathlib import Path

from . import lane, monitor_capture, monitor_threshold

PAIRS_FILE = "threshold_pairs.txt"


def write_pairs(path, pairs, corner):
    lines = [f"# monitor threshold at the sampler input, {corner} corner, from python3 -m metra.monitor_bench",
             "# code volts (against code 128; codes 0, 128 and 255 are trips, the rest scaled from the DAC output)"]
    lines += [f"{code} {volts:.6e}" for code, volts in pairs]
    Path(path).write_text("\n".join(lines) + "\n")


def show(result):
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {float(value):.6g}")


def threshold(folder, vdd):
    result = monitor_threshold.threshold_transfer(folder, vdd)
    write_pairs(folder / PAIRS_FILE, result.pop("pairs"), lane.setting("SIGNOFF_CORNER"))
    show(result)


def main():
    folder = Path(lane.setting("SIGNOFF_DIR"))
    vdd = float(lane.setting("SIGNOFF_VDD"))
    threshold(folder, vdd)
    show(monitor_capture.capture_figures(folder, vdd))
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except lane.LaneError as error:
        print(f"monitor: {error}", file=sys.stderr)
        sys.exit(1)
