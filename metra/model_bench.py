"""Benches model and lane: the lane's blocks characterised at the corner, the fitted model, then for lane the
transistor lane sampled at the model's eye centre."""

import argparse
import importlib
import sys
from pathlib import Path

import numpy as np

from . import (characterise, delay_bench, lane, lane_scan, lane_seed, measure, model, monitor_capture, monitor_draw,
               offset_bench, params, training)
from .lane import AMPLITUDE, UI

SEARCH_UI = 1.0  # phases searched either side of the noise-free eye's centre
# The lane's monitor delay table: these fine codes of each segment on transistors, the rest interpolated
LANE_FINE_CODES = (0, 5, 10, 15)


def fit(blocks):
    return model.WienerModel(pulse=blocks.pulse, step=blocks.step, sweep_current=blocks.sweep_current,
                             sweep_output=blocks.sweep_output, noise_rms=blocks.noise_input_rms,
                             offsets=blocks.offsets)


def save(folder, fitted):
    """The fitted model beside the run's other files, for the plots."""
    np.savez(folder / "model.npz", pulse=fitted.pulse, step=fitted.step, sweep_current=fitted.sweep_current,
             sweep_output=fitted.sweep_output, noise_rms=fitted.noise_rms, offsets=fitted.offsets,
             jitter_rms=fitted.jitter_rms)


def load(path):
    path = Path(path)
    if not path.is_file():
        raise model.ModelError(f"{path}: no such file")
    data = np.load(path)
    return model.WienerModel(pulse=data["pulse"], step=float(data["step"]), sweep_current=data["sweep_current"],
                             sweep_output=data["sweep_output"], noise_rms=float(data["noise_rms"]),
                             offsets=data["offsets"], jitter_rms=float(data["jitter_rms"]))


def with_noise(fitted, noise_rms):
    return model.WienerModel(pulse=fitted.pulse, step=fitted.step, sweep_current=fitted.sweep_current,
                             sweep_output=fitted.sweep_output, offsets=fitted.offsets, noise_rms=noise_rms,
                             jitter_rms=fitted.jitter_rms)


def sampler_noise(blocks, fitted):
    """Input-equivalent noise on the eye's own scale: the sampler input's whole-band noise and the worst
    StrongARM's own noise, added in power and referred back through the DC gain, A."""
    arm = np.atleast_1d(np.asarray(blocks.strongarm_noise_rms, dtype=float))
    if arm.size != len(blocks.offsets) or not np.all(np.isfinite(arm)) or np.any(arm <= 0):
        raise model.ModelError(f"the StrongARM noise is not measured for every data sampler: {arm}")
    whole = blocks.noise_output_whole_rms
    if not (np.isfinite(whole) and whole > 0):
        raise model.ModelError(f"the sampler input's whole-band noise must be positive, not {whole}")
    return float(np.hypot(whole, arm.max())) / fitted.dc_gain()


