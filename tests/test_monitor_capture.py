import numpy as np
import pytest

from metra import monitor_capture as capture
from metra.monitor_capture import PERIOD, UI, WORD_PERIOD, CaptureError

PS = 1e-12
CODES = 128
STEP = 0.8 * PS


def ramp(latency, phases=1):
    arrival = np.tile(np.arange(CODES) * STEP, (phases, 1))
    return arrival, np.full_like(arrival, latency)


def cases_for(latency, rise=0.0, fall=2 * PERIOD):
    arrival, delay = ramp(latency)
    return capture.margin_cases(arrival, delay, rise, fall, [0.0])


# EDGE MARGIN AND JUMPS

def test_word_margin_known_answers():
    times = np.array([0, 100, 600, -10, 625 + 40]) * PS
    assert capture.word_margin(times) / PS == pytest.approx([0, 100, 25, 10, 40])


def test_jump_code_finds_the_first_code_past_an_edge():
    times = np.array([600, 610, 620, 630, 640]) * PS
    assert capture.jump_code(times) == 3
    assert capture.jump_code(times - 100 * PS) is None
    assert capture.jump_code(np.array([-20, -10, 5]) * PS) == 2


def test_choose_edge_keeps_the_edge_without_a_jump_either_way():
    eye = np.zeros(CODES)
    assert capture.choose_edge({0: 40, 1: None}, eye) == 1
    assert capture.choose_edge({0: None, 1: 40}, eye) == 0
    assert capture.choose_edge({0: None, 1: None}, eye) is None


def test_choose_edge_takes_the_jump_farthest_from_the_eye_in_both_orders():
    eye = np.linspace(0, 19, CODES) * PS
    assert capture.choose_edge({0: 10, 1: 100}, eye) == 1
    assert capture.choose_edge({0: 100, 1: 10}, eye) == 0


# MARGIN OVER THE SPAN

def test_a_jump_on_the_falling_edge_keeps_the_rising_edge():
    # Divider phase 0: the word changes 250 to 351.6 ps after a rising edge, across the falling edge at
    # 312.5 ps (code 79), so the rising edge is kept with 250 ps and the falling edge comes within 0.1 ps.
    first = cases_for(250 * PS)[0]
    assert first["jumps"] == {0: None, 1: 79}
    assert first["edge"] == 0
    assert first["margin"] / PS == pytest.approx(250)
    assert first["other"] / PS == pytest.approx(0.1, abs=1e-6)


def test_swapped_edges_swap_the_choice():
    first = cases_for(250 * PS, rise=2 * PERIOD, fall=0.0)[0]
    assert first["jumps"] == {0: 79, 1: None}
    assert first["edge"] == 1
    assert first["margin"] / PS == pytest.approx(250)


def test_ties_take_the_worse_edge_over_every_divider_phase():
    # A word change 30 to 131.6 ps after a rising edge: neither edge jumps at any divider phase, and the
    # closest approach is 312.5 - 156.25 - 131.6 = 24.65 ps, at divider phases 1 and 3.
    cases = cases_for(30 * PS)
    assert [case["edge"] for case in cases] == [None] * 4
    assert [case["margin"] / PS for case in cases] == pytest.approx([30, 24.65, 30, 24.65])
    result = capture.summary(cases)
    assert result["capture_margin_ps"] == pytest.approx(24.65)
    assert result["capture_ties"] == 4
    assert result["capture_margin_ph0_ps"] == pytest.approx(24.65)


def test_summary_reads_every_phase_select():
    arrival, latency = ramp(250 * PS, phases=2)
    arrival[1] += 10 * PS
    result = capture.summary(capture.margin_cases(arrival, latency, 0.0, 2 * PERIOD, [0.0, UI]))
    assert result["capture_margin_ph0_ps"] == pytest.approx(min(
        case["margin"] for case in capture.margin_cases(arrival[:1], latency[:1], 0.0, 2 * PERIOD, [0.0])) / PS)
    assert set(result) >= {"capture_margin_ph1_ps", "other_edge_margin_ps"}


# GARBLED INPUT

@pytest.mark.parametrize("damage", ["nan", "shape", "backwards"])
def test_garbled_tables_fail(damage):
    arrival, latency = ramp(100 * PS)
    if damage == "nan":
        latency[0, 5] = np.nan
    elif damage == "shape":
        arrival = arrival[0]
    else:
        arrival[0, 60] = 0.0
    with pytest.raises(CaptureError):
        capture.margin_cases(arrival, latency, 0.0, 2 * PERIOD, [0.0])


def test_capture_edges_must_be_half_a_word_apart():
    arrival, latency = ramp(100 * PS)
    with pytest.raises(CaptureError):
        capture.margin_cases(arrival, latency, 0.0, 20 * PS, [0.0])
    with pytest.raises(CaptureError):
        capture.margin_cases(arrival, latency, 0.0, np.nan, [0.0])


def test_summary_of_nothing_fails():
    with pytest.raises(CaptureError):
        capture.summary([])


# TABLE FROM MEASURED CODES

