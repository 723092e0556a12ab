"""Trip levels of the AGC detector and comparator: the TIA output swing at which det goes high, for each dsel."""

import os
import sys
from pathlib import Path

import numpy as np

from . import lane, measure, prbs
from .lane import UI, LaneError

ROOT = Path(__file__).resolve().parent.parent
RECORD_AMPLITUDE = 150e-6  # about 80 mVpp at the TIA output at typical, above the four thresholds
PRBS7_MEAN = 64 / 127
PERIOD_BITS = 127
LEAD_UI = 4
SETTLE_BITS = 24
RECORD_BITS = SETTLE_BITS + PERIOD_BITS + 2
POINTS_PER_UI = 4
SELECTS = 4
SCALE_LOW, SCALE_HIGH = 0.1, 2.2
RAMP = 230e-9  # each way; the hold lags one to two dB each way, and the mean of the two directions cancels it
LEAD = 30e-9  # at the lowest scale, so the hold starts settled
RAMP_POINTS = 136
MAX_STEP = 5e-12
RECORD_SAVES = ["v(xfe.sig)", "v(xfe.dum)"]
REPLAY_SAVES = ["v(scale)", "v(th0)", "v(th1)", "v(th2)", "v(th3)", "v(rf)", "v(xdet.pk)"]
COMPARATOR_SPAN = 0.03
COMPARATOR_STEP = 1e-4


class SenseError(Exception):
    pass


def setting(name):
    value = os.environ.get(name)
    if not value:
        raise SenseError(f"{name} is not set; run this through signoff")
    return value


def includes(header, netlist):
    return [f'.include "{header}"', f'.include "{netlist}"', *lane.parameters()]


# TIA OUTPUT RECORD

def record_deck(header, netlist, amplitude, bits, start, stop, data_file):
    """Front end at AGC 0000 with the photodiode on its input, CH1 and the offset loop as load."""
    mean = amplitude * PRBS7_MEAN
    points = [(0.0, mean), (start - lane.EDGE, mean)]
    level = mean
    for index, bit in enumerate(bits):
        edge = start + index * UI
        target = amplitude * int(bit)
        if target != level:
            points += [(edge - lane.EDGE / 2, level), (edge + lane.EDGE / 2, target)]
            level = target
    return "\n".join([
        "METRA AGC sense: TIA output record at AGC 0000",
        *includes(header, netlist),
        f'.include "{ROOT / "spice/metra_fe.sp"}"',
        f'.include "{ROOT / "benches/parts/photodiode.sp"}"',
        "Vdd vdd 0 {vdd}",
        "Iref vdd nbias 50u",
        "Rref vdd nbias 1Meg",
        "xbias nbias pbias vdd 0 bias",
        "xpd iin 0 photodiode",
        f"Ipd iin 0 PWL({lane.pwl(points)})",
        "xfe iin 0 0 0 0 0 offp offn outp outn nbias pbias vdd 0 0 0 det metra_fe",
        "xch1 outp outn chp chn nbias vdd 0 ch_stage scale=1",
        "xoff chp chn offp offn nbias pbias vdd 0 dcoc",
        ".control", "set wr_singlescale", "set wr_vecnames",
        f"save {' '.join(RECORD_SAVES)}",
        "option method=gear",
        f"tran {lane.STEP} {stop:.6e} 0 {lane.MAX_STEP}",
        f"wrdata {data_file} {' '.join(RECORD_SAVES)}",
        ".endc", ".end", ""])


def one_period(time, sig, dum, start):
    """One PRBS7 period of the TIA output after the settling bits, on a grid of POINTS_PER_UI a UI.

    Returns the swing about its own mean (V), that mean, and the dummy level over the same time.
    """
    first = start + SETTLE_BITS * UI
    grid = first + np.arange(PERIOD_BITS * POINTS_PER_UI) * UI / POINTS_PER_UI
    if time[0] > grid[0] or time[-1] < grid[-1] + UI / POINTS_PER_UI:
        raise SenseError(f"the record spans {time[0]:.4g} to {time[-1]:.4g} s, short of one period after the "
                         f"settling bits ({grid[0]:.4g} to {grid[-1]:.4g} s)")
    values = np.interp(grid, time, sig)
    mean = float(values.mean())
    span = (time >= grid[0]) & (time <= grid[-1])
    return values - mean, mean, float(dum[span].mean())


# REPLAY THROUGH THE DETECTOR

def ramp(low=SCALE_LOW, high=SCALE_HIGH, length=RAMP, points=RAMP_POINTS, lead=LEAD):
    """Scale of the swing against time: low for lead, geometric up to high over length, then back down."""
    up = np.linspace(0.0, 1.0, points + 1)
    times = np.concatenate([[0.0], lead + up * length, lead + length + up[1:] * length])
    scales = np.concatenate([[low], low * (high / low) ** up, high * (low / high) ** up[1:]])
    return times, scales


