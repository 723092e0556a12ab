import stat

import numpy as np
import pytest

from metra import channel


@pytest.fixture(scope="module")
def sweep():
    return channel.s_parameters(40e9, 401)


@pytest.fixture(scope="module")
def comparison():
    return channel.compare_pulse_responses()


def fake_ngspice(folder, script):
    path = folder / "fake-ngspice"
    path.write_text("#!/bin/sh\n" + script)
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return str(path)


# S-PARAMETERS

def test_loss_at_nyquist(sweep):
    frequencies, through, _ = sweep
    index = np.argmin(np.abs(frequencies - 12.8e9))
    assert frequencies[index] == pytest.approx(12.8e9)
    assert -20 * np.log10(np.abs(through[index])) == pytest.approx(2.0, abs=0.1)


def test_loss_rises_with_frequency(sweep):
    frequencies, through, _ = sweep
    loss = -20 * np.log10(np.abs(through))
    assert loss[0] == pytest.approx(-20 * np.log10(50 / 50.3), abs=0.02)
    assert np.all(np.diff(loss) > 0)
    assert 3.0 < loss[-1] < 6.0


def test_match_to_20_ghz(sweep):
    frequencies, _, back = sweep
    worst = 20 * np.log10(np.max(np.abs(back[frequencies <= 20e9])))
    assert worst < -15, f"worst S11 to 20 GHz is {worst:.1f} dB"


# PULSE RESPONSE

def test_pulse_spectrum_inverts_to_trapezoid():
    spacing, rise, delay = 250e6, 10e-12, 20e-12
    frequencies = np.arange(1001) * spacing
    time, pulse = channel.waveform(channel.pulse_spectrum(frequencies, 0.8, rise, delay), spacing, 16000)
    flat = channel.UNIT_INTERVAL - rise
    expected = 0.8 * np.interp(time, [delay, delay + rise, delay + rise + flat, delay + 2 * rise + flat],
                               [0, 1, 1, 0], left=0, right=0)
    assert np.max(np.abs(pulse - expected)) < 0.02


def test_pulse_peak_and_arrival(comparison):
    assert 0.35 < comparison["transient_peak"] < 0.5
    assert 110e-12 < comparison["transient_peak_time"] < 150e-12


def test_transient_matches_ifft(comparison):
    assert comparison["peak_ratio"] == pytest.approx(1, abs=0.03)
    assert abs(comparison["peak_time_difference"]) < 2e-12
    assert comparison["largest_difference"] < 0.03


def test_negative_pulse_keeps_its_sign():
    result = channel.compare_pulse_responses(stop=300e-12, amplitude=-0.5)
    assert -0.25 < result["transient_peak"] < -0.17
    assert -0.25 < result["ifft_peak"] < -0.17
    assert result["peak_ratio"] == pytest.approx(1, abs=0.03)


# FAILURES

def test_missing_ngspice_raises():
    with pytest.raises(channel.ChannelError, match="not found"):
        channel.s_parameters(40e9, 11, ngspice="no-such-ngspice")


def test_missing_trace_raises():
    with pytest.raises(channel.ChannelError):
        channel.s_parameters(40e9, 11, trace="no-such-trace.sp")


@pytest.mark.parametrize("script", [
    "exit 0\n",
    ": > result.txt\n",
    "printf 'frequency v(in) v(in) v(out) v(out)\\n0 0.5 0 0.5 0\\n1e9 0.5 x 0.4 0.1\\n' > result.txt\n",
    "printf 'frequency v(in) v(in) v(out) v(out)\\n0 0.5 0 0.5\\n1e9 0.5 0 0.4 0.1\\n' > result.txt\n",
    "printf 'frequency v(out) v(out)\\n0 0.5 0\\n1e9 0.4 0.1\\n' > result.txt\n",
    "printf 'frequency v(in) v(in) v(out) v(out)\\n0 0.5 0 0.5 0\\n4e9 0.5 0 nan 0.1\\n' > result.txt\n",
    "printf 'frequency v(in) v(in) v(out) v(out)\\n0 0.5 0 0.5 0\\n4e9 0.5 0 0.4 0.1\\n' > result.txt\n",
    "echo 'Error: singular matrix'\n"
    "printf 'frequency v(in) v(in) v(out) v(out)\\n0 0.5 0 0.5 0\\n4e9 0.5 0 0.4 0.1\\n8e9 0.5 0 0.4 0.1\\n' > result.txt\n",
    "echo 'Error: no such vector'; exit 1\n",
], ids=["no file", "empty file", "bad number", "short row", "wrong columns", "not finite", "too few points",
        "error in log", "exit status"])
def test_bad_ngspice_output_raises(tmp_path, script):
    with pytest.raises(channel.ChannelError):
        channel.s_parameters(8e9, 3, ngspice=fake_ngspice(tmp_path, script))


def test_stopped_transient_raises(tmp_path):
    script = "printf 'time v(out)\\n0 0\\n1e-10 0.2\\n2e-10 0.1\\n' > result.txt\n"
    with pytest.raises(channel.ChannelError, match="time axis"):
        channel.transient_pulse_response(stop=600e-12, ngspice=fake_ngspice(tmp_path, script))
