"""Shared pieces of the datasheet's plot scripts."""

import re

import matplotlib

matplotlib.use("Agg")
matplotlib.rcParams["lines.antialiased"] = False
import matplotlib.pyplot as plt  # noqa: E402


def logged_figure(text, name, script):
    """A figure that a bench printed as 'name = value' in its log."""
    found = re.search(rf"(?m)^{name} = (\S+)$", text)
    if not found:
        raise SystemExit(f"{script}: the run's log has no {name}")
    return float(found[1])


def finish(output):
    plt.grid(alpha=0.3)
    plt.tight_layout()
    output.parent.mkdir(parents=True, exist_ok=True)
    plt.savefig(output)
