"""Package trace in ngspice: S-parameters, pulse response, and the check of the one against the other."""

import re
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

TRACE = Path(__file__).resolve().parents[1] / "benches" / "parts" / "trace.sp"
TERMINATION = 25.0
UNIT_INTERVAL = 39.0625e-12

# Lines of an ngspice log that mean the run went wrong even if it exited with 0
LOG_FAILURE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|no such file|could not find", re.I | re.M)


class ChannelError(Exception):
    pass


def run_ngspice(deck, output, ngspice="ngspice"):
    """Runs a deck in a fresh temporary folder and returns the text of the file that it writes."""
    executable = shutil.which(ngspice)
    if executable is None:
        raise ChannelError(f"ngspice not found: {ngspice}")
    with tempfile.TemporaryDirectory(prefix="metra-channel-") as folder:
        Path(folder, "deck.sp").write_text(deck)
        result = subprocess.run([executable, "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        if result.returncode != 0:
            raise ChannelError(f"ngspice exited with {result.returncode}:\n{log[-2000:]}")
        if failure := LOG_FAILURE.search(log):
            raise ChannelError(f"ngspice reported {failure[0].strip()!r}:\n{log[-2000:]}")
        path = Path(folder, output)
        if not path.is_file() or path.stat().st_size == 0:
            raise ChannelError(f"ngspice wrote no {output}:\n{log[-2000:]}")
        return path.read_text()


def read_table(text, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, checked against names."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines or lines[0] != names:
        raise ChannelError(f"expected columns {names}, found {lines[0] if lines else 'nothing'}")
    rows = lines[1:]
    if len(rows) < 2 or any(len(row) != len(names) for row in rows):
        raise ChannelError(f"ngspice output has a ragged or short table ({len(rows)} rows)")
    try:
        table = np.array([[float(word) for word in row] for row in rows])
    except ValueError as error:
        raise ChannelError(f"unreadable number in ngspice output: {error}") from None
    if not np.all(np.isfinite(table)):
        raise ChannelError("ngspice output holds a value that is not finite")
    return table


def _deck(trace, source, analysis, vectors):
    return "\n".join([
        "* package trace between terminations",
        f".include {Path(trace).resolve()}",
        f"Vsource source 0 {source}",
        f"Rsource source in {TERMINATION}",
        "Xtrace in out 0 trace",
        f"Rload out 0 {TERMINATION}",
        ".control",
        analysis,
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata result.txt {vectors}",
        ".endc",
        ".end",
        "",
    ])


# S-PARAMETERS

def s_parameters(stop, points, trace=TRACE, ngspice="ngspice"):
    """S21 and S11 on a linear grid from DC to stop, reference TERMINATION at both ports.

    Returns frequencies, S21 and S11. The source is 1 V behind TERMINATION, so S21 = 2 V(out)
    and S11 = 2 V(in) - 1.
    """
    deck = _deck(trace, "dc 0 ac 1", f"ac lin {points} 0 {stop:.9g}", "v(in) v(out)")
    table = read_table(run_ngspice(deck, "result.txt", ngspice),
                       ["frequency", "v(in)", "v(in)", "v(out)", "v(out)"])
    frequencies = table[:, 0]
    if len(frequencies) != points or np.max(np.abs(frequencies - np.linspace(0, stop, points))) > 1e-9 * stop:
        raise ChannelError(f"ngspice returned {len(frequencies)} frequencies, not the {points} asked for")
    incident = table[:, 1] + 1j * table[:, 2]
    through = table[:, 3] + 1j * table[:, 4]
    return frequencies, 2 * through, 2 * incident - 1


# PULSE RESPONSE

def pulse_spectrum(frequencies, amplitude=1.0, rise=10e-12, delay=20e-12):
    """Spectrum of the trapezoid that ngspice's PULSE makes with width UNIT_INTERVAL at half height.

    The trapezoid is a rectangle of one UI convolved with a unit-area rectangle of the rise time.
    """
    frequencies = np.asarray(frequencies, dtype=float)
    centre = delay + (UNIT_INTERVAL + rise) / 2
    return (amplitude * UNIT_INTERVAL * np.sinc(frequencies * UNIT_INTERVAL) * np.sinc(frequencies * rise)
            * np.exp(-2j * np.pi * frequencies * centre))


def transient_pulse_response(stop=600e-12, step=0.25e-12, amplitude=1.0, rise=10e-12, delay=20e-12,
                             trace=TRACE, ngspice="ngspice"):
    """V(out) for a one-UI voltage pulse behind TERMINATION, from an ngspice transient run."""
    if not 0 < rise < UNIT_INTERVAL:
        raise ValueError("the rise time must lie between 0 and one UI")
    source = f"pulse(0 {amplitude:.9g} {delay:.9g} {rise:.9g} {rise:.9g} {UNIT_INTERVAL - rise:.9g} 1)"
    deck = _deck(trace, source, f"tran {step:.9g} {stop:.9g} 0 {step:.9g}", "v(out)")
    table = read_table(run_ngspice(deck, "result.txt", ngspice), ["time", "v(out)"])
    time = table[:, 0]
    if time[0] != 0 or np.any(np.diff(time) < 0) or abs(time[-1] - stop) > 1e-6 * stop:
        raise ChannelError(f"ngspice's time axis runs {time[0]:.3g} to {time[-1]:.3g} s, not 0 to {stop:.3g} s")
    return time, table[:, 1]


def ifft_pulse_response(spacing=250e6, stop_frequency=250e9, step=0.25e-12, amplitude=1.0, rise=10e-12,
                        delay=20e-12, trace=TRACE, ngspice="ngspice"):
    """V(out) for the same pulse as transient_pulse_response, from an inverse FFT of S21.

    The record is 1/spacing long and wraps around, so the response must have died out by then.
    The spectrum is zero-padded above stop_frequency to reach the time step.
    """
    points = int(round(stop_frequency / spacing)) + 1
    length = int(round(1 / (spacing * step)))
    if length < 2 * (points - 1):
        raise ValueError("the time step is coarser than the frequency grid allows")

    frequencies, through, _ = s_parameters(spacing * (points - 1), points, trace, ngspice)
    return waveform(through / 2 * pulse_spectrum(frequencies, amplitude, rise, delay), spacing, length)


def waveform(spectrum, spacing, length):
    """Time and real waveform of a one-sided spectrum density sampled from DC at the given spacing."""
    return np.arange(length) / (length * spacing), np.fft.irfft(spectrum, length) * length * spacing


def compare_pulse_responses(stop=600e-12, step=0.25e-12, amplitude=1.0, rise=10e-12, delay=20e-12,
                            trace=TRACE, ngspice="ngspice"):
    """Peaks of both pulse responses and their largest difference, relative to the transient peak."""
    pulse = {"step": step, "amplitude": amplitude, "rise": rise, "delay": delay, "trace": trace, "ngspice": ngspice}
    time, transient = transient_pulse_response(stop, **pulse)
    grid, spectral = ifft_pulse_response(**pulse)
    inside = grid <= time[-1]
    grid, spectral = grid[inside], spectral[inside]
    transient = np.interp(grid, time, transient)

    def peak(values):
        index = np.argmax(np.abs(values))
        return values[index], grid[index]

    transient_peak, transient_time = peak(transient)
    spectral_peak, spectral_time = peak(spectral)
    return {
        "transient_peak": transient_peak,
        "transient_peak_time": transient_time,
        "ifft_peak": spectral_peak,
        "ifft_peak_time": spectral_time,
        "peak_ratio": spectral_peak / transient_peak,
        "peak_time_difference": spectral_time - transient_time,
        "largest_difference": np.max(np.abs(spectral - transient)) / abs(transient_peak),
    }
