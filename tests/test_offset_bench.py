import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from metra import offset_bench as bench
from metra.offset_bench import OffsetError

CASES = Path(__file__).parent / "cases"
STEP = 2.9e-3


# DEVICES AND DRAWS

def test_sigmas_scale_with_fins_through_the_hierarchy():
    text = (CASES / "offset_cells.spice").read_text()
    paths, sigmas = bench.sigmas(text, "slice", 0.01)
    found = dict(zip(paths, sigmas))
    assert set(found) == {"xa.n1", "xa.n2", "n3"}
    assert found["xa.n1"] == pytest.approx(0.01)
    assert found["xa.n2"] == pytest.approx(0.005)
    assert found["n3"] == pytest.approx(0.01 / np.sqrt(3))


def test_a_fin_count_that_is_not_a_number_fails():
    text = (CASES / "offset_cells.spice").read_text()
    with pytest.raises(OffsetError, match="not a number"):
        bench.sigmas(text, "top", 0.01)


def test_a_transistor_without_fins_fails():
    text = (CASES / "offset_cells.spice").read_text().replace("+ nfin={ 6 }", "+ w=1")
    with pytest.raises(OffsetError, match="n3"):
        bench.sigmas(text, "slice", 0.01)


def test_a_missing_cell_fails():
    with pytest.raises(Exception, match="no subcircuit"):
        bench.sigmas((CASES / "offset_cells.spice").read_text(), "nokit_slice", 0.01)


def test_draws_are_the_seeded_normals_times_each_sigma():
    sigmas = [np.array([0.01, 0.005, 0.002]), np.array([0.01, 0.01])]
    deltas = bench.draw_deltas(30101, sigmas)
    for index, values in enumerate(sigmas):
        expected = np.random.default_rng([30101, index]).standard_normal(len(values)) * values
        assert deltas[index] == pytest.approx(expected)
    again = bench.draw_deltas(30101, sigmas)
    assert all((first == second).all() for first, second in zip(deltas, again))
    assert not np.allclose(bench.draw_deltas(30117, sigmas)[0], deltas[0])


def test_a_large_draw_has_the_stated_sigma():
    values = bench.draw_deltas(7, [np.full(20000, 0.01)])[0]
    assert values.std() == pytest.approx(0.01, rel=0.03)
    assert abs(values.mean()) < 0.0005


def test_draw_names_and_seeds_are_distinct():
    names, seeds = zip(*bench.DRAWS)
    assert len(bench.DRAWS) == 30
    assert len(set(names)) == 30 and len(set(seeds)) == 30


# CODES AND SEARCHES

def test_code_levels_are_twos_complement_bit_zero_first():
    assert bench.code_levels(-1, 6, 0.7) == [0.7] * 6
    assert bench.code_levels(-32, 6, 0.7) == [0, 0, 0, 0, 0, 0.7]
    assert bench.code_levels(31, 6, 0.7) == [0.7] * 5 + [0]
    assert bench.code_levels(3, 6, 0.7) == [0.7, 0.7, 0, 0, 0, 0]
    assert bench.code_levels(128, 8, 0.7, signed=False) == [0] * 7 + [0.7]
    with pytest.raises(OffsetError):
        bench.code_levels(256, 8, 0.7, signed=False)


@pytest.mark.parametrize("code", [32, -33])
def test_a_code_out_of_range_fails(code):
    with pytest.raises(OffsetError):
        bench.code_levels(code, 6, 0.7)


def test_trips_reads_each_slot_and_flags_the_edges():
    slots = [(None, 0, 0.0), (None, 8, 0.01), (None, -8, -0.01)]
    span, steps = 0.016, 6
    edge = span * (1 - 2.0 ** -steps)
    values = {"trip0_0": 0.002, "trip0_1": -0.001,
              "trip1_0": 0.01 + edge, "trip1_1": 0.012,
              "trip2_0": -0.01, "trip2_1": -0.01 - edge}
    found, clipped = bench.trips(values, slots, [0.04, -0.04], span, steps)
    assert found.shape == (3, 2)
    assert found[0] == pytest.approx([0.002, -0.001])
    assert clipped == [1, 2]


