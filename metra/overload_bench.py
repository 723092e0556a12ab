"""Overload bench: PRBS7 at 1 mApp through the pad and trace, eye at the S2D output, and the TIA input resistance."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from . import lane, measure, prbs
from .agc_sense import time_pwl
from .lane import EDGE, UI, LaneError

ROOT = Path(__file__).resolve().parent.parent
AMPLITUDE = 1e-3
PRBS7_MEAN = 64 / 127
SENT_BITS = 200
LEAD_UI = 4
TAIL_UI = 8
SKIP_BITS = 24  # the first bits leave the trace's and the loops' start behind
EYE_BITS = 160
LATENCY_UI = 8  # the search for the bit alignment of the output covers this many UI of delay
AGC_BITS = 4
RESISTANCE_FREQUENCY = 1e8
DARK_MA, BRIGHT_MA = 0.0, 1.0
LEVELS = ["spice/metra_fe.sp"]
PARTS = ["benches/parts/photodiode.sp", "benches/parts/trace.sp"]
SAVES = ["v(outp)", "v(outn)", "v(xfe.sig)", "v(xfe.xdc.vctrl)", "v(offp)"]


class OverloadError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise OverloadError(f"{name} is not set; run this through signoff")
    return value


# AGC CODE

def agc_code(folder, vdd, option):
    """The thermometer code from the logic's AGC loop on the corner's model, or the code given on the command line.

    The model is fitted here from the lane's blocks at the corner, with the detector's measured trips.
    """
    if option is not None:
        code = option
    else:
        from . import model_bench, training
        try:
            path = model_bench.corner_params(folder, vdd)
            code = training.agc_code(folder / "training", path, AMPLITUDE)
        except (LaneError, measure.MeasureError, model_bench.model.ModelError, model_bench.params.ParamsError,
                training.TrainingError) as error:
            raise OverloadError(f"no AGC code from the logic: {error}") from error
    if code not in (0b0000, 0b0001, 0b0011, 0b0111, 0b1111):
        raise OverloadError(f"AGC code {code!r} is not one of the thermometer codes 0000, 0001, 0011, 0111, 1111")
    return code


def agc_levels(code, vdd):
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(AGC_BITS)]


# STIMULUS

def photocurrent(bits, start, amplitude=AMPLITUDE):
    """PWL points: the pattern's mean until start, so the loops start settled, then the bits with EDGE ramps."""
    bits = np.asarray(bits)
    if bits.size == 0 or not np.all((bits == 0) | (bits == 1)):
        raise OverloadError("the pattern must be a non-empty list of 0 and 1")
    mean = amplitude * PRBS7_MEAN
    points = [(0.0, mean), (start - EDGE, mean)]
    level = mean
    for index, bit in enumerate(bits):
        edge = start + index * UI
        target = amplitude * int(bit)
        if target != level:
            points += [(edge - EDGE / 2, level), (edge + EDGE / 2, target)]
            level = target
    return points


def deck(header, netlist, vdd, code, bits, start, stop, data_file):
    mean = AMPLITUDE * PRBS7_MEAN
    agc = agc_levels(code, vdd)
    lines = ["METRA overload: PRBS7 at 1 mApp through the pad and trace, S2D output eye and input resistance",
             # As in the lane's decks: the operating point converges with these at every corner.
             ".option vntol=1e-5 abstol=1e-11 gmin=1e-10",
             f'.include "{header}"',
             f'.include "{netlist}"',
             f'.include "{ROOT / "spice/params.spice"}"',
             *[f'.include "{ROOT / path}"' for path in LEVELS + PARTS],
             "",
             "* SUPPLY AND BIAS",
             "Vdd vdd 0 {vdd}",
             "Iref vdd nbias 50u",
             "Rref vdd nbias 1Meg",
             "xbias nbias pbias vdd 0 bias",
             "",
             "* PHOTODIODE, PAD AND TRACE",
             "* Idc moves the mean light for the input resistance runs and is zero in the transient. The pattern",
             "* is a behavioural source because a PWL puts a breakpoint on each of its corners.",
             "xpd pd 0 photodiode",
             f"Bpd pd 0 I = {time_pwl('time', *zip(*photocurrent(bits, start)))}",
             "Idc pd 0 dc 0",
             "xtrace pd iin 0 trace",
             "Iac iin 0 dc 0 ac 1",
             "",
             "* FRONT END, LOADED BY CH1 WITH THE OFFSET LOOP CLOSED",
             *[f"Vagc{bit} agc{bit} 0 {level}" for bit, level in enumerate(agc)],
             "Vcal cal 0 0",
             "xfe iin agc0 agc1 agc2 agc3 cal offp offn outp outn nbias pbias vdd 0 0 0 det metra_fe",
             "xch1 outp outn chp chn nbias vdd 0 ch_stage scale=1",
             "xoff chp chn offp offn nbias pbias vdd 0 dcoc",
             "",
             ".control",
             "set wr_singlescale", "set wr_vecnames"]
    # Input resistance at the TIA pin, the trace and photodiode hanging on it as in the lane.
    for name, total_ma in (("0ma", DARK_MA), ("1ma", BRIGHT_MA)):
        control_offset = total_ma * 1e-3 - mean
        lines += [f"alter idc dc = {control_offset:.6e}", "op",
                  f'echo "mean_loop_vctrl_{name}_v = $&v(xfe.xdc.vctrl)"',
                  f"ac lin 1 {RESISTANCE_FREQUENCY:g} {RESISTANCE_FREQUENCY:g}",
                  "let zin = mag(v(iin))", f'echo "input_resistance_{name}_ohm = $&zin"']
    lines += ["alter idc dc = 0",
              f"save {' '.join(SAVES)}",
              # Gear with a 1 ps ceiling, as the lane runs.
              "option method=gear",
              f"tran {lane.STEP} {stop:.6e} 0 {lane.MAX_STEP}",
              f"wrdata {data_file} {' '.join(SAVES)}",
              ".endc", ".end", ""]
    return "\n".join(lines)


