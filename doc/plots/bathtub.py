"""Bathtub at the sampler input from a model run: python3 doc/plots/bathtub.py RUN_FOLDER [PNG]"""

import sys
from pathlib import Path

# Before pyplot, so its backend is set first
from plotting import finish
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from metra import model_bench  # noqa: E402
from metra.lane import AMPLITUDE  # noqa: E402


def main():
    if len(sys.argv) < 2:
        raise SystemExit("bathtub: give the model run's folder (spec/model/CORNER under the signoff output)")
    folder = Path(sys.argv[1])
    output = Path(sys.argv[2]) if len(sys.argv) > 2 else ROOT / f"doc/img/model_bathtub_{folder.name}.png"
    fitted = model_bench.load(folder / "model.npz")
    centre = int(round(fitted.prbs_eye(AMPLITUDE)["centre"]))
    reach = fitted.samples_per_ui
    phases = np.arange(centre - reach, centre + reach + 1)
    tub = fitted.bathtub(AMPLITUDE, phases)

    plt.figure(figsize=(6, 4), dpi=80)
    for k, rates in enumerate(tub):
        plt.plot((phases - centre) / reach, rates, linewidth=1.2,
                 label=f"SA{k}, offset {fitted.offsets[k] * 1e3:+.1f} mV")
    plt.axhline(-12, color="black", linewidth=0.8, linestyle="--")
    plt.ylim(max(-40, float(tub.min()) - 2), 0)
    plt.xlabel("sampling phase from the noise-free eye's centre (UI)")
    plt.ylabel("log10 bit error rate")
    plt.title(f"Model bathtub at 100 uApp, {folder.name}: {fitted.noise_rms * 1e6:.2f} uArms input noise, "
              f"{fitted.jitter_rms * 1e12:.1f} ps rms jitter", fontsize=9)
    plt.legend(fontsize=8)
    finish(output)


if __name__ == "__main__":
    main()
