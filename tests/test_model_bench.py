import numpy as np
import pytest

from metra import lane, model_bench


def test_seed_replaces_the_lane_draw(monkeypatch, capsys):
    monkeypatch.setattr(lane, "LANE_MISMATCH_SEED", lane.LANE_MISMATCH_SEED)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stopped:
        model_bench.main(["lane", "--seed", "7202"])
    assert stopped.value.code == 1
    assert lane.LANE_MISMATCH_SEED == 7202
    assert "mismatch_seed = 7202" in capsys.readouterr().out


@pytest.mark.parametrize("seed", ["0", "-3", "two"])
def test_bad_seed_is_refused(monkeypatch, seed):
    monkeypatch.setattr(lane, "LANE_MISMATCH_SEED", lane.LANE_MISMATCH_SEED)
    kept = lane.LANE_MISMATCH_SEED
    with pytest.raises(SystemExit) as stopped:
        model_bench.main(["lane", "--seed", seed])
    assert stopped.value.code == 2
    assert lane.LANE_MISMATCH_SEED == kept


def test_threshold_entry_takes_the_pairs_and_the_lane_draw():
    transfer = {"pairs": [(0, -0.36), (128, 0.0), (255, 0.35)], "offset_mv": 9.0}
    entry = model_bench.threshold_entry(transfer, {"offset_v": 0.003, "trim_step_v": 0.005})
    assert list(entry["codes"]) == [0, 128, 255]
    assert list(entry["volts"]) == [-0.36, 0.0, 0.35]
    assert entry["offset_v"] == 0.003 and entry["trim_step_v"] == 0.005


@pytest.mark.parametrize("transfer, drawn", [
    ({}, {"offset_v": 0.0, "trim_step_v": 0.005}),
    ({"pairs": [(128, 0.0), (0, -0.36)]}, {"offset_v": 0.0, "trim_step_v": 0.005}),
    ({"pairs": [(0, float("nan")), (255, 0.35)]}, {"offset_v": 0.0, "trim_step_v": 0.005}),
    ({"pairs": [(0, -0.36), (255, 0.35)]}, {"offset_v": 0.0}),
])
def test_threshold_entry_refuses_a_missing_or_garbled_transfer(transfer, drawn):
    with pytest.raises(model_bench.model.ModelError):
        model_bench.threshold_entry(transfer, drawn)


class Taken(Exception):
    pass


def entries_taken(monkeypatch):
    """params.entries replaced by one that keeps its capture argument and stops."""
    kept = {}

    def entries(*arguments, capture=None, **options):
        kept["capture"] = capture
        raise Taken

    monkeypatch.setenv("SIGNOFF_CORNER", "typical")
    monkeypatch.setattr(model_bench.params, "entries", entries)
    return kept


def test_write_params_passes_the_lane_capture_through(monkeypatch, tmp_path):
    kept = entries_taken(monkeypatch)
    capture = {"monitor_latency_s": 356e-12, "capture_s": [59e-12, 384e-12]}
    with pytest.raises(Taken):
        model_bench.write_params(tmp_path, 0.7, None, None, agc_sense=False, capture=capture)
    assert kept["capture"] is capture


def test_write_params_with_monitor_converts_the_capture_figures(monkeypatch, tmp_path):
    kept = entries_taken(monkeypatch)
    figures = {"monitor_latency_ps": 356.0, "capture_rise_ps": 59.0, "capture_fall_ps": 384.0}
    monkeypatch.setattr(model_bench, "measured", lambda module, function, *rest: dict(figures)
                        if function == "capture_figures" else None)
    with pytest.raises(Taken):
        model_bench.write_params(tmp_path, 0.7, None, None, monitor=True, agc_sense=False)
    assert kept["capture"]["monitor_latency_s"] == pytest.approx(356e-12)
    assert kept["capture"]["capture_s"] == pytest.approx([59e-12, 384e-12])
    del figures["capture_fall_ps"]
    with pytest.raises(model_bench.monitor_capture.CaptureError):
        model_bench.write_params(tmp_path, 0.7, None, None, monitor=True, agc_sense=False)


# ERROR RATE ON THE SAMPLERS' SCALE

def blocks_with_noise(whole=30e-3, arm=(40e-3, 10e-3, 20e-3, 5e-3)):
    from test_params import small_blocks
    blocks = small_blocks()
    blocks.noise_output_whole_rms = whole
    blocks.strongarm_noise_rms = np.array(arm)
    return blocks


def test_sampler_noise_adds_the_worst_strongarm_in_power_through_the_dc_gain():
    blocks = blocks_with_noise()
    fitted = model_bench.fit(blocks)
    assert model_bench.sampler_noise(blocks, fitted) == pytest.approx(50e-3 / fitted.dc_gain(), rel=1e-9)


@pytest.mark.parametrize("arm", [(40e-3, 10e-3, 20e-3), (40e-3, 10e-3, float("nan"), 5e-3), (0.0,) * 4])
def test_sampler_noise_without_every_strongarm_fails(arm):
    blocks = blocks_with_noise(arm=arm)
    with pytest.raises(model_bench.model.ModelError, match="StrongARM"):
        model_bench.sampler_noise(blocks, model_bench.fit(blocks))


