import subprocess
import sys

import numpy as np
import pytest

from metra import measure
from metra.measure import MeasureError
from metra.prbs import prbs7

UI = 39.0625e-12


# HELPERS

def pack(bits, word_bits=16):
    bits = np.asarray(bits, dtype=int)
    return [int(np.sum(bits[start:start + word_bits] << np.arange(word_bits)))
            for start in range(0, bits.size - word_bits + 1, word_bits)]


def trapezoid(levels, t_first, rise, rise_delay=0.0, fall_delay=0.0):
    """Piecewise-linear NRZ, each edge a ramp of length rise centred on the bit boundary plus its delay."""
    time = [t_first - UI]
    volts = [levels[0]]
    for index in range(1, len(levels)):
        before, after = levels[index - 1], levels[index]
        if before == after:
            continue
        boundary = t_first + (index - 0.5) * UI + (rise_delay if after > before else fall_delay)
        time += [boundary - rise / 2, boundary + rise / 2]
        volts += [before, after]
    time.append(t_first + len(levels) * UI)
    volts.append(levels[-1])
    assert np.all(np.diff(time) > 0)
    return np.array(time), np.array(volts)


def slow_edges(levels, t_first, rise, step=UI / 64):
    """Superposed ramps of length rise, which may exceed one UI."""
    time = t_first - UI + step * np.arange(int(round((len(levels) + 1) * UI / step)) + 1)
    volts = np.full(time.shape, float(levels[0]))
    for index in range(1, len(levels)):
        boundary = t_first + (index - 0.5) * UI
        volts += (levels[index] - levels[index - 1]) * np.clip((time - boundary) / rise + 0.5, 0, 1)
    return time, volts


def write(path, text):
    path.write_text(text)
    return path


# PRBS COMPARISON

@pytest.mark.parametrize("offset", [0, 5, 37])
def test_exact_copy_at_any_offset(offset):
    sent = prbs7(127 * 4)
    words = pack(sent[offset:offset + 16 * 20])
    assert measure.compare_bits(sent, words) == {"errors": 0, "compared": 320, "offset": offset, "first_bit": offset}


@pytest.mark.parametrize("flips", [[100], [0, 15, 170]])
def test_flipped_bits_are_counted(flips):
    sent = prbs7(127 * 4)
    received = sent[37:37 + 16 * 20].copy()
    received[flips] ^= 1
    result = measure.compare_bits(sent, pack(received))
    assert result == {"errors": len(flips), "compared": 320, "offset": 37, "first_bit": 37}


def test_words_before_the_data_are_skipped():
    sent = prbs7(224)
    received = np.concatenate((np.ones(16, dtype=np.uint8), sent[:16 * 12]))
    assert measure.compare_bits(sent, pack(received)) == {"errors": 0, "compared": 192, "offset": -16, "first_bit": 0}
    received = np.concatenate((np.ones(16 + 5, dtype=np.uint8), sent[:16 * 12]))
    result = measure.compare_bits(sent, pack(received))
    assert result == {"errors": 0, "compared": 176, "offset": -21, "first_bit": 11}


def test_repeated_pattern_counts_early_words_unless_offsets_are_limited():
    sent = prbs7(300)
    received = np.concatenate((np.ones(16 + 5, dtype=np.uint8), sent[:16 * 12]))
    errors = np.count_nonzero(received[:16] != sent[106:122])
    assert errors > 0
    assert measure.compare_bits(sent, pack(received)) == {"errors": errors, "compared": 192, "offset": 106,
                                                          "first_bit": 106}
    result = measure.compare_bits(sent, pack(received), offsets=range(-64, 0))
    assert result == {"errors": 0, "compared": 176, "offset": -21, "first_bit": 11}
    for offsets in (["a"], [-21.5], []):
        with pytest.raises(MeasureError):
            measure.compare_bits(sent, pack(received), offsets=offsets)


def test_bit_zero_is_earliest():
    sent = prbs7(127 * 3)
    words = pack(sent[:16 * 10])
    reversed_words = [int(f"{word:016b}"[::-1], 2) for word in words]
    assert reversed_words != words
    with pytest.raises(MeasureError):
        measure.compare_bits(sent, reversed_words)


