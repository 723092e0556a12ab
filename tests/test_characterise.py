from pathlib import Path

import numpy as np
import pytest

from metra import characterise, lane
from metra.characterise import CharacteriseError
from metra.lane import EDGE, PERIOD, UI

CASES = Path(__file__).parent / "cases"


# LOG PARSING

def test_figures_reads_values_and_drawn_offsets():
    text = (CASES / "characterise_log.txt").read_text()
    values = characterise.figures(text, ["noise_input_rms_a", "zt_agc0_dbohm", "@n.xlane.xsa0.xarm.n2[delvtrand]"])
    assert values["noise_input_rms_a"] == pytest.approx(5.91e-6)
    assert values["zt_agc0_dbohm"] == pytest.approx(50.7822)
    assert values["@n.xlane.xsa0.xarm.n2[delvtrand]"] == pytest.approx(2.8694432172e-3)


def test_figures_with_an_empty_or_missing_value_fail():
    text = (CASES / "characterise_log.txt").read_text()
    with pytest.raises(CharacteriseError, match="zt_agc1_dbohm"):
        characterise.figures(text, ["zt_agc1_dbohm"])
    with pytest.raises(CharacteriseError, match="zt_agc3_dbohm"):
        characterise.figures(text, ["zt_agc0_dbohm", "zt_agc3_dbohm"])


def test_operating_point_method_is_read_from_the_log():
    solved = lane.operating_point_method((CASES / "characterise_log.txt").read_text())
    assert solved == {"method": 1, "singular_warnings": 1}