def test_model_figures_read_the_row_on_the_samplers_noise_and_keep_the_brick_wall_for_sensitivity():
    blocks = blocks_with_noise(whole=12e-3, arm=(9e-3, 1e-3, 1e-3, 1e-3))
    fitted = model_bench.fit(blocks)
    figures, _ = model_bench.model_figures(blocks, fitted)
    assert figures["noise_consistent_uarms"] == pytest.approx(15e-3 / fitted.dc_gain() * 1e6, rel=1e-9)
    assert figures["strongarm_noise_mvrms"] == pytest.approx(9.0)
    eye = fitted.prbs_eye(model_bench.AMPLITUDE)
    reach = fitted.samples_per_ui
    phases = np.arange(int(round(eye["centre"])) - reach, int(round(eye["centre"])) + reach + 1)
    consistent = model_bench.with_noise(fitted, 15e-3 / fitted.dc_gain())
    assert figures["ber_log10_100uapp"] == pytest.approx(consistent.worst_rate(model_bench.AMPLITUDE, phases)[0])
    assert figures["ber_log10_100uapp_input_referred"] == pytest.approx(
        fitted.worst_rate(model_bench.AMPLITUDE, phases)[0])
    assert figures["sensitivity_uapp"] == pytest.approx(fitted.sensitivity(phases)[0] * 1e6)
    # More noise, a worse rate: the row's figure is not the brick-wall one
    assert figures["ber_log10_100uapp"] != pytest.approx(figures["ber_log10_100uapp_input_referred"], abs=0.1)
    assert figures["ber_log10_100uapp"] > figures["ber_log10_100uapp_sampler_noise"]


def test_trim_residual_takes_the_larger_distance_after_either_preset():
    trips = np.array([[0.003, -0.002], [-0.0121, 0.001], [0.0005, 0.0045], [0.0, 0.0]])
    figures = model_bench.trim_residual_figures(trips, 0.0)
    assert figures["sampler0_trip_after_one_mv"] == pytest.approx(3.0)
    assert figures["sampler0_trip_after_zero_mv"] == pytest.approx(-2.0)
    assert figures["sampler0_trim_distance_mv"] == pytest.approx(3.0)
    assert figures["sampler1_trim_distance_mv"] == pytest.approx(12.1)
    assert figures["sampler2_trim_distance_mv"] == pytest.approx(4.5)
    assert figures["trim_residual_mv"] == pytest.approx(12.1)
    assert model_bench.trim_residual_figures(-trips, 0.0)["trim_residual_mv"] == pytest.approx(12.1)


def test_trim_residual_from_the_rest_level_keeps_its_sign():
    trips = np.array([[0.013, 0.011], [0.0115, 0.0105], [0.0105, 0.010], [0.0125, 0.0115]])
    figures = model_bench.trim_residual_figures(trips, 0.0129)
    assert figures["trim_residual_mv"] == pytest.approx(13.0)
    assert figures["sampler2_trim_distance_rest_mv"] == pytest.approx(2.9)
    assert figures["trim_residual_rest_mv"] == pytest.approx(2.9)
    assert figures["sampler_rest_mv"] == pytest.approx(12.9)
    assert model_bench.trim_residual_figures(trips, -0.0129)["trim_residual_rest_mv"] == pytest.approx(25.9)


@pytest.mark.parametrize("trips", [np.zeros((4, 1)), np.zeros((3, 2)), np.array([[0.0, np.nan]] * 4)])
def test_trim_residual_refuses_a_missing_or_garbled_search(trips):
    with pytest.raises(model_bench.model.ModelError):
        model_bench.trim_residual_figures(trips, 0.0)
    with pytest.raises(model_bench.model.ModelError):
        model_bench.trim_residual_figures(np.zeros((4, 2)), float("nan"))


def test_trim_residual_searches_about_the_trip_the_model_expects(monkeypatch):
    from types import SimpleNamespace

    from metra import characterise, offset_bench

    taken = {}

    def residuals(searcher, drawn, trims, expected):
        taken.update(trims=list(trims), expected=list(expected), common_mode=searcher.common_mode,
                     samplers=[sampler.index for sampler in drawn])
        return np.array([[0.001, -0.001]] * 4)

    monkeypatch.setattr(characterise, "slice_devices", lambda: ["xarm.n1"])
    monkeypatch.setattr(offset_bench, "residuals", residuals)
    blocks = SimpleNamespace(offsets=np.array([0.010, -0.008, 0.0, 0.004]),
                             trim_steps=np.array([0.002, 0.004, 0.003, 0.002]),
                             sampler_draws={k: [0.0] for k in range(4)}, common_mode=0.45)
    fitted = SimpleNamespace(limiter=lambda current: np.full(len(current), 0.003))
    codes = {"t0": -5, "t1": 2, "t2": 0, "t3": -2}
    figures = model_bench.trim_residuals("/nokit", 0.7, blocks, fitted, codes)
    assert taken["trims"] == [-5, 2, 0, -2]
    assert taken["expected"] == pytest.approx([0.0, 0.0, 0.0, 0.0])
    assert taken["common_mode"] == 0.45 and taken["samplers"] == [0, 1, 2, 3]
    assert figures["trim_residual_mv"] == pytest.approx(1.0)
    assert figures["trim_residual_rest_mv"] == pytest.approx(4.0)