def test_inverted_stream_raises():
    # An inverted lane raises rather than reporting its error count, so the message can name the polarity
    sent = prbs7(127 * 4)
    words = pack(1 - sent[5:5 + 16 * 20])
    with pytest.raises(MeasureError, match="inverted"):
        measure.compare_bits(sent, words)


@pytest.mark.parametrize("word", [0x0000, 0xFFFF, 0x5555])
def test_stuck_lane_raises(word):
    with pytest.raises(MeasureError):
        measure.compare_bits(prbs7(127 * 4), [word] * 20)


def test_random_words_raise():
    generator = np.random.default_rng(7)
    with pytest.raises(MeasureError, match="no offset fits"):
        measure.compare_bits(prbs7(127 * 4), list(generator.integers(0, 1 << 16, 20)))


def test_ambiguous_alignment_raises():
    sent = np.concatenate((prbs7(64), np.zeros(32, dtype=np.uint8), prbs7(64, seed=0x33), np.zeros(32, dtype=np.uint8),
                           prbs7(64, seed=0x5A)))
    with pytest.raises(MeasureError, match="not unique"):
        measure.compare_bits(sent, [0] * 2, min_bits=32)


def test_too_few_words_raise():
    sent = prbs7(127 * 2)
    with pytest.raises(MeasureError, match="can be compared"):
        measure.compare_bits(sent, pack(sent[:16 * 7]))
    with pytest.raises(MeasureError):
        measure.compare_bits(sent, [])
    assert measure.compare_bits(sent, pack(sent[:16 * 8]))["compared"] == 128


@pytest.mark.parametrize("words", [[0x10000], [-1], [1.5], ["12"]])
def test_garbled_words_raise(words):
    sent = prbs7(127 * 2)
    with pytest.raises(MeasureError):
        measure.compare_bits(sent, pack(sent[:16 * 10]) + words)


def test_garbled_sent_bits_raise():
    sent = prbs7(127 * 2).astype(int)
    words = pack(sent[:16 * 10])
    sent[3] = 2
    with pytest.raises(MeasureError):
        measure.compare_bits(sent, words)


# EYE

def test_sample_times():
    assert np.allclose(measure.sample_times(1e-9, UI, 4), 1e-9 + UI * np.arange(4), rtol=0, atol=1e-24)
    for count in (0, 2.5):
        with pytest.raises(MeasureError):
            measure.sample_times(0, UI, count)
    with pytest.raises(MeasureError):
        measure.sample_times(0, -UI, 4)


def test_trapezoid_height_and_width():
    bits = prbs7(254)
    t_first = 2e-10
    time, volts = trapezoid(np.where(bits == 1, 0.06, -0.06), t_first, rise=0.3 * UI, rise_delay=0.1 * UI)
    result = measure.eye(time, volts, UI, t_first, bits)
    assert result["height_mv"] == pytest.approx(120, rel=0.02)
    assert result["width_ui"] == pytest.approx(0.9, rel=0.02)
    assert -0.25 - 1e-9 <= result["best_phase_ui"] <= 0.35 + 1e-9


def test_slow_edges_lower_the_height():
    bits = prbs7(254)
    t_first = 1e-10
    time, volts = slow_edges(np.where(bits == 1, 0.06, -0.06), t_first, rise=1.5 * UI)
    result = measure.eye(time, volts, UI, t_first, bits)
    assert result["height_mv"] == pytest.approx(40, rel=0.02)
    assert result["width_ui"] == pytest.approx(1.0, rel=0.02)
    assert -0.25 - 1e-9 <= result["best_phase_ui"] <= 0.25 + 1e-9


