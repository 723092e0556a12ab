"""Benches model and lane: the lane's blocks characterised at the corner, the fitted model, then for lane the
transistor lane sampled at the model's eye centre."""

import argparse
import sys
from pathlib import Path

import numpy as np

from . import characterise, lane, measure, model
from .lane import AMPLITUDE, UI

SEARCH_UI = 1.0  # phases searched either side of the noise-free eye's centre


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


def sampler_noise_rate(blocks, fitted, phases):
    referred = model.WienerModel(pulse=fitted.pulse, step=fitted.step, sweep_current=fitted.sweep_current,
                                 sweep_output=fitted.sweep_output, offsets=fitted.offsets,
                                 noise_rms=blocks.noise_output_whole_rms / fitted.dc_gain())
    return referred.worst_rate(AMPLITUDE, phases)[0]


def model_figures(blocks, fitted):
    """The model's figures at 100 uApp, with the noise and jitter that its rates assume."""
    eye = fitted.prbs_eye(AMPLITUDE)
    reach = int(round(SEARCH_UI * fitted.samples_per_ui))
    phases = np.arange(int(round(eye["centre"])) - reach, int(round(eye["centre"])) + reach + 1)
    rate, best = fitted.worst_rate(AMPLITUDE, phases)
    sensitivity, reached = fitted.sensitivity(phases)
    figures = {
        "eye_height_mv": eye["height_mv"],
        "eye_width_ui": eye["width_ui"],
        # Delay from a bit's centre at the photodiode to its eye centre at the sampler input
        "eye_centre_ps": (eye["centre"] * fitted.step - UI / 2) * 1e12,
        "best_phase_ps": (best * fitted.step - UI / 2) * 1e12,
        "ber_log10_100uapp": rate,
        "sensitivity_uapp": sensitivity * 1e6,
        "sensitivity_reached": int(reached),
        "noise_input_uarms": blocks.noise_input_rms * 1e6,
        "noise_sampler_mvrms": blocks.noise_output_rms * 1e3,
        "jitter_ps_rms": fitted.jitter_rms * 1e12,
        # The same rate with the samplers' own noise, the output's whole band referred back through the DC gain
        # in place of the input-referred figure to 19 GHz, which counts noise the lane's roll-off removes.
        "noise_sampler_whole_mvrms": blocks.noise_output_whole_rms * 1e3,
        "ber_log10_100uapp_sampler_noise": sampler_noise_rate(blocks, fitted, phases),
        "dc_gain_kohm": fitted.dc_gain() / 1e3,
        "sweep_gain_kohm": float(np.interp(0, blocks.sweep_current, np.gradient(blocks.sweep_output,
                                                                                 blocks.sweep_current))) / 1e3,
        "swing_mv": (blocks.sweep_output[-1] - blocks.sweep_output[0]) / 2 * 1e3,
    }
    for k, (offset, step) in enumerate(zip(blocks.offsets, blocks.trim_steps)):
        figures[f"sampler{k}_offset_mv"] = offset * 1e3
        figures[f"sampler{k}_trim_step_mv"] = step * 1e3
    for code, value in blocks.transimpedance_dbohm.items():
        figures[f"zt_agc{code}_dbohm"] = value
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


def model_main(folder, vdd, delay_table):
    blocks = characterise.characterise(folder, vdd, with_delay_table=delay_table)
    fitted = fit(blocks)
    save(folder, fitted)
    figures, _ = model_figures(blocks, fitted)
    show(figures)


def lane_main(folder, vdd, first_bit):
    blocks = characterise.characterise(folder, vdd)
    fitted = fit(blocks)
    save(folder, fitted)
    figures, eye = model_figures(blocks, fitted)
    latency = eye["centre"] * fitted.step - UI / 2
    delay = lane.clock_delay(folder, vdd)

    bits = lane.pattern(first_bit)
    result = lane.prbs_run(folder, vdd, bits, latency, delay)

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
    print(f"latency_ps = {latency * 1e12:.2f}")
    print(f"clock_delay_ps = {delay * 1e12:.2f}")
    show(result["figures"])
    print(f"model_eye_height_lane_mv = {model_eye['height_mv']:.2f}")
    print(f"model_eye_width_lane_ui = {model_eye['width_ui']:.3f}")
    print(f"model_eye_error_pct = {abs(model_eye['height_mv'] - transistor) / transistor * 100:.2f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", "lane"])
    parser.add_argument("--first-bit", type=int, default=0, help="start the lane's pattern on this bit")
    parser.add_argument("--delay-table", action="store_true", help="characterise the monitor clock's delay table too")
    args = parser.parse_args(argv)
    try:
        folder = Path(lane.setting("SIGNOFF_DIR"))
        vdd = float(lane.setting("SIGNOFF_VDD"))
        if args.bench == "model":
            model_main(folder, vdd, args.delay_table)
        else:
            lane_main(folder, vdd, args.first_bit)
    except (lane.LaneError, measure.MeasureError, model.ModelError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
