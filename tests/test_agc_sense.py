import re

import numpy as np
import pytest

from metra import agc_sense as sense
from metra.lane import UI


# RECORD

def test_one_period_takes_the_swing_about_its_mean():
    start = 4 * UI
    time = np.arange(0, start + (sense.SETTLE_BITS + 130) * UI, UI / 32)
    # A square wave of 127 UI period, 40 mVpp about 0.33 V, high for the first 64 UI of each period
    phase = ((time - start) / UI) % 127
    sig = np.where(phase < 64, 0.35, 0.31)
    dum = np.full(time.size, 0.336)
    swing, mean, dum_level = sense.one_period(time, sig, dum, start)
    assert swing.size == 127 * sense.POINTS_PER_UI
    assert swing.max() - swing.min() == pytest.approx(0.04)
    assert mean == pytest.approx(0.33 + 0.02 * (64 - 63) / 127, abs=1e-4)
    assert abs(swing.mean()) < 1e-12
    assert dum_level == pytest.approx(0.336)


def test_short_record_fails():
    time = np.arange(0, 100 * UI, UI / 8)
    with pytest.raises(sense.SenseError, match="short of one period"):
        sense.one_period(time, np.zeros(time.size), np.zeros(time.size), 4 * UI)


# RAMP

def test_ramp_is_geometric_up_then_down():
    times, scales = sense.ramp(0.5, 2.0, 100e-9, 4, lead=20e-9)
    assert times[0] == 0 and times[1] == pytest.approx(20e-9) and times[-1] == pytest.approx(220e-9)
    assert scales[0] == scales[1] == pytest.approx(0.5)
    assert scales[5] == pytest.approx(2.0) and scales[-1] == pytest.approx(0.5)
    # equal ratios a step: 4 steps of sqrt(2)
    assert np.allclose(scales[2:6] / scales[1:5], np.sqrt(2))
    assert np.all(np.diff(times) > 0)


# TRIP SCALES

def replay_wave(trip_up, trip_down, points=2001):
    """Ramp 0.4 to 1.6 and back. Tap k stands above rf by (scale - trip) mV a unit of scale, with trip_up[k] on
    the way up and trip_down[k] on the way down, so with no comparator offset det k trips at those scales."""
    time = np.linspace(0, 200e-9, points)
    turn = 100e-9
    scale = np.where(time <= turn, 0.4 * 4 ** (time / turn), 1.6 * 0.25 ** ((time - turn) / turn))
    wave = {"time": time, "v(scale)": scale, "v(rf)": np.full(time.size, 0.4)}
    for select, (up, down) in enumerate(zip(trip_up, trip_down)):
        wave[f"v(th{select})"] = 0.4 + 1e-3 * (scale - np.where(time <= turn, up, down))
    return wave, turn


def test_trip_scales_known_answer():
    wave, turn = replay_wave([0.6, 0.8, 1.1, 1.4], [0.5, 0.7, 1.0, 1.3])
    found = sense.trips(wave, [0.0] * 4, turn)
    assert [entry["up"] for entry in found] == pytest.approx([0.6, 0.8, 1.1, 1.4], rel=0.01)
    assert [entry["down"] for entry in found] == pytest.approx([0.5, 0.7, 1.0, 1.3], rel=0.01)
    assert found[2]["mean"] == pytest.approx(np.sqrt(1.1 * 1.0), rel=0.01)


def test_comparator_offset_moves_the_trip_its_own_way():
    wave, turn = replay_wave([0.6, 0.8, 1.1, 1.4], [0.6, 0.8, 1.1, 1.4])
    # 0.1 mV more needed at dsel 1 is 0.1 of scale later; 0.1 mV less at dsel 2 is 0.1 earlier
    found = sense.trips(wave, [0.0, 1e-4, -1e-4, 0.0], turn)
    assert [entry["mean"] for entry in found] == pytest.approx([0.6, 0.9, 1.0, 1.4], rel=0.01)


def test_threshold_that_does_not_rise_with_dsel_fails():
    # dsel 1 and 2 swapped
    wave, turn = replay_wave([0.6, 1.1, 0.8, 1.4], [0.5, 1.0, 0.7, 1.3])
    with pytest.raises(sense.SenseError, match="do not rise"):
        sense.trips(wave, [0.0] * 4, turn)


# COMPARATOR SWEEPS

def sweep(trip, reference=0.44, vdd=0.7):
    tap = np.arange(reference - 0.03, reference + 0.03, 1e-4)
    return {"time": tap, "v(det)": vdd / (1 + np.exp(-(tap - reference - trip) / 2e-4))}


def test_comparator_trips_known_answer_both_signs():
    offsets = sense.comparator_trips([sweep(1.5e-3), sweep(-2.5e-3), sweep(0.0), sweep(4e-3)], 0.44, 0.7)
    assert offsets == pytest.approx([1.5e-3, -2.5e-3, 0.0, 4e-3], abs=2e-5)


def test_comparator_that_never_switches_fails():
    stuck = sweep(0.0)
    stuck["v(det)"][:] = 0.7
    with pytest.raises(sense.SenseError, match="dsel 1"):
        sense.comparator_trips([sweep(0.0), stuck], 0.44, 0.7)
    inverted = sweep(0.0)
    inverted["v(det)"] = 0.7 - inverted["v(det)"]
    with pytest.raises(sense.SenseError, match="dsel 0"):
        sense.comparator_trips([inverted], 0.44, 0.7)


