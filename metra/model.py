"""Wiener model of the lane to the sampler input, its noise-free eye and its statistical eye."""

import math
from dataclasses import dataclass

import numpy as np

from . import measure, prbs
from .lane import PRBS7_MEAN, UI

JITTER_RMS = 0.5e-12
TARGET_BER = 1e-12
PATTERN = 127
LOG10_FLOOR = -300.0


class ModelError(ValueError):
    pass


@dataclass
class WienerModel:
    """x(t) = sum_k A (b_k - m) h(t - kT) through y = F(x), with h the pulse response at unit DC gain.

    The linear part is carried as an equivalent input current x, so the limiter F is the DC sweep itself and
    the noise is the input-referred .noise figure. Noise arises ahead of the limiter, and F is monotonic, so a
    sampler deciding y against its offset decides x against F^-1(offset).
    """

    pulse: np.ndarray  # V/A at the sampler input, every step from the pulse's first edge
    step: float
    sweep_current: np.ndarray  # A about the operating point
    sweep_output: np.ndarray  # V at the sampler input
    noise_rms: float  # A, input-referred
    offsets: np.ndarray  # each sampler's trip point at the sampler input, V
    jitter_rms: float = JITTER_RMS

    def __post_init__(self):
        self.pulse = np.asarray(self.pulse, dtype=float)
        self.sweep_current = np.asarray(self.sweep_current, dtype=float)
        self.sweep_output = np.asarray(self.sweep_output, dtype=float)
        self.offsets = np.atleast_1d(np.asarray(self.offsets, dtype=float))
        samples = UI / self.step
        if abs(samples - round(samples)) > 1e-6 or round(samples) < 16:
            raise ModelError(f"the pulse needs a whole number of at least 16 samples a UI, not {samples:.3f}")
        if self.pulse.ndim != 1 or self.pulse.size < 4 * round(samples) or not np.all(np.isfinite(self.pulse)):
            raise ModelError("the pulse response must be finite and at least 4 UI long")
        if self.sweep_current.shape != self.sweep_output.shape or self.sweep_current.size < 3:
            raise ModelError("the DC sweep needs as many outputs as currents, at least three")
        if not np.all(np.diff(self.sweep_current) > 0):
            raise ModelError("the DC sweep's currents must increase")
        if not np.all(np.diff(self.sweep_output) > 0):
            raise ModelError("the DC sweep is not monotonic rising, so the lane's limiter has no inverse")
        if not (self.sweep_current[0] < 0 < self.sweep_current[-1]):
            raise ModelError("the DC sweep must span the operating point")
        if not (math.isfinite(self.noise_rms) and self.noise_rms > 0):
            raise ModelError(f"the noise must be positive, not {self.noise_rms}")
        if not (math.isfinite(self.jitter_rms) and self.jitter_rms >= 0):
            raise ModelError(f"the jitter must not be negative, not {self.jitter_rms}")
        if self.offsets.size < 1 or not np.all(np.isfinite(self.offsets)):
            raise ModelError("the model needs each sampler's offset")
        if self.dc_gain() <= 0:
            raise ModelError("the pulse response's DC gain is not positive, so the lane's polarity is swapped")

    @property
    def samples_per_ui(self):
        return int(round(UI / self.step))

    # LINEAR PART

    def dc_gain(self):
        """G = sum_j p(tau + jT), the same for every tau: the pulse's area over one UI, V/A."""
        return float(np.sum(self.pulse)) / self.samples_per_ui

    def unit_response(self):
        """h = p / G, so a constant input gives x equal to that input."""
        return self.pulse / self.dc_gain()

    def linear(self, bits, amplitude, times):
        """x(t) = sum_k A (b_k - m) h(t - kT), bit 0's first edge at t = 0, the input at its mean before it."""
        bits = np.asarray(bits, dtype=float)
        h = self.unit_response()
        x = np.zeros_like(np.asarray(times, dtype=float))
        for k, bit in enumerate(bits):
            offset = (np.asarray(times) - k * UI) / self.step
            inside = (offset >= 0) & (offset <= h.size - 1)
            x[inside] += amplitude * (bit - PRBS7_MEAN) * np.interp(offset[inside], np.arange(h.size), h)
        return x

    # LIMITER

    def limiter(self, x):
        """y = F(x), the sampler-input voltage for an equivalent input current x about the operating point."""
        x = np.asarray(x, dtype=float)
        if np.any(x < self.sweep_current[0]) or np.any(x > self.sweep_current[-1]):
            raise ModelError(f"the input reaches {x.min() * 1e6:.1f} to {x.max() * 1e6:.1f} uA, outside the DC "
                             f"sweep of {self.sweep_current[0] * 1e6:.0f} to {self.sweep_current[-1] * 1e6:.0f} uA")
        return np.interp(x, self.sweep_current, self.sweep_output)

    def threshold(self, volts):
        """F^-1: the equivalent input current at which y crosses a sampler-input level."""
        volts = np.asarray(volts, dtype=float)
        if np.any(volts <= self.sweep_output[0]) or np.any(volts >= self.sweep_output[-1]):
            raise ModelError(f"a threshold of {np.max(np.abs(volts)) * 1e3:.1f} mV lies beyond the limiter's range")
        return np.interp(volts, self.sweep_output, self.sweep_current)

    def waveform(self, bits, amplitude, times):
        return self.limiter(self.linear(bits, amplitude, times))

    # PERIODIC PRBS7 LEVELS

    def periodic_linear(self, amplitude):
        """x over one period of a repeating PRBS7, every step, by circular convolution: x[q], its slope, the bits."""
        bits = prbs.prbs7(PATTERN).astype(float)
        samples = self.samples_per_ui
        length = PATTERN * samples
        h = self.unit_response()
        if h.size > length:
            raise ModelError("the pulse response is longer than the pattern")
        impulses = np.zeros(length)
        impulses[::samples] = amplitude * (bits - PRBS7_MEAN)
        x = np.real(np.fft.ifft(np.fft.fft(impulses) * np.fft.fft(h, length)))
        slope = (np.roll(x, -1) - np.roll(x, 1)) / (2 * self.step)
        return x, slope, bits.astype(bool)

    def levels(self, amplitude, phase):
        """x_n and dx/dt at bit n's sampling instant, phase steps after its first edge, for each bit of a period."""
        x, slope, ones = self.periodic_linear(amplitude)
        index = (np.arange(PATTERN) * self.samples_per_ui + int(phase)) % x.size
        return x[index], slope[index], ones

    # STATISTICAL EYE

    def log10_error_rate(self, amplitude, phases, thresholds):
        """log10 BER at each phase (steps) and threshold (A), averaged over every bit of a period.

        BER = 1/N sum_n Q(s_n (x_n - theta) / sigma_n), with s_n = +1 for a one and -1 for a zero, and
        sigma_n^2 = sigma_noise^2 + (x'_n sigma_jitter)^2. A quarter-rate sampler sees every bit of the
        127-bit pattern once in four periods, so this is each sampler's own rate.
        """
        x, slope, ones = self.periodic_linear(amplitude)
        phases = np.atleast_1d(np.asarray(phases, dtype=int))
        thresholds = np.atleast_1d(np.asarray(thresholds, dtype=float))
        index = (np.arange(PATTERN)[None, :] * self.samples_per_ui + phases[:, None]) % x.size
        level, rate = x[index], slope[index]
        sigma = np.sqrt(self.noise_rms ** 2 + (rate * self.jitter_rms) ** 2)
        sign = np.where(ones, 1.0, -1.0)
        margin = sign[None, None, :] * (level[:, None, :] - thresholds[None, :, None]) / sigma[:, None, :]
        return log10_mean_q(margin)

    def statistical_eye(self, amplitude, phases, volts):
        """log10 BER over phase (rows) and decision level at the sampler input (columns, V)."""
        return self.log10_error_rate(amplitude, phases, self.threshold(volts))

    def bathtub(self, amplitude, phases):
        """log10 BER against phase at each sampler's own threshold: rows are samplers."""
        thresholds = self.threshold(self.offsets)
        return self.log10_error_rate(amplitude, phases, thresholds).T

    def worst_rate(self, amplitude, phases):
        """Best phase of the worst sampler: min over phase of max over samplers of log10 BER."""
        tub = self.bathtub(amplitude, phases)
        worst = tub.max(axis=0)
        best = int(np.argmin(worst))
        return float(worst[best]), int(np.atleast_1d(phases)[best])

    def sensitivity(self, phases, low=1e-6, high=None, target=TARGET_BER):
        """The amplitude whose best-phase, worst-sampler rate is target, by bisection on log amplitude.

        Returns (amplitude, reached); above the highest amplitude the DC sweep covers, reached is False.
        """
        if high is None:
            x, _, _ = self.periodic_linear(1.0)
            high = 0.95 * min(-self.sweep_current[0], self.sweep_current[-1]) / np.max(np.abs(x))
        goal = math.log10(target)
        if self.worst_rate(high, phases)[0] > goal:
            return high, False
        if self.worst_rate(low, phases)[0] <= goal:
            return low, True
        for _ in range(40):
            middle = math.sqrt(low * high)
            if self.worst_rate(middle, phases)[0] > goal:
                low = middle
            else:
                high = middle
        return high, True

    # NOISE-FREE EYE

    def prbs_eye(self, amplitude, repeats=3):
        """Noise-free PRBS7 eye at the sampler input, read by measure.eye over the last period of a repeated
        pattern: height (mV), width (UI) and the centre of its opening in steps after each bit's first edge."""
        bits = prbs.prbs7(PATTERN * repeats)
        guess = int(np.argmax(self.pulse))
        times = np.arange(0, (bits.size + 3) * UI + guess * self.step, self.step / 2)
        y = self.waveform(bits, amplitude, times)
        first = PATTERN * (repeats - 1)
        window = bits[first:first + PATTERN]
        start = first * UI + guess * self.step
        centre = measure.eye_centre_ui(times, y, UI, start, window)
        start += centre * UI
        eye = measure.eye(times, y, UI, start, window)
        return {"height_mv": eye["height_mv"], "width_ui": eye["width_ui"],
                "centre": guess + centre * self.samples_per_ui}


def log_q(z):
    """ln Q(z) for Q(z) = erfc(z / sqrt 2) / 2, by the asymptotic series where erfc underflows."""
    z = np.asarray(z, dtype=float)
    out = np.empty_like(z)
    small = z < 20
    out[small] = np.log(0.5 * np.vectorize(math.erfc, otypes=[float])(z[small] / math.sqrt(2)))
    large = z[~small]
    out[~small] = (-large ** 2 / 2 - np.log(large * math.sqrt(2 * math.pi))
                   + np.log1p(-1 / large ** 2 + 3 / large ** 4))
    return out


def log10_mean_q(margins):
    """log10 of the mean of Q over the last axis, in the log domain so deep eyes keep their value."""
    logs = log_q(margins)
    top = logs.max(axis=-1, keepdims=True)
    mean = top[..., 0] + np.log(np.mean(np.exp(logs - top), axis=-1))
    return np.maximum(mean / math.log(10), LOG10_FLOOR)
