"""Bench stimuli as behavioural sources, so that their corners set no time step."""

import numpy as np


class SourceError(ValueError):
    pass


def _number(value):
    return f"{value:.9e}"


def _checked(points):
    points = [(float(time), float(value)) for time, value in points]
    if not points:
        raise SourceError("a waveform needs a point")
    times = np.array([time for time, _ in points])
    if not np.isfinite(times).all() or not np.isfinite([value for _, value in points]).all():
        raise SourceError("every point of a waveform must be finite")
    if np.any(np.diff(times) < 0):
        raise SourceError("the points of a waveform must not go back in time")
    return points


def pwl_call(argument, points):
    return f"pwl({argument}, " + ", ".join(f"{_number(time)}, {value:.9g}" for time, value in _checked(points)) + ")"


def wrapped(argument, period):
    """argument modulo period, as a B-source expression."""
    return f"({argument}) - {_number(period)}*floor(({argument})/{_number(period)})"


def scaled(expression, scale):
    return expression if scale is None else f"{scale}*{expression}"


def timed(name, plus, minus, points, scale=None):
    """A B-source that follows points once, holding the last value after them."""
    points = _checked(points)
    # pwl() in a B-source extends its last segment past the end, so a flat one is added
    points.append((points[-1][0] + 1.0, points[-1][1]))
    return f"B{name} {plus} {minus} V = {scaled(pwl_call('time', points), scale)}"


def repeating(name, plus, minus, points, period, start=0.0, scale=None):
    """A B-source that holds points[0]'s value until start and then repeats points (times from 0 to period)
    every period. The waveform must end where it starts, since the wrap sets no time point."""
    points = _checked(points)
    if len(points) < 2 or points[0][0] != 0 or abs(points[-1][0] - period) > 1e-6 * period:
        raise SourceError(f"a repeating waveform must run from 0 to its period, got {points[0][0]} to {points[-1][0]}")
    if points[0][1] != points[-1][1]:
        raise SourceError(f"a repeating waveform must end at its first value, {points[-1][1]} against {points[0][1]}")
    cycle = pwl_call(wrapped(f"time - {_number(start)}", period), points)
    if start > 0:
        cycle = f"(time < {_number(start)} ? {points[0][1]:.9g} : {cycle})"
    return f"B{name} {plus} {minus} V = {scaled(cycle, scale)}"


def pulse(name, plus, minus, delay, edge, width, period, scale=None):
    """The B-source form of PULSE(0 1 delay edge edge width period), times scale."""
    if not 0 < 2 * edge + width < period:
        raise SourceError(f"a pulse of {edge} s edges and {width} s high time does not fit a {period} s period")
    points = [(0.0, 0), (edge, 1), (edge + width, 1), (2 * edge + width, 0), (period, 0)]
    return repeating(name, plus, minus, points, period, delay, scale)


def window(points, start, stop):
    """The part of points from start to stop, times taken from start, with the values at both ends."""
    times = np.array([time for time, _ in points])
    values = np.array([value for _, value in points])
    inner = [(time - start, value) for time, value in points if start < time < stop]
    ends = np.interp([start, stop], times, values)
    return [(0.0, float(ends[0])), *inner, (stop - start, float(ends[1]))]


def same(first, second, tolerance):
    return len(first) == len(second) and all(
        abs(a[0] - b[0]) <= tolerance and abs(a[1] - b[1]) <= 1e-9 for a, b in zip(first, second))


def windowed(name, plus, minus, points, period, count, scale=None):
    """A B-source for a PWL waveform that repeats every period over count windows, all but the first alike,
    and then holds its value. The first window is written out on its own where it differs, since a bench may
    start its codes at another level."""
    points = _checked(points)
    end = count * period
    if points[0][0] != 0 or count < 2:
        raise SourceError("a windowed waveform starts at time 0 and holds two windows or more")
    pieces = [window(points, k * period, (k + 1) * period) for k in range(count)]
    tolerance = 1e-9 * period
    for k, piece in enumerate(pieces[2:], 2):
        if not same(piece, pieces[1], tolerance):
            raise SourceError(f"window {k} of B{name} differs from window 1")
    hold = pieces[-1][-1][1]
    if any(value != hold for time, value in points if time >= end):
        raise SourceError(f"B{name} changes after its last window")
    body = pwl_call(wrapped("time", period), pieces[1])
    if not same(pieces[0], pieces[1], tolerance):
        body = f"(time < {_number(period)} ? {pwl_call('time', pieces[0])} : {body})"
    body = f"(time < {_number(end)} ? {body} : {hold:.9g})"
    return f"B{name} {plus} {minus} V = {scaled(body, scale)}"