def test_crossing_picks_first_rise_and_last_fall():
    wave, turn = replay_wave([0.9], [0.7])
    time, scale = wave["time"], wave["v(scale)"]
    det = np.where(wave["v(th0)"] > wave["v(rf)"], 0.7, 0.0)
    # A glitch going up past 1.0 and another coming down past 0.8 must not move the trip points
    det[np.argmin(abs(scale[time <= turn] - 1.0))] = 0.0
    glitch = np.flatnonzero(time > turn)[np.argmin(abs(scale[time > turn] - 0.8))]
    det[glitch] = 0.0
    up, down = sense.crossing_scale(time, scale, det, 0.35, turn)
    assert up == pytest.approx(0.9, rel=0.01)
    assert down == pytest.approx(0.7, rel=0.01)


def test_start_before_begin_is_left_out():
    wave, turn = replay_wave([0.9], [0.7])
    time, scale = wave["time"], wave["v(scale)"]
    det = np.where(wave["v(th0)"] > wave["v(rf)"], 0.7, 0.0)
    # High from the operating point for the first 5 ns, as the hold starts charged
    det[time < 5e-9] = 0.7
    with pytest.raises(sense.SenseError, match="high at the start"):
        sense.crossing_scale(time, scale, det, 0.35, turn)
    up, down = sense.crossing_scale(time, scale, det, 0.35, turn, begin=10e-9)
    assert (up, down) == (pytest.approx(0.9, rel=0.01), pytest.approx(0.7, rel=0.01))


@pytest.mark.parametrize("case", ["high_at_start", "never_high", "high_at_end"])
def test_det_that_never_trips_or_never_clears_fails(case):
    wave, turn = replay_wave([0.9], [0.7])
    det = np.where(wave["v(th0)"] > wave["v(rf)"], 0.7, 0.0)
    if case == "high_at_start":
        det[:] = 0.7
    elif case == "never_high":
        det[:] = 0.0
    else:
        det[-5:] = 0.7
    with pytest.raises(sense.SenseError):
        sense.crossing_scale(wave["time"], wave["v(scale)"], det, 0.35, turn)


# REPLAY DECK

def pwl_pairs(deck, name):
    """Breakpoints of the pwl() in the behavioural source name, and the expression it is read at."""
    text = deck.replace("\n+ ", " ")
    line = next(line for line in text.split("\n") if line.startswith(f"{name} "))
    inner = line.split("pwl(", 1)[1].rsplit(")", 1)[0]
    argument, *numbers = [field.strip() for field in inner.split(",")]
    values = np.array([float(number) for number in numbers])
    return argument, values[0::2], values[1::2]


def test_replay_repeats_one_period_without_breakpoints():
    swing = 0.02 * np.sin(2 * np.pi * 3 * np.arange(508) / 508)
    deck, turn = sense.replay_deck("h.spice", "n.spice", swing, 0.33, 0.336, "replay.data")
    assert not re.search(r"(?im)^[vi]\S* .*(pulse|pwl)\(", deck)
    argument, times, values = pwl_pairs(deck, "Bswing")
    period = 508 * UI / sense.POINTS_PER_UI
    assert argument == f"time - {period:.9e}*floor(time/{period:.9e})"
    assert times[-2] == pytest.approx(period) and values[-2] == pytest.approx(swing[0], abs=1e-9)

    # The source read at a time of the second period gives the record a period earlier
    for k in (0, 101, 377):
        time = period + k * UI / sense.POINTS_PER_UI + UI / 8
        folded = time - period * np.floor(time / period)
        expected = np.interp(k + 0.5, np.arange(509), np.append(swing, swing[0]))
        assert np.interp(folded, times, values) == pytest.approx(expected, abs=1e-8)


def test_replay_ramp_matches_the_ramp():
    deck, turn = sense.replay_deck("h.spice", "n.spice", np.array([0.01, -0.01]), 0.33, 0.336, "replay.data")
    argument, times, scales = pwl_pairs(deck, "Bscale")
    expected_times, expected_scales = sense.ramp()
    assert argument == "time"
    assert np.allclose(times[:-1], expected_times, rtol=1e-6)
    assert np.allclose(scales[:-1], expected_scales, rtol=1e-6)
    assert turn == pytest.approx(sense.LEAD + sense.RAMP)


def test_time_function_holds_its_last_value():
    text = sense.time_pwl("time", [0.0, 1e-9, 2e-9], [0.0, 1.0, 3.0], per_line=2)
    assert text.count("\n+ ") == 2
    numbers = [float(word) for word in text.replace("\n+ ", " ").split("time,")[1].rstrip(")").split(",")]
    assert numbers[:6] == pytest.approx([0.0, 0.0, 1e-9, 1.0, 2e-9, 3.0])
    # without the hold point ngspice would carry the last slope on
    assert numbers[6] > 100 * numbers[4] and numbers[7] == 3.0


def test_replay_of_one_point_fails():
    with pytest.raises(sense.SenseError, match="fewer than two"):
        sense.replay_deck("h.spice", "n.spice", np.array([0.01]), 0.33, 0.336, "replay.data")
