"""SA0's StrongARM, SR latch and demux path from a lane run: python3 doc/plots/slice_waveforms.py RUN_FOLDER [PNG]"""

import sys
from pathlib import Path

# Before pyplot, so its backend is set first
from plotting import finish
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from metra import lane, measure  # noqa: E402

SHOWN_UI = 24  # from the first compared word on
PANELS = [
    ("clock and StrongARM", ["xlane.ckb0", "xlane.xsa0.outp", "xlane.xsa0.outn"]),
    ("SR latch", ["xlane.q0", "xlane.qb0"]),
    ("demux path", ["xlane.xdmx.r0", "xlane.xdmx.t0", "xlane.xdmx.g0_0", "xlane.xdmx.g0_3", "d0"]),
]


def main():
    if len(sys.argv) < 2:
        raise SystemExit("slice_waveforms: give the lane run's folder (spec/lane/CORNER under the signoff output)")
    folder = Path(sys.argv[1])
    output = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / f"doc/img/slice_waveforms_{folder.name}.png"
    names = [f"v({node})" for _, nodes in PANELS for node in nodes]
    try:
        wave = measure.read_wrdata(folder / "lane.data", names)
    except measure.MeasureError as error:
        raise SystemExit(f"slice_waveforms: {error}") from None

    # Window from the middle of the run, clear of the start
    time = wave["time"]
    begin = lane.LEAD_UI * lane.UI + lane.SENT_BITS * lane.UI / 2
    inside = (time >= begin) & (time <= begin + SHOWN_UI * lane.UI)
    if inside.sum() < 10:
        raise SystemExit(f"slice_waveforms: {folder / 'lane.data'} holds too few points after {begin * 1e9:.2f} ns")

    figure, axes = plt.subplots(len(PANELS), 1, figsize=(7, 6), dpi=80, sharex=True)
    for axis, (title, nodes) in zip(axes, PANELS):
        for node in nodes:
            axis.plot(time[inside] * 1e9, wave[f"v({node})"][inside], linewidth=1.0, label=node.split(".")[-1])
        axis.set_ylabel("V")
        axis.set_title(title, fontsize=9)
        axis.legend(fontsize=7, loc="upper right", ncol=len(nodes))
        axis.grid(alpha=0.3)
    axes[-1].set_xlabel("time (ns)")
    figure.suptitle(f"SA0 in the transistor lane, {folder.name}", fontsize=10)
    finish(output)


if __name__ == "__main__":
    main()
