import numpy as np
import pytest

from metra import demux_bench as bench
from metra.measure import MeasureError

CASES = bench.ROOT / "tests/cases"
PS = 1e-12


def square(time, edges, rise=10 * PS, start=0.0):
    """A 0 to 1 V waveform toggling at each edge time, with linear edges of rise."""
    values = np.full_like(time, start)
    level = start
    for edge in edges:
        ramp = np.clip((time - (edge - rise / 2)) / rise, 0, 1)
        values = np.where(time >= edge - rise / 2, level + (1 - 2 * level) * ramp, values)
        level = 1 - level
    return values


# CROSSINGS

def test_crossings_interpolate_both_directions():
    time = np.arange(0, 1000, 0.5) * PS
    values = square(time, [100 * PS, 300 * PS, 700 * PS])
    assert bench.crossings(time, values, 0.5) == pytest.approx([100 * PS, 300 * PS, 700 * PS], abs=1e-15)
    assert bench.crossings(time, values, 0.5, 1) == pytest.approx([100 * PS, 700 * PS], abs=1e-15)
    assert bench.crossings(time, values, 0.5, -1) == pytest.approx([300 * PS], abs=1e-15)
    # 20 % of a 10 ps ramp centred on 100 ps is 3 ps before its middle
    assert bench.crossings(time, values, 0.2, 1)[0] == pytest.approx(97 * PS, abs=1e-15)


def test_crossings_reject_garbled_waveforms():
    time = np.arange(0, 10) * PS
    with pytest.raises(MeasureError):
        bench.crossings(time, np.zeros(9), 0.5)
    with pytest.raises(MeasureError):
        bench.crossings(time[::-1], np.zeros(10), 0.5)
    values = np.zeros(10)
    values[4] = np.nan
    with pytest.raises(MeasureError):
        bench.crossings(time, values, 0.5)


# SLACK

def test_setup_and_hold_of_a_known_flop():
    # Clock every 156.25 ps from 50 ps. One change 40 ps after an edge, one 56.25 ps before the next.
    edges = 50 * PS + 156.25 * PS * np.arange(10)
    changes = [50 * PS + 40 * PS, 50 * PS + 3 * 156.25 * PS + 100 * PS]
    setup, hold = bench.flop_slack(changes, edges, setup=7.5 * PS, hold=6 * PS)
    assert setup == pytest.approx((56.25 - 7.5) * PS, abs=1e-16)
    assert hold == pytest.approx((40 - 6) * PS, abs=1e-16)


def test_slack_from_synthetic_waveforms():
    time = np.arange(0, 2000, 0.5) * PS
    clock_edges = 100 * PS + 156.25 * PS * np.arange(12)
    clock = square(time, [t for edge in clock_edges for t in (edge, edge + 78.125 * PS)])
    # Data changes 30 ps after the third edge and 20 ps before the sixth
    data = square(time, [clock_edges[2] + 30 * PS, clock_edges[5] - 20 * PS])
    edges = bench.crossings(time, clock, 0.5, 1)
    changes = bench.crossings(time, data, 0.5)
    setup, hold = bench.flop_slack(changes, edges, setup=7.5 * PS, hold=6 * PS)
    assert setup == pytest.approx(12.5 * PS, abs=0.01 * PS)
    assert hold == pytest.approx(24 * PS, abs=0.01 * PS)
    # Timed on the falling edges instead, which lie half a period away
    falling = bench.crossings(time, clock, 0.5, -1)
    setup, hold = bench.flop_slack(changes[1:], falling, setup=7.5 * PS, hold=6 * PS)
    assert setup == pytest.approx((78.125 + 20 - 7.5) * PS, abs=0.01 * PS)
    assert hold == pytest.approx((156.25 - 78.125 - 20 - 6) * PS, abs=0.01 * PS)


def test_a_change_without_clock_edges_around_it_fails():
    edges = np.array([100, 200, 300]) * PS
    with pytest.raises(MeasureError):
        bench.flop_slack([350 * PS], edges, 0, 0)
    with pytest.raises(MeasureError):
        bench.flop_slack([50 * PS], edges, 0, 0)
    with pytest.raises(MeasureError):
        bench.flop_slack([], edges, 0, 0)


def test_worst_is_found_in_either_order():
    slacks = {"first": (30 * PS, 12 * PS), "second": (25 * PS, 40 * PS)}
    assert bench.worst(slacks) == ("second", 25 * PS, "first", 12 * PS)
    reordered = dict(reversed(list(slacks.items())))
    assert bench.worst(reordered) == ("second", 25 * PS, "first", 12 * PS)
    with pytest.raises(MeasureError):
        bench.worst({})


def test_flop_slacks_from_a_wave_table():
    time = np.arange(0, 4400, 0.5) * PS
    clock_edges = 100 * PS + bench.PERIOD * np.arange(30)
    clock = square(time, [t for edge in clock_edges for t in (edge, edge + bench.PERIOD / 2)])
    data = square(time, [edge + 45 * PS for edge in clock_edges[10:25:3]])
    wave = {"time": time, "v(q0_weak)": data, "v(xdemux_weak.lck0)": clock}
    ports = ["q0", "vdd", "vss"]
    slacks = bench.flop_slacks(wave, "weak", ports, {"retime0": ("q0", "lck0", True)}, vdd=1.0)
    setup, hold = slacks["retime0"]
    assert hold == pytest.approx(45 * PS - bench.FLOP_HOLD, abs=0.01 * PS)
    assert setup == pytest.approx(bench.PERIOD - 45 * PS - bench.FLOP_SETUP, abs=0.01 * PS)


