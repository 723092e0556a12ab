import pytest

from metra import lane, lane_seed

LEVEL = """* lane
.subckt metra_lane iin ck0 d0 vdd vss
xfe iin sp sn vdd vss metra_fe
xcb0 ck0 ckb0 vdd vss clk_buf
xsa0 sp sn ckb0
+ q0 qb0 vdd vss sampler_slice
xdmx q0 ckb0 d0 vdd vss demux
xmsa sp sn ckm qm qbm vdd vss monitor_slice
.ends metra_lane
"""


def test_seed_level_keeps_the_front_and_clocks_and_drops_the_back_end():
    text = lane_seed.seed_level(LEVEL)
    assert text.startswith(".subckt metra_lane_seed iin ck0 d0 vdd vss")
    assert "xfe " in text and "xcb0 " in text
    assert "xsa0" not in text and "xdmx" not in text and "xmsa" not in text
    assert text.rstrip().endswith(".ends")


def test_seed_level_without_the_lane_or_its_back_end_fails():
    with pytest.raises(lane_seed.SeedError, match="no .subckt metra_lane"):
        lane_seed.seed_level("* nothing\n")
    with pytest.raises(lane_seed.SeedError, match="none of the cells"):
        lane_seed.seed_level(".subckt metra_lane a b\nxfe a b metra_fe\n.ends metra_lane\n")


def test_nodesets_known_answer():
    text = "\n".join(["xlane.sp = 4.4360059789e-01", "d3 = 3.2e-01", "xlane.xtia.n1#dbody = 0.1",
                      "vdd#branch = -1.2e-03", "iin = 2.0237415032e-01", "Circuit: seed", "xlane.xcb0.x1 = .7"])
    assert lane_seed.nodesets(text) == [".nodeset v(xlane.sp)=0.443601", ".nodeset v(iin)=0.202374",
                                        ".nodeset v(xlane.xcb0.x1)=0.7"]


def test_nodesets_without_a_lane_node_fail():
    with pytest.raises(lane_seed.SeedError):
        lane_seed.nodesets("iin = 0.2\nvdd = 0.7\n")
    with pytest.raises(lane_seed.SeedError):
        lane_seed.nodesets("ngspice aborted\n")


def test_prelude_includes_the_seed_only_once_written(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert not any(lane.SEED_FILE in line for line in lane.prelude("t"))
    (tmp_path / lane.SEED_FILE).write_text(".nodeset v(xlane.sp)=0.4\n")
    assert f'.include "{tmp_path / lane.SEED_FILE}"' in lane.prelude("t")
    monkeypatch.delenv("SIGNOFF_DIR")
    assert not any(lane.SEED_FILE in line for line in lane.prelude("t"))


def test_seed_deck_holds_clocks_low_and_the_reduced_lane(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    text = lane_seed.seed_deck({"mph": 2}, "op.txt")
    assert "Vck90 cks90 0 0" in text
    call = next(line for line in text.split("\n") if line.startswith("xlane "))
    assert call.endswith(" metra_lane_seed")
    assert "print all > op.txt" in text