def test_search_deck_sets_codes_draws_and_one_search_a_preset(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nokit/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/nokit/cells.spice")
    first = bench.Sampler(0, 0, "sampler_slice", ["xarm.n1", "n3"], np.array([1e-3, -2e-3]))
    second = bench.Sampler(0, 4, "sampler_slice", ["xarm.n1", "n3"], np.array([3e-3, 4e-3]))
    text = bench.search_deck(0.7, 0.5, [(first, -32, 0.0), (second, 5, 0.01)], [0.04, -0.04], 0.016, 6)
    assert "Vt0_5 t0_5 0 0.7" in text and "Vt0_0 t0_0 0 0 " not in text
    assert "Vt1_0 t1_0 0 0.7" in text and "Vt1_1 t1_1 0 0\n" in text and "Vt1_2 t1_2 0 0.7" in text
    assert "alter @n.xs0.xarm.n1[delvtrand] = 1.000000e-03" in text
    assert "alter @n.xs1.n3[delvtrand] = 4.000000e-03" in text
    assert text.count("repeat 6") == 2
    assert "set lo1 = -6.000000e-03" in text and "set hi1 = 2.600000e-02" in text
    assert 'echo "trip1_1 = $&trip"' in text
    assert not re.search(r"(?im)^[vi]\S* .*(pulse|pwl)\(", text)
    assert "alter vpreset dc = 0.02" in text and "alter vpreset dc = -0.02" in text


def test_clock_has_the_pulse_corners_up_to_the_stop():
    times, values = bench.clock_shape(100e-12, 330e-12)
    half, edge = bench.PERIOD / 2, bench.lane.CLOCK_EDGE
    rises = [times[k] for k in range(1, len(times)) if values[k] == 1.0 and values[k - 1] == 0.0]
    falls = [times[k - 1] for k in range(1, len(times)) if values[k] == 0.0 and values[k - 1] == 1.0]
    assert rises == pytest.approx([100e-12 + edge, 100e-12 + bench.PERIOD + edge])
    assert falls == pytest.approx([100e-12 + half, 100e-12 + bench.PERIOD + half])
    assert times[-1] > 330e-12 and values[0] == 0.0 and np.all(np.diff(times) > 0)


# THE LOGIC'S TRIMS

def test_logic_output_is_read_with_the_monitor_flag_on_its_own_sampler():
    trims, flags = bench.read_cal_output((CASES / "offset_cal_output.txt").read_text(), 2)
    assert trims.tolist() == [[-3, 1, -1, -11, 6], [0, 1, -1, 4, -2]]
    assert flags.tolist() == [[0, 0, 0, 0, 0], [0, 0, 0, 0, 1]]


@pytest.mark.parametrize("change", [
    ("trims 1 0 1 -1 4 -2 unbracketed 10000 fail 1 words 144\n", ""),
    ("trims 1 0 1 -1 4 -2", "trims 1 0 1 x 4 -2"),
    ("finished 2", "finished 1"),
    ("unbracketed 10000 fail 1", "unbracketed 10000 fail 0"),
    ("trims 0 -3", "trims 0 -33"),
    ("trims 1 0", "trims 0 0"),
])
def test_garbled_or_missing_logic_output_fails(change):
    text = (CASES / "offset_cal_output.txt").read_text().replace(*change)
    with pytest.raises(OffsetError):
        bench.read_cal_output(text, 2)


def test_cal_input_is_refused_when_not_finite_or_not_five_samplers(tmp_path):
    with pytest.raises(OffsetError):
        bench.write_cal_input(tmp_path / "draws.txt", [[0.0] * 4], [[STEP] * 4], 0.0, 1)
    with pytest.raises(OffsetError):
        bench.write_cal_input(tmp_path / "draws.txt", [[0.0, np.nan, 0, 0, 0]], [[STEP] * 5], 0.0, 1)


def test_logic_without_its_rtl_fails(tmp_path):
    with pytest.raises(OffsetError, match="not built"):
        bench.logic_trims(tmp_path, [[0.0] * 5], [[STEP] * 5], 0.0, logic=tmp_path / "offset_cal.sv")


def test_bench_fails_before_simulating_without_the_logic(tmp_path, monkeypatch):
    for name, value in {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_VDD": "0.7", "SIGNOFF_VT_SIGMA_2FIN": "0.01",
                        "SIGNOFF_NETLIST": "/nokit/cells.spice", "SIGNOFF_HEADER": "/nokit/header.spice"}.items():
        monkeypatch.setenv(name, value)
    monkeypatch.setattr(bench, "LOGIC", bench.ROOT / "rtl/nokit_offset_cal.sv")
    with pytest.raises(OffsetError, match="not built"):
        bench.main()
    assert not list(tmp_path.iterdir())


def test_logic_trims_bracket_zero_on_known_samplers(tmp_path):
    """Noise-free samplers: each trim leaves the trip point within one step of zero, whichever the sign of
    the step; the one beyond the trim range is flagged and left at code 0."""
    offsets = [[0.010, -0.020, 0.0404, 0.003, -0.015], [0.2, 0.0, -0.030, 0.001, 0.025]]
    steps = [[STEP, STEP, STEP, -STEP, 2.5e-3], [STEP, STEP, STEP, STEP, STEP]]
    trims, flags = bench.logic_trims(tmp_path, offsets, steps, 0.0)
    trips = np.array(offsets) + trims * np.array(steps)
    assert flags.tolist() == [[0] * 5, [1, 0, 0, 0, 0]]
    assert trims[1, 0] == 0
    assert np.abs(trips[flags == 0]).max() <= STEP
    assert trims[0, 0] in (-3, -4) and trims[0, 1] in (6, 7) and trims[0, 3] in (1, 2)


def test_logic_bench_stops_on_a_garbled_draw_file(tmp_path):
    compiled = tmp_path / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(bench.LOGIC_BENCH), str(bench.LOGIC)],
                   check=True, capture_output=True)
    done = subprocess.run(["vvp", "-n", str(compiled), f"+draws={CASES / 'offset_draws_garbled.txt'}"],
                          capture_output=True, text=True)
    assert done.returncode != 0 or "FATAL" in done.stdout + done.stderr
    assert "lacks sampler" in done.stdout + done.stderr
    with pytest.raises(OffsetError):
        bench.read_cal_output(done.stdout, 2)