def model_figures(blocks, fitted):
    """The model's figures at 100 uApp, with the noise and jitter that its rates assume.

    The fitted model carries the input-referred .noise figure to NOISE_BAND, which the sensitivity row is
    defined on. The error rate is read with the noise the samplers see (sampler_noise), since the eye is
    in DC-equivalent input current and the brick wall keeps noise that the chain's roll-off removes."""
    eye = fitted.prbs_eye(AMPLITUDE)
    reach = int(round(SEARCH_UI * fitted.samples_per_ui))
    phases = np.arange(int(round(eye["centre"])) - reach, int(round(eye["centre"])) + reach + 1)
    consistent = with_noise(fitted, sampler_noise(blocks, fitted))
    without_arm = with_noise(fitted, blocks.noise_output_whole_rms / fitted.dc_gain())
    rate, best = consistent.worst_rate(AMPLITUDE, phases)
    sensitivity, reached = fitted.sensitivity(phases)
    sensitivity_consistent, reached_consistent = consistent.sensitivity(phases)
    arm = np.asarray(blocks.strongarm_noise_rms, dtype=float)
    figures = {
        "eye_height_mv": eye["height_mv"],
        "eye_width_ui": eye["width_ui"],
        # Delay from a bit's centre at the photodiode to its eye centre at the sampler input
        "eye_centre_ps": (eye["centre"] * fitted.step - UI / 2) * 1e12,
        "best_phase_ps": (best * fitted.step - UI / 2) * 1e12,
        "ber_log10_100uapp": rate,
        "ber_log10_100uapp_input_referred": fitted.worst_rate(AMPLITUDE, phases)[0],
        "ber_log10_100uapp_sampler_noise": without_arm.worst_rate(AMPLITUDE, phases)[0],
        "sensitivity_uapp": sensitivity * 1e6,
        "sensitivity_reached": int(reached),
        "sensitivity_consistent_uapp": sensitivity_consistent * 1e6,
        "sensitivity_consistent_reached": int(reached_consistent),
        "noise_input_uarms": blocks.noise_input_rms * 1e6,
        "noise_consistent_uarms": consistent.noise_rms * 1e6,
        "noise_sampler_mvrms": blocks.noise_output_rms * 1e3,
        "noise_sampler_whole_mvrms": blocks.noise_output_whole_rms * 1e3,
        "strongarm_noise_mvrms": float(arm.max()) * 1e3,
        "jitter_ps_rms": fitted.jitter_rms * 1e12,
        "dc_gain_kohm": fitted.dc_gain() / 1e3,
        "sweep_gain_kohm": float(np.interp(0, blocks.sweep_current, np.gradient(blocks.sweep_output,
                                                                                 blocks.sweep_current))) / 1e3,
        "swing_mv": (blocks.sweep_output[-1] - blocks.sweep_output[0]) / 2 * 1e3,
    }
    for k, (offset, step) in enumerate(zip(blocks.offsets, blocks.trim_steps)):
        figures[f"sampler{k}_offset_mv"] = offset * 1e3
        figures[f"sampler{k}_trim_step_mv"] = step * 1e3
    for k, (noise, window) in enumerate(zip(arm, blocks.strongarm_window)):
        figures[f"strongarm{k}_noise_mvrms"] = float(noise) * 1e3
        figures[f"strongarm{k}_window_ps"] = float(window) * 1e12
    for code, value in blocks.transimpedance_dbohm.items():
        figures[f"zt_agc{code}_dbohm"] = value
    figures["sampler_search_cpu_s"] = blocks.sampler_search_cpu_s
    figures["delay_table_characterised"] = int(blocks.delay_table is not None)
    if blocks.delay_table is not None:
        row = blocks.delay_table[0]
        steps = np.diff(row)
        figures["monitor_delay_span_ps"] = (row[-1] - row[0]) * 1e12
        figures["monitor_delay_step_ps"] = float(steps.max()) * 1e12
        figures["monitor_delay_reversals"] = int(np.count_nonzero(steps < 0))
    for name, value in blocks.operating_point.items():
        figures[f"characterise_op_{name}"] = value
    return figures, eye


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


def show_methods():
    print(lane.method_note("operating point methods (op_method figures)"))


def measured(module, function, folder, vdd, *more):
    try:
        found = importlib.import_module(f"metra.{module}")
    except ModuleNotFoundError as error:
        raise model.ModelError(f"metra.{module} is not built, so its figures cannot go in the parameter file") \
            from error
    return getattr(found, function)(folder, vdd, *more)


def write_params(folder, vdd, blocks, fitted, delay_table=None, monitor=False, agc_sense=True, drawn=None,
                 threshold=None, capture=None):
    """The corner's parameter file for the real-number models. delay_table is None (the design table, marked
    as such), "full" or "coarse" (LANE_FINE_CODES of each segment measured, the rest interpolated). A threshold
    transfer or capture timing measured beforehand is taken as given; with monitor, each is measured here."""
    corner = lane.setting("SIGNOFF_CORNER")
    fine = {"full": tuple(range(delay_bench.FINE_CODES)), "coarse": LANE_FINE_CODES}.get(delay_table)
    if delay_table is not None and fine is None:
        raise model.ModelError(f"no delay table is called {delay_table!r}")
    values, design = params.entries(
        blocks, fitted, corner,
        delays=params.monitor_delays(folder, vdd, fine) if fine else None,
        design_delay=fine is None,
        threshold=threshold if threshold is not None else (
            measured("monitor_threshold", "threshold_transfer", folder, vdd) if monitor else None),
        capture=capture if capture is not None else (
            monitor_capture.capture_parameters(measured("monitor_capture", "capture_figures", folder, vdd))
            if monitor else None),
        trips=measured("agc_sense", "trip_levels", folder, vdd) if agc_sense else None,
        monitor_draw=drawn)
    path = folder / "params.txt"
    params.write(path, values, design, f"Written by metra.model_bench at corner {corner}, {vdd:g} V")
    return path


