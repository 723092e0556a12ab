import math

import numpy as np
import pytest

from metra import model, prbs
from metra.lane import PRBS7_MEAN, UI
from metra.model import ModelError, WienerModel

SAMPLES = 32
STEP = UI / SAMPLES


def q_function(z):
    return 0.5 * math.erfc(z / math.sqrt(2))


def linear_sweep(ohms, span=400e-6):
    current = np.linspace(-span, span, 81)
    return current, ohms * current


def two_tap(alpha, gain=3000.0, noise=5e-6, offsets=(0.0,), jitter=0.0):
    """A pulse of exactly two UI-long taps, 1 and alpha, into a linear limiter of the same gain."""
    pulse = np.zeros(8 * SAMPLES)
    pulse[:SAMPLES] = gain
    pulse[SAMPLES:2 * SAMPLES] = alpha * gain
    current, output = linear_sweep(gain)
    return WienerModel(pulse=pulse, step=STEP, sweep_current=current, sweep_output=output, noise_rms=noise,
                       offsets=np.array(offsets), jitter_rms=jitter)


def single_pole(tau, gain=2000.0):
    """Response of gain / (1 + s tau) to one UI of unit input with instant edges."""
    time = STEP * np.arange(40 * SAMPLES)
    rise = gain * (1 - np.exp(-np.minimum(time, UI) / tau))
    return np.where(time < UI, rise, rise * np.exp(-(time - UI) / tau))


def single_pole_model(tau, gain=2000.0):
    current, output = linear_sweep(gain)
    return WienerModel(pulse=single_pole(tau, gain), step=STEP, sweep_current=current, sweep_output=output,
                       noise_rms=1e-6, offsets=np.array([0.0]))


# LINEAR PART

def test_single_pole_dc_gain_is_its_gain():
    assert single_pole_model(0.3 * UI).dc_gain() == pytest.approx(2000.0, rel=0.02)


def test_single_pole_response_to_bits_is_the_superposed_steps():
    tau, gain, amplitude = 0.5 * UI, 2000.0, 100e-6
    fitted = single_pole_model(tau, gain)
    bits = np.array([1, 1, 0, 1, 0, 0])
    times = np.array([0.5, 1.0, 2.0, 2.5, 3.7, 5.2]) * UI

    def step(t):
        return np.where(t > 0, 1 - np.exp(-np.maximum(t, 0) / tau), 0.0)

    expected = sum(amplitude * (bit - PRBS7_MEAN) * (step(times - k * UI) - step(times - (k + 1) * UI))
                   for k, bit in enumerate(bits))
    # The model's linear part is an input current at unit DC gain.
    assert fitted.linear(bits, amplitude, times) == pytest.approx(expected, rel=0.03, abs=0.2e-6)


def test_single_pole_eye_height_is_the_worst_isolated_bits():
    tau, gain, amplitude = 0.4 * UI, 2000.0, 100e-6
    fitted = single_pole_model(tau, gain)
    eye = fitted.prbs_eye(amplitude)
    # At the end of a bit every earlier bit k back adds (1 - e^-T/tau) e^-kT/tau, so over a period of
    # PRBS7 the worst one and worst zero follow from the pattern itself.
    bits = prbs.prbs7(127 * 3)
    decay = math.exp(-UI / tau)
    weights = (1 - decay) * decay ** np.arange(40)
    levels = np.array([sum(weights[j] * (bits[n - j] - PRBS7_MEAN) for j in range(40))
                       for n in range(254, 381)]) * amplitude * gain
    ones = bits[254:381] == 1
    expected = (levels[ones].min() - levels[~ones].max()) * 1e3
    assert eye["height_mv"] == pytest.approx(expected, rel=0.03)


# TWO-TAP STATISTICAL EYE

def two_tap_rate(alpha, amplitude, noise, threshold):
    """Mean Q over the bit pairs of one PRBS7 period, counted from the pattern."""
    bits = prbs.prbs7(127)
    previous = np.roll(bits, 1)
    h0, h1 = 1 / (1 + alpha), alpha / (1 + alpha)
    levels = amplitude * ((bits - PRBS7_MEAN) * h0 + (previous - PRBS7_MEAN) * h1)
    margins = np.where(bits == 1, levels - threshold, threshold - levels)
    return math.log10(np.mean([q_function(margin / noise) for margin in margins]))


