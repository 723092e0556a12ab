"""Eye scan of the logic on the model: python3 doc/plots/eye_scan.py LOGIC_RUN_FOLDER [PNG]"""

import re
import sys
import textwrap
from pathlib import Path

# Before pyplot, so its backend is set first
from plotting import finish
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]


def parameters_note(text, corner):
    """Where the parameter file is not the committed one of the corner, its name for the title."""
    found = re.search(r"(?m)^# parameters (\S+): (.*)$", text)
    if not found:
        raise SystemExit("the logic bench's file names no parameter file")
    return "" if found[1] == f"rnm/params/{corner}.txt" else "\n" + textwrap.fill(f"parameters: {found[2]}", 80)


def read(path):
    if not path.is_file():
        raise SystemExit(f"eye_scan: no {path}")
    text = path.read_text()
    header = re.search(r"(?m)^# corner (\S+), .* ui_s (\S+)$", text)
    centre = re.search(r"(?m)^# centre mph (\d+) mdly (\d+) medge \d+ codes_per_ui (\d+) time_s (\S+)$", text)
    rows = [line.split() for line in text.splitlines() if line and not line.startswith("#")]
    if not header or not centre or not rows or any(len(row) != 7 for row in rows):
        raise SystemExit(f"eye_scan: {path} is not an eye scan's points")
    table = np.array(rows, dtype=float)
    found = [int(centre[1]), int(centre[2]), int(centre[3]), float(centre[4])]
    return header[1], parameters_note(text, header[1]), float(header[2]), found, table


def main():
    if len(sys.argv) < 2:
        raise SystemExit("eye_scan: give the logic bench's run folder (spec/logic/typical under the signoff output)")
    folder = Path(sys.argv[1])
    output = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/img/logic_eye_scan_typical.png"
    corner, note, ui, (mph, mdly, codes_per_ui, centre_s), table = read(folder / "eye_scan_points.txt")
    here = table[table[:, 0] == mph]
    if not here.size:
        raise SystemExit(f"eye_scan: no point at the centre's phase select {mph}")
    time = here[:, 5] / ui
    volts = here[:, 6] * 1e3
    ratio = here[:, 3] / here[:, 4]

    plt.figure(figsize=(6, 4), dpi=80)
    shown = plt.scatter(time, volts, c=ratio, cmap="viridis_r", vmin=0, vmax=0.5, marker="s", s=40)
    open_points = ratio == 0
    plt.scatter(time[open_points], volts[open_points], facecolors="none", edgecolors="black", marker="s", s=40,
                linewidths=0.6, label="no mismatch")
    plt.axvline(centre_s / ui, color="red", linewidth=1.0, label=f"eye centre found (mdly {mdly})")
    plt.colorbar(shown, label="mismatches per decision")
    plt.xlabel("monitor instant after its data sampler's (UI)")
    plt.ylabel("monitor threshold at the sampler input (mV)")
    plt.title(f"Model eye scan at {corner}, phase select {mph}, {codes_per_ui} codes per UI measured{note}",
              fontsize=9)
    plt.legend(fontsize=7, loc="lower left", framealpha=0.9)
    finish(output)


if __name__ == "__main__":
    main()