def threshold_entry(transfer, drawn):
    """The parameter file's threshold transfer from metra.monitor_threshold's (code, volts) pairs, with the
    monitor's offset and zero-trim step from the lane's own draw (metra.monitor_draw)."""
    pairs = transfer.get("pairs") if isinstance(transfer, dict) else None
    if not pairs:
        raise model.ModelError("the monitor threshold transfer gives no (code, volts) pairs")
    codes, volts = (np.array(column, dtype=float) for column in zip(*pairs))
    if not (np.all(np.isfinite(volts)) and np.all(np.diff(codes) > 0)):
        raise model.ModelError("the monitor threshold transfer's pairs are not finite and rising in code")
    for key in ("offset_v", "trim_step_v"):
        if key not in drawn:
            raise model.ModelError(f"the monitor draw gives no {key}")
    return {"codes": codes, "volts": volts, "offset_v": drawn["offset_v"], "trim_step_v": drawn["trim_step_v"]}


def corner_params(folder, vdd):
    """The corner's model fitted from the lane's blocks, written as a parameter file with the detector's trips."""
    lane_seed.write(folder)
    blocks = characterise.characterise(folder, vdd, report=lambda text: None)
    return write_params(folder, vdd, blocks, fit(blocks))


def trimmed(blocks, fitted, codes):
    """The model with each data sampler at the trim code the logic found: trip = offset + code * step."""
    residual = np.array([offset + codes[f"t{k}"] * step
                         for k, (offset, step) in enumerate(zip(blocks.offsets, blocks.trim_steps))])
    return model.WienerModel(pulse=fitted.pulse, step=fitted.step, sweep_current=fitted.sweep_current,
                             sweep_output=fitted.sweep_output, noise_rms=fitted.noise_rms, offsets=residual,
                             jitter_rms=fitted.jitter_rms)


def trim_residual_figures(trips, rest):
    """Each data sampler's trip after a 1 and after a 0 (samplers by the two presets, V), its distance from
    0 V and from the level rest that calibration trims to, each the larger of the two presets', in mV."""
    trips = np.asarray(trips, dtype=float)
    if trips.shape != (characterise.SAMPLERS, 2) or not np.isfinite(trips).all():
        raise model.ModelError(f"the trips at the logic's codes must be {characterise.SAMPLERS} samplers by 2 "
                               f"presets and finite, not {trips.shape}")
    if not np.isfinite(rest):
        raise model.ModelError(f"the sampler input's level at zero input is not finite: {rest}")
    figures = {}
    for k, (after_one, after_zero) in enumerate(trips):
        figures[f"sampler{k}_trip_after_one_mv"] = float(after_one) * 1e3
        figures[f"sampler{k}_trip_after_zero_mv"] = float(after_zero) * 1e3
        figures[f"sampler{k}_trim_distance_mv"] = float(max(abs(after_one), abs(after_zero))) * 1e3
        figures[f"sampler{k}_trim_distance_rest_mv"] = float(max(abs(after_one - rest), abs(after_zero - rest))) * 1e3
    figures["trim_residual_mv"] = float(np.abs(trips).max() * 1e3)
    figures["trim_residual_rest_mv"] = float(np.abs(trips - rest).max() * 1e3)
    figures["sampler_rest_mv"] = float(rest) * 1e3
    return figures