# FIGURES

def results(residual):
    residual = np.array(residual)
    return np.zeros_like(residual), np.full_like(residual, STEP), residual, np.zeros(residual.shape, dtype=int)


@pytest.mark.parametrize("first, second", [(0.004, -0.007), (-0.007, 0.004)])
def test_the_worst_residual_is_the_largest_magnitude_in_either_order(first, second):
    residual = [[0.001, 0.0, first, 0.0, 0.0], [0.0, 0.0, 0.0, second, 0.002]]
    figures = bench.summary(*results(residual))
    assert figures["residual_mv"] == pytest.approx(7.0)
    assert figures["residual_signed_mv"] == pytest.approx(-7.0)
    assert (figures["residual_worst_draw"], figures["residual_worst_sampler"]) == \
        ((0, 2) if first < 0 else (1, 3))
    assert figures["residual_data_mv"] == pytest.approx(7.0)
    assert figures["residual_monitor_mv"] == pytest.approx(2.0)
    assert figures["samplers"] == 10


def test_offset_statistics_and_flags_have_known_values():
    offsets = np.array([[0.002, 0.004, 0.006, 0.008, 0.010], [-0.002, -0.004, -0.006, -0.008, -0.010]])
    flags = np.zeros((2, 5), dtype=int)
    flags[1, 4] = 1
    figures = bench.summary(offsets, np.full((2, 5), STEP), np.zeros((2, 5)), flags)
    assert figures["offset_mean_mv"] == pytest.approx(0.0)
    assert figures["offset_sigma_mv"] == pytest.approx(np.std(offsets * 1e3, ddof=1))
    assert figures["offset_worst_mv"] == pytest.approx(10.0)
    assert figures["trim_step_mean_mv"] == pytest.approx(2.9)
    assert figures["unbracketed"] == 1


def test_summary_refuses_missing_or_unequal_results():
    offsets, steps, residual, flags = results([[0.0] * 5])
    with pytest.raises(OffsetError):
        bench.summary(offsets, steps, np.zeros((2, 5)), flags)
    with pytest.raises(OffsetError):
        bench.summary(offsets, steps, np.full((1, 5), np.nan), flags)
    with pytest.raises(OffsetError):
        bench.summary(np.zeros((0, 5)), np.zeros((0, 5)), np.zeros((0, 5)), np.zeros((0, 5)))


