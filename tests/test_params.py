from pathlib import Path

import numpy as np
import pytest

from metra import params
from metra.characterise import Characterisation
from metra.delay_bench import Slot
from metra.lane import PERIOD, UI
from metra.model import WienerModel
from metra.params import ParamsError

CASES = Path(__file__).parent / "cases"
SAMPLES = 16


def small_blocks(delay_table=None):
    pulse = np.zeros(6 * SAMPLES)
    pulse[SAMPLES:2 * SAMPLES] = 3000.0
    pulse[2 * SAMPLES:3 * SAMPLES] = 600.0
    current = np.linspace(-150e-6, 150e-6, 7)
    output = 0.3 * np.tanh(current / 100e-6)
    return Characterisation(
        pulse=pulse, step=UI / SAMPLES, sweep_current=current, sweep_output=output, noise_input_rms=7e-6,
        noise_output_rms=15e-3, noise_output_whole_rms=18e-3, strongarm_noise_rms=np.full(4, 1.5e-3),
        strongarm_window=np.full(4, 8.5e-12),
        transimpedance_dbohm={0: 50.0, 1: 47.0, 3: 44.0, 7: 41.0, 15: 38.0},
        offsets=np.array([-6.5e-3, 3.9e-3, 11e-3, -4.4e-3]), trim_steps=np.array([1.1e-3, 1.0e-3, 0.9e-3, 1.2e-3]),
        delay_table=delay_table, operating_point={})


def fit(blocks):
    return WienerModel(pulse=blocks.pulse, step=blocks.step, sweep_current=blocks.sweep_current,
                       sweep_output=blocks.sweep_output, noise_rms=blocks.noise_input_rms, offsets=blocks.offsets)


def written(tmp_path, **options):
    blocks = small_blocks()
    values, design = params.entries(blocks, fit(blocks), "typical", **options)
    path = tmp_path / "params.txt"
    params.write(path, values, design, "test")
    return path, values, design


# ROUND TRIP

def test_round_trip_keeps_every_entry(tmp_path):
    path, values, _ = written(tmp_path, design_delay=True)
    back = params.read(path)
    assert list(back) == params.KEYS
    assert back["corner"] == "typical"
    for key in params.KEYS[1:]:
        assert np.allclose(back[key], np.asarray(values[key], dtype=float), rtol=1e-8, atol=0), key


def test_transimpedance_is_linear_ohms_in_code_order(tmp_path):
    path, _, _ = written(tmp_path, design_delay=True)
    assert params.read(path)["agc_zt_ohm"] == pytest.approx(10 ** (np.array([50, 47, 44, 41, 38]) / 20))


def test_design_entries_are_listed_and_carry_the_design_values(tmp_path):
    path, _, design = written(tmp_path, design_delay=True)
    header = [line for line in path.read_text().splitlines() if line.startswith("#")]
    assert any("delay_s" in line and "detector_trip_vpp" in line and "loop_settle_s" in line for line in header)
    assert "delay_s" in design
    back = params.read(path)
    assert back["delay_s"][2, 10] == pytest.approx(277e-12 + 10 * 0.8e-12)
    assert back["detector_trip_vpp"] == pytest.approx([60e-3, 84.75e-3, 119.7e-3, 169.1e-3], rel=2e-3)
    assert back["threshold_v"][0] == pytest.approx([0, -128 * 2.3e-3])
    assert back["threshold_v"][-1] == pytest.approx([255, 127 * 2.3e-3])
    assert back["loop_settle_s"] == pytest.approx(10.7e-6)


def test_loop_settling_is_the_slow_corner_figure_at_slow():
    blocks = small_blocks()
    values, _ = params.entries(blocks, fit(blocks), "slow", design_delay=True)
    assert values["loop_settle_s"] == pytest.approx(13.3e-6)


def test_measured_entries_replace_the_design_values():
    blocks = small_blocks()
    transfer = {"codes": [0, 128, 255], "volts": [-0.31, 0.001, 0.305], "offset_v": 2e-3, "trim_step_v": 1.3e-3}
    values, design = params.entries(blocks, fit(blocks), "fast", design_delay=True, threshold=transfer,
                                    trips={"trip_vpp": [0.05, 0.07, 0.1, 0.14]},
                                    capture={"monitor_latency_s": 200e-12, "capture_s": [10e-12, 320e-12]},
                                    loop_settle_s=9e-6)
    assert design == ["delay_s"]
    assert values["offset_v"][4] == 2e-3 and values["trim_step_v"][4] == 1.3e-3
    assert values["threshold_v"][1].tolist() == [128, 0.001]
    assert values["capture_s"] == [10e-12, 320e-12]