def word_wave(delays):
    """ck1g6 every word period from 100 ps, and word bit n toggling delays[n] after every other edge."""
    time = np.arange(0, 4400, 0.5) * PS
    clock_edges = 100 * PS + bench.WORD_PERIOD * np.arange(8)
    wave = {"time": time,
            "v(ck1g6_weak)": square(time, [t for edge in clock_edges for t in (edge, edge + bench.WORD_PERIOD / 2)])}
    for n in range(bench.WORD_BITS):
        wave[f"v(d{n}_weak)"] = square(time, [edge + delays[n] for edge in clock_edges[1::2]])
    return wave


def test_clock_to_output_is_the_earliest_word_change():
    delays = [(40 + n) * PS for n in range(bench.WORD_BITS)]
    delays[9] = 23 * PS
    ports = ["ck1g6", *[f"d{n}" for n in range(bench.WORD_BITS)], "vdd", "vss"]
    delay = bench.clock_to_output(word_wave(delays), "weak", ports, vdd=1.0)
    assert delay == pytest.approx(23 * PS, abs=0.01 * PS)


def test_clock_to_output_without_word_changes_fails():
    ports = ["ck1g6", *[f"d{n}" for n in range(bench.WORD_BITS)], "vdd", "vss"]
    wave = word_wave([40 * PS] * bench.WORD_BITS)
    for n in range(bench.WORD_BITS):
        wave[f"v(d{n}_weak)"] = np.zeros_like(wave["time"])
    with pytest.raises(MeasureError):
        bench.clock_to_output(wave, "weak", ports, vdd=1.0)


# DEMUX LEVEL AND STIMULUS

def test_every_demux_flop_is_found():
    ports, flops = bench.demux_flops(bench.DEMUX.read_text())
    assert ports[:4] == ["q0", "q1", "q2", "q3"] and ports[-2:] == ["vdd", "vss"]
    assert len(flops) == 4 + 2 + 4 + 24 + 16
    assert flops["retime0"] == ("q0", "lck270", True)
    assert flops["load15"] == ("g3_0", "ck1g6", True)


def test_a_garbled_demux_level_fails():
    with pytest.raises(bench.BenchError):
        bench.demux_flops("* nothing here\n")
    with pytest.raises(bench.BenchError):
        bench.demux_flops(".subckt demux a b vdd vss\nXone a clk vdd vss dff\n.ends demux\n")


def test_stimulus_starts_on_the_prbs7_period_end():
    bits = bench.bit_stream(20)
    assert "".join(map(str, bits)) == "10000001000001100001"
    points = bench.data_points(bits[:3], 0.005)
    # Rest at a zero, rise into the first bit around 19.53 ps before its centre, fall into the second
    assert points[0] == (0.0, -0.0025)
    boundary = bench.FIRST_BIT_CENTRE - bench.UI / 2
    assert points[1] == pytest.approx((boundary - 5 * PS, -0.0025))
    assert points[2] == pytest.approx((boundary + 5 * PS, 0.0025))
    assert points[3] == pytest.approx((boundary + bench.UI - 5 * PS, 0.0025))
    assert len(points) == 5


# WAVEFORM FILES

def test_a_missing_waveform_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        bench.read_run(tmp_path / "demux.data", ["v(q0_weak)"])


def test_a_garbled_waveform_file_fails():
    with pytest.raises(MeasureError):
        bench.read_run(CASES / "demux_garbled.data", ["v(q0_weak)", "v(xdemux_weak.lck0)"])


def test_a_run_that_stopped_early_fails():
    with pytest.raises(bench.BenchError):
        bench.read_run(CASES / "demux_short.data", ["v(q0_weak)", "v(xdemux_weak.lck0)"])


def test_word_errors_at_the_best_offset():
    sent = bench.bit_stream(100)
    stream = sent[21:21 + 48].copy()
    received = [int(sum(int(bit) << n for n, bit in enumerate(stream[16 * w:16 * w + 16]))) for w in range(3)]
    assert bench.word_errors(sent, received) == 0
    received[1] ^= 1 << 5
    received[2] ^= 1 << 15
    assert bench.word_errors(sent, received) == 2
    with pytest.raises(MeasureError):
        bench.word_errors(sent, [])
    with pytest.raises(MeasureError):
        bench.word_errors(sent[:20], received)


def test_deck_carries_the_header_netlist_and_both_inputs(tmp_path):
    ports, flops = bench.demux_flops(bench.DEMUX.read_text())
    flops.update(bench.DIVIDER_FLOPS)
    saves = bench.saved_vectors(ports, flops)
    text = bench.deck("/run/header.spice", "/run/cells.spice", bench.bit_stream(40), ports, saves,
                      tmp_path / "demux.data")
    assert '.include "/run/header.spice"' in text and '.include "/run/cells.spice"' in text
    assert text.count("V = pwl(time,") == 4 and text.count(" sampler_slice") == 8
    assert "PULSE" not in text and "PWL(" not in text
    assert text.count("floor(") == 4
    assert ", 0.5025," in text and ", 0.575," in text
    assert f"tran {bench.STEP} {bench.STOP}" in text
    assert "v(xdemux_strong.xdivider.bd4)" in saves and "v(xdemux_weak.lck270)" in saves
