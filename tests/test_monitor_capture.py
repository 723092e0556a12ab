import numpy as np
import pytest

from metra import monitor_capture as capture
from metra.monitor_capture import PERIOD, UI, WORD_PERIOD, CaptureError

PS = 1e-12
CODES = 128
STEP = 0.8 * PS
RISE, FALL = 40 * PS, 370 * PS


def ramp(phases=1):
    return np.tile(np.arange(CODES) * STEP, (phases, 1))


def cases_for(latency, load=-20 * PS, rise=RISE, fall=FALL, skew=0.0):
    arrival = ramp()
    return capture.margin_cases(arrival, np.full_like(arrival, latency), 0.0, rise, fall, load, [0.0],
                                skew=skew)


# EDGE MARGIN AND JUMPS

def test_word_margin_known_answers():
    times = np.array([0, 100, 600, -10, 625 + 40]) * PS
    assert capture.word_margin(times) / PS == pytest.approx([0, 100, 25, 10, 40])


def test_jump_code_finds_the_first_code_past_an_edge():
    times = np.array([600, 610, 620, 630, 640]) * PS
    assert capture.jump_code(times) == 3
    assert capture.jump_code(times - 100 * PS) is None
    assert capture.jump_code(np.array([-20, -10, 5]) * PS) == 2


def test_jump_code_counts_the_other_outcome_of_the_sync_flop():
    times = np.array([500, 510, 520]) * PS
    other = np.array([np.nan, 666, np.nan]) * PS
    assert capture.jump_code(times, other) == 1
    assert capture.jump_code(times, np.array([np.nan, 560, np.nan]) * PS) is None


def test_choose_edge_keeps_the_edge_without_a_jump_either_way():
    eye = np.zeros(CODES)
    assert capture.choose_edge({0: 40, 1: None}, eye) == 1
    assert capture.choose_edge({0: None, 1: 40}, eye) == 0
    assert capture.choose_edge({0: None, 1: None}, eye) is None


def test_choose_edge_takes_the_jump_farthest_from_the_eye_in_both_orders():
    eye = np.linspace(0, 19, CODES) * PS
    assert capture.choose_edge({0: 10, 1: 100}, eye) == 1
    assert capture.choose_edge({0: 100, 1: 10}, eye) == 0


# SYNC FLOP

def test_sync_instants_take_the_first_lck_edge_after_ck1g6():
    # lck edges 10 ps after ckm, ck1g6 rising 20 ps after the grid: 146.25, 40 and 90 ps after ck1g6
    taken, other = capture.sync_instants(np.array([[0, 50, 100]]) * PS, 10 * PS, 20 * PS)
    assert taken[0] / PS == pytest.approx([146.25, 40, 90])
    assert np.isnan(other).all()


def test_sync_instants_keep_both_edges_inside_the_aperture():
    # 3 ps after ck1g6 is inside the setup (7.5 ps), 2 ps before it inside the hold (6 ps)
    taken, other = capture.sync_instants(np.array([[3, 154.25, 80]]) * PS, 0.0, 0.0)
    assert taken[0] / PS == pytest.approx([3, 154.25, 80])
    assert other[0, :2] / PS == pytest.approx([159.25, -2])
    assert np.isnan(other[0, 2])


# MARGIN OVER THE SPAN

def test_a_clear_window_gives_both_edges_their_distance():
    # The lck edge is 20 to 121.6 ps after ck1g6, the word 150 ps later: 170 to 271.6 ps, so the rising
    # edge at 40 ps has 130 ps and the falling edge at 370 ps has 98.4 ps. Neither jumps: the worse is kept.
    case = cases_for(150 * PS)[0]
    assert case["jumps"] == {0: None, 1: None}
    assert case["edge"] is None
    assert case["margins"][0] / PS == pytest.approx(130)
    assert case["margins"][1] / PS == pytest.approx(98.4)
    assert case["margin"] / PS == pytest.approx(98.4)
    assert case["other"] / PS == pytest.approx(130)
    assert case["steps"] == []


def test_a_jump_on_the_falling_edge_keeps_the_rising_edge():
    # The word changes 271 to 372.6 ps after ck1g6, across the falling edge at 370 ps from code 124
    case = cases_for(251 * PS)[0]
    assert case["jumps"] == {0: None, 1: 124}
    assert case["edge"] == 0
    assert case["margin"] / PS == pytest.approx(231)
    assert case["other"] / PS == pytest.approx(0.2, abs=1e-6)


def test_swapped_edges_swap_the_choice():
    case = cases_for(251 * PS, rise=FALL, fall=RISE)[0]
    assert case["jumps"] == {0: 124, 1: None}
    assert case["edge"] == 1
    assert case["margin"] / PS == pytest.approx(231)


