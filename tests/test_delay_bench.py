import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from metra import delay_bench as bench
from metra.delay_bench import DelayError, Slot

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
VDD = 0.7


# HELPERS

def ramp_table(slopes, start=300.0):
    codes = np.arange(bench.CODES)
    return np.array([start + 5 * phase + slope * codes for phase, slope in enumerate(slopes)])


def square(time, edges, rising_first, edge=8e-12):
    """Levels between 0 and VDD switching at each edge time (50 % point), with linear ramps of length edge."""
    level = 0.0 if rising_first else VDD
    out = np.full_like(time, level)
    for when in edges:
        target = VDD - level
        ramp = np.clip((time - (when - edge / 2)) / edge, 0, 1)
        out = np.where(time >= when - edge / 2, level + (target - level) * ramp, out)
        level = target
    return out


def synthetic(slots, stage_delays, drop=None):
    """Waveforms of the sources, taps and ckd for the given slots, each stage adding its delay."""
    time = np.arange(0, slots[-1].time + 1.5e-9, 0.25e-12)
    wave = {"time": time}
    for phase, name in enumerate(("ck0", "ck90", "ck180", "ck270")):
        edges = []
        for slot in slots:
            if slot.phase == phase:
                edges += [slot.time, slot.time + bench.PERIOD / 2]
        wave[f"v(src_{name})"] = square(time, edges, True)
    for index, node in enumerate([f"v({tap})" for tap in bench.TAPS] + ["v(ckd)"]):
        delay = sum(stage_delays[:index + 1])
        edges = []
        for number, slot in enumerate(slots):
            if drop == (index, number):
                continue
            edges += [slot.time + delay, slot.time + delay + bench.PERIOD / 2]
        rising = index % 2 == 0 or index == len(bench.TAPS)
        wave[node] = square(time, edges, rising)
    return wave


STAGES = [45e-12, 30e-12] + [40e-12] * 7 + [28e-12]
SLOTS = [Slot(200e-12 + k * bench.PERIOD, phase, code, True) for k, (phase, code) in enumerate([(0, 0), (0, 1), (2, 5)])]


# FIGURES

def test_known_table_gives_span_step_and_codes_per_ui():
    figures = bench.figures(ramp_table([0.8, 0.81, 0.82, 0.83]))
    assert figures["span_ps"] == pytest.approx(0.8 * 127)
    assert figures["max_step_ps"] == pytest.approx(0.83)
    assert figures["reversals"] == 0
    assert figures["delay_min_ph2_ps"] == pytest.approx(310.0)
    assert figures["span_ph3_ps"] == pytest.approx(0.83 * 127)
    assert figures["codes_per_ui_ph0"] == pytest.approx(39.0625 / 0.8)


def test_smallest_span_is_taken_in_either_order():
    assert bench.figures(ramp_table([0.9, 0.8, 0.85, 0.95]))["span_ps"] == pytest.approx(0.8 * 127)
    assert bench.figures(ramp_table([0.95, 0.85, 0.9, 0.7]))["span_ps"] == pytest.approx(0.7 * 127)


@pytest.mark.parametrize("code", [0, bench.CODES - 2])
def test_reversal_at_either_end_is_counted(code):
    table = ramp_table([0.8] * 4)
    table[1, code + 1] = table[1, code] - 2.5
    figures = bench.figures(table)
    assert figures["reversals"] == 1
    assert figures["max_step_ps"] == pytest.approx(2.5 if code == bench.CODES - 2 else 2.5 + 2 * 0.8)


def test_largest_step_is_taken_over_every_phase():
    table = ramp_table([0.8] * 4)
    table[3, 64:] += 1.9
    assert bench.figures(table)["max_step_ps"] == pytest.approx(2.7)
    table = ramp_table([0.8] * 4)
    table[0, 100:] += 2.2
    assert bench.figures(table)["max_step_ps"] == pytest.approx(3.0)


@pytest.mark.parametrize("table", [np.full((4, 128), np.nan), np.zeros(128), np.zeros((4, 1))])
def test_garbled_table_fails(table):
    with pytest.raises(DelayError):
        bench.figures(table)


def test_missing_delay_in_table_fails():
    slots = [Slot(0.0, 0, 0, True)]
    with pytest.raises(DelayError, match="no delay"):
        bench.delay_table(slots, np.array([[0.0] * 11 + [300e-12]]))


# EDGE TRACKING

def test_tracked_delay_matches_the_stages():
    stages = bench.track(synthetic(SLOTS, STAGES), SLOTS, VDD)
    assert (stages[:, -1] - stages[:, 0]) * 1e12 == pytest.approx([sum(STAGES) * 1e12] * 3, abs=0.05)
    assert (stages[0, 2] - stages[0, 1]) * 1e12 == pytest.approx(30.0, abs=0.05)


def test_falling_tap_is_not_taken_for_the_rising_edge():
    wave = synthetic(SLOTS, STAGES)
    wave["v(xmon.tap1)"] = VDD - wave["v(xmon.tap1)"]
    with pytest.raises(DelayError):
        bench.delay_table(SLOTS, bench.track(wave, SLOTS, VDD))
        assert False


