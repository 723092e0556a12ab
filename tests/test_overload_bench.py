import re
import sys
import types

import numpy as np
import pytest

from metra import overload_bench as bench
from metra.lane import EDGE, UI


def nrz(bits, delay, late_rise, swing=0.2, step=UI / 64):
    """Differential NRZ with bit k from delay + k UI, each rising edge late_rise seconds after its boundary.

    Falling edges sit on the boundaries, so the eye at mid-level is open for exactly 1 UI less late_rise.
    """
    time = np.arange(-UI, (len(bits) + 4) * UI + delay, step)
    index = np.clip(np.floor((time - delay) / UI).astype(int), 0, len(bits) - 1)
    level = np.asarray(bits)[index]
    previous = np.asarray(bits)[np.clip(index - 1, 0, len(bits) - 1)]
    early = (time - delay - index * UI) < late_rise
    level = np.where((level == 1) & (previous == 0) & early & (time >= delay), 0, level)
    return time, np.where(level == 1, swing / 2, -swing / 2)


# AGC CODE

def test_code_from_the_option():
    assert bench.agc_code(None, 0.7, 0b0111) == 7
    assert bench.agc_code(None, 0.7, 0) == 0


def test_code_that_is_not_thermometer_fails():
    with pytest.raises(bench.OverloadError, match="thermometer"):
        bench.agc_code(None, 0.7, 0b0101)
    with pytest.raises(bench.OverloadError, match="thermometer"):
        bench.agc_code(None, 0.7, 16)


def test_a_failed_fit_fails_without_a_code(monkeypatch, tmp_path):
    from metra import model_bench

    def failed(folder, vdd):
        raise model_bench.params.ParamsError("the detector gives no trip_vpp")
    monkeypatch.setattr(model_bench, "corner_params", failed)
    with pytest.raises(bench.OverloadError, match="no AGC code from the logic"):
        bench.agc_code(tmp_path, 0.7, None)


def test_code_from_training(monkeypatch, tmp_path):
    from metra import model_bench, training
    calls = []
    monkeypatch.setattr(model_bench, "corner_params", lambda folder, vdd: tmp_path / "params.txt")
    monkeypatch.setattr(training, "agc_code",
                        lambda folder, path, amplitude: calls.append((folder, path, amplitude)) or 0b0011)
    assert bench.agc_code(tmp_path, 0.665, None) == 3
    assert calls == [(tmp_path / "training", tmp_path / "params.txt", bench.AMPLITUDE)]
    # The option still wins, for runs by hand
    assert bench.agc_code(tmp_path, 0.665, 15) == 15


def test_agc_levels_bit_order():
    assert bench.agc_levels(0b0001, 0.7) == [0.7, 0.0, 0.0, 0.0]
    assert bench.agc_levels(0b0111, 0.7) == [0.7, 0.7, 0.7, 0.0]


# STIMULUS

def test_photocurrent_starts_at_mean_and_steps_at_bit_edges():
    start = 10 * UI
    points = bench.photocurrent([1, 1, 0, 1], start)
    mean = 1e-3 * 64 / 127
    assert points[0] == (0.0, pytest.approx(mean))
    assert points[1] == (pytest.approx(start - EDGE), pytest.approx(mean))
    # mean to 1 mA at the first bit, 1 mA to 0 at the third, back up at the fourth
    assert points[3] == (pytest.approx(start + EDGE / 2), pytest.approx(1e-3))
    assert points[5] == (pytest.approx(start + 2 * UI + EDGE / 2), 0.0)
    assert points[7] == (pytest.approx(start + 3 * UI + EDGE / 2), pytest.approx(1e-3))
    assert len(points) == 8


def test_deck_sends_the_pattern_from_a_behavioural_source():
    start = 4 * UI
    bits = [1, 0, 0, 1, 1]
    deck = bench.deck("h.spice", "n.spice", 0.7, 0b0011, bits, start, 12 * UI, "overload.data")
    assert not re.search(r"(?im)^[vi]\S* .*(pulse|pwl)\(", deck)
    line = next(line for line in deck.replace("\n+ ", " ").split("\n") if line.startswith("Bpd "))
    assert line.startswith("Bpd pd 0 I = pwl(time, ")
    numbers = np.array([float(word) for word in line.split("pwl(time,", 1)[1].rstrip(")").split(",")])
    expected = np.array(bench.photocurrent(bits, start))
    assert np.allclose(numbers[0:-2:2], expected[:, 0], rtol=1e-6)
    assert np.allclose(numbers[1:-2:2], expected[:, 1], rtol=1e-6, atol=1e-12)
    assert numbers[-1] == pytest.approx(expected[-1, 1]) and numbers[-2] > 12 * UI