def test_the_framing_step_and_the_aperture_count():
    # ck1g6 rises 100.4 ps after the grid, so the lck edge passes it between codes 125 and 126 (0.4 ps
    # before, 0.4 ps after). Codes 119 to 125 sit inside the hold (6 ps), where the edge before ck1g6 may
    # take it, and codes 126 and 127 inside the setup (7.5 ps), where the next edge may. The earliest word
    # change is then 150 - 5.2 = 144.8 ps after ck1g6 (code 119), and the latest 150 + 156.25 + 1.2 =
    # 307.45 ps (code 127).
    case = cases_for(150 * PS, load=100.4 * PS)[0]
    assert case["steps"] == [126]
    _, other = capture.sync_instants(ramp(), 0.0, 100.4 * PS)
    assert np.flatnonzero(np.isfinite(other[0])).tolist() == list(range(119, 128))
    assert case["margins"][0] / PS == pytest.approx(104.8)
    assert case["margins"][1] / PS == pytest.approx(62.55)


def test_word_skew_comes_off_every_margin_by_half():
    case = cases_for(150 * PS, skew=4 * PS)[0]
    assert case["margin"] / PS == pytest.approx(96.4)
    with pytest.raises(CaptureError):
        cases_for(150 * PS, skew=-1 * PS)


def test_summary_reads_every_phase_select():
    arrival = ramp(phases=2)
    arrival[1] += 10 * PS
    result = capture.summary(capture.margin_cases(arrival, np.full_like(arrival, 150 * PS), 0.0, RISE, FALL,
                                                  -20 * PS, [0.0, UI]))
    assert result["capture_margin_ph0_ps"] == pytest.approx(98.4)
    assert result["capture_margin_ph1_ps"] == pytest.approx(88.4)
    assert result["capture_margin_ps"] == pytest.approx(88.4)
    assert result["capture_ties"] == 2
    assert set(result) >= {"other_edge_margin_ps", "capture_framing_steps"}


@pytest.mark.parametrize("order", [(150, 100), (100, 150)])
def test_the_worst_phase_select_is_found_in_either_order(order):
    arrival = ramp(phases=2)
    latency = np.array([np.full(CODES, value * PS) for value in order])
    result = capture.summary(capture.margin_cases(arrival, latency, 0.0, RISE, FALL, -20 * PS, [0.0, 0.0]))
    worst = order.index(100)
    # With 100 ps the word changes 120 ps after ck1g6 at code 0, 80 ps after the rising edge
    assert result["capture_margin_ps"] == pytest.approx(80)
    assert result[f"capture_margin_ph{worst}_ps"] == pytest.approx(80)
    assert result[f"capture_margin_ph{1 - worst}_ps"] == pytest.approx(98.4)


# GARBLED INPUT

@pytest.mark.parametrize("damage", ["nan", "shape", "backwards", "lag"])
def test_garbled_tables_fail(damage):
    arrival = ramp()
    latency = np.full_like(arrival, 150 * PS)
    lag = 0.0
    if damage == "nan":
        latency[0, 5] = np.nan
    elif damage == "shape":
        latency = latency[:, :64]
    elif damage == "backwards":
        arrival[0, 60] = 0.0
    else:
        lag = np.nan
    with pytest.raises(CaptureError):
        capture.margin_cases(arrival, latency, lag, RISE, FALL, -20 * PS, [0.0])


def test_capture_edges_must_be_half_a_word_apart():
    arrival = ramp()
    latency = np.full_like(arrival, 150 * PS)
    with pytest.raises(CaptureError):
        capture.margin_cases(arrival, latency, 0.0, RISE, RISE + 20 * PS, -20 * PS, [0.0])
    with pytest.raises(CaptureError):
        capture.margin_cases(arrival, latency, 0.0, RISE, np.nan, -20 * PS, [0.0])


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


# DECKS

