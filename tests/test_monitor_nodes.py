import pytest

from metra import lane, monitor_nodes


# THRESHOLD DAC
def test_zero_code_sits_at_the_level_nodesets():
    levels = monitor_nodes.dac_levels(128)
    assert levels["refp"] == pytest.approx(0.49, abs=0.002)
    assert levels["refn"] == pytest.approx(0.49, abs=0.002)
    assert levels["legp7"] == 0.7 and levels["legn7"] == 0
    assert all(levels[f"legp{bit}"] == 0 and levels[f"legn{bit}"] == 0.7 for bit in range(7))


def test_ideal_ladder_gives_code_over_256(monkeypatch):
    # An exact R-2R with no pull-up or pull-down puts V * code / 256 on its output.
    monkeypatch.setattr(monitor_nodes, "RUNG", monitor_nodes.LEG / 2)
    monkeypatch.setattr(monitor_nodes, "PULL_UP", 1e18)
    monkeypatch.setattr(monitor_nodes, "PULL_DOWN", 1e18)
    for code in (1, 128, 200, 255):
        legs = [float((code >> bit) & 1) for bit in range(8)]
        assert monitor_nodes.ladder(legs, 0.0, 1.0)[-1] == pytest.approx(code / 256, abs=1e-9)


def test_threshold_moves_the_right_way_and_is_symmetric():
    low, high = monitor_nodes.dac_levels(0), monitor_nodes.dac_levels(255)
    assert high["refp"] - high["refn"] > 0.3
    assert low["refp"] - low["refn"] < -0.3
    assert high["refp"] - high["refn"] == pytest.approx(-(low["refp"] - low["refn"]), rel=0.02)
    steps = [monitor_nodes.dac_levels(code)["refp"] for code in range(0, 256, 16)]
    assert all(later > earlier for earlier, later in zip(steps, steps[1:]))


@pytest.mark.parametrize("code", [-1, 256, 12.0, None])
def test_bad_threshold_codes_fail(code):
    with pytest.raises(monitor_nodes.NodesetError):
        monitor_nodes.dac_levels(code)


# ZERO TRIM
def test_trim_plates_known_answers():
    assert monitor_nodes.trim_plates_low(0) == []
    assert monitor_nodes.trim_plates_low(5) == ["platep0", "platep2"]
    # -3 is 111101: four magnitude plates and every plate of the sign
    plates = monitor_nodes.trim_plates_low(-3)
    assert plates[:4] == ["platep0", "platep2", "platep3", "platep4"]
    assert plates[4:] == [f"platen{bit}" for bit in range(6)]


@pytest.mark.parametrize("code", [-33, 32, 1.5])
def test_bad_trim_codes_fail(code):
    with pytest.raises(monitor_nodes.NodesetError):
        monitor_nodes.trim_plates_low(code)


# LANE NODESETS
def test_default_codes_add_nothing_to_the_levels():
    assert lane.monitor_nodesets({}) == []


def test_codes_set_legs_ladder_plates_and_capture_edge():
    lines = lane.monitor_nodesets({"thr": 1, "mtrim": 2, "medge": 1})
    text = "\n".join(lines)
    assert ".nodeset v(xlane.xmsa.xthr.legp0)=0.7000" in text
    assert ".nodeset v(xlane.xmsa.xthr.legn0)=0.0000" in text
    assert ".nodeset v(xlane.xmsa.xthr.legp7)=0.0000" in text
    assert ".nodeset v(xlane.xmsa.xtrim.platep1)=0" in text
    assert "platep0" not in text
    assert "v(xlane.xmcap.cke)=0.7" in text
    assert ".nodeset v(xlane.xmcap.xcapture3.ckb)=0" in text
    refp = float(text.split("v(xlane.xmsa.refp)=")[1].split()[0])
    refn = float(text.split("v(xlane.xmsa.refn)=")[1].split()[0])
    assert refp < refn


def test_bad_lane_codes_fail():
    with pytest.raises(lane.LaneError):
        lane.monitor_nodesets({"thr": 300})
    with pytest.raises(lane.LaneError):
        lane.monitor_nodesets({"medge": 2})