def test_width_is_read_at_the_midpoint_threshold():
    # One isolated one at half height moves the threshold to -15 mV, where full edges cross rise/8 from the boundary
    bits = prbs7(254)
    levels = np.where(bits == 1, 0.06, -0.06)
    isolated = next(index for index in range(1, 253) if bits[index - 1:index + 2].tolist() == [0, 1, 0])
    levels[isolated] = 0.03
    t_first = 1e-10
    time, volts = trapezoid(levels, t_first, rise=0.4 * UI)
    result = measure.eye(time, volts, UI, t_first, bits)
    assert result["height_mv"] == pytest.approx(90, rel=0.02)
    assert result["width_ui"] == pytest.approx(0.9, rel=0.02)


def test_unequal_levels():
    bits = prbs7(254)
    t_first = 1e-10
    time, volts = trapezoid(np.where(bits == 1, 0.10, -0.03), t_first, rise=0.3 * UI, rise_delay=0.05 * UI,
                            fall_delay=-0.05 * UI)
    result = measure.eye(time, volts, UI, t_first, bits)
    assert result["height_mv"] == pytest.approx(130, rel=0.02)
    assert result["width_ui"] == pytest.approx(0.9, rel=0.02)


@pytest.mark.parametrize("weak_one_first", [True, False])
def test_worst_bits_in_either_order(weak_one_first):
    # Isolated bits, so the planted ones are worst at the bit centre
    bits = prbs7(254)
    isolated_ones = [index for index in range(1, 253) if bits[index - 1:index + 2].tolist() == [0, 1, 0]]
    isolated_zeros = [index for index in range(1, 253) if bits[index - 1:index + 2].tolist() == [1, 0, 1]]
    levels = np.where(bits == 1, 0.10, -0.05)
    if weak_one_first:
        levels[isolated_ones[0]], levels[isolated_zeros[-1]] = 0.07, -0.02
    else:
        levels[isolated_ones[-1]], levels[isolated_zeros[0]] = 0.07, -0.02
    t_first = 1e-10
    time, volts = trapezoid(levels, t_first, rise=0.3 * UI)
    assert measure.eye(time, volts, UI, t_first, bits)["height_mv"] == pytest.approx(90, rel=0.02)


def test_swapped_sign_closes_the_eye():
    bits = prbs7(254)
    t_first = 1e-10
    time, volts = trapezoid(np.where(bits == 1, 0.06, -0.06), t_first, rise=0.3 * UI)
    assert measure.eye(time, volts, UI, t_first, bits)["height_mv"] == pytest.approx(120, rel=0.02)
    result = measure.eye(time, -volts, UI, t_first, bits)
    assert result["height_mv"] == pytest.approx(-120, rel=0.02)
    assert result["width_ui"] == 0


@pytest.mark.parametrize("delay", [0.3, -0.3])
def test_off_centre_eye_is_measured_across_the_ui_boundary(delay):
    bits = prbs7(254)
    t_first = 1e-10
    time, volts = trapezoid(np.where(bits == 1, 0.06, -0.06), t_first + delay * UI, rise=0.3 * UI, rise_delay=0.1 * UI)
    result = measure.eye(time, volts, UI, t_first, bits)
    assert result["height_mv"] == pytest.approx(120, rel=0.02)
    assert result["width_ui"] == pytest.approx(0.9, rel=0.02)
    assert max(-0.5, -0.25 + delay) - 1e-9 <= result["best_phase_ui"] <= min(0.5, 0.35 + delay) + 1e-9

    time, volts = trapezoid(np.where(bits == 1, 0.06, -0.06), t_first + delay * UI, rise=0.3 * UI)
    assert measure.eye(time, volts, UI, t_first, bits)["width_ui"] == pytest.approx(1.0, rel=0.02)


def test_eye_rejects_bad_input():
    bits = prbs7(254)
    t_first = 1e-10
    time, volts = trapezoid(np.where(bits == 1, 0.06, -0.06), t_first, rise=0.3 * UI)
    garbled = volts.copy()
    garbled[5] = np.nan
    backwards = time.copy()
    backwards[[5, 6]] = backwards[[6, 5]]
    cases = [
        (time, volts[:-1], UI, t_first, bits),
        (time, garbled, UI, t_first, bits),
        (backwards, volts, UI, t_first, bits),
        (time, volts, UI, t_first, np.where(bits == 1, 2, 0)),
        (time, volts, UI, t_first, np.ones(254)),
        (time, volts, UI, t_first, []),
        (time, volts, UI, t_first - UI, bits),
        (time, volts, UI, t_first, np.concatenate((bits, bits[:2]))),
        (time, volts, 0.0, t_first, bits),
        ([], [], UI, t_first, bits),
    ]
    for arguments in cases:
        with pytest.raises(MeasureError):
            measure.eye(*arguments)


