"""Training trace of the logic on the model: python3 doc/plots/training_trace.py LOGIC_RUN_FOLDER [PNG]"""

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
COLUMNS = ["time_ns", "step", "t0", "t1", "t2", "t3", "mtrim", "agc", "dsel", "cal", "locked", "ready", "fail",
           "fail_code"]
AGC_SWITCHES = {0b0000: 0, 0b0001: 1, 0b0011: 2, 0b0111: 3, 0b1111: 4}


def read(path):
    if not path.is_file():
        raise SystemExit(f"training_trace: no {path}")
    text = path.read_text()
    lines = text.splitlines()
    corner = next((line.split()[2].rstrip(",") for line in lines if line.startswith("# corner")), "")
    rows = [line.split() for line in lines if line and not line.startswith("#")]
    if not rows or any(len(row) != len(COLUMNS) for row in rows):
        raise SystemExit(f"training_trace: {path} is not a trace of {len(COLUMNS)} columns")
    table = np.array(rows, dtype=float)
    return corner, parameters_note(text, corner), {name: table[:, index] for index, name in enumerate(COLUMNS)}


def main():
    if len(sys.argv) < 2:
        raise SystemExit("training_trace: give the logic bench's run folder (spec/logic/typical under the signoff output)")
    folder = Path(sys.argv[1])
    output = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / "doc/img/logic_training_trace_typical.png"
    corner, note, trace = read(folder / "training_trace.txt")
    time = trace["time_ns"] / 1e3
    end = time[-1] * 1.05

    figure, axes = plt.subplots(3, 1, figsize=(6, 5.5), dpi=80, sharex=True)
    for name in ["t0", "t1", "t2", "t3", "mtrim"]:
        axes[0].step(np.append(time, end), np.append(trace[name], trace[name][-1]), where="post", linewidth=1.2,
                     label=name)
    axes[0].set_ylabel("trim code")
    axes[0].legend(fontsize=7, ncol=5)

    switches = [AGC_SWITCHES.get(int(code), np.nan) for code in trace["agc"]]
    axes[1].step(np.append(time, end), np.append(switches, switches[-1]), where="post", linewidth=1.2,
                 label="AGC switches on")
    axes[1].step(np.append(time, end), np.append(trace["dsel"], trace["dsel"][-1]), where="post", linewidth=1.2,
                 label="detector threshold (dsel)")
    axes[1].set_ylabel("code")
    axes[1].set_ylim(-0.3, 4.3)
    axes[1].legend(fontsize=7)

    axes[2].step(np.append(time, end), np.append(trace["step"], trace["step"][-1]), where="post", linewidth=1.2,
                 label="sequencer step")
    for name, offset in [("cal", 0.0), ("locked", 0.1), ("ready", 0.2)]:
        axes[2].step(np.append(time, end), np.append(trace[name], trace[name][-1]) * 8 + offset, where="post",
                     linewidth=1.0, label=f"{name} (high = 8)")
    axes[2].set_ylabel("step")
    axes[2].set_xlabel("time from reset release (us)")
    axes[2].legend(fontsize=7)
    for axis in axes:
        axis.grid(alpha=0.3)
    axes[0].set_title(f"Bring-up on the lane model at {corner}, PRBS7 at 100 uApp\n"
                      f"waits and loops at 1/256 of the lane's{note}", fontsize=9)
    finish(output)


if __name__ == "__main__":
    main()