def trim_residuals(folder, vdd, blocks, fitted, codes):
    """Trips of the transistor data samplers with the lane's draw at the logic's trim codes, each search
    centred on the trip the model expects there."""
    drawn = characterise.lane_samplers(characterise.slice_devices(), blocks.sampler_draws)
    trims = np.array([codes[f"t{k}"] for k in range(characterise.SAMPLERS)])
    expected = np.asarray(blocks.offsets) + trims * np.asarray(blocks.trim_steps)
    searcher = offset_bench.Searcher(folder, vdd, blocks.common_mode)
    # Calibration sees the sampler input at its level with zero input, so that is what the logic trims to
    rest = float(fitted.limiter(np.array([0.0]))[0])
    return trim_residual_figures(offset_bench.residuals(searcher, drawn, trims, expected), rest)


def show_codes(codes):
    for name in ["t0", "t1", "t2", "t3", "mtrim", "agc", "dsel", "mph", "mdly", "medge", "codes_per_ui"]:
        if name in codes:
            print(f"logic_{name} = {int(codes[name])}")


def model_main(folder, vdd, delay_table, monitor, params_only=False):
    lane_seed.write(folder)
    blocks = characterise.characterise(folder, vdd, report=lambda text: None)
    fitted = fit(blocks)
    save(folder, fitted)
    path = write_params(folder, vdd, blocks, fitted, delay_table, monitor)
    if params_only:
        show(model_figures(blocks, fitted)[0])
        return

    # The logic's bring-up on this corner's model finds the trims the error rate is read at.
    codes, _ = training.bringup(folder / "training", path, AMPLITUDE, "prbs7", scan=False)
    untrimmed = model_figures(blocks, fitted)[0]
    at_trims = trimmed(blocks, fitted, codes)
    figures, _ = model_figures(blocks, at_trims)
    show(figures)
    show_methods()
    print(f"ber_log10_100uapp_untrimmed = {untrimmed['ber_log10_100uapp']:.4f}")
    # Against the sampler input's level at zero input, which calibration sees with cal high
    rest = float(fitted.limiter(np.array([0.0]))[0])
    for k in range(4):
        print(f"sampler{k}_residual_mv = {(at_trims.offsets[k] - rest) * 1e3:.3f}")
    show_codes(codes)


