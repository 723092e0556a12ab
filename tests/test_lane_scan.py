import numpy as np
import pytest

from metra import lane_scan
from metra.lane import PERIOD, UI
from metra.lane_scan import ScanError

HEADER = ("# corner typical, data sampling at 112 pulse steps, words per point 4, ui_s 3.906250e-11\n"
          "# centre mph 0 mdly 41 medge 0 codes_per_ui 50 time_s 7.0e-12\n"
          "# mph mdly thr errors bits time_s threshold_v\n")


def scan_text(open_rows, phase=0, codes=range(0, 256, 32)):
    """A scan map whose delay code d is open from low to high (threshold codes) where open_rows[d] = (low, high)."""
    lines = [HEADER]
    for mdly, span in open_rows.items():
        for thr in codes:
            errors = 0 if span and span[0] <= thr <= span[1] else 3
            lines.append(f"{phase} {mdly} {thr} {errors} 32 {(mdly - 41) * 8e-13:.6e} {(thr - 128) * 2.3e-3:.6e}\n")
    return "".join(lines)


EYE = {10: None, 14: (96, 160), 18: (64, 192), 22: (32, 224), 26: (64, 160), 30: None}


# SCAN MAP

def test_parse_reads_centre_and_points():
    scan = lane_scan.parse_points(scan_text(EYE))
    assert (scan["mph"], scan["mdly"], scan["medge"], scan["codes_per_ui"]) == (0, 41, 0, 50)
    assert len(scan["points"]) == 6 * 8
    assert scan["points"][0] == {"mph": 0, "mdly": 10, "thr": 0, "errors": 3, "bits": 32,
                                 "time_s": pytest.approx(-24.8e-12), "threshold_v": pytest.approx(-0.2944)}


@pytest.mark.parametrize("text", ["", HEADER, HEADER + "0 10 0 3 32 -2.4e-11\n", HEADER + "0 10 x 3 32 1 2\n",
                                  HEADER + "0 10 0 3 32 1e-12 abc\n", HEADER.replace("centre", "center") + "0 1 2 3 4 5 6\n"])
def test_parse_refuses_garbled_maps(text):
    with pytest.raises(ScanError):
        lane_scan.parse_points(text)


def test_edges_run_round_the_zero_code():
    found, open_delays = lane_scan.edges(lane_scan.parse_points(scan_text(EYE))["points"], 0)
    assert open_delays == [14, 18, 22, 26]
    assert found[14] == (64, 96, 160, 192)
    assert found[18] == (32, 64, 192, 224)
    assert 22 not in found  # open to the last scanned code, so no top edge
    assert found[26] == (32, 64, 160, 192)


def test_edges_ignore_an_open_code_beyond_the_first_closed_one():
    text = scan_text({14: (96, 160)}).replace("0 14 224 3 32", "0 14 224 0 32")
    found, _ = lane_scan.edges(lane_scan.parse_points(text)["points"], 0)
    assert found[14] == (64, 96, 160, 192)


def test_edges_need_points_at_the_phase_select():
    with pytest.raises(ScanError):
        lane_scan.edges(lane_scan.parse_points(scan_text(EYE))["points"], 2)


def test_scan_eye_height_and_width():
    found, open_delays = lane_scan.edges(lane_scan.parse_points(scan_text(EYE))["points"], 0)
    volts = lambda code: (code - 128) * 2e-3
    height, width = lane_scan.scan_eye(found, open_delays, volts, 50, 4)
    # Widest at delay code 18: midpoints 48 and 208
    assert height == pytest.approx(160 * 2e-3)
    assert width == pytest.approx((26 - 14 + 4) / 50)


def test_scan_eye_refuses_a_split_eye():
    rows = {**EYE, 22: None}
    found, open_delays = lane_scan.edges(lane_scan.parse_points(scan_text(rows))["points"], 0)
    with pytest.raises(ScanError):
        lane_scan.scan_eye(found, open_delays, lambda code: code * 1e-3, 50, 4)
    with pytest.raises(ScanError):
        lane_scan.scan_eye({}, [], lambda code: code * 1e-3, 50, 4)


def test_transfer_interpolates_and_refuses_bad_pairs():
    threshold = lane_scan.transfer({"threshold_v": [[0, -0.2944], [255, 0.2921]]})
    assert threshold(0) == pytest.approx(-0.2944)
    assert threshold(255) == pytest.approx(0.2921)
    assert threshold(128) == pytest.approx(-0.2944 + 128 * 0.5865 / 255)
    for pairs in ([[0, 0.1]], [[255, 0.3], [0, -0.3]], [0, 1, 2]):
        with pytest.raises(ScanError):
            lane_scan.transfer({"threshold_v": pairs})


