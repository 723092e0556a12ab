import subprocess

import numpy as np
import pytest

from metra import bench_sources as sources
from metra.bench_sources import SourceError


def run_pair(tmp_path, reference, candidate, stop, step=0.5e-12):
    """Both sources into their own resistor, over a transient; returns time and the two node voltages."""
    deck = tmp_path / "pair.sp"
    data = tmp_path / "pair.data"
    deck.write_text("\n".join([
        "source pair", reference, candidate, "Rref ref 0 1k", "Rnew new 0 1k", ".control",
        "set wr_singlescale", f"tran {step} {stop} 0 {step}", f"wrdata {data} v(ref) v(new)", ".endc", ".end", ""]))
    done = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 0, done.stdout + done.stderr
    table = np.loadtxt(data)
    return table[:, 0], table[:, 1], table[:, 2]


# SOURCES AGAINST NGSPICE'S OWN

def test_pulse_matches_ngspice_pulse(tmp_path):
    delay, edge, width, period = 217e-12, 10e-12, 68.125e-12, 156.25e-12
    time, reference, candidate = run_pair(
        tmp_path, f"Vref ref 0 PULSE(0 0.7 {delay} {edge} {edge} {width} {period})",
        sources.pulse("new", "new", "0", delay, edge, width, period, scale="0.7"), 1.2e-9)
    assert np.abs(reference - candidate).max() < 1e-9
    assert np.ptp(candidate[time < delay]) == 0
    assert candidate.max() == pytest.approx(0.7)


def test_windowed_matches_the_long_pwl(tmp_path):
    period, count = 300e-12, 4
    points = [(0.0, 0.0)]
    for k in range(count):
        start = k * period
        points += [(start + 40e-12, 0.7 if k else 0.0), (start + 50e-12, 0.0), (start + 200e-12, 0.0),
                   (start + 210e-12, 0.7)]
    points = [point for index, point in enumerate(points) if index != 1]
    long_pwl = " ".join(f"{time:.9e} {value}" for time, value in points)
    time, reference, candidate = run_pair(tmp_path, f"Vref ref 0 PWL({long_pwl})",
                                          sources.windowed("new", "new", "0", points, period, count), 1.5e-9)
    assert np.abs(reference - candidate).max() < 1e-9
    assert candidate[time > count * period].min() == pytest.approx(0.7)


def test_timed_matches_pwl(tmp_path):
    points = [(0.0, 0.5), (100e-12, 0.5), (110e-12, 0.3), (400e-12, 0.3), (410e-12, 0.6)]
    long_pwl = " ".join(f"{time:.9e} {value}" for time, value in points)
    _, reference, candidate = run_pair(tmp_path, f"Vref ref 0 PWL({long_pwl})",
                                       sources.timed("new", "new", "0", points), 600e-12)
    assert np.abs(reference - candidate).max() < 1e-9


# CHECKS

def test_windowed_rejects_a_window_that_differs():
    points = [(0.0, 0.0), (10e-12, 0.0), (20e-12, 1.0), (100e-12, 1.0), (110e-12, 0.0), (220e-12, 0.0),
              (230e-12, 1.0)]
    with pytest.raises(SourceError, match="window 2"):
        sources.windowed("x", "a", "0", points, 100e-12, 3)


def test_windowed_rejects_a_change_after_the_last_window():
    points = [(0.0, 0.0), (10e-12, 0.0), (20e-12, 1.0), (110e-12, 0.0), (120e-12, 1.0), (250e-12, 1.0),
              (260e-12, 0.0)]
    with pytest.raises(SourceError, match="after its last window"):
        sources.windowed("x", "a", "0", points, 100e-12, 2)


def test_repeating_needs_a_closed_period():
    with pytest.raises(SourceError, match="end at its first value"):
        sources.repeating("x", "a", "0", [(0.0, 0.0), (50e-12, 1.0), (100e-12, 1.0)], 100e-12)
    with pytest.raises(SourceError, match="run from 0"):
        sources.repeating("x", "a", "0", [(0.0, 0.0), (50e-12, 0.0)], 100e-12)


def test_pulse_that_does_not_fit_is_refused():
    with pytest.raises(SourceError, match="does not fit"):
        sources.pulse("x", "a", "0", 0.0, 10e-12, 80e-12, 90e-12)


def test_a_single_point_is_held():
    held = "Bx a 0 V = pwl(time, 0.000000000e+00, 0.3, 1.000000000e+00, 0.3)"
    assert sources.timed("x", "a", "0", [(0.0, 0.3)]) == held
    with pytest.raises(SourceError, match="needs a point"):
        sources.timed("x", "a", "0", [])


def test_points_going_back_are_refused():
    with pytest.raises(SourceError, match="back in time"):
        sources.timed("x", "a", "0", [(0.0, 0.0), (2e-12, 1.0), (1e-12, 0.0)])
    with pytest.raises(SourceError, match="finite"):
        sources.timed("x", "a", "0", [(0.0, 0.0), (1e-12, float("nan"))])