def test_small_signal_deck_starts_from_its_nodesets(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    files = {"response": "response.data", "noise": "noise.data"}
    seeds = [".nodeset v(xlane.sp)=3.5e-01", ".nodeset v(xlane.sn)=3.4e-01"]
    text = characterise.small_signal_deck(["@n.x[delvtrand]"], "@n.y[delvtrand]", files, seeds)
    lines = text.split("\n")
    assert lines.index(seeds[0]) > lines.index(next(line for line in lines if line.startswith("xlane ")))
    assert lines.index(seeds[1]) < lines.index(".control")
    assert "Ipd pd 0 dc 5.039370e-05 AC 1" in lines
    assert "Vck0 cks0 0 0" in lines and not any(line.startswith("Bck") for line in lines)
    assert not any(line.startswith(".nodeset") for line in characterise.small_signal_deck(
        ["@n.x[delvtrand]"], "@n.y[delvtrand]", files).split("\n"))


# NETLIST WALK

def test_device_paths_walk_every_level():
    cells = characterise.subcircuits((CASES / "slice_netlist.spice").read_text())
    paths = characterise.device_paths(cells, "slice")
    assert paths == ["xfront.n1", "xfront.n2", "xfront.ntail", "xhold.npa", "xhold.npb"]
    assert characterise.delvt_name(paths[2], "xlane.xsa1") == "@n.xlane.xsa1.xfront.ntail[delvtrand]"


def test_device_paths_of_a_missing_cell_fail():
    cells = characterise.subcircuits((CASES / "slice_netlist.spice").read_text())
    with pytest.raises(CharacteriseError, match="no subcircuit"):
        characterise.device_paths(cells, "strongarm")


def test_front_level_keeps_the_front_and_drops_the_back():
    text = characterise.front_level()
    cells = characterise.subcircuits(text)["metra_lane_front"]["instances"]
    kept = {cell for _, cell in cells}
    assert kept and not kept & characterise.BACK_CELLS
    assert "metra_fe" in kept and "dcoc" in kept


def test_front_level_refuses_a_front_instance_after_the_back(tmp_path, monkeypatch):
    level = tmp_path / "metra_lane.sp"
    level.write_text(".subckt metra_lane iin sp sn ck0 vdd vss\nxcb0 ck0 ckb0 vdd vss clk_buf\n"
                     "xfe iin sp sn vdd vss metra_fe\n.ends metra_lane\n")
    monkeypatch.setattr(lane, "LANE_LEVEL", level)
    with pytest.raises(CharacteriseError, match="different mismatch"):
        characterise.front_level()


# PULSE RESPONSE FROM THE FREQUENCY RESPONSE

def double_pole_response(frequency, gain, tau, delay):
    return gain / (1 + 2j * np.pi * frequency * tau) ** 2 * np.exp(-2j * np.pi * frequency * delay)


def test_pulse_response_of_a_double_pole_matches_its_convolution():
    gain, tau, delay = 3000.0, 0.25 * UI, 2 * UI
    frequency = characterise.FREQUENCY_STEP * np.arange(1, characterise.FREQUENCIES + 1)
    pulse, step = characterise.pulse_response(frequency, double_pole_response(frequency, gain, tau, delay))

    # The trapezoid input through gain t/tau^2 exp(-t/tau), integrated on a fine grid
    fine = UI / 200
    time = np.arange(-UI, 12 * UI, fine)
    current = np.clip(np.minimum((time + EDGE / 2) / EDGE, (UI + EDGE / 2 - time) / EDGE), 0, 1)
    after = np.arange(0, 12 * UI, fine)
    impulse = gain * after / tau ** 2 * np.exp(-after / tau) * fine
    expected = np.convolve(current, impulse)[:time.size]
    sampled = np.interp(step * np.arange(pulse.size) - delay, time, expected, left=0.0)
    window = slice(0, 10 * characterise.SAMPLES_PER_UI)
    assert np.max(np.abs(pulse[window] - sampled[window])) < 0.02 * gain
    assert np.sum(pulse) * step == pytest.approx(gain * UI, rel=0.01)
    assert np.argmax(pulse) == np.argmax(sampled)


def test_pulse_response_needs_its_grid_and_a_rolled_off_response():
    frequency = characterise.FREQUENCY_STEP * np.arange(1, characterise.FREQUENCIES + 1)
    response = double_pole_response(frequency, 3000.0, 0.25 * UI, 0.0)
    with pytest.raises(CharacteriseError, match="grid"):
        characterise.pulse_response(frequency * 1.5, response)
    with pytest.raises(CharacteriseError, match="still"):
        characterise.pulse_response(frequency, np.full(frequency.size, 3000.0 + 0j))


# DC SWEEP

def test_sweep_reads_the_differential_output():
    current, output = characterise.sweep(CASES / "sweep.data")
    assert current == pytest.approx([-100e-6, -50e-6, 0, 50e-6, 100e-6])
    assert output == pytest.approx([-0.3, -0.2, 0.0, 0.2, 0.3])


def test_garbled_or_missing_sweep_fails(tmp_path):
    with pytest.raises(Exception, match="columns"):
        characterise.sweep(CASES / "sweep_garbled.data")
    with pytest.raises(Exception, match="no such file"):
        characterise.sweep(tmp_path / "sweep.data")


# CODES

def test_agc_codes_and_monitor_searches():
    assert characterise.agc_levels(7, 0.7) == [0.7, 0.7, 0.7, 0]
    assert (0, 0.04) in characterise.searches() and (0, -0.04) in characterise.searches()


# MONITOR DELAY

def test_delay_table_reads_each_settings_second_period():
    settings = [(0, code) for code in range(characterise.DELAY_CODES)]
    settings += [(select, code) for select in (1, 2, 3) for code in (0, characterise.DELAY_CODES - 1)]
    step = 0.25e-12
    span = characterise.SETTING_PERIODS * PERIOD
    time = np.arange(0, (len(settings) + 0.5) * span, step)
    reference = np.where((time % PERIOD) < PERIOD / 2, 0.7, 0.0)
    delayed = np.zeros_like(time)
    expected = {}
    for index, (select, code) in enumerate(settings):
        delay = 30e-12 + select * UI + code * 1.0e-12
        expected[(select, code)] = delay
        for period in range(characterise.SETTING_PERIODS):
            edge = index * span + period * PERIOD + delay
            delayed[(time >= edge) & (time < edge + PERIOD / 2)] = 0.7
    # The first reference edge is at 0, so each setting's measured edge is the one a period in. The
    # longest delays pass a period, so the table must unwrap them.
    assert expected[(0, characterise.DELAY_CODES - 1)] > PERIOD
    table = characterise.delay_table(time, reference, delayed, settings, 0.7)
    assert table[0] == pytest.approx([expected[(0, code)] for code in range(characterise.DELAY_CODES)],
                                     abs=2 * step)
    assert table[2, 0] == pytest.approx(expected[(2, 0)], abs=2 * step)


def test_delay_table_without_an_output_edge_fails():
    settings = [(0, 0), (0, 1)]
    time = np.arange(0, 5 * PERIOD, 0.5e-12)
    reference = np.where((time % PERIOD) < PERIOD / 2, 0.7, 0.0)
    with pytest.raises(CharacteriseError, match="no edge"):
        characterise.delay_table(time, reference, np.zeros_like(time), settings, 0.7)


def test_monitor_level_absent_or_its_cells_missing_are_told_apart(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "slice_netlist.spice"))
    monkeypatch.setattr(characterise, "MONITOR_LEVEL", tmp_path / "monitor_clock.sp")
    assert characterise.monitor_cells() is None
    (tmp_path / "monitor_clock.sp").write_text(
        ".subckt monitor_clock ck0 ck90 ck180 ck270 mph0 mph1 mdly0 mdly1 mdly2 mdly3 mdly4 mdly5 mdly6 ckd vdd vss\n"
        "xmux ck0 ck90 ck180 ck270 mph0 mph1 sel vdd vss phase_mux\nxd sel mdly0 ckd vdd vss latch\n.ends\n")
    assert characterise.monitor_cells() == ["phase_mux"]


