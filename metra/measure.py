import math
import resource
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    pass


# CPU TIME

def cpu_seconds(own=True):
    """User and system time of every finished child process (ngspice, Icarus, the flow's tools), and of
    this process too unless own is False, s."""
    used = [resource.getrusage(resource.RUSAGE_CHILDREN)]
    if own:
        used.append(resource.getrusage(resource.RUSAGE_SELF))
    return sum(usage.ru_utime + usage.ru_stime for usage in used)


# INPUT CHECKS

def _waveform(time, values, name):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError(f"{name}: time must be a 1-D array of at least two points")
    if values.shape != time.shape:
        raise MeasureError(f"{name}: {values.size} values for {time.size} time points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise MeasureError(f"{name}: the waveform contains NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{name}: time does not increase")
    return time, values


def _positive(value, name):
    value = float(value)
    if not (math.isfinite(value) and value > 0):
        raise MeasureError(f"{name} must be positive, got {value}")
    return value


def _window(time, t_start, t_stop, name):
    t_start, t_stop = float(t_start), float(t_stop)
    if not t_start < t_stop:
        raise MeasureError(f"{name}: empty window {t_start:.6g} to {t_stop:.6g} s")
    if t_start < time[0] or t_stop > time[-1]:
        raise MeasureError(f"{name}: window {t_start:.6g} to {t_stop:.6g} s lies outside the data "
                           f"({time[0]:.6g} to {time[-1]:.6g} s)")
    return t_start, t_stop


def _integral(time, values, t_start, t_stop):
    inside = (time > t_start) & (time < t_stop)
    points = np.concatenate(([t_start], time[inside], [t_stop]))
    samples = np.concatenate(([np.interp(t_start, time, values)], values[inside],
                              [np.interp(t_stop, time, values)]))
    return float(np.sum(np.diff(points) * (samples[1:] + samples[:-1]) / 2))


# NGSPICE WRDATA FILES

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def _header_layout(header, path):
    scale = header[0]
    if len(header) % 2 == 0 and all(word == scale for word in header[0::2]):
        return header[1::2], True
    if scale not in header[1:]:
        return header[1:], False
    raise MeasureError(f"{path}: header is neither time/value pairs nor a single time column: {' '.join(header)}")


def read_wrdata(path, names, single_scale=False):
    """Vectors of an ngspice wrdata file by name, plus "time".

    With a header line (set wr_vecnames) the names are looked up in it, in any order. Without one they are taken
    in column order and must cover every vector, and single_scale tells a wr_singlescale file from time/value pairs.
    """
    path = Path(path)
    names = list(names)
    if not names or len(set(names)) != len(names) or "time" in names:
        raise MeasureError(f"{path}: names must be distinct, non-empty and exclude 'time': {names}")
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = None
    if not _is_number(lines[0][1][0]):
        header = lines.pop(0)[1]
    if len(lines) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")

    width = len(header) if header else len(lines[0][1])
    rows = []
    for number, words in lines:
        if len(words) != width:
            raise MeasureError(f"{path}:{number}: {len(words)} columns, expected {width}")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: non-numeric field in: {' '.join(words)}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: NaN or infinite value in the data")

    # Column layout
    if header:
        vectors, paired = _header_layout(header, path)
        lowered = [vector.lower() for vector in vectors]
        columns = []
        for name in names:
            found = [index for index, vector in enumerate(lowered) if vector == name.lower()]
            if len(found) != 1:
                raise MeasureError(f"{path}: vector {name!r} appears {len(found)} times in the header "
                                   f"({', '.join(vectors)})")
            columns.append(found[0])
    else:
        paired = not single_scale
        expected = 2 * len(names) if paired else len(names) + 1
        if width != expected:
            layout = "time/value pairs" if paired else "one time column"
            raise MeasureError(f"{path}: {width} columns, but {len(names)} vectors with {layout} need {expected}")
        columns = list(range(len(names)))

    # ngspice repeats the scale before every vector, and all copies must agree
    if paired:
        scales = data[:, 0::2]
        if not np.array_equal(scales, np.repeat(scales[:, :1], scales.shape[1], axis=1)):
            raise MeasureError(f"{path}: the time columns of the vectors differ")
        values = data[:, 1::2]
    else:
        values = data[:, 1:]

    time = data[:, 0]
    stalled = np.flatnonzero(np.diff(time) <= 0)
    if stalled.size:
        row = int(stalled[0]) + 1
        raise MeasureError(f"{path}:{lines[row][0]}: time does not increase ({time[row]:.9g} s)")

    result = {"time": time}
    for name, column in zip(names, columns):
        result[name] = values[:, column].copy()
    return result


# BIT COMPARISON

def _word_bits(words, word_bits):
    stream = np.empty(len(words) * word_bits, dtype=np.uint8)
    for index, word in enumerate(words):
        try:
            value = int(word)
        except (TypeError, ValueError):
            raise MeasureError(f"word {index} is not an integer: {word!r}") from None
        if value != word or not 0 <= value < 1 << word_bits:
            raise MeasureError(f"word {index} is not a {word_bits}-bit unsigned integer: {word!r}")
        stream[index * word_bits:(index + 1) * word_bits] = (value >> np.arange(word_bits)) & 1
    return stream


def _period(sent, min_bits):
    for shift in range(1, sent.size - min_bits + 1):
        if np.array_equal(sent[shift:], sent[:-shift]):
            return shift
    return None


def compare_bits(sent, words, word_bits=16, min_bits=127, max_error_rate=0.25, offsets=None):
    """Errors of the received words against the sent bits, at the offset that fits best.

    Received bit k is sent bit offset + k, with offset negative when the words start before the data. A word is
    compared only if all its bits have a sent counterpart, so offsets are ranked by error rate, and first_bit is
    the sent bit that the first compared word starts with. The search can be limited to the given offsets.
    """
    sent = np.asarray(sent)
    if sent.ndim != 1 or sent.size == 0 or not np.all((sent == 0) | (sent == 1)):
        raise MeasureError("sent bits must be a 1-D array of 0 and 1")
    sent = sent.astype(np.uint8)
    if int(word_bits) != word_bits or word_bits < 1:
        raise MeasureError(f"word_bits must be a positive integer, got {word_bits!r}")
    if int(min_bits) != min_bits or min_bits < 1:
        raise MeasureError(f"min_bits must be a positive integer, got {min_bits!r}")
    received = _word_bits(list(words), word_bits)
    search = range(-received.size + 1, sent.size)
    if offsets is not None:
        try:
            offsets = list(offsets)
            search = sorted({int(offset) for offset in offsets})
        except (TypeError, ValueError):
            raise MeasureError(f"offsets must be integers, got {offsets!r}") from None
        if search != sorted(set(offsets)):
            raise MeasureError(f"offsets must be integers, got {offsets!r}")

    # Error count at every offset with enough whole words
    count = len(received) // word_bits
    candidates = []
    for offset in search:
        first = max(0, -(offset // word_bits))
        last = min(count, (sent.size - offset) // word_bits)
        compared = (last - first) * word_bits
        if compared < min_bits:
            continue
        start = first * word_bits
        stop = start + compared
        errors = int(np.count_nonzero(received[start:stop] != sent[offset + start:offset + stop]))
        candidates.append((offset, errors, compared, offset + start))
    if not candidates:
        possible = min(count, sent.size // word_bits) * word_bits
        raise MeasureError(f"no offset compares {min_bits} bits: at most {possible} bits can be compared")

    # Offsets one pattern period apart look alike. The one that compares the most words is kept, so words
    # received before the data are counted as errors when the pattern repeats, but no error is ever hidden.
    period = _period(sent, min_bits)
    alignments = {}
    for candidate in candidates:
        key = candidate[0] % period if period else candidate[0]
        kept = alignments.get(key)
        if kept is None or (-candidate[2], abs(candidate[0])) < (-kept[2], abs(kept[0])):
            alignments[key] = candidate
    alignments = list(alignments.values())

    best = min(alignments, key=lambda candidate: candidate[1] / candidate[2])
    inverted = max(alignments, key=lambda candidate: candidate[1] / candidate[2])
    if best[1] > max_error_rate * best[2]:
        if inverted[2] - inverted[1] <= max_error_rate * inverted[2]:
            raise MeasureError(f"the received bits match the inverted pattern ({inverted[2] - inverted[1]} errors of "
                               f"{inverted[2]} at offset {inverted[0]}), so the lane polarity is swapped")
        raise MeasureError(f"no offset fits: the best ({best[0]}) gives {best[1]} errors of {best[2]} bits")

    ties = [candidate for candidate in alignments if candidate[1] * best[2] == best[1] * candidate[2]]
    if len(ties) > 1:
        listed = ", ".join(str(candidate[0]) for candidate in ties[:8])
        raise MeasureError(f"the alignment is not unique: offsets {listed} each give {best[1]} errors "
                           f"of {best[2]} bits")
    return {"errors": best[1], "compared": best[2], "offset": best[0], "first_bit": best[3]}


# EYE

def sample_times(t0, ui, count):
    """Centres of count bits, the first at t0."""
    ui = _positive(ui, "ui")
    if int(count) != count or count < 1:
        raise MeasureError(f"count must be a positive integer, got {count!r}")
    return float(t0) + ui * np.arange(int(count))


def _margins(time, vdiff, centres, ones, shifts, threshold):
    samples = np.interp(centres[None, :] + shifts[:, None], time, vdiff)
    return np.minimum(samples[:, ones].min(axis=1) - threshold, threshold - samples[:, ~ones].max(axis=1))


def _span_end(margin):
    closed = np.flatnonzero(margin <= 0)
    if closed.size == 0:
        return float(margin.size - 1)
    step = int(closed[0])
    if step == 0:
        return 0.0
    return step - 1 + margin[step - 1] / (margin[step - 1] - margin[step])


def eye(time, vdiff, ui, t_first, bits, phases=64):
    """Inner eye of a differential waveform in volts, with bit 0 centred at t_first.

    The best phase is one of phases steps from -0.5 UI to just below +0.5 UI around the bit centre. The width is
    read at the threshold midway between the worst one and the worst zero at the best phase.
    """
    time, vdiff = _waveform(time, vdiff, "eye")
    ui = _positive(ui, "ui")
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("eye: bits must be a 1-D array of 0 and 1")
    ones = bits == 1
    if not (ones[:-1].any() and ones[1:].any() and not ones[:-1].all() and not ones[1:].all()):
        raise MeasureError("eye: the bits need ones and zeros, also without the first or the last bit")
    if int(phases) != phases or phases < 4:
        raise MeasureError(f"eye: phases must be an integer of at least 4, got {phases!r}")
    phases = int(phases)

    centres = sample_times(t_first, ui, bits.size)
    shifts = (np.arange(phases) / phases - 0.5) * ui
    first, last = centres[0] + shifts[0], centres[-1] + shifts[-1]
    if first < time[0] or last > time[-1]:
        raise MeasureError(f"eye: {bits.size} bits from {float(t_first):.6g} s need data from {first:.6g} to "
                           f"{last:.6g} s, the waveform spans {time[0]:.6g} to {time[-1]:.6g} s")
    samples = np.interp(centres[None, :] + shifts[:, None], time, vdiff)

    lowest_one = samples[:, ones].min(axis=1)
    highest_zero = samples[:, ~ones].max(axis=1)
    opening = lowest_one - highest_zero
    best = int(np.argmax(opening))
    result = {"height_mv": float(opening[best]) * 1e3, "width_ui": 0.0, "best_phase_ui": best / phases - 0.5}
    if opening[best] <= 0:
        return result

    # Each bit keeps its own label up to one UI either side of the best phase, so a span that passes the UI
    # boundary ends at the real crossings. The walks leave out the last or first bit to stay inside the data.
    threshold = (lowest_one[best] + highest_zero[best]) / 2
    steps = np.arange(phases + 1) * ui / phases
    right = _span_end(_margins(time, vdiff, centres[:-1], ones[:-1], shifts[best] + steps, threshold))
    left = _span_end(_margins(time, vdiff, centres[1:], ones[1:], shifts[best] - steps, threshold))
    result["width_ui"] = min(1.0, float(right + left) / phases)
    return result


def eye_centre_ui(time, vdiff, ui, t_first, bits, phases=64):
    """Centre of the eye's horizontal opening, in UI from t_first, read as eye() reads the width.

    It is the midpoint of the two crossings at the best phase's midway threshold, which can sit away from the
    best phase when the eye is lopsided.
    """
    opened = eye(time, vdiff, ui, t_first, bits, phases)
    if opened["height_mv"] <= 0:
        raise MeasureError("eye centre: the eye is closed")
    time, vdiff = _waveform(time, vdiff, "eye centre")
    ui = float(ui)
    bits = np.asarray(bits)
    ones = bits == 1
    centres = sample_times(t_first, ui, bits.size)
    best = opened["best_phase_ui"] * ui
    samples = np.interp(centres + best, time, vdiff)
    threshold = (samples[ones].min() + samples[~ones].max()) / 2
    steps = np.arange(phases + 1) * ui / phases
    right = _span_end(_margins(time, vdiff, centres[:-1], ones[:-1], best + steps, threshold))
    left = _span_end(_margins(time, vdiff, centres[1:], ones[1:], best - steps, threshold))
    return opened["best_phase_ui"] + (right - left) / (2 * phases)


# SUPPLY ENERGY AND DRIFT

def energy_pj_per_bit(time, supplies, t_start, t_stop, bits):
    """Energy delivered by the supplies over the window, per bit, in pJ.

    Each supply is (volts, current), with the current positive when the source delivers it into the circuit.
    """
    if int(bits) != bits or bits < 1:
        raise MeasureError(f"energy: bits must be a positive integer, got {bits!r}")
    if not supplies:
        raise MeasureError("energy: no supplies given")

    energies = []
    for index, (volts, current) in enumerate(supplies):
        checked_time, current = _waveform(time, current, f"energy, supply {index}")
        volts = np.asarray(volts, dtype=float)
        if volts.shape not in ((), current.shape):
            raise MeasureError(f"energy, supply {index}: {volts.size} voltages for {current.size} time points")
        if not np.all(np.isfinite(volts)):
            raise MeasureError(f"energy, supply {index}: NaN or infinite voltage")
        window = _window(checked_time, t_start, t_stop, "energy")
        energies.append(_integral(checked_time, volts * current, *window))

    total = sum(energies)
    if total <= 0:
        raise MeasureError(f"energy: the supplies deliver {total:.4g} J in total, so a current has the wrong sign")
    # A gate bias source can hand back a little charge, but a larger return is a current with the wrong sign
    for index, energy in enumerate(energies):
        if energy < -0.01 * total:
            raise MeasureError(f"energy: supply {index} takes back {-energy:.4g} J of {total:.4g} J, "
                               "so its current has the wrong sign")
    return total / int(bits) / 1e-12


def drift_mv(time, v, t_start, t_stop, average_ui, ui):
    """Mean of v over the last average_ui UI of the window minus that over the first, in mV."""
    time, v = _waveform(time, v, "drift")
    t_start, t_stop = _window(time, t_start, t_stop, "drift")
    span = _positive(average_ui, "average_ui") * _positive(ui, "ui")
    if 2 * span > t_stop - t_start:
        raise MeasureError(f"drift: the two averaging spans of {span:.6g} s overlap in a window of "
                           f"{t_stop - t_start:.6g} s")
    first = _integral(time, v, t_start, t_start + span) / span
    last = _integral(time, v, t_stop - span, t_stop) / span
    return (last - first) * 1e3


# WAVEFORM AGREEMENT

def worst_difference(time_a, a, time_b, b, t_start, t_stop):
    """Largest |a - b| over the window, both read on every time point of either, linear between points."""
    time_a, a = _waveform(time_a, a, "difference, first waveform")
    time_b, b = _waveform(time_b, b, "difference, second waveform")
    t_start, t_stop = _window(time_a, t_start, t_stop, "difference")
    _window(time_b, t_start, t_stop, "difference")
    grid = np.union1d(time_a, time_b)
    grid = np.concatenate(([t_start], grid[(grid > t_start) & (grid < t_stop)], [t_stop]))
    return float(np.max(np.abs(np.interp(grid, time_a, a) - np.interp(grid, time_b, b))))