# NGSPICE WRDATA

PAIRS = """ time            v(outp)         time            v(outn)         time            i(Vdd)
 0.00000000e+00  5.00000000e-01  0.00000000e+00  5.10000000e-01  0.00000000e+00 -1.00000000e-03
 1.00000000e-12  5.20000000e-01  1.00000000e-12  4.90000000e-01  1.00000000e-12 -1.20000000e-03
 2.50000000e-12  5.40000000e-01  2.50000000e-12  4.70000000e-01  2.50000000e-12 -1.10000000e-03
"""


def test_wrdata_with_header(tmp_path):
    data = measure.read_wrdata(write(tmp_path / "pairs.txt", PAIRS), ["i(vdd)", "v(outp)"])
    assert set(data) == {"time", "i(vdd)", "v(outp)"}
    assert np.array_equal(data["time"], [0, 1e-12, 2.5e-12])
    assert np.array_equal(data["v(outp)"], [0.5, 0.52, 0.54])
    assert np.array_equal(data["i(vdd)"], [-1e-3, -1.2e-3, -1.1e-3])


def test_wrdata_without_header(tmp_path):
    text = "".join(line + "\n" for line in PAIRS.splitlines()[1:]) + "\n"
    data = measure.read_wrdata(write(tmp_path / "plain.txt", text), ["outp", "outn", "supply"])
    assert np.array_equal(data["outn"], [0.51, 0.49, 0.47])
    assert np.array_equal(data["supply"], [-1e-3, -1.2e-3, -1.1e-3])
    with pytest.raises(MeasureError, match="columns"):
        measure.read_wrdata(tmp_path / "plain.txt", ["outp", "outn"])


def test_wrdata_single_scale(tmp_path):
    text = " time  v(a)  v(b)\n 0 1 2\n 1e-12 3 4\n 2e-12 5 6\n"
    data = measure.read_wrdata(write(tmp_path / "single.txt", text), ["v(b)", "v(a)"])
    assert np.array_equal(data["v(b)"], [2, 4, 6])
    assert np.array_equal(data["v(a)"], [1, 3, 5])
    plain = write(tmp_path / "plain.txt", "".join(text.splitlines(True)[1:]))
    assert np.array_equal(measure.read_wrdata(plain, ["a", "b"], single_scale=True)["b"], [2, 4, 6])
    with pytest.raises(MeasureError):
        measure.read_wrdata(plain, ["a", "b"])