def lane_main(folder, vdd, first_bit):
    # The whole lane reaches its operating point by plain Newton only from a seed at its own codes.
    seeds = {"defaults": lane_seed.write(folder)}
    blocks = characterise.characterise(folder, vdd, report=lambda text: None)
    fitted = fit(blocks)
    save(folder, fitted)
    drawn = monitor_draw.monitor_offset(folder, vdd)
    # The eye scan's thresholds follow the transistor DAC, not the design's, so the scan reads the lane's
    # eye height in the lane's own millivolts. Its decks go in a folder of their own, since the draw above
    # uses the same deck names.
    transfer = folder / "monitor_threshold"
    transfer.mkdir(exist_ok=True)
    measured_transfer = measured("monitor_threshold", "threshold_transfer", transfer, vdd, drawn["common_mode_v"])
    threshold = threshold_entry(measured_transfer, drawn)
    capture, capture_figures = monitor_capture.drawn_chain(folder, vdd, drawn["chain_draws"])
    path = write_params(folder, vdd, blocks, fitted, delay_table="coarse", drawn=drawn, threshold=threshold,
                        capture=capture)

    # LOGIC ON THE CORNER'S MODEL
    # Bring-up and eye scan find the trims, the AGC code and the eye's centre. The data samplers start at the
    # pulse's peak, and the bench, in place of the clock path's phase interpolator, moves them by the scan's
    # correction.
    found = training.train(folder / "training", path)
    codes = {name: found[name] for name in ["t0", "t1", "t2", "t3", "mtrim", "agc", "dsel", "mph", "mdly", "medge"]}
    latency = found["start_phase_steps"] * fitted.step - UI / 2 + found["phase_correction_s"]
    figures, eye = model_figures(blocks, trimmed(blocks, fitted, codes))
    residual_cpu = measure.cpu_seconds()
    residual = trim_residuals(folder, vdd, blocks, fitted, codes)
    residual["trim_residual_cpu_s"] = measure.cpu_seconds() - residual_cpu
    # The clock deck runs at the lane's codes, so the seed is made again at them.
    seeds["codes"] = lane_seed.write(folder, codes)
    delay, nodesets, clock_methods = lane.clock_delay(folder, vdd, codes, blocks.nodesets)

    bits = lane.pattern(first_bit)
    result = lane.prbs_run(folder, vdd, bits, latency, delay, codes, nodesets)

    # MODEL ON THE SAME BITS
    # The pattern's first edge is at the run's start, and the model's eye is read on the transistor eye's
    # window and time reference.
    time = result["time"]
    predicted = fitted.waveform(bits, AMPLITUDE, time - result["start"])
    first, compared = result["first_bit"], result["compared"]
    sampling = result["start"] + first * UI + UI / 2 + latency
    window = bits[first:first + compared]
    model_eye = measure.eye(time, predicted, UI, sampling, window)
    transistor = result["figures"]["eye_height_mv"]
    if transistor <= 0:
        raise lane.LaneError(f"the transistor eye is closed ({transistor:.1f} mV)")

    show({"model_" + name: value for name, value in figures.items()})
    print(f"model_monitor_offset_mv = {drawn['offset_v'] * 1e3:.3f}")
    print(f"model_monitor_trim_step_mv = {drawn['trim_step_v'] * 1e3:.3f}")
    show({"model_" + name: value for name, value in capture_figures.items()})
    show_codes(codes)
    show(residual)
    print(f"logic_codes_per_ui = {found['codes_per_ui']}")
    print(f"phase_correction_ps = {found['phase_correction_s'] * 1e12:.2f}")
    print(f"model_eye_centre_ps = {(eye['centre'] * fitted.step - UI / 2) * 1e12:.2f}")
    print(f"latency_ps = {latency * 1e12:.2f}")
    print(f"clock_delay_ps = {delay * 1e12:.2f}")
    show(clock_methods)
    show(result["figures"])
    for name, steps in seeds.items():
        show({f"seed_{name}_op_{step}": value for step, value in steps.items()})
    show_methods()
    print(f"model_eye_height_lane_mv = {model_eye['height_mv']:.2f}")
    print(f"model_eye_width_lane_ui = {model_eye['width_ui']:.3f}")
    print(f"model_eye_error_pct = {abs(model_eye['height_mv'] - transistor) / transistor * 100:.2f}")

    # The eye scan read back on the transistor monitor costs some minutes, so it runs at typical alone.
    if lane.setting("SIGNOFF_CORNER") == "typical":
        show(lane_scan.lane_check(folder, vdd, path, result, latency))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", "lane"])
    parser.add_argument("--first-bit", type=int, default=0, help="start the lane's pattern on this bit")
    parser.add_argument("--delay-table", choices=["full", "coarse"],
                        help="measure the monitor clock's delay table for the parameter file")
    parser.add_argument("--monitor", action="store_true",
                        help="measure the monitor's threshold and capture for the parameter file")
    parser.add_argument("--params-only", action="store_true",
                        help="write the parameter file and the untrimmed figures, without the logic's bring-up")
    parser.add_argument("--seed", type=int,
                        help=f"the lane's mismatch draw, in place of {lane.LANE_MISMATCH_SEED}")
    args = parser.parse_args(argv)
    if args.seed is not None:
        if args.seed < 1:
            parser.error(f"--seed must be a positive integer, not {args.seed}")
        lane.LANE_MISMATCH_SEED = args.seed
    print(f"mismatch_seed = {lane.LANE_MISMATCH_SEED}")
    try:
        folder = Path(lane.setting("SIGNOFF_DIR"))
        vdd = float(lane.setting("SIGNOFF_VDD"))
        if args.bench == "model":
            model_main(folder, vdd, args.delay_table, args.monitor, args.params_only)
        else:
            lane_main(folder, vdd, args.first_bit)
        print(f"cpu_minutes = {measure.cpu_seconds() / 60:.2f}")
    except (lane.LaneError, measure.MeasureError, model.ModelError, params.ParamsError,
            delay_bench.DelayError, training.TrainingError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