def test_lost_pulse_fails():
    with pytest.raises(DelayError):
        bench.track(synthetic(SLOTS, STAGES, drop=(len(bench.TAPS), 1)), SLOTS, VDD)


def test_code_change_during_an_edge_fails():
    stages = bench.track(synthetic(SLOTS, STAGES), SLOTS, VDD)
    early = [(slot.time - 20e-12, slot.code) for slot in SLOTS]
    bench.check_codes_settled(SLOTS, stages, [(0.0, 0)], early)
    late = early[:1] + [(SLOTS[1].time + 10e-12, 1)] + early[2:]
    with pytest.raises(DelayError, match="overlap a measured edge"):
        bench.check_codes_settled(SLOTS, stages, [(0.0, 0)], late)
    quick = bench.track(synthetic(SLOTS, [30e-12] + STAGES[1:]), SLOTS, VDD)
    bench.check_codes_settled(SLOTS, quick, [(0.0, 0)], early)
    with pytest.raises(DelayError, match="settles after"):
        bench.check_codes_settled(SLOTS, quick, [(0.0, 0)], early[:2] + [(SLOTS[2].time - 5e-12, 5)])


# SCHEDULE AND FILES

def test_schedule_measures_each_setting_once():
    slots, segments, fines, phases, stop = bench.schedule()
    measured = [(slot.phase, slot.code) for slot in slots if slot.measured]
    assert sorted(measured) == [(phase, code) for phase in range(4) for code in range(bench.CODES)]
    assert len(slots) == 4 * bench.SEGMENT_CODES * (bench.FINE_CODES + 1)
    assert stop > slots[-1].time + bench.DRAIN


def test_code_bit_follows_the_code():
    points = bench.bit_points([(0.0, 5), (1e-9, 4), (2e-9, 7)], 0, VDD)
    assert points == [(0.0, VDD), (1e-9, VDD), (1e-9 + bench.CODE_EDGE, 0.0), (2e-9, 0.0), (2e-9 + bench.CODE_EDGE, VDD)]


def test_deck_sources_follow_the_schedule(tmp_path):
    """Every behavioural source of the deck against a PWL source built from the same schedule, in ngspice."""
    text, slots, (segments, fines) = bench.deck("/run/header.spice", "/run/cells.spice", VDD, "delay.data")
    assert "PULSE" not in text and "PWL(" not in text
    _, _, _, phases, stop = bench.schedule()
    expected = {f"src_{name}": bench.clock_points(slots, phase, VDD)
                for phase, name in enumerate(("ck0", "ck90", "ck180", "ck270"))}
    expected.update({f"src_mph{bit}": bench.bit_points(phases, bit, VDD) for bit in range(2)})
    expected.update({f"src_mdly{bit}": bench.bit_points(fines, bit, VDD) for bit in range(4)})
    expected.update({f"src_mdly{bit}": bench.bit_points(segments, bit - 4, VDD) for bit in range(4, 7)})
    sources = [line for line in text.splitlines() if line.startswith("B")]
    assert sorted(line.split()[1] for line in sources) == sorted(expected)
    lines = ["delay bench sources", *sources]
    for node, points in expected.items():
        corners = " ".join(f"{time:.12e} {value}" for time, value in points)
        lines += [f"V{node} ref_{node} 0 PWL({corners})", f"Rref_{node} ref_{node} 0 1k",
                  f"Rnew_{node} {node} 0 1k"]
    vectors = " ".join(f"v({node}) v(ref_{node})" for node in expected)
    lines += [".control", "set wr_singlescale", f"tran 2p {stop:.6e} 0 2p",
              f"wrdata {tmp_path / 'sources.data'} {vectors}", ".endc", ".end", ""]
    (tmp_path / "sources.sp").write_text("\n".join(lines))
    done = subprocess.run(["ngspice", "-b", "sources.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    table = np.loadtxt(tmp_path / "sources.data")
    assert table[-1, 0] == pytest.approx(stop)
    for index, node in enumerate(expected):
        new, reference = table[:, 1 + 2 * index], table[:, 2 + 2 * index]
        assert np.abs(new - reference).max() < 1e-6, node
        assert np.ptp(reference) == pytest.approx(VDD), node


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(DelayError, match="no such file"):
        bench.read_waveforms(tmp_path / "delay.data")


def test_garbled_data_file_fails():
    with pytest.raises(DelayError):
        bench.read_waveforms(CASES / "delay_garbled.data")


def test_bench_outside_signoff_exits_non_zero():
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "metra.delay_bench"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stderr


def test_edge_time_is_the_slowest_20_to_80_rise():
    time = np.arange(0, 400e-12, 0.1e-12)
    corners = np.array([0, 95, 105, 150, 160, 240, 260, 300, 310, 400]) * 1e-12
    wave = np.interp(time, corners, [0, 0, VDD, VDD, 0, 0, VDD, VDD, 0, 0])
    assert bench.edge_time_ps(time, wave, VDD, [90e-12, 230e-12], 50e-12) == pytest.approx(12.0, abs=0.1)
    assert bench.edge_time_ps(time, wave, VDD, [90e-12], 50e-12) == pytest.approx(6.0, abs=0.1)
