"""Eye at the sampler input from a lane run: python3 doc/plots/lane_eye.py [RUN_FOLDER] [PNG]"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
matplotlib.rcParams["lines.antialiased"] = False
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from metra import lane, measure  # noqa: E402

SETTLE_BITS = 16
PLOTTED_BITS = 96


def figure(text, name):
    found = re.search(rf"(?m)^{name} = (\S+)$", text)
    if not found:
        raise SystemExit(f"lane_eye: the run's log has no {name}")
    return float(found[1])


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/metra.sim.lane/spec/lane/typical"
    output = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/img/lane_eye_typical.png"
    log = (folder / "command.log").read_text()
    latency = figure(log, "latency_ps") * 1e-12
    names = ["v(xlane.sp)", "v(xlane.sn)"]
    wave = measure.read_wrdata(folder / "lane.data", names)
    time, vdiff = wave["time"], (wave[names[0]] - wave[names[1]]) * 1e3

    # Two UI around each bit centre, from the settled bits to the end of the data
    start = lane.LEAD_UI * lane.UI + latency
    span = np.linspace(-lane.UI, lane.UI, 161)
    plt.figure(figsize=(6, 4), dpi=80)
    for bit in range(SETTLE_BITS, SETTLE_BITS + PLOTTED_BITS):
        centre = start + (bit + 0.5) * lane.UI
        if centre + lane.UI > time[-1]:
            break
        plt.plot(span / lane.UI, np.interp(centre + span, time, vdiff), color="tab:blue", linewidth=0.6)
    plt.xlabel("time from bit centre (UI)")
    plt.ylabel("sampler input (mV differential)")
    height, width = figure(log, "eye_height_mv"), figure(log, "eye_width_ui")
    plt.title(f"Lane eye at the sampler input, {folder.name}: {height:.0f} mV, {width:.2f} UI", fontsize=10)
    plt.grid(alpha=0.3)
    plt.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    plt.savefig(output)


if __name__ == "__main__":
    main()