def test_step_codes_aim_at_zero_trip_and_keep_clear_of_code_zero():
    codes = bench.step_codes([0.030, -0.030, 0.006, -0.001, 0.0, 0.2, -0.2])
    assert codes.tolist() == [-15, 8, -4, 4, 4, -32, 31]
    assert bench.expected_trip(0.030, -15) == pytest.approx(0.0)
    assert bench.expected_trip(-0.030, 8) == pytest.approx(0.002)


def test_step_codes_aim_at_a_target_trip():
    # 22 mV up is 6 codes of 4 mV, 10 mV up is kept at STEP_CODE, and 28 mV down is 14 codes of 2 mV
    codes = bench.step_codes([-0.010, 0.002, 0.040], target=0.012)
    assert codes.tolist() == [6, 4, -14]
    assert bench.step_codes([-0.010], target=-0.012).tolist() == [-4]


@pytest.mark.parametrize("order", [1, -1])
def test_preset_figures_take_the_worst_in_either_order(order):
    trips = np.array([[0.001, 0.002], [-0.003, 0.004], [0.0, 0.0]])[:, ::order]
    figures = bench.preset_figures(trips)
    assert figures["residual_either_preset_mv"] == pytest.approx(4.0)
    assert figures["preset_difference_mv"] == pytest.approx(7.0)


def test_preset_figures_refuse_a_missing_preset():
    with pytest.raises(OffsetError):
        bench.preset_figures(np.zeros((3, 1)))
    with pytest.raises(OffsetError):
        bench.preset_figures(np.array([[0.0, np.nan]]))


def fake_ngspice(calls, hysteresis=0.0):
    """Stands in for lane.run: each slice trips at its first device's drawn value, moved by hysteresis up after
    the first preset and down after the second, and clamped to its search."""
    def run(folder, name, text, expected):
        calls.append(name)
        span = 0.064 if name.split("_")[-2] == "wide" else None
        presets = text.count("alter vpreset dc")
        lines = []
        for k in range(text.count("\nxs")):
            trip = float(text.split(f"alter @n.xs{k}.n1[delvtrand] = ")[1].split()[0])
            for number in range(presets):
                low = float(re.findall(rf"set lo{k} = ([-+.e0-9]+)\n", text)[number])
                high = float(re.findall(rf"set hi{k} = ([-+.e0-9]+)\n", text)[number])
                # the trip point moves up after the positive preset and down after the negative one
                moved = trip + hysteresis * (1 if number == 0 else -1)
                inside = min(max(moved, low + 1e-6), high - 1e-6) if span is None else moved
                lines.append(f"trip{k}_{number} = {inside:.6e}")
        return "\n".join(lines)
    return run