def test_delay_deck_steps_every_code_after_each_settings_first_edge(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text, settings = characterise.delay_deck(0.7, tmp_path / "delay.data")
    assert len(settings) == characterise.DELAY_CODES + 6 and settings[5] == (0, 5)
    call = next(line for line in text.split("\n") if line.startswith("xmon ")).split()
    assert call[1:5] == ["ckb0", "ckb90", "ckb180", "ckb270"] and call[-1] == "monitor_clock"
    assert call[5:-1] == characterise.MONITOR_PORTS[4:]
    # mdly0 toggles at every setting, one UI after the setting's first clock edge
    source = next(line for line in text.split("\n") if line.startswith("Vmdly0 "))
    times = [float(word) for word in source[source.index("(") + 1:-1].split()[0::2]]
    assert times[1] == pytest.approx(characterise.SETTING_PERIODS * PERIOD + UI - EDGE / 2)


# NOISE BAND

def test_band_rms_of_white_noise_and_a_single_pole():
    frequency = np.logspace(6, 11, 101)
    assert characterise.band_rms(frequency, np.full(frequency.size, 2e-12), 19e9) == pytest.approx(
        2e-12 * np.sqrt(19e9 - 1e6), rel=1e-6)
    corner = 1e9
    density = 1e-12 / np.sqrt(1 + (frequency / corner) ** 2)
    # Whole band of a single pole: density * sqrt(pi/2 * corner)
    assert characterise.band_rms(frequency, density, 1e11) == pytest.approx(1e-12 * np.sqrt(np.pi / 2 * corner),
                                                                            rel=0.02)


def test_band_rms_past_the_spectrum_fails():
    frequency = np.logspace(6, 10, 41)
    with pytest.raises(CharacteriseError, match="not to"):
        characterise.band_rms(frequency, np.ones(frequency.size), 19e9)


# STRONGARM NOISE

def test_window_rms_of_white_noise_is_a_noise_bandwidth_of_half_over_t():
    frequency = np.logspace(6, 12, 121)
    window = 15e-12
    rms = characterise.window_rms(frequency, np.full(frequency.size, 6e-9), window)
    assert rms == pytest.approx(6e-9 / np.sqrt(2 * window), rel=2e-3)


def test_window_rms_of_a_single_pole_matches_its_autocorrelation():
    # One-sided S / (1 + (f/fc)^2), averaged over T: S / 2T (1 - (1 - exp(-aT)) / aT) with a = 2 pi fc
    frequency = np.logspace(6, 12, 121)
    corner, window = 10e9, 15e-12
    density = 6e-9 / np.sqrt(1 + (frequency / corner) ** 2)
    a = 2 * np.pi * corner * window
    expected = 6e-9 * np.sqrt((1 - (1 - np.exp(-a)) / a) / (2 * window))
    assert characterise.window_rms(frequency, density, window) == pytest.approx(expected, rel=5e-3)


@pytest.mark.parametrize("frequency, density, window", [
    (np.logspace(6, 12, 121), np.full(121, 6e-9), 0.0),
    (np.logspace(6, 10, 81), np.full(81, 6e-9), 15e-12),
    (np.logspace(6, 12, 121), np.r_[np.full(120, 6e-9), np.nan], 15e-12),
    (np.logspace(6, 12, 121), np.r_[np.full(120, 6e-9), 0.0], 15e-12),
    (np.logspace(12, 6, 121), np.full(121, 6e-9), 15e-12),
    (np.logspace(6, 12, 121), np.full(100, 6e-9), 15e-12),
])
def test_window_rms_refuses_a_garbled_spectrum_or_window(frequency, density, window):
    with pytest.raises((CharacteriseError, characterise.measure.MeasureError)):
        characterise.window_rms(frequency, density, window)


def arm_waveforms(start, width, vdd=0.7):
    time = np.arange(0, 300e-12, 0.5e-12)
    clock = np.clip((time - start) / 10e-12 + 0.5, 0, 1) * vdd
    # Outputs held at vdd, then falling at 35 and 42 mV/ps: the common mode is 70 mV down at start + width
    fall = np.clip(time - (start + width - 0.07 / 38.5e9), 0, None) * 35e9
    outp = np.clip(vdd - fall, 0, vdd)
    outn = np.clip(vdd - fall * 1.2, 0, vdd)
    return time, clock, outp, outn


def test_integration_window_runs_from_the_clock_edge_to_the_outputs_fall():
    time, clock, outp, outn = arm_waveforms(110e-12, 9e-12)
    assert characterise.integration_window(time, clock, outp, outn, 0.7, 50e-12) == pytest.approx(9e-12, abs=0.05e-12)


def test_integration_window_ignores_a_start_up_glitch_and_fails_without_a_fall():
    time, clock, outp, outn = arm_waveforms(110e-12, 9e-12)
    clock[(time > 2e-12) & (time < 6e-12)] = 0.7
    assert characterise.integration_window(time, clock, outp, outn, 0.7, 50e-12) < 10e-12
    with pytest.raises(CharacteriseError, match="do not fall"):
        characterise.integration_window(time, clock, np.full(time.size, 0.7), outn * 0 + 0.7, 0.7, 50e-12)
    with pytest.raises(CharacteriseError, match="does not rise"):
        characterise.integration_window(time, clock * 0, outp, outn, 0.7, 50e-12)


def test_arm_devices_keep_the_strongarm_and_its_draws():
    paths = ["xarm.n1", "xtrim.n4", "xarm.n2", "xlatch.n1"]
    assert characterise.arm_devices(paths, [1.0, 2.0, 3.0, 4.0]) == [("n1", 1.0), ("n2", 3.0)]
    with pytest.raises(CharacteriseError):
        characterise.arm_devices(paths, [1.0, 2.0])
    with pytest.raises(CharacteriseError):
        characterise.arm_devices(["xlatch.n1"], [1.0])


def test_arm_noise_deck_holds_the_nodes_and_senses_without_noise(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    paths = ["xarm.n2", "xtrim.n1"]
    draws = {k: [0.001 * (k + 1), 0.5] for k in range(characterise.SAMPLERS)}
    files = [f"arm_noise_{k}.data" for k in range(characterise.SAMPLERS)]
    lines = characterise.arm_noise_deck(0.49, paths, draws, files).split("\n")
    assert "Vclk clk 0 {vdd}" in lines
    assert "Vmidp2 midp2 vdd 0" in lines and "Voutn2 outn2 vdd 0" in lines
    assert "Hsp2 senp2 0 Vmidp2 1000" in lines
    assert "alter @n.xarm3.n2[delvtrand] = 4.000000e-03" in lines
    assert not any("xtrim" in line for line in lines)
    # Each noise analysis makes a spectrum plot and a total plot
    assert lines.index("setplot noise5") == lines.index("noise v(senp2,senn2) Vdiff dec 20 1e+06 1e+12") + 1


# DATA SAMPLER TRIPS

def test_lane_samplers_carry_each_slice_draw():
    draws = {k: [0.001 * k, -0.002 * k] for k in range(4)}
    drawn = characterise.lane_samplers(["xarm.n1", "xarm.n2"], draws)
    assert [sampler.index for sampler in drawn] == [0, 1, 2, 3]
    assert drawn[3].devices == ["xarm.n1", "xarm.n2"]
    assert list(drawn[3].deltas) == pytest.approx([0.003, -0.006])


@pytest.mark.parametrize("draws", [{k: [0.0, 0.0] for k in range(3)},
                                   {k: [0.0] for k in range(4)},
                                   {k: [0.0, float("nan")] for k in range(4)}])
def test_lane_samplers_refuse_a_missing_or_garbled_draw(draws):
    with pytest.raises(characterise.CharacteriseError):
        characterise.lane_samplers(["xarm.n1", "xarm.n2"], draws)


def test_trim_step_is_the_secant_to_the_expected_code_through_both_presets(monkeypatch):
    from metra import offset_bench

    # Samplers at +8, -6, +1 and -20 mV, 2 mV a code down and 4 mV a code up, with 1.5 mV of memory that
    # lifts the trip after a 1 and lowers it after a 0 away from code 0.
    offsets = np.array([0.008, -0.006, 0.001, -0.020])
    calls = []

    def search(self, name, slots, presets, span, steps):
        calls.append((name, presets, [code for _, code, _ in slots]))
        rows = []
        for sampler, code, _ in slots:
            trip = offsets[sampler.index] + code * (0.004 if code > 0 else 0.002)
            memory = 0.0015 if code else 0.0
            rows.append([trip + memory * (1 if preset > 0 else -1) for preset in presets])
        return np.array(rows)

    monkeypatch.setattr(offset_bench.Searcher, "search", search)
    draws = {k: [0.0] for k in range(4)}
    found, steps = characterise.samplers("/nokit", 0.7, 0.5, ["xarm.n1"], draws)
    assert [name for name, _, _ in calls] == ["offsets", "steps"]
    assert calls[1][2] == [-4, 4, -4, 5]
    assert calls[0][1] == [characterise.PRESET]
    assert calls[1][1] == [characterise.PRESET, -characterise.PRESET]
    assert found == pytest.approx(offsets)
    assert steps == pytest.approx([0.002, 0.004, 0.002, 0.004])

    # aimed 10 mV up, every secant runs up
    calls.clear()
    _, steps = characterise.samplers("/nokit", 0.7, 0.5, ["xarm.n1"], draws, target=0.010)
    assert calls[1][2] == [4, 4, 4, 8]
    assert steps == pytest.approx([0.004] * 4)