def test_interpolate_is_linear_between_codes_and_needs_both_ends():
    table = capture.interpolate({0: 0.0, 64: 64.0, 127: 190.0})
    assert table[32] == pytest.approx(32.0)
    assert table[127] == pytest.approx(190.0)
    assert table[100] == pytest.approx(64 + 36 * 2)
    with pytest.raises(CaptureError):
        capture.interpolate({0: 0.0, 64: 1.0})


def test_unwrap_grows_across_a_period():
    values = capture.unwrap(np.array([150, 10, 40]) * PS)
    assert np.array(values) / PS == pytest.approx([150, 166.25, 196.25])


def test_word_changes_merge_lines_within_one_edge():
    time = np.linspace(0, 400, 4001) * PS
    first = np.where(time > 100 * PS, 0.7, 0.0)
    second = np.where(time > 103 * PS, 0.0, 0.7)
    third = np.where(time > 300 * PS, 0.7, 0.0)
    changes = capture.word_changes(time, [first, second, third], 0.7)
    assert changes / PS == pytest.approx([100.05, 300.05], abs=0.1)


def test_last_before_fails_when_the_edge_is_too_far():
    edges = np.array([0, 100, 200]) * PS
    assert list(capture.last_before(edges, [150 * PS], 60 * PS, "edge")) == [1]
    with pytest.raises(CaptureError):
        capture.last_before(edges, [170 * PS], 60 * PS, "edge")
    with pytest.raises(CaptureError):
        capture.last_before(edges, [-5 * PS], 60 * PS, "edge")


def test_word_period_is_four_clock_periods():
    assert WORD_PERIOD == pytest.approx(4 * PERIOD)


def test_word_skew_comes_off_every_margin_by_half():
    arrival, latency = ramp(250 * PS)
    first = capture.margin_cases(arrival, latency, 0.0, 2 * PERIOD, [0.0], skew=4 * PS)[0]
    assert first["margin"] / PS == pytest.approx(248)
    with pytest.raises(CaptureError):
        capture.margin_cases(arrival, latency, 0.0, 2 * PERIOD, [0.0], skew=-1 * PS)


def test_word_changes_give_the_first_or_the_last_line():
    time = np.linspace(0, 400, 4001) * PS
    lines = [np.where(time > 100 * PS, 0.7, 0.0), np.where(time > 104 * PS, 0.0, 0.7)]
    assert capture.word_changes(time, lines, 0.7) / PS == pytest.approx([100.05], abs=0.1)
    assert capture.word_changes(time, lines, 0.7, last=True) / PS == pytest.approx([104.05], abs=0.1)


def test_unwrap_takes_the_ends_of_a_span_over_half_a_period():
    assert np.array(capture.unwrap(np.array([79.0, 25.37]) * PS)) / PS == pytest.approx([79.0, 181.62])
    with pytest.raises(CaptureError):
        capture.unwrap(np.array([10, 100, 30]) * PS)


def test_capture_parameters_in_seconds_and_missing_figures_fail():
    figures = {"monitor_latency_ps": 290.0, "capture_rise_ps": 20.0, "capture_fall_ps": 347.0}
    parameters = capture.capture_parameters(figures)
    assert parameters["monitor_latency_s"] == pytest.approx(290e-12)
    assert parameters["capture_s"] == pytest.approx([20e-12, 347e-12])
    with pytest.raises(CaptureError):
        capture.capture_parameters({"monitor_latency_ps": 290.0})


@pytest.mark.parametrize("order", [(30, 250), (250, 30)])
def test_the_worst_phase_select_is_found_in_either_order(order):
    arrival = np.tile(np.arange(CODES) * STEP, (2, 1))
    latency = np.array([np.full(CODES, value * PS) for value in order])
    result = capture.summary(capture.margin_cases(arrival, latency, 0.0, 2 * PERIOD, [0.0, 0.0]))
    worst = order.index(30)
    assert result["capture_margin_ps"] == pytest.approx(24.65)
    assert result[f"capture_margin_ph{worst}_ps"] == pytest.approx(24.65)
    assert result[f"capture_margin_ph{1 - worst}_ps"] == pytest.approx(93.75)


def sweep_rows(after_by_edge):
    return [{"phase": 0, "code": code, "edge": edge, "after_change_ps": after,
             "before_change_ps": WORD_PERIOD / PS - after, "correct": True}
            for edge, values in after_by_edge.items() for code, after in zip((0, 64, 127), values)]


def test_sweep_summary_keeps_the_edge_without_a_wrap():
    rows = sweep_rows({0: [600, 10, 90], 1: [290, 325, 400]})
    result = capture.sweep_summary(rows)
    assert result["sweep_jump_ph0_e0"] == 64
    assert result["sweep_jump_ph0_e1"] == -1
    assert result["sweep_capture_margin_ps"] == pytest.approx(225)
    assert result["sweep_wrong_ph0_e0"] == 0


def test_sweep_summary_needs_both_edges():
    rows = [row for row in sweep_rows({0: [600, 10, 90], 1: [290, 325, 400]}) if row["edge"] == 0]
    with pytest.raises(CaptureError):
        capture.sweep_summary(rows)