def test_search_batches_the_slices_and_repeats_only_the_clipped_ones_wide(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nokit/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/nokit/cells.spice")
    calls = []
    monkeypatch.setattr(bench.lane, "run", fake_ngspice(calls))
    values = [0.001, -0.002, 0.030, 0.0, 0.004, -0.003, -0.025, 0.002]
    slots = [(bench.Sampler(0, 0, "sampler_slice", ["n1"], np.array([value])), 0, 0.0) for value in values]
    searcher = bench.Searcher(Path("/nokit"), 0.7, 0.5)
    found = searcher.search("residuals", slots, [0.04, -0.04], 0.008, 5)
    assert found.shape == (8, 2)
    assert found[:, 0] == pytest.approx(values, abs=1e-5)
    assert calls == ["residuals_00", "residuals_01", "residuals_wide_00"]
    assert searcher.runs == 3


def test_a_trip_point_beyond_the_wide_search_fails(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nokit/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/nokit/cells.spice")
    monkeypatch.setattr(bench.lane, "run", fake_ngspice([]))
    slots = [(bench.Sampler(0, 1, "sampler_slice", ["n1"], np.array([value])), 0, 0.0) for value in (0.0, 0.09)]
    with pytest.raises(OffsetError, match="alder sa1"):
        bench.Searcher(Path("/nokit"), 0.7, 0.5).search("offsets", slots, [0.04], 0.032, 6)


def test_residual_search_leans_towards_each_preset_and_falls_back_to_the_full_search(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/nokit/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/nokit/cells.spice")
    calls = []
    monkeypatch.setattr(bench.lane, "run", fake_ngspice(calls, hysteresis=0.003))
    # 3 mV of hysteresis each way sits inside the narrow searches; the fourth slot is 4 mV off its centre
    values = [0.0, 0.001, -0.0015, 0.004]
    drawn = [bench.Sampler(0, 0, "sampler_slice", ["n1"], np.array([value])) for value in values]
    searcher = bench.Searcher(Path("/nokit"), 0.7, 0.5)
    found = bench.residuals(searcher, drawn, [3, -2, 0, 1], [0.0] * 4)
    assert calls == ["residuals_00", "residuals_full_00"]
    assert found[:, 0] == pytest.approx(np.array(values) + 0.003, abs=1e-5)
    assert found[:, 1] == pytest.approx(np.array(values) - 0.003, abs=1e-5)


def test_narrow_search_keeps_the_full_grid():
    # the narrow window's cell edges are the full window's
    full = np.linspace(-bench.RESIDUAL_SPAN, bench.RESIDUAL_SPAN, 2 ** bench.RESIDUAL_STEPS + 1)
    for shift in (bench.NARROW_SHIFT, -bench.NARROW_SHIFT):
        narrow = shift + np.linspace(-bench.NARROW_SPAN, bench.NARROW_SPAN, 2 ** bench.NARROW_STEPS + 1)
        assert all(np.isclose(full, edge, atol=1e-12).any() for edge in narrow)


def test_monitor_centre_sits_on_the_wide_grid_and_uses_the_monitor_steps():
    assert bench.monitor_centre(0.0245, -12) == pytest.approx(-0.0285)
    assert bench.monitor_centre(-0.0205, 5) == pytest.approx(0.0105)
    for offset, code in [(0.0031, 7), (-0.0117, -9), (0.0, 4)]:
        cells = bench.monitor_centre(offset, code) / 0.0005
        assert cells == pytest.approx(round(cells), abs=1e-9)


def test_monitor_steps_are_searched_in_their_own_decks(monkeypatch):
    calls = []

    def search(self, name, slots, presets, span, steps):
        calls.append((name, [(sampler.index, code, centre) for sampler, code, centre in slots], span, steps))
        return np.array([[centre, centre] if len(presets) == 2 else [0.01 * (sampler.index + 1)]
                         for sampler, _, centre in slots])

    monkeypatch.setattr(bench.Searcher, "search", search)
    drawn = [bench.Sampler(0, index, "monitor_slice" if index == 4 else "sampler_slice", [], np.zeros(0))
             for index in range(5)]
    offsets, steps = bench.characterise_samplers(bench.Searcher(Path("/nokit"), 0.7, 0.5), drawn)
    assert [call[0] for call in calls] == ["offsets", "steps", "steps_monitor"]
    assert [index for index, _, _ in calls[1][1]] == [0, 1, 2, 3]
    assert calls[1][2:] == (bench.STEP_SPAN, bench.STEP_STEPS)
    assert calls[2][1] == [(4, -25, pytest.approx(0.05 - 25 * 0.0044))]
    assert calls[2][2:] == (bench.MONITOR_STEP_SPAN, bench.MONITOR_STEP_STEPS)
    assert offsets == pytest.approx([0.01, 0.02, 0.03, 0.04, 0.05])
    assert steps[:4] == pytest.approx([bench.STEP_DOWN] * 4)
    assert steps[4] == pytest.approx(0.0044)


def test_a_monitor_built_as_a_data_slice_keeps_the_data_steps(monkeypatch):
    names = []

    def search(self, name, slots, presets, span, steps):
        names.append(name)
        return np.array([[centre] * len(presets) if len(presets) == 2 else [0.01] for _, _, centre in slots])

    monkeypatch.setattr(bench.Searcher, "search", search)
    drawn = [bench.Sampler(0, index, "sampler_slice", [], np.zeros(0)) for index in range(5)]
    _, steps = bench.characterise_samplers(bench.Searcher(Path("/nokit"), 0.7, 0.5), drawn)
    assert names == ["offsets", "steps"]
    assert steps == pytest.approx([bench.STEP_DOWN] * 5)