@pytest.mark.parametrize("text, message", [
    ("", "empty"),
    ("\n  \n", "empty"),
    (" time v(a)\n", "fewer than two"),
    (" 0 1 0 2\n 1e-12 3 1e-12\n 2e-12 5 2e-12 6\n", "columns"),
    (" 0 1 0 2\n 1e-12 3 1e-12 4 5\n", "columns"),
    (" 0 1 0 2\n 1e-12 3 1e-12 x\n", "non-numeric"),
    (" 0 1 0 2\n 1e-12 nan 1e-12 4\n", "NaN"),
    (" 0 1 0 2\n 1e-12 3 1e-12 4\n 1e-12 5 1e-12 6\n", "does not increase"),
    (" 0 1 0 2\n 2e-12 3 2e-12 4\n 1e-12 5 1e-12 6\n", "does not increase"),
    (" 0 1 0 2\n 1e-12 3 1.1e-12 4\n", "time columns"),
    (" time v(x) time v(b)\n 0 1 0 2\n 1e-12 3 1e-12 4\n", "appears 0 times"),
    (" time v(a) v(b) time\n 0 1 0 2\n 1e-12 3 1e-12 4\n", "header"),
    (" time v(a) time v(b)\n 0 1 0\n 1e-12 3 1e-12\n", "columns"),
])
def test_wrdata_garbled(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_wrdata(write(tmp_path / "bad.txt", text), ["v(a)", "v(b)"])


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.txt", ["v(a)"])


# SUPPLY ENERGY

def uneven_time(stop, count=400, seed=3):
    generator = np.random.default_rng(seed)
    return np.concatenate(([0.0], np.sort(generator.uniform(0, stop, count)), [stop]))


def test_constant_current_energy():
    time = uneven_time(200 * UI)
    current = np.full(time.shape, 0.010)
    energy = measure.energy_pj_per_bit(time, [(0.7, current)], 50 * UI, 150 * UI, 100)
    assert energy == pytest.approx(0.2734375, rel=1e-9)


def test_supplies_add():
    time = uneven_time(200 * UI)
    supplies = [(0.7, np.full(time.shape, 0.010)), (np.full(time.shape, 0.35), np.full(time.shape, 0.004))]
    assert measure.energy_pj_per_bit(time, supplies, 50 * UI, 150 * UI, 100) == pytest.approx(0.328125, rel=1e-9)
    assert measure.energy_pj_per_bit(time, supplies[::-1], 50 * UI, 150 * UI, 100) == pytest.approx(0.328125, rel=1e-9)


def test_ramp_current_between_points():
    # The power is linear in time, so the trapezoid is exact even with window ends between points
    time = uneven_time(1e-9)
    slope = 2e7
    t_start, t_stop = 0.2345e-9, 0.8765e-9
    expected = 0.7 * slope * (t_stop ** 2 - t_start ** 2) / 2 / 50 / 1e-12
    energy = measure.energy_pj_per_bit(time, [(0.7, slope * time)], t_start, t_stop, 50)
    assert energy == pytest.approx(expected, rel=1e-9)


def test_drawn_current_raises():
    time = uneven_time(200 * UI)
    drawn = np.full(time.shape, -0.010)
    with pytest.raises(MeasureError, match="wrong sign"):
        measure.energy_pj_per_bit(time, [(0.7, drawn)], 50 * UI, 150 * UI, 100)
    with pytest.raises(MeasureError, match="supply 1"):
        measure.energy_pj_per_bit(time, [(0.7, -drawn), (0.7, 0.5 * drawn)], 50 * UI, 150 * UI, 100)
    with pytest.raises(MeasureError, match="supply 0"):
        measure.energy_pj_per_bit(time, [(0.7, 0.5 * drawn), (0.7, -drawn)], 50 * UI, 150 * UI, 100)


def test_no_current_raises():
    time = uneven_time(200 * UI)
    with pytest.raises(MeasureError):
        measure.energy_pj_per_bit(time, [(0.7, np.zeros(time.shape))], 50 * UI, 150 * UI, 100)


def test_energy_rejects_bad_input():
    time = uneven_time(200 * UI)
    current = np.full(time.shape, 0.010)
    for window in [(-UI, 100 * UI), (100 * UI, 201 * UI), (100 * UI, 100 * UI), (150 * UI, 50 * UI)]:
        with pytest.raises(MeasureError):
            measure.energy_pj_per_bit(time, [(0.7, current)], *window, 100)
    bad_current = current.copy()
    bad_current[10] = np.inf
    for supplies, bits in [([(0.7, current)], 0), ([], 100), ([(0.7, current[:-1])], 100),
                           ([(0.7, bad_current)], 100), ([(np.full(3, 0.7), current)], 100)]:
        with pytest.raises(MeasureError):
            measure.energy_pj_per_bit(time, supplies, 50 * UI, 150 * UI, bits)


# LOOP DRIFT

@pytest.mark.parametrize("slope, expected", [(5e5, 17.578125), (-5e5, -17.578125), (0.0, 0.0)])
def test_drift_of_a_ramp(slope, expected):
    time = uneven_time(1200 * UI, count=3000)
    volts = 0.45 + slope * time
    drift = measure.drift_mv(time, volts, 100 * UI, 1100 * UI, 100, UI)
    assert drift == pytest.approx(expected, rel=1e-9, abs=1e-9)


def test_drift_rejects_bad_input():
    time = uneven_time(1200 * UI)
    volts = 0.45 + 5e5 * time
    for arguments in [(-UI, 1100 * UI, 100, UI), (100 * UI, 1300 * UI, 100, UI), (100 * UI, 1100 * UI, 600, UI),
                      (100 * UI, 1100 * UI, 0, UI), (100 * UI, 1100 * UI, 100, -UI)]:
        with pytest.raises(MeasureError):
            measure.drift_mv(time, volts, *arguments)
    with pytest.raises(MeasureError):
        measure.drift_mv(time, volts[:-1], 100 * UI, 1100 * UI, 100, UI)


# EYE CENTRE

@pytest.mark.parametrize("rise_delay, fall_delay", [(0.3, 0.1), (0.1, 0.3)])
def test_eye_centre_is_midway_between_the_crossings_in_either_order(rise_delay, fall_delay):
    # The opening runs from the later edge of one boundary to the earlier edge of the next: -0.2 to +0.6 UI
    bits = prbs7(254)
    t_first = 2e-10
    time, volts = trapezoid(np.where(bits == 1, 0.06, -0.06), t_first, rise=0.1 * UI, rise_delay=rise_delay * UI,
                            fall_delay=fall_delay * UI)
    assert measure.eye_centre_ui(time, volts, UI, t_first, bits) == pytest.approx(0.2, abs=0.02)


def test_eye_centre_of_an_early_eye_is_negative():
    bits = prbs7(254)
    t_first = 2e-10
    time, volts = trapezoid(np.where(bits == 1, 0.06, -0.06), t_first, rise=0.2 * UI, rise_delay=-0.35 * UI,
                            fall_delay=-0.35 * UI)
    assert measure.eye_centre_ui(time, volts, UI, t_first, bits) == pytest.approx(-0.35, abs=0.02)


def test_eye_centre_of_a_closed_eye_fails():
    bits = prbs7(254)
    time, volts = trapezoid(np.where(bits == 1, 0.06, -0.06), 2e-10, rise=0.1 * UI)
    with pytest.raises(MeasureError, match="closed"):
        measure.eye_centre_ui(time, -volts, UI, 2e-10, bits)


# WAVEFORM AGREEMENT
def test_worst_difference_reads_both_grids():
    fine = np.linspace(0, 1e-9, 1001)
    coarse = np.linspace(0, 1e-9, 11)
    ramp = fine * 1e9
    # A triangle peak between the coarse points is seen on the fine grid
    peaked = np.where(np.abs(fine - 0.55e-9) < 1e-12, ramp + 0.02, ramp)
    assert measure.worst_difference(fine, peaked, coarse, coarse * 1e9, 0, 1e-9) == pytest.approx(0.02)
    assert measure.worst_difference(coarse, coarse * 1e9, fine, ramp - 0.004, 0, 1e-9) == pytest.approx(0.004)
    assert measure.worst_difference(fine, peaked, coarse, coarse * 1e9, 0, 0.5e-9) == pytest.approx(0, abs=1e-12)


def test_worst_difference_refuses_a_window_outside_either_waveform():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError, match="outside"):
        measure.worst_difference(time, time, time[:6], time[:6], 0, 0.8e-9)
    with pytest.raises(measure.MeasureError):
        measure.worst_difference(time, time, time, time[:5], 0, 0.4e-9)
    with pytest.raises(measure.MeasureError, match="NaN"):
        measure.worst_difference(time, np.full(11, np.nan), time, time, 0, 0.4e-9)


def test_cpu_seconds_count_finished_children():
    start = measure.cpu_seconds(own=False)
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    spent = (measure.cpu_seconds(own=False) - start) / 60
    assert 0 < spent < 0.5


def test_cpu_seconds_count_this_process_as_well():
    before = measure.cpu_seconds()
    subprocess.run([sys.executable, "-c", "sum(range(3_000_000))"], check=True)
    assert measure.cpu_seconds() > before
    assert measure.cpu_seconds() >= measure.cpu_seconds(own=False)
