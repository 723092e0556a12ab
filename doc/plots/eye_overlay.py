"""Transistor eye at the sampler input with the model's over it: python3 doc/plots/eye_overlay.py RUN_FOLDER [PNG]"""

import sys
from pathlib import Path

# Before pyplot, so its backend is set first
from plotting import finish, logged_figure
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from metra import lane, measure, model_bench  # noqa: E402

SETTLE_BITS = 16
PLOTTED_BITS = 96


def figure(text, name):
    return logged_figure(text, name, "eye_overlay")


def main():
    if len(sys.argv) < 2:
        raise SystemExit("eye_overlay: give the lane run's folder (spec/lane/CORNER under the signoff output)")
    folder = Path(sys.argv[1])
    output = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / f"doc/img/eye_overlay_{folder.name}.png"
    log = (folder / "command.log").read_text()
    latency = figure(log, "latency_ps") * 1e-12
    names = ["v(xlane.sp)", "v(xlane.sn)"]
    wave = measure.read_wrdata(folder / "lane.data", names)
    time = wave["time"]
    transistor = (wave[names[0]] - wave[names[1]]) * 1e3
    start = lane.LEAD_UI * lane.UI
    fitted = model_bench.load(folder / "model.npz")
    predicted = fitted.waveform(lane.pattern(0), lane.AMPLITUDE, time - start) * 1e3

    # Two UI around each sampling instant, from the settled bits on
    span = np.linspace(-lane.UI, lane.UI, 161)
    plt.figure(figsize=(6, 4), dpi=80)
    for bit in range(SETTLE_BITS, SETTLE_BITS + PLOTTED_BITS):
        centre = start + (bit + 0.5) * lane.UI + latency
        if centre + lane.UI > time[-1]:
            break
        plt.plot(span / lane.UI, np.interp(centre + span, time, transistor), color="tab:blue", linewidth=0.6)
        plt.plot(span / lane.UI, np.interp(centre + span, time, predicted), color="tab:orange", linewidth=0.6)
    plt.plot([], [], color="tab:blue", label=f"transistors, {figure(log, 'eye_height_mv'):.0f} mV")
    plt.plot([], [], color="tab:orange", label=f"model, {figure(log, 'model_eye_height_lane_mv'):.0f} mV")
    plt.xlabel("time from the sampling instant (UI)")
    plt.ylabel("sampler input (mV differential)")
    plt.title(f"Lane eye at the sampler input, {folder.name}: transistors and model", fontsize=10)
    plt.legend(fontsize=8, loc="upper right")
    finish(output)


if __name__ == "__main__":
    main()