def test_the_lanes_monitor_draw_replaces_only_the_monitor_offset_and_step():
    blocks = small_blocks()
    values, design = params.entries(blocks, fit(blocks), "typical", design_delay=True,
                                    monitor_draw={"offset_v": 3.0e-3, "trim_step_v": 5.3e-3})
    assert values["offset_v"][4] == 3.0e-3 and values["trim_step_v"][4] == 5.3e-3
    assert values["offset_v"][:4] == list(blocks.offsets)
    assert "threshold_v" in design and "offset_v[4]" not in design and "trim_step_v[4]" not in design
    with pytest.raises(ParamsError, match="trim_step_v"):
        params.entries(blocks, fit(blocks), "typical", design_delay=True, monitor_draw={"offset_v": 3e-3})


def test_a_measured_dict_without_its_entry_fails():
    blocks = small_blocks()
    with pytest.raises(ParamsError, match="trip_vpp"):
        params.entries(blocks, fit(blocks), "fast", design_delay=True, trips={"levels": [1, 2, 3, 4]})


# DELAY TABLE

def slots_and_stages(delays, clock_lag=18e-12):
    """Every phase and code once, each with its source edge, a buffered edge clock_lag later and the monitor
    clock delay after that; a warm-up slot ahead of each phase is not measured."""
    slots, stages, edges = [], [], [[] for _ in range(4)]
    time = 100e-12
    for phase in range(4):
        for code in [0, *range(128)]:
            measured = len(slots) % 129 != 0
            slots.append(Slot(time, phase, code, measured))
            stages.append([time, time + 40e-12, time + clock_lag + delays[phase, code]])
            edges[phase].append(time + clock_lag)
            time += PERIOD
    return slots, stages, [np.array(edge) for edge in edges]


def test_delays_are_from_the_selected_phases_buffered_clock():
    delays = true_delays()
    slots, stages, edges = slots_and_stages(delays)
    assert params.delays_after_clock(slots, stages, edges) == pytest.approx(delays, abs=1e-18)


def test_delays_use_each_slots_own_phase():
    delays = true_delays()
    slots, stages, edges = slots_and_stages(delays)
    edges[2] = edges[2] + 5e-12
    table = params.delays_after_clock(slots, stages, edges)
    assert table[2] == pytest.approx(delays[2] - 5e-12, abs=1e-18)
    assert table[1] == pytest.approx(delays[1], abs=1e-18)


def test_a_missing_buffered_edge_fails():
    slots, stages, edges = slots_and_stages(true_delays())
    edges[3] = edges[3][:-1]
    with pytest.raises(ParamsError, match="no buffered clock edge for phase 3 code 127"):
        params.delays_after_clock(slots, stages, edges)


def test_a_missing_setting_fails():
    slots, stages, edges = slots_and_stages(true_delays())
    with pytest.raises(ParamsError, match="no delay for phase 3 code 127"):
        params.delays_after_clock(slots[:-1], stages[:-1], edges)


def true_delays():
    codes = np.arange(128)
    return np.array([(272 + select * 0.4) * 1e-12 + 0.8e-12 * codes * (1 + 0.02 * select) for select in range(4)])


def test_without_a_delay_table_the_writer_fails_unless_told():
    blocks = small_blocks()
    with pytest.raises(ParamsError, match="not characterised"):
        params.entries(blocks, fit(blocks), "typical")


# BAD FILES

def test_garbled_file_fails():
    with pytest.raises(ParamsError, match="noise_rms_a has the value"):
        params.read(CASES / "params_garbled.txt")


def test_missing_key_fails():
    with pytest.raises(ParamsError, match="'threshold_v' where trim_step_v belongs"):
        params.read(CASES / "params_missing_key.txt")


def test_wrong_count_fails(tmp_path):
    path, _, _ = written(tmp_path, design_delay=True)
    path.write_text(path.read_text().replace("agc_zt_ohm 5", "agc_zt_ohm 4"))
    with pytest.raises(ParamsError, match="agc_zt_ohm"):
        params.read(path)


def test_extra_value_fails(tmp_path):
    path, _, _ = written(tmp_path, design_delay=True)
    path.write_text(path.read_text() + "1.0\n")
    with pytest.raises(ParamsError, match="after the last entry"):
        params.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ParamsError, match="no such file"):
        params.read(tmp_path / "none.txt")


def test_fine_codes_are_filled_linearly_inside_each_segment():
    from metra import delay_bench
    codes = np.arange(params.DELAY_CODES)
    truth = np.tile(300e-12 + 0.8e-12 * codes + 2e-12 * (codes // 16), (params.PHASES, 1))
    measured = np.full_like(truth, np.nan)
    fine = (0, 5, 10, 15)
    for segment in range(8):
        for code in fine:
            measured[:, 16 * segment + code] = truth[:, 16 * segment + code]
    filled = params.fill_fine_codes(measured, fine)
    assert np.allclose(filled, truth, rtol=0, atol=1e-18)
    assert delay_bench.FINE_CODES == 16


def test_fine_codes_without_a_segment_end_fail():
    table = np.zeros((params.PHASES, params.DELAY_CODES))
    with pytest.raises(params.ParamsError, match="both ends"):
        params.fill_fine_codes(table, (0, 5, 10))