def test_two_tap_eye_height_is_the_cursor_less_the_post_cursor():
    alpha, gain, amplitude = 0.25, 3000.0, 100e-6
    eye = two_tap(alpha, gain).prbs_eye(amplitude)
    assert eye["height_mv"] == pytest.approx(amplitude * gain * (1 - alpha) / (1 + alpha) * 1e3, rel=0.01)
    assert 0.9 < eye["width_ui"] <= 1.0


def test_two_tap_error_rate_matches_the_pattern_count():
    alpha, amplitude, noise = 0.25, 60e-6, 5e-6
    fitted = two_tap(alpha, noise=noise)
    middle = SAMPLES // 2
    rate = fitted.log10_error_rate(amplitude, [middle], [0.0])[0, 0]
    assert rate == pytest.approx(two_tap_rate(alpha, amplitude, noise, 0.0), abs=0.02)


def test_sampler_offset_moves_the_threshold_through_the_limiter():
    alpha, gain, amplitude, noise = 0.25, 3000.0, 60e-6, 5e-6
    offset = 0.015
    fitted = two_tap(alpha, gain, noise, offsets=(offset,))
    rate = fitted.bathtub(amplitude, [SAMPLES // 2])[0, 0]
    assert rate == pytest.approx(two_tap_rate(alpha, amplitude, noise, offset / gain), abs=0.02)


def test_jitter_adds_to_the_noise_at_a_slope():
    tau = 0.5 * UI
    quiet = single_pole_model(tau)
    shaky = single_pole_model(tau)
    shaky.jitter_rms = 2e-12
    phases = [SAMPLES // 2]
    assert shaky.log10_error_rate(20e-6, phases, [0.0])[0, 0] > quiet.log10_error_rate(20e-6, phases, [0.0])[0, 0] + 0.5


# WORST PICKS

@pytest.mark.parametrize("offsets", [(0.004, -0.012), (-0.012, 0.004)])
def test_worst_sampler_is_the_one_with_the_larger_offset_in_either_order(offsets):
    fitted = two_tap(0.25, noise=5e-6, offsets=offsets)
    phases = np.arange(SAMPLES)
    worst, _ = fitted.worst_rate(60e-6, phases)
    alone = two_tap(0.25, noise=5e-6, offsets=(-0.012,)).worst_rate(60e-6, phases)[0]
    assert worst == pytest.approx(alone)
    tub = fitted.bathtub(60e-6, phases)
    assert np.argmax(tub[:, SAMPLES // 2]) == offsets.index(-0.012)


@pytest.mark.parametrize("reverse", [False, True])
def test_best_phase_is_the_lowest_rate_in_either_order(reverse):
    fitted = single_pole_model(0.6 * UI)
    fitted.noise_rms = 4e-6
    phases = np.arange(SAMPLES)
    rates = fitted.bathtub(40e-6, phases)[0]
    _, best = fitted.worst_rate(40e-6, phases[::-1] if reverse else phases)
    assert best == phases[np.argmin(rates)]
    # A single pole settles towards the end of the bit.
    assert best >= SAMPLES - 4


# SENSITIVITY

def test_sensitivity_lands_on_the_target_rate():
    alpha, noise = 0.25, 2e-6
    fitted = two_tap(alpha, noise=noise)
    amplitude, reached = fitted.sensitivity(np.arange(SAMPLES))
    assert reached
    assert two_tap_rate(alpha, amplitude, noise, 0.0) == pytest.approx(-12, abs=0.02)
    # The worst pair is a one after a zero: inner level A (1 - alpha) / (1 + alpha) about the mean.
    assert 10e-6 < amplitude < 60e-6


def test_sensitivity_beyond_the_sweep_is_reported_unreached():
    fitted = two_tap(0.25, noise=100e-6)
    amplitude, reached = fitted.sensitivity(np.arange(SAMPLES))
    assert not reached and amplitude > 0


# Q FUNCTION

@pytest.mark.parametrize("z", [-3.0, 0.0, 1.0, 7.03, 19.9, 20.1, 30.0])
def test_log_q_agrees_with_erfc(z):
    assert model.log_q(np.array([z]))[0] == pytest.approx(math.log(q_function(z)), rel=1e-4)


def test_mean_q_keeps_a_deep_eye_and_its_worst_bit():
    margins = np.array([[30.0, 35.0], [35.0, 30.0]])
    expected = math.log10((q_function(30.0) + q_function(35.0)) / 2)
    assert model.log10_mean_q(margins) == pytest.approx([expected, expected], rel=1e-4)


# BAD INPUTS

def test_non_monotonic_sweep_fails():
    current, output = linear_sweep(3000.0)
    output[40] = output[42]
    with pytest.raises(ModelError, match="monotonic"):
        WienerModel(pulse=single_pole(0.3 * UI), step=STEP, sweep_current=current, sweep_output=output,
                    noise_rms=1e-6, offsets=np.array([0.0]))


def test_inverted_pulse_fails():
    current, output = linear_sweep(3000.0)
    with pytest.raises(ModelError, match="polarity"):
        WienerModel(pulse=-single_pole(0.3 * UI), step=STEP, sweep_current=current, sweep_output=output,
                    noise_rms=1e-6, offsets=np.array([0.0]))


def test_garbled_pulse_fails():
    current, output = linear_sweep(3000.0)
    pulse = single_pole(0.3 * UI)
    pulse[10] = np.nan
    with pytest.raises(ModelError, match="finite"):
        WienerModel(pulse=pulse, step=STEP, sweep_current=current, sweep_output=output, noise_rms=1e-6,
                    offsets=np.array([0.0]))
    with pytest.raises(ModelError, match="samples a UI"):
        WienerModel(pulse=pulse[:8], step=UI / 8, sweep_current=current, sweep_output=output, noise_rms=1e-6,
                    offsets=np.array([0.0]))


def test_missing_noise_or_offsets_fail():
    current, output = linear_sweep(3000.0)
    with pytest.raises(ModelError, match="noise"):
        WienerModel(pulse=single_pole(0.3 * UI), step=STEP, sweep_current=current, sweep_output=output,
                    noise_rms=0.0, offsets=np.array([0.0]))
    with pytest.raises(ModelError, match="offset"):
        WienerModel(pulse=single_pole(0.3 * UI), step=STEP, sweep_current=current, sweep_output=output,
                    noise_rms=1e-6, offsets=np.array([]))


def test_input_beyond_the_sweep_fails():
    fitted = two_tap(0.25)
    with pytest.raises(ModelError, match="outside the DC sweep"):
        fitted.limiter(np.array([0.0, 500e-6]))
    with pytest.raises(ModelError, match="beyond the limiter"):
        fitted.threshold(np.array([5.0]))


# SAVED MODEL

def test_saved_model_loads_back(tmp_path):
    from metra import model_bench
    fitted = two_tap(0.25, offsets=(0.002, -0.003))
    model_bench.save(tmp_path, fitted)
    loaded = model_bench.load(tmp_path / "model.npz")
    assert loaded.dc_gain() == pytest.approx(fitted.dc_gain())
    assert loaded.offsets == pytest.approx(fitted.offsets)
    with pytest.raises(ModelError, match="no such file"):
        model_bench.load(tmp_path / "missing.npz")


def test_statistical_eye_is_deepest_midway_between_the_levels():
    # With no ISI the ones sit at A(1 - m) and the zeros at -A m, so the deepest level is A(1 - 2m)/2, not zero.
    fitted = two_tap(0.0, gain=1000.0, noise=5e-6)
    volts = np.linspace(-0.04, 0.04, 81)
    eye = fitted.statistical_eye(60e-6, [SAMPLES // 2], volts)[0]
    deepest = volts[np.argmin(eye)]
    middle = 1000.0 * 60e-6 * (0.5 - PRBS7_MEAN)
    assert deepest == pytest.approx(middle, abs=0.0015)
    assert eye[0] > eye[np.argmin(eye)] + 5 and eye[-1] > eye[np.argmin(eye)] + 5


def test_trimmed_model_moves_each_trip_by_its_code_and_step():
    from types import SimpleNamespace

    from metra import model_bench
    fitted = two_tap(0.25, offsets=(0.010, -0.008, 0.0, 0.004))
    blocks = SimpleNamespace(offsets=np.array([0.010, -0.008, 0.0, 0.004]),
                             trim_steps=np.array([-0.003, -0.003, 0.002, 0.004]))
    trimmed = model_bench.trimmed(blocks, fitted, {"t0": 3, "t1": -3, "t2": 0, "t3": -1})
    assert trimmed.offsets == pytest.approx([0.001, 0.001, 0.0, 0.0])
    # A trim in the wrong sense doubles the offset
    wrong = model_bench.trimmed(blocks, fitted, {"t0": -3, "t1": 3, "t2": 0, "t3": 1})
    assert wrong.offsets == pytest.approx([0.019, -0.017, 0.0, 0.008])
    assert trimmed.noise_rms == fitted.noise_rms and trimmed.dc_gain() == pytest.approx(fitted.dc_gain())
