import numpy as np
import pytest

from metra import lane, prbs


def level_at(points, when):
    times, values = zip(*points)
    return float(np.interp(when, times, values))


# PHOTOCURRENT
def test_photocurrent_starts_at_the_pattern_mean():
    bits = prbs.prbs7(127)
    points = lane.photocurrent(bits, 10 * lane.UI)
    assert level_at(points, 0) == pytest.approx(64 / 127 * lane.AMPLITUDE)
    assert level_at(points, 9 * lane.UI) == pytest.approx(64 / 127 * lane.AMPLITUDE)


def test_photocurrent_carries_each_bit_at_its_centre():
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 0])
    start = 5 * lane.UI
    points = lane.photocurrent(bits, start)
    centres = [level_at(points, start + (n + 0.5) * lane.UI) for n in range(len(bits))]
    assert centres == pytest.approx(list(bits * lane.AMPLITUDE))


def test_photocurrent_edges_are_real_and_centred_on_the_bit_boundary():
    bits = np.array([0, 1, 1, 0])
    start = 5 * lane.UI
    points = lane.photocurrent(bits, start)
    rise = start + lane.UI
    assert level_at(points, rise) == pytest.approx(lane.AMPLITUDE / 2)
    assert level_at(points, rise - lane.EDGE / 4) == pytest.approx(lane.AMPLITUDE / 4)
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


# CROSSINGS
def test_crossings_find_the_right_edge_and_interpolate():
    time = np.arange(0, 100e-12, 1e-12)
    square = np.where((time >= 20.5e-12) & (time < 60.5e-12), 0.7, 0.0)
    assert lane.first_crossing(time, square, 0.35, 0.0) == pytest.approx(20.5e-12, abs=1e-15)
    assert lane.first_crossing(time, square, 0.35, 0.0, rising=False) == pytest.approx(60.5e-12, abs=1e-15)
    ramp = np.clip((time - 10e-12) / 20e-12, 0, 1) * 0.7
    assert lane.first_crossing(time, ramp, 0.35, 0.0) == pytest.approx(20e-12, abs=1e-15)


def test_crossing_after_a_time_skips_earlier_edges():
    time = np.arange(0, 200e-12, 1e-12)
    clock = np.where(np.arange(time.size) % 100 < 50, 0.0, 0.7)
    assert lane.first_crossing(time, clock, 0.35, 0.0) == pytest.approx(49.5e-12, abs=1e-15)
    assert lane.first_crossing(time, clock, 0.35, 60e-12) == pytest.approx(149.5e-12, abs=1e-15)


def test_missing_crossing_fails():
    time = np.arange(0, 100e-12, 1e-12)
    with pytest.raises(lane.LaneError, match="no rising crossing"):
        lane.first_crossing(time, np.zeros_like(time), 0.35, 0.0)


