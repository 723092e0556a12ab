import numpy as np
import pytest

from metra import monitor_draw


# OFFSET AND STEP
def test_offset_and_step_known_answer():
    # trim 0 after +preset, trim 0 after -preset, trim +8, trim -8
    offset, step = monitor_draw.offset_and_step([3.0e-3, 2.0e-3, 45.0e-3, -35.0e-3])
    assert offset == pytest.approx(2.5e-3)
    assert step == pytest.approx(80e-3 / 16)


def test_offset_and_step_follow_the_searches_order():
    assert monitor_draw.searches() == [(0, monitor_draw.PRESET), (0, -monitor_draw.PRESET),
                                       (8, monitor_draw.PRESET), (-8, monitor_draw.PRESET)]
    # A trim that lowers the trip gives a negative step, not a positive one
    _, step = monitor_draw.offset_and_step([0.0, 0.0, -16.0e-3, 16.0e-3])
    assert step == pytest.approx(-2e-3)


@pytest.mark.parametrize("trips", [[1e-3, 2e-3, 3e-3], [1e-3, np.nan, 3e-3, 4e-3], [1e-3, 1e-3, 0.128, -0.01],
                                   [1e-3, 1e-3, 2e-3, 2e-3]])
def test_bad_trips_fail(trips):
    with pytest.raises(monitor_draw.DrawError):
        monitor_draw.offset_and_step(trips)


# DECKS
def test_trip_deck_gives_each_search_its_preset_trim_and_the_lanes_draw(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    text = monitor_draw.trip_deck(0.7, 0.49, ["xarm.n1", "xthr.n3"], [1e-3, -2e-3], (0.491, 0.489))
    calls = [line for line in text.split("\n") if line.startswith("xs")]
    assert len(calls) == 4
    # zero code 128: only thr7 high; trim +8 is 001000 and -8 is 111000
    assert calls[0].split()[4:12] == ["vss"] * 7 + ["vdd"]
    assert calls[2].split()[12:18] == ["vss", "vss", "vss", "vdd", "vss", "vss"]
    assert calls[3].split()[12:18] == ["vss", "vss", "vss", "vdd", "vdd", "vdd"]
    # the negative preset swaps the preset sources
    assert "Vofsp1 ap1 pn dc 0" in text and "Vofsp0 ap0 pp dc 0" in text
    assert "alter @n.xs3.xthr.n3[delvtrand] = -2.000000e-03" in text
    assert ".ic v(xs2.refp)=0.491000 v(xs2.refn)=0.489000" in text


def test_slice_without_its_dac_fails():
    with pytest.raises(monitor_draw.DrawError):
        monitor_draw.slice_devices(".subckt monitor_slice a b\nN1 a b vss vss nmos_lvt\n.ends\n", "")


# CHAIN DRAW
CELLS = "".join(f".subckt {cell} a y vdd vss\nN1 y a vss vss nmos_lvt\nN2 y a vdd vdd pmos_lvt\n.ends\n"
                for cell in ("clk_buf", "clk_sel", "dff"))


def levels():
    return "".join((monitor_draw.ROOT / level).read_text() for level in monitor_draw.LANE_LEVELS)


def test_chain_devices_name_each_lane_device_in_the_chain_deck():
    names = monitor_draw.chain_devices(CELLS, levels())
    assert names["@n.xlane.xmcap.xretime.n1[delvtrand]"] == "@n.xcap.xretime.n1[delvtrand]"
    assert names["@n.xlane.xmcap.xcapture3.n2[delvtrand]"] == "@n.xcap.xcapture3.n2[delvtrand]"
    assert names["@n.xlane.xmck.xbuf.n2[delvtrand]"] == "@n.xckm.n2[delvtrand]"
    # 27 cells in the capture and one output buffer, two devices each
    assert len(names) == 56
    assert not any(".xmsa." in name or ".xdmx." in name for name in names)


def test_chain_devices_fail_on_a_changed_lane_or_an_empty_cell():
    renamed = levels().replace("xmcap qm ckm ck1g6", "xcapture qm ckm ck1g6")
    with pytest.raises(monitor_draw.DrawError, match="xlane.xmcap"):
        monitor_draw.chain_devices(CELLS, renamed)
    empty = CELLS.replace("N1 y a vss vss nmos_lvt\nN2 y a vdd vdd pmos_lvt\n.ends\n.subckt clk_sel",
                          ".ends\n.subckt clk_sel")
    with pytest.raises(monitor_draw.DrawError, match="clk_buf"):
        monitor_draw.chain_devices(empty, levels())
    with pytest.raises(monitor_draw.DrawError):
        monitor_draw.chain_devices("", "")