def time_pwl(argument, times, values, per_line=8):
    """A behavioural pwl() of argument through (times, values), split over continuation lines.

    ngspice extrapolates a pwl() along its end segments, so a last point far out holds the last value.
    """
    times, values = list(times), list(values)
    pairs = [f"{t:.6e}, {v:.6e}" for t, v in zip(times + [times[-1] + 1.0], values + values[-1:])]
    rows = [", ".join(pairs[index:index + per_line]) for index in range(0, len(pairs), per_line)]
    return f"pwl({argument},\n+ " + ",\n+ ".join(rows) + ")"


def replay_deck(header, netlist, swing, sig_mean, dum_level, data_file):
    """The detector on the recorded swing, scaled by the ramp; its taps and replica level are saved.

    Behavioural sources repeat the record, ramp it and add the mean: bench stimulus outside the IP.
    """
    if swing.size < 2:
        raise SenseError("the record holds fewer than two points")
    period = swing.size * UI / POINTS_PER_UI
    times = np.arange(swing.size + 1) * UI / POINTS_PER_UI
    values = np.append(swing, swing[0])
    ramp_times, scales = ramp()
    lines = ["METRA AGC sense: recorded TIA swing through the detector",
             *includes(header, netlist),
             "Vdd vdd 0 {vdd}",
             "Iref vdd nbias 50u",
             "Rref vdd nbias 1Meg",
             "xbias nbias pbias vdd 0 bias",
             "xgm ngm pgm vdd 0 gm_bias",
             f"Vdum dum 0 {dum_level:.6e}",
             "* One period of the record, repeated by its argument. A PULSE, PWL or repeating PWL source would put",
             "* a breakpoint on every corner, 9.77 ps apart, and those set the time step in place of the ceiling.",
             f"Bswing swing 0 V = {time_pwl(f'time - {period:.9e}*floor(time/{period:.9e})', times, values)}",
             f"Bscale scale 0 V = {time_pwl('time', ramp_times, scales)}",
             f"Bsig sig 0 V = {sig_mean:.6e} + v(swing)*v(scale)",
             "xdet sig dum th0 th1 th2 th3 rf ngm nbias vdd 0 amp_det",
             ".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(REPLAY_SAVES)}",
             f"tran {MAX_STEP / 5:.3g} {ramp_times[-1]:.6e} 0 {MAX_STEP:.3g}",
             f"wrdata {data_file} {' '.join(REPLAY_SAVES)}", ".endc", ".end", ""]
    return "\n".join(lines), LEAD + RAMP