def test_check_points_three_delays_four_thresholds():
    found = {code: (32, 64, 192, 224) for code in range(10, 46, 4)}
    points = lane_scan.check_points(found)
    assert len(points) == 12
    assert sorted({mdly for mdly, _, _ in points}) == [18, 26, 34]
    assert [(thr, inside) for mdly, thr, inside in points if mdly == 26] == [(192, True), (224, False),
                                                                            (64, True), (32, False)]
    with pytest.raises(ScanError):
        lane_scan.check_points({10: (0, 8, 16, 24), 14: (0, 8, 16, 24)})


def test_grid_step():
    assert lane_scan.grid_step([8, 0, 4, 4, 12], "delay") == 4
    with pytest.raises(ScanError):
        lane_scan.grid_step([0, 4, 12], "delay")
    with pytest.raises(ScanError):
        lane_scan.grid_step([5], "delay")


# DECISIONS

def monitor_waves(skew, flip=()):
    """A monitor clock with a rising edge every period at skew after bit 4n's model instant, and a q that
    follows the sign of vdiff there, except at the edges in flip."""
    timing = {"start": 4 * UI, "latency": 100e-12, "first": 8, "compared": 160, "time_s": 5e-12}
    time = np.arange(0, 200 * UI, 0.5e-12)
    bits = np.array([(n * 37 // 5) % 2 for n in range(220)])
    vdiff = np.where(bits[np.clip(((time - timing["start"]) // UI).astype(int), 0, 219)] == 1, 0.2, -0.2)
    offset = timing["start"] + UI / 2 + timing["latency"] + timing["time_s"]
    clock = np.zeros_like(time)
    decision = np.zeros_like(time)
    for n, edge in enumerate(offset + skew + 4 * UI * np.arange(48)):
        clock[(time >= edge) & (time < edge + PERIOD / 2)] = 0.7
        instant = offset + 4 * n * UI
        level = np.interp(instant, time, vdiff) > 0
        decision[(time >= edge + 20e-12) & (time < edge + PERIOD + 20e-12)] = 0.7 * (level ^ (n in flip))
    return time, clock, decision, vdiff, timing


def test_compare_agrees_and_reads_skew():
    time, clock, decision, vdiff, timing = monitor_waves(3e-12)
    found = lane_scan.compare(time, clock, decision, time, vdiff, 0.7, timing, 0.0)
    assert found["transistor"] == found["model"]
    assert len(found["transistor"]) >= 38
    assert np.mean(found["skew_s"]) == pytest.approx(3e-12, abs=0.6e-12)


def test_compare_sees_a_flipped_decision_and_a_threshold_above_the_eye():
    time, clock, decision, vdiff, timing = monitor_waves(-3e-12, flip={20})
    found = lane_scan.compare(time, clock, decision, time, vdiff, 0.7, timing, 0.0)
    assert sum(a != b for a, b in zip(found["transistor"], found["model"])) == 1
    assert np.mean(found["skew_s"]) == pytest.approx(-3e-12, abs=0.6e-12)
    time, clock, decision, vdiff, timing = monitor_waves(0.0)
    found = lane_scan.compare(time, clock, decision, time, vdiff, 0.7, timing, 0.3)
    assert not any(found["model"]) and any(found["transistor"])


def test_compare_needs_decisions():
    time, clock, decision, vdiff, timing = monitor_waves(0.0)
    with pytest.raises(ScanError):
        lane_scan.compare(time, np.zeros_like(clock), decision, time, vdiff, 0.7, timing, 0.0)


# DECK TEXT

def test_clock_section_is_copied_and_checked():
    deck = ("title\n\n* CLOCK PHASES\nVck0 cks0 0 0\nRck0 cks0 ck0 50\nRck90 a ck90 50\nRck180 a ck180 50\n"
            "Rck270 a ck270 50\n\n* LANE\n")
    assert lane_scan.clock_section(deck)[1] == "Rck0 cks0 ck0 50"
    with pytest.raises(ScanError):
        lane_scan.clock_section(deck.replace("ck270", "ck27"))
    with pytest.raises(ScanError):
        lane_scan.clock_section(deck.replace("CLOCK PHASES", "CLOCKS"))


def test_pwl_source_follows_the_waveform():
    time = np.array([0.0, 10e-12, 20e-12])
    lines = lane_scan.pwl_source("Bsp", "sp", time, np.array([0.1, 0.3, 0.5]), 20e-12)
    text = " ".join(line.lstrip("+ ") for line in lines)
    assert text.startswith("Bsp sp 0 V = pwl(time,") and text.endswith(")")
    values = [float(word) for word in text[text.index("(time,") + 6:-1].replace(",", " ").split()]
    assert values[:4] == [0.0, 0.1, 1e-12, pytest.approx(0.12)]
    assert values[-2:] == [pytest.approx(20e-12), 0.5]
    with pytest.raises(ScanError):
        lane_scan.pwl_source("Bsp", "sp", time, np.array([0.1, 0.3, 0.5]), 30e-12)


@pytest.fixture
def signoff_env(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.delenv("SIGNOFF_TIA_WIRE", raising=False)
    return tmp_path


def test_dac_deck_sets_and_reads_every_net(signoff_env):
    nets = {"refp": "refp", "refn": "refn", "legp0": "xthr.legp0", "ap0": "xthr.ap0"}
    text = lane_scan.dac_deck([64, 200], nets, ["xarm.n1", "xthr.n2"], [0.01, -0.02])
    assert "xthr1 " in text and " refp1 refn1 vdd vss thr_dac" in text
    assert ".nodeset v(xthr1.legp0)=" in text and ".nodeset v(refp0)=" in text
    assert 'echo "dac_1_ap0 = $&v(xthr1.ap0)"' in text
    assert "alter @n.xthr0.n2[delvtrand] = -2.000000e-02" in text
    assert "xarm" not in text


def test_scan_deck_starts_dacs_settled_and_draws_every_slice(signoff_env):
    lane_text = "t\n* CLOCK PHASES\n" + "".join(f"R{p} a ck{p} 50\n" for p in (0, 90, 180, 270)) + "\n* LANE\n"
    time = np.array([0.0, 1e-9])
    wave = {"time": time, "v(xlane.sp)": np.array([0.4, 0.5]), "v(xlane.sn)": np.array([0.4, 0.3])}
    start = {code: {"refp": 0.3 + code * 1e-4, "xthr.ap0": 0.1} for code in (64, 200)}
    text, saves = lane_scan.deck(lane_text, wave, {"mph": 1, "mdly": 33, "mtrim": -1}, [200, 64], start,
                                 ["xarm.n1"], [0.005], 0.5e-9, "out.data")
    assert saves == ["v(ckm)", "v(qm0)", "v(qm1)"]
    assert "xmck ckb0 ckb90 ckb180 ckb270 vdd vss vdd vss vss vss vss vdd vss ckm vdd vss monitor_clock" in text
    assert f".ic v(xmsa0.refp)={0.32:.6f}" in text and f".ic v(xmsa1.refp)={0.3064:.6f}" in text
    assert "alter @n.xmsa1.xarm.n1[delvtrand] = 5.000000e-03" in text
    assert " uic" in text and "monitor_capture" not in text
    # trim -1 ties every trim bit high
    assert "xmsa0 sp sn ckm " + " ".join(["vss", "vss", "vss", "vdd", "vss", "vss", "vdd", "vdd"]) in text
    assert " vdd vdd vdd vdd vdd vdd qm0 qbm0" in text


def test_lane_draw_reads_the_draw_log_and_needs_every_device(tmp_path):
    (tmp_path / "monitor_draw.log").write_text("@n.xlane.xmsa.xarm.n8[delvtrand] = -1.5e-02\n"
                                               "@n.xlane.xmsa.xthr.n2[delvtrand] = 3e-03\n")
    assert lane_scan.lane_draw(tmp_path, ["xarm.n8", "xthr.n2"]) == [-1.5e-2, 3e-3]
    with pytest.raises(ScanError):
        lane_scan.lane_draw(tmp_path, ["xarm.n8", "xarm.n9"])
    with pytest.raises(ScanError):
        lane_scan.lane_draw(tmp_path / "none", ["xarm.n8"])


def test_check_needs_a_scan_map(tmp_path):
    with pytest.raises(ScanError):
        lane_scan.check(tmp_path, 0.7, tmp_path / "params.txt", tmp_path / "scan_points.txt", {}, {})