def test_decks_have_no_breakpoint_sources(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    settings = capture.delay_settings()
    texts = [capture.delay_deck(settings, 0.7, "d.data")[0], capture.chain_deck(0.7, "c.data")[0],
             capture.load_deck(0.7, "l.data")[0],
             capture.sweep_deck([capture.Setting(0, 0, 0), capture.Setting(0, 127, 1)], 0.7, "s.data")[0]]
    for text in texts:
        assert "PULSE" not in text and "PWL(" not in text
    assert texts[0].count("\nBck") == 4 and texts[0].count("\nBmdly") == 7 and texts[0].count("\nBmin") == 2
    assert texts[1].count("\nB") == 5
    assert texts[2].count("\n.nodeset v(xcb") == 4 and "\n.ic v(xdmx.xdivider.a)=0 v(xdmx.xdivider.b)=0" in texts[2]


def test_square_cycle_is_one_closed_cycle_of_the_square_wave():
    cycle = capture.square_cycle()
    assert cycle[0][1] == cycle[-1][1] and cycle[-1][0] == pytest.approx(8 * PERIOD)
    assert {value for _, value in cycle} == {capture.MONITOR_SWING / 2, -capture.MONITOR_SWING / 2}
    middle = np.interp([capture.MONITOR_EDGE / 2, 4 * PERIOD + capture.MONITOR_EDGE / 2], *zip(*cycle))
    assert middle == pytest.approx([0.0, 0.0], abs=1e-12)
    start = 1e-9
    wave = capture.square_wave(start, start + 16 * PERIOD)
    times = start - capture.MONITOR_EDGE / 2 + np.linspace(0, 8 * PERIOD, 200)
    assert np.interp(times, *zip(*wave)) == pytest.approx(np.interp(times - times[0], *zip(*cycle)), abs=1e-12)
    with pytest.raises(CaptureError, match="after the deck's stop"):
        capture.monitor_input(2e-9, 1e-9)


# THE LANE'S OWN DRAW

def chain(**changes):
    values = {"latency": 356 * PS, "sync_latency": 155 * PS, "lag": 46 * PS, "skew": 4 * PS, "high": 80 * PS,
              "rise": 59 * PS, "fall": 384 * PS, "words": 2, "setup_slack": 40 * PS, "hold_slack": 42 * PS}
    return capture.Chain(**{**values, **changes})


def test_chain_parameters_in_seconds_and_figures_in_ps():
    parameters, figures = capture.chain_parameters(chain())
    assert parameters["monitor_latency_s"] == pytest.approx(356 * PS)
    assert parameters["capture_s"] == pytest.approx([59 * PS, 384 * PS])
    assert figures["monitor_latency_ps"] == pytest.approx(356)
    assert figures["capture_rise_ps"] == pytest.approx(59) and figures["capture_fall_ps"] == pytest.approx(384)
    assert figures["capture_setup_slack_ps"] == pytest.approx(40)


@pytest.mark.parametrize("changes", [
    {"latency": float("nan")}, {"latency": -10 * PS}, {"latency": 3 * WORD_PERIOD},
    {"rise": 384 * PS, "fall": 59 * PS}, {"rise": 59 * PS, "fall": 100 * PS}, {"fall": WORD_PERIOD + 10 * PS},
    {"rise": -5 * PS}, {"high": float("inf")},
])
def test_garbled_chain_timing_fails(changes):
    with pytest.raises(CaptureError):
        capture.chain_parameters(chain(**changes))


def test_chain_deck_sets_the_drawn_values_before_its_run(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    draws = {"@n.xcap.xretime.n1[delvtrand]": 1e-3, "@n.xckm.n1p[delvtrand]": -2.5e-3}
    lines = capture.chain_deck(0.7, "c.data", draws)[0].split("\n")
    alters = [index for index, line in enumerate(lines) if line.startswith("alter ")]
    assert [lines[index] for index in alters] == ["alter @n.xcap.xretime.n1[delvtrand] = 1.000000e-03",
                                                  "alter @n.xckm.n1p[delvtrand] = -2.500000e-03"]
    assert lines.index(".control") < alters[0] and alters[-1] < next(
        index for index, line in enumerate(lines) if line.startswith("tran "))
    assert not any(line.startswith("alter") for line in capture.chain_deck(0.7, "c.data")[0].split("\n"))


@pytest.mark.parametrize("draws", [{}, None, {"@n.xcap.xretime.n1[delvtrand]": float("nan")}])
def test_drawn_chain_refuses_missing_or_garbled_draws(monkeypatch, tmp_path, draws):
    monkeypatch.setattr(capture, "check_cells", lambda: None)
    monkeypatch.setattr(capture, "simulate", lambda *arguments: pytest.fail("the deck must not run"))
    with pytest.raises(CaptureError):
        capture.drawn_chain(tmp_path, 0.7, draws)


def test_capture_start_holds_the_levels_nodesets_at_the_supply(monkeypatch):
    lines = capture.capture_start(0.665)
    assert ".ic v(xcap.lckb)=0.6650" in lines and ".ic v(xcap.lcki)=0.0000" in lines
    assert ".ic v(xcap.xcapture3.m)=0.0000" in lines and ".ic v(xcap.xsync.mb)=0.6650" in lines
    # the 18 flops of the 1:4, its word clock and the capture
    assert sum(line.endswith(".sf)=0.6650") for line in lines) == 18
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")
    text = capture.chain_deck(0.7, "c.data")[0]
    assert ".ic v(xcap.ckw)=0.0000" in text and ".ic v(xcap.lcks)=0.7000" in text


def test_capture_start_without_nodesets_fails(monkeypatch, tmp_path):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice/monitor_capture.sp").write_text(".subckt monitor_capture a b\n.ends\n")
    monkeypatch.setattr(capture, "ROOT", tmp_path)
    with pytest.raises(CaptureError):
        capture.capture_start(0.7)
