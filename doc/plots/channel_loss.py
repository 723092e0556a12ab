import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from metra import channel  # noqa: E402

NYQUIST = 12.8e9

frequencies, through, _ = channel.s_parameters(40e9, 401)
loss = -20 * np.log10(np.abs(through))
nyquist_loss = np.interp(NYQUIST, frequencies, loss)

figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
axes.plot(frequencies / 1e9, loss, color="tab:blue")
axes.axvline(NYQUIST / 1e9, color="tab:red", linestyle="--", linewidth=1)
axes.plot(NYQUIST / 1e9, nyquist_loss, "o", color="tab:red")
axes.annotate(f"{nyquist_loss:.2f} dB at 12.8 GHz", (NYQUIST / 1e9, nyquist_loss), xytext=(8, -14),
              textcoords="offset points", color="tab:red")
axes.set_xlim(0, 40)
axes.set_ylim(0, None)
axes.set_xlabel("Frequency (GHz)")
axes.set_ylabel("Insertion loss (dB)")
axes.set_title("Package trace between 25 ohm terminations (ngspice)")
axes.grid(True, alpha=0.3)
figure.tight_layout()

output = ROOT / "doc" / "img" / "channel_loss.png"
output.parent.mkdir(parents=True, exist_ok=True)
figure.savefig(output)
print(f"wrote {output.relative_to(ROOT)}")