# MEASUREMENT

def aligned_eye(time, vdiff, bits, start, first, count, latency_ui=LATENCY_UI):
    """Eye over bits[first:first + count], at the whole-UI delay from the input that opens it most.

    Each candidate delay is read by measure.eye, which also searches the phase over one UI, so together they
    cover every delay from -0.5 to latency_ui + 0.5 UI. The widest eye wins, then the tallest.
    """
    bits = np.asarray(bits)
    if first < 0 or count < 2 or first + count > bits.size:
        raise OverloadError(f"bits {first} to {first + count} are not all in the {bits.size} sent")
    window = bits[first:first + count]
    best = None
    for delay in range(latency_ui + 1):
        t_first = start + (first + 0.5 + delay) * UI
        try:
            eye = measure.eye(time, vdiff, UI, t_first, window)
        except measure.MeasureError as error:
            raise OverloadError(f"eye at {delay} UI of delay: {error}") from error
        key = (eye["width_ui"], eye["height_mv"])
        if best is None or key > best[0]:
            best = (key, dict(eye, delay_ui=delay + eye["best_phase_ui"]))
    return best[1]


def figures(log_text, wave, bits, start):
    values = {}
    # The mean-current loop's control voltage shows whether it still returns the whole mean.
    for name in ("input_resistance_0ma_ohm", "input_resistance_1ma_ohm", "mean_loop_vctrl_0ma_v",
                 "mean_loop_vctrl_1ma_v"):
        found = [line.split("=", 1)[1] for line in log_text.splitlines() if line.strip().startswith(f"{name} =")]
        if len(found) != 1:
            raise OverloadError(f"the log holds {len(found)} values of {name}, expected one")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise OverloadError(f"{name} is not a number: {found[0].strip()}") from None
        if not np.isfinite(values[name]) or (name.endswith("_ohm") and values[name] <= 0):
            raise OverloadError(f"{name} is {values[name]}")

    time = wave["time"]
    vdiff = wave["v(outp)"] - wave["v(outn)"]
    eye = aligned_eye(time, vdiff, bits, start, SKIP_BITS, EYE_BITS)
    window = (time >= start + SKIP_BITS * UI) & (time <= start + (SKIP_BITS + EYE_BITS) * UI)
    sig = wave["v(xfe.sig)"][window]
    values.update({"eye_width_ui": eye["width_ui"], "eye_height_mv": eye["height_mv"],
                   "eye_delay_ui": eye["delay_ui"], "eye_bits": EYE_BITS,
                   "tia_swing_mvpp": float(sig.max() - sig.min()) * 1e3,
                   "output_swing_mvppd": float(vdiff[window].max() - vdiff[window].min()) * 1e3})
    stop = start + SENT_BITS * UI
    values["drift_mean_current_mv"] = measure.drift_mv(time, wave["v(xfe.xdc.vctrl)"], start, stop, 16, UI)
    values["drift_dcoc_mv"] = measure.drift_mv(time, wave["v(offp)"], start, stop, 16, UI)
    return values


# RUN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--agc-code", type=lambda text: int(text, 0), default=None,
                        help="thermometer AGC code (0, 1, 3, 7 or 15, or 0b0111); without it metra.training gives it")
    args = parser.parse_args(argv)
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    code = agc_code(folder, vdd, args.agc_code)

    bits = prbs.prbs7(SENT_BITS)
    start = LEAD_UI * UI
    stop = start + (SENT_BITS + TAIL_UI) * UI
    data = folder / "overload.data"
    text = deck(setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST"), vdd, code, bits, start, stop, data.name)
    try:
        log = lane.run(folder, "overload", text, [data])
        wave = measure.read_wrdata(data, SAVES)
    except (LaneError, measure.MeasureError) as error:
        raise OverloadError(str(error)) from error

    result = {"agc_code": code, **figures(log, wave, bits, start)}
    for name, value in result.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except OverloadError as error:
        print(f"overload: {error}", file=sys.stderr)
        sys.exit(1)