def comparator_deck(header, netlist, vdd, reference, data_file):
    """The comparator's trip at each dsel: every tap swept together about a fixed replica level."""
    lines = ["METRA AGC sense: comparator trip at each dsel",
             *includes(header, netlist),
             "Vdd vdd 0 {vdd}",
             "xgm ngm pgm vdd 0 gm_bias",
             f"Vrf rf 0 {reference:.6e}",
             f"Vtap tap 0 {reference:.6e}",
             "Vsel0 dsel0 0 0",
             "Vsel1 dsel1 0 0",
             "xcmp tap tap tap tap rf dsel0 dsel1 det ngm vdd 0 agc_comp",
             ".control", "set wr_singlescale", "set wr_vecnames"]
    for select in range(SELECTS):
        lines += [f"alter vsel{bit} dc = {vdd if (select >> bit) & 1 else 0:g}" for bit in range(2)]
        lines += [f"dc vtap {reference - COMPARATOR_SPAN:.6e} {reference + COMPARATOR_SPAN:.6e} {COMPARATOR_STEP:g}",
                  f"wrdata {data_file.format(select=select)} v(det)"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def comparator_trips(sweeps, reference, vdd):
    """Tap voltage above the replica level at which det goes high, for each dsel, from the DC sweeps."""
    offsets = []
    for select, sweep in enumerate(sweeps):
        tap, det = sweep["time"], sweep["v(det)"]
        high = det > vdd / 2
        if high[0] or not high[-1]:
            raise SenseError(f"dsel {select}: det does not go from low to high across the sweep")
        index = int(np.flatnonzero(~high[:-1] & high[1:])[-1])
        fraction = (vdd / 2 - det[index]) / (det[index + 1] - det[index])
        offsets.append(float(tap[index] + fraction * (tap[index + 1] - tap[index]) - reference))
    return offsets


def crossing_scale(time, scale, det, level, turn, begin=0.0):
    """Scale at which det first goes above level on the way up, and last falls below it on the way down.

    Only the part from begin on is read, so the hold's start from the operating point is left out.
    """
    kept = time >= begin
    time, scale, det = time[kept], scale[kept], np.asarray(det, dtype=float)[kept]
    high = det > level
    up = time <= turn
    rising = np.flatnonzero(~high[:-1] & high[1:] & up[1:])
    falling = np.flatnonzero(high[:-1] & ~high[1:] & ~up[:-1])
    if high[0]:
        raise SenseError("det is high at the start of the ramp, below every threshold")
    if not rising.size:
        raise SenseError("det never goes high on the way up")
    if not falling.size:
        raise SenseError("det never falls on the way down")
    if high[-1]:
        raise SenseError("det is still high at the end of the ramp")

    def at(index):
        fraction = (level - det[index]) / (det[index + 1] - det[index])
        return float(scale[index] + fraction * (scale[index + 1] - scale[index]))

    return at(rising[0]), at(falling[-1])


def trips(wave, offsets, turn, begin=0.0):
    """Up, down and mean trip scale for each dsel; the mean of the two directions cancels the hold lag.

    det goes high once the selected tap stands above the replica level by the comparator's own trip.
    """
    time, scale = wave["time"], wave["v(scale)"]
    result = []
    for select, offset in enumerate(offsets):
        margin = wave[f"v(th{select})"] - wave["v(rf)"] - offset
        up, down = crossing_scale(time, scale, margin, 0.0, turn, begin)
        result.append({"up": up, "down": down, "mean": float(np.sqrt(up * down))})
    means = [entry["mean"] for entry in result]
    if any(b <= a for a, b in zip(means, means[1:])):
        raise SenseError(f"trip scales do not rise with dsel: {', '.join(f'{m:.3f}' for m in means)}")
    return result


# WHOLE MEASUREMENT

def trip_levels(folder, vdd):
    """TIA output swing (Vpp) and photocurrent at AGC 0000 (App) at which det goes high, for dsel 0 to 3.

    One PRBS7 period of the transistor TIA output (photodiode on the input, no trace) is replayed, scaled up and
    down, through the detector; the comparator's own trip at each dsel comes from a DC sweep. Both carry the
    bench's mismatch draw, not the lane's. The photocurrent is scaled with the swing, which holds as far as the
    TIA is linear about the recorded amplitude.
    """
    folder = Path(folder)
    header, netlist = setting("SIGNOFF_HEADER"), setting("SIGNOFF_NETLIST")
    bits = prbs.prbs7(RECORD_BITS)
    start = LEAD_UI * UI
    stop = start + RECORD_BITS * UI
    record_file, replay_file = folder / "sense_record.data", folder / "sense_replay.data"
    sweep_name = "sense_comparator_{select}.data"
    sweep_files = [folder / sweep_name.format(select=select) for select in range(SELECTS)]
    try:
        lane.run(folder, "sense_record", record_deck(header, netlist, RECORD_AMPLITUDE, bits, start, stop,
                                                     record_file.name), [record_file])
        wave = measure.read_wrdata(record_file, RECORD_SAVES)
        swing, sig_mean, dum_level = one_period(wave["time"], wave["v(xfe.sig)"], wave["v(xfe.dum)"], start)
        text, turn = replay_deck(header, netlist, swing, sig_mean, dum_level, replay_file.name)
        lane.run(folder, "sense_replay", text, [replay_file])
        replay = measure.read_wrdata(replay_file, REPLAY_SAVES)
        reference = float(np.median(replay["v(rf)"]))
        lane.run(folder, "sense_comparator", comparator_deck(header, netlist, vdd, reference, sweep_name),
                 sweep_files)
        sweeps = [measure.read_wrdata(path, ["v(det)"]) for path in sweep_files]
    except (LaneError, measure.MeasureError) as error:
        raise SenseError(str(error)) from error

    record_vpp = float(swing.max() - swing.min())
    offsets = comparator_trips(sweeps, reference, vdd)
    found = trips(replay, offsets, turn, LEAD)
    return {"record_vpp": record_vpp, "record_app": RECORD_AMPLITUDE,
            "sig_minus_dum_mv": (sig_mean - dum_level) * 1e3,
            "comparator_offset_mv": [offset * 1e3 for offset in offsets],
            "trip_vpp": [entry["mean"] * record_vpp for entry in found],
            "trip_app": [entry["mean"] * RECORD_AMPLITUDE for entry in found],
            "trip_lag_db": [20 * np.log10(entry["up"] / entry["down"]) / 2 for entry in found]}


def main():
    folder = Path(setting("SIGNOFF_DIR"))
    vdd = float(setting("SIGNOFF_VDD"))
    result = trip_levels(folder, vdd)
    print(f"record_mvpp = {result['record_vpp'] * 1e3:.6g}")
    print(f"sig_minus_dum_mv = {result['sig_minus_dum_mv']:.6g}")
    for select in range(SELECTS):
        print(f"trip_dsel{select}_mvpp = {result['trip_vpp'][select] * 1e3:.6g}")
        print(f"trip_dsel{select}_uapp = {result['trip_app'][select] * 1e6:.6g}")
        print(f"trip_dsel{select}_lag_db = {result['trip_lag_db'][select]:.4g}")
        print(f"comparator_dsel{select}_mv = {result['comparator_offset_mv'][select]:.4g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except SenseError as error:
        print(f"agc_sense: {error}", file=sys.stderr)
        sys.exit(1)