# DECK
def test_deck_needs_the_signoff_header(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(lane.LaneError, match="SIGNOFF_HEADER"):
        lane.deck("t", [(0, 0)], (0, 0, 0, 0), 1e-9, ["v(x)"], "out.data")


def test_deck_ties_trims_agc_cal_and_monitor_codes_low(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text = lane.deck("t", [(0, 0)], (1e-12, 2e-12, 3e-12, 4e-12), 1e-9, ["v(x)"], "out.data")
    call = next(line for line in text.split("\n") if line.startswith("xlane "))
    nodes = call.split()[1:-1]
    ports = lane.lane_ports()
    assert len(nodes) == len(ports)
    for port, node in zip(ports, nodes):
        if port == "thr7":
            expected = "vdd"  # the monitor's zero threshold, code 128
        elif lane.TIED_LOW.match(port):
            expected = "vss"
        else:
            expected = port
        assert node == expected
    assert text.index(".option seed=") < text.index(".include")
    assert ".nodeset" not in text


def test_deck_sets_codes_and_their_trim_nodesets(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    codes = {"t1": -3, "t2": 5, "agc": 0b0011}
    text = lane.deck("t", [(0, 0)], (1e-12, 2e-12, 3e-12, 4e-12), 1e-9, ["v(x)"], "out.data", codes)
    call = next(line for line in text.split("\n") if line.startswith("xlane "))
    tied = dict(zip(lane.lane_ports(), call.split()[1:-1]))
    assert [tied[f"t1_{bit}"] for bit in range(6)] == ["vdd", "vss", "vdd", "vdd", "vdd", "vdd"]
    assert [tied[f"t2_{bit}"] for bit in range(6)] == ["vdd", "vss", "vdd", "vss", "vss", "vss"]
    assert [tied[f"agc{bit}"] for bit in range(4)] == ["vdd", "vdd", "vss", "vss"]
    assert all(tied[f"t0_{bit}"] == "vss" for bit in range(6))
    nodesets = [line for line in text.split("\n") if line.startswith(".nodeset")]
    assert ".nodeset v(xlane.xsa2.xtrim.platep0)=0" in nodesets
    assert ".nodeset v(xlane.xsa2.xtrim.platep2)=0" in nodesets
    assert ".nodeset v(xlane.xsa2.xtrim.platep1)=0" not in nodesets
    # -3 is 111101: four magnitude plates and every plate of the sign
    assert sum("xsa1." in line for line in nodesets) == 4 + 6


def test_code_bits_known_answers():
    bits = lane.code_bits({"t0": -32, "mdly": 100, "thr": 1})
    assert [bits[f"t0_{bit}"] for bit in range(6)] == [0, 0, 0, 0, 0, 1]
    assert [bits[f"mdly{bit}"] for bit in range(7)] == [0, 0, 1, 0, 0, 1, 1]
    assert [bits[f"thr{bit}"] for bit in range(8)] == [1, 0, 0, 0, 0, 0, 0, 0]


def test_code_bits_refuse_bad_codes():
    for codes in ({"t0": 32}, {"t0": -33}, {"agc": 16}, {"mph": -1}, {"thr": 256}, {"trim9": 0}, {"t1": 1.5}):
        with pytest.raises(lane.LaneError):
            lane.code_bits(codes)


# LANE PORTS
def test_lane_ports_follow_the_level_file(tmp_path):
    level = tmp_path / "lane.sp"
    level.write_text("* lane\n.subckt metra_lane iin iref\n+ t0_0 agc0 cal\n+ thr7 mph1 det m3 d0 vdd vss\nxbias iref a "
                     "vdd vss bias\n.ends metra_lane\n")
    ports = lane.lane_ports(level)
    assert ports == ["iin", "iref", "t0_0", "agc0", "cal", "thr7", "mph1", "det", "m3", "d0", "vdd", "vss"]
    assert [port for port in ports if lane.TIED_LOW.match(port)] == ["t0_0", "agc0", "cal", "thr7", "mph1"]


def test_lane_ports_without_the_lane_fail(tmp_path):
    level = tmp_path / "lane.sp"
    level.write_text(".subckt metra_fe iin out vdd vss\n.ends\n")
    with pytest.raises(lane.LaneError, match="no .subckt metra_lane"):
        lane.lane_ports(level)


def test_held_ports_keep_their_own_nodes(monkeypatch, tmp_path):
    call = lane.lane_call(held=["agc0", "agc1", "agc2", "agc3"]).split()
    ports = lane.lane_ports()
    for port, node in zip(ports, call[1:-1]):
        assert node == (port if port.startswith("agc") or not lane.TIED_LOW.match(port)
                        else "vdd" if port == "thr7" else "vss")


# PATTERN
def test_pattern_starts_on_the_bit_asked_for_and_stays_prbs7():
    whole = prbs.prbs7(400)
    for first in (0, 1):
        bits = lane.pattern(first)
        assert bits[0] == first and len(bits) == lane.SENT_BITS
        lead = next(index for index in range(127) if np.array_equal(whole[index:index + lane.SENT_BITS], bits))
        assert lead < 127
    with pytest.raises(lane.LaneError):
        lane.pattern(2)


def test_start_level_is_the_long_run_mean_not_the_sent_bits_mean():
    bits = np.zeros(10, dtype=np.uint8)
    assert level_at(lane.photocurrent(bits, 5 * lane.UI), 0) == pytest.approx(50.39e-6, rel=1e-3)


def test_parameters_follow_a_rows_wire_factor(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TIA_WIRE", raising=False)
    plain = lane.parameters()
    assert len(plain) == 1 and plain[0].endswith('spice/params.spice"')
    monkeypatch.setenv("SIGNOFF_TIA_WIRE", "2.0")
    doubled = lane.parameters()
    assert doubled[0] == plain[0]
    assert doubled[1] == ".param tia_wire=2"


@pytest.mark.parametrize("wire", ["two", "0", "-2"])
def test_parameters_refuse_a_bad_wire_factor(monkeypatch, wire):
    monkeypatch.setenv("SIGNOFF_TIA_WIRE", wire)
    with pytest.raises(lane.LaneError):
        lane.parameters()


# BREAKPOINT-FREE SOURCES
def pwl_points(call):
    """The x and y values of the pwl() in a B-source line with its continuation lines, its first argument left out."""
    inside = call.replace("\n+", " ").split("pwl(", 1)[1].rsplit(")", 1)[0]
    depth, arguments, word = 0, [], ""
    for character in inside:
        depth += {"(": 1, ")": -1}.get(character, 0)
        if character == "," and depth == 0:
            arguments.append(word)
            word = ""
        else:
            word += character
    numbers = np.array([float(argument) for argument in arguments[1:] + [word]])
    return numbers[0::2], numbers[1::2]


def test_clock_phases_are_b_sources_with_the_pulse_edges():
    lines = lane.clocks([0.0, 39e-12, 78e-12, 117e-12])
    sources = [line for line in lines if line.startswith("Bck")]
    assert len(sources) == 4 and not any(line.startswith("Vck") for line in lines)
    assert "Rck90 cks90 ck90 50" in lines
    assert "max(time-3.900000e-11,0)" in sources[1] and "floor(" in sources[1]
    times, levels = pwl_points(sources[1])
    edge, period = lane.CLOCK_EDGE, lane.PERIOD
    assert times == pytest.approx([0, edge, period / 2, period / 2 + edge, period])
    assert levels == pytest.approx([0, 1, 1, 0, 0])
    assert sources[0].startswith("Bck0 cks0 0 V={vdd}*pwl(")


def test_clocks_held_low_are_dc_sources():
    lines = lane.clocks_low()
    assert "Vck270 cks270 0 0" in lines and "Rck270 cks270 ck270 50" in lines


def test_photocurrent_source_holds_its_last_level():
    bits = np.array([1, 0, 0, 1, 1, 0, 1, 1])
    points = lane.photocurrent(bits, 5 * lane.UI)
    source = next(line for line in lane.photodiode(points) if line.startswith("Bpd"))
    assert source.startswith("Bpd pd 0 I=pwl(time, ")
    times, levels = pwl_points(source)
    assert times[:-1] == pytest.approx([time for time, _ in points], rel=1e-6)
    assert levels[:-1] == pytest.approx([level for _, level in points], rel=1e-6)
    assert levels[-1] == pytest.approx(lane.AMPLITUDE) and times[-1] > points[-1][0] + 0.5


def test_constant_photocurrent_is_a_dc_source_and_only_it_takes_ac():
    assert "Ipd pd 0 dc 5.000000e-05 AC 1" in lane.photodiode([(0.0, 50e-6), (1e-9, 50e-6)], " AC 1")
    with pytest.raises(lane.LaneError, match="cannot take"):
        lane.photodiode([(0.0, 0.0), (1e-9, 50e-6)], " AC 1")
    with pytest.raises(lane.LaneError):
        lane.photodiode([])


def test_fewer_than_144_compared_bits_fail():
    assert lane.MIN_COMPARED_BITS == 144 and lane.SENT_BITS == 160
    assert lane.SENT_BITS - lane.WORD_BITS + 1 >= lane.MIN_COMPARED_BITS


# OPERATING POINT METHOD
ROWS = "No. of Data Rows : 1\n"
DYNAMIC_FAILS = "Note: Starting dynamic gmin stepping\nTrying gmin =   1.0000E-03 Warning: Further gmin increment\n" \
                "Warning: Dynamic gmin stepping failed\n"
TRUE_FAILS = "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
SOURCE_FAILS = "Note: Starting source stepping\nSupplies reduced to   0.0000% Warning: source stepping failed\n"


@pytest.mark.parametrize("log, method", [
    ("Doing analysis at TEMP = 25.000000\n" + ROWS, 0),
    ("Note: Starting dynamic gmin stepping\nTrying gmin =   1.0000E-02 Note: One successful gmin step\n"
     "Note: Dynamic gmin stepping completed\n" + ROWS, 1),
    (DYNAMIC_FAILS + "Note: Starting true gmin stepping\nNote: True gmin stepping completed\n" + ROWS, 2),
    (DYNAMIC_FAILS + TRUE_FAILS + "Note: Starting source stepping\nNote: One successful source step\n"
     "Note: Source stepping completed\n" + ROWS, 3),
    (DYNAMIC_FAILS + TRUE_FAILS + SOURCE_FAILS + "Note: Transient op started\n"
     "Note: Transient op finished successfully\n" + ROWS, 4),
    # Two operating points, the second by gmin stepping
    (ROWS + "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" + ROWS, 1),
])
def test_operating_point_method_is_the_one_that_completed(log, method):
    assert lane.operating_point_method(log)["method"] == method


@pytest.mark.parametrize("log", [
    "",
    "Doing analysis at TEMP = 25.000000\n",
    DYNAMIC_FAILS + ROWS,
    DYNAMIC_FAILS + TRUE_FAILS + SOURCE_FAILS + "Note: Transient op started\n" + ROWS,
    "Note: Source stepping completed\n" + ROWS,
    "Note: Starting dynamic gmin stepping\nNote: True gmin stepping completed\n" + ROWS,
    DYNAMIC_FAILS + "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n" + ROWS,
])
def test_operating_point_method_refuses_a_log_with_no_completed_method(log):
    with pytest.raises(lane.LaneError):
        lane.operating_point_method(log)


def test_singular_warnings_are_counted():
    log = "Warning: singular matrix:  check node a\nNote: Starting dynamic gmin stepping\n" \
          "Warning: singular matrix:  check node b\nNote: Dynamic gmin stepping completed\n" + ROWS
    assert lane.operating_point_method(log) == {"method": 1, "singular_warnings": 2}


def test_method_note_names_every_method():
    note = lane.method_note("op_method")
    assert note.startswith("op_method: 0 plain Newton, 1 dynamic gmin stepping") and "4 transient" in note


# NODESETS
def test_nodesets_keep_every_node_and_drop_branches(tmp_path):
    path = tmp_path / "lane.op"
    path.write_text("ck0 = 2.322218559e-10\nxlane.sp = 3.512345678e-01\nvdd#branch = -1.2e-03\n"
                    "n.xlane.xsa0.n1#di = 1.0e-01\n\n")
    assert lane.read_nodesets(path) == [".nodeset v(ck0)=2.322218559e-10", ".nodeset v(xlane.sp)=3.512345678e-01"]


@pytest.mark.parametrize("text", ["", "vdd#branch = -1e-3\n", "xlane.sp = \n", "xlane.sp = nan\n",
                                  "xlane.sp 0.35\n"])
def test_nodesets_from_a_bad_file_fail(tmp_path, text):
    path = tmp_path / "lane.op"
    path.write_text(text)
    with pytest.raises(lane.LaneError):
        lane.read_nodesets(path)
    with pytest.raises(lane.LaneError, match="no such file"):
        lane.read_nodesets(tmp_path / "missing.op")


def test_lane_deck_takes_nodesets_in_place_of_trim_nodesets(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    seeds = [".nodeset v(xlane.sp)=0.35"]
    text = lane.deck("t", [(0, 0), (1e-10, 1e-4)], (0, 0, 0, 0), 1e-9, ["v(x)"], "out.data", {"t2": 5}, seeds)
    nodesets = [line for line in text.split("\n") if line.startswith(".nodeset")]
    assert nodesets == seeds


def test_merged_nodesets_take_the_overrides():
    seeds = [".nodeset v(a)=0.1", ".nodeset v(xlane.xsa0.xtrim.platep0)=0.7"]
    merged = lane.merge_nodesets(seeds, [".nodeset v(xlane.xsa0.xtrim.platep0)=0"])
    assert merged == [".nodeset v(a)=0.1", ".nodeset v(xlane.xsa0.xtrim.platep0)=0"]


def test_clock_op_falls_back_to_the_code_0_seeds_only_on_failure(monkeypatch, tmp_path):
    calls = []

    def fake_operating_point(folder, name, codes=None, seeds=()):
        calls.append((name, list(seeds)))
        if not seeds and name == "clock_op" and codes.get("t0") == 1:
            raise lane.LaneError("ngspice failed on clock_op.sp: Error: Transient op failed")
        return [".nodeset v(a)=0.1"], {"method": 1, "singular_warnings": 0}

    def fake_run(folder, name, text, expected):
        time = np.arange(0, 1.6 * lane.PERIOD, 1e-12)
        clock = np.where((time % lane.PERIOD) > 20e-12, 0.7, 0.0) * ((time % lane.PERIOD) < lane.PERIOD / 2 + 20e-12)
        expected[0].write_text("time v(xlane.ckb0)\n" + "\n".join(f"{t:.6e} {v:.4f}" for t, v in zip(time, clock)))
        return "No. of Data Rows : 10\n"

    monkeypatch.setattr(lane, "operating_point", fake_operating_point)
    monkeypatch.setattr(lane, "run", fake_run)
    monkeypatch.setattr(lane, "deck", lambda *arguments: "deck")
    seeds = [".nodeset v(a)=0.2"]
    delay, _, methods = lane.clock_delay(tmp_path, 0.7, {"t0": 0}, seeds)
    assert methods["clock_op_attempts"] == 1 and calls == [("clock_op", [])]
    assert delay == pytest.approx(20e-12, abs=1.5e-12)
    calls.clear()
    _, _, methods = lane.clock_delay(tmp_path, 0.7, {"t0": 1}, seeds)
    assert methods["clock_op_attempts"] == 2 and calls == [("clock_op", []), ("clock_op_seeded", seeds)]
    with pytest.raises(lane.LaneError, match="Transient op failed"):
        lane.clock_delay(tmp_path, 0.7, {"t0": 1})