def test_photocurrent_garbled_pattern_fails():
    with pytest.raises(bench.OverloadError):
        bench.photocurrent([0, 2, 1], 10 * UI)
    with pytest.raises(bench.OverloadError):
        bench.photocurrent([], 10 * UI)


# EYE

BITS = np.array([int(b) for b in "0110100111010001101111001010011000101101"] * 2)


def test_eye_found_at_its_delay():
    time, value = nrz(BITS, 2.3 * UI, 0.2 * UI)
    eye = bench.aligned_eye(time, value, BITS, 0.0, 4, 60)
    assert eye["height_mv"] == pytest.approx(200, abs=1)
    assert eye["width_ui"] == pytest.approx(0.8, abs=0.03)
    # The eye's best phase lies inside the open part of the bit, which starts 0.2 UI late
    assert 2.3 + 0.2 - 0.05 <= eye["delay_ui"] + 0.5 <= 3.3 + 0.05


def test_slower_edges_give_a_narrower_eye():
    time, value = nrz(BITS, 1.0 * UI, 0.6 * UI)
    eye = bench.aligned_eye(time, value, BITS, 0.0, 4, 60)
    assert eye["width_ui"] == pytest.approx(0.4, abs=0.03)


def test_inverted_output_has_no_eye():
    # A swapped differential pair reads as the complement of the sent bits
    time, value = nrz(BITS, 2.0 * UI, 0.2 * UI)
    eye = bench.aligned_eye(time, -value, BITS, 0.0, 4, 60, latency_ui=3)
    assert eye["width_ui"] == 0.0
    assert eye["height_mv"] < 0


def test_window_outside_the_pattern_fails():
    time, value = nrz(BITS, 2.0 * UI, 0.2 * UI)
    with pytest.raises(bench.OverloadError):
        bench.aligned_eye(time, value, BITS, 0.0, 70, 20)


def test_waveform_too_short_for_the_delay_fails():
    time, value = nrz(BITS[:40], 0.0, 0.2 * UI)
    with pytest.raises(bench.OverloadError):
        bench.aligned_eye(time, value, BITS, 0.0, 4, 60)


# LOG FIGURES

def wave_for(bits, start):
    time, value = nrz(bits, start + 2 * UI, 0.2 * UI)
    return {"time": time, "v(outp)": value / 2, "v(outn)": -value / 2, "v(xfe.sig)": 0.3 + value / 4,
            "v(xfe.xdc.vctrl)": np.full(time.size, 0.4), "v(offp)": np.full(time.size, 0.35)}


def test_figures_read_from_log_and_waveform(monkeypatch):
    monkeypatch.setattr(bench, "EYE_BITS", 40)
    monkeypatch.setattr(bench, "SENT_BITS", len(BITS))
    log = ("input_resistance_0ma_ohm = 24.5\nnoise\ninput_resistance_1ma_ohm = 26.25\n"
           "mean_loop_vctrl_0ma_v = 0.41\nmean_loop_vctrl_1ma_v = 0.002\n")
    values = bench.figures(log, wave_for(BITS, 4 * UI), BITS, 4 * UI)
    assert values["input_resistance_0ma_ohm"] == 24.5
    assert values["input_resistance_1ma_ohm"] == 26.25
    assert values["mean_loop_vctrl_1ma_v"] == 0.002
    assert values["eye_width_ui"] == pytest.approx(0.8, abs=0.03)
    assert values["tia_swing_mvpp"] == pytest.approx(50, abs=1)
    assert values["drift_mean_current_mv"] == pytest.approx(0, abs=1e-9)


LOOP = "mean_loop_vctrl_0ma_v = 0.41\nmean_loop_vctrl_1ma_v = 0.002\n"


@pytest.mark.parametrize("log", [LOOP + "input_resistance_0ma_ohm = 24.5\n",
                                 "input_resistance_0ma_ohm = 24.5\ninput_resistance_1ma_ohm = 26.25\n",
                                 LOOP + "input_resistance_0ma_ohm = 24.5\ninput_resistance_1ma_ohm = nan\n",
                                 LOOP + "input_resistance_0ma_ohm = 24.5\ninput_resistance_1ma_ohm = twenty\n",
                                 LOOP + "input_resistance_0ma_ohm = -3\ninput_resistance_1ma_ohm = 20\n",
                                 LOOP + "input_resistance_0ma_ohm = 24.5\ninput_resistance_1ma_ohm = 20\n"
                                 "input_resistance_1ma_ohm = 21\n"])
def test_missing_or_garbled_resistance_fails(monkeypatch, log):
    monkeypatch.setattr(bench, "EYE_BITS", 60)
    with pytest.raises(bench.OverloadError):
        bench.figures(log, wave_for(BITS, 4 * UI), BITS, 4 * UI)
