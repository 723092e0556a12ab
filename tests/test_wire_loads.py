import pytest

from metra import wire_loads


def write(folder, log, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text(text)


def spec_trees(tmp_path, lane_doubled_height=180.0):
    drawn, doubled = tmp_path / "drawn", tmp_path / "doubled"
    for corner in wire_loads.CORNERS:
        for root, factor, zt, bw in [(drawn, 1, "4.975888e+01", "16.63"), (doubled, 2, "49.70", "16.60")]:
            write(root / "tia" / corner, "run.log",
                  f"tia_wire_factor = {factor}\nzt_dbohm            =  {zt}\nbw_ghz = {bw}\n")
        write(drawn / "noise" / corner, "run.log", "tia_wire_factor = 1\nin_rms_ua = 4.41\n")
        write(doubled / "noise" / corner, "run.log", "tia_wire_factor = 2.000000e+00\nin_rms_ua = 4.43\n")
        loops = "corner_mhz = 0.5\npeaking_db = 0.3\nsettle_50u_us = 4\nsettle_500u_us = 5\ndc_shift_mv = 0.1\n"
        write(drawn / "loops" / corner, "run.log", loops)
        write(doubled / "loops" / corner, "run.log", loops.replace("0.5\n", "0.6\n", 1))
        model = "eye_height_mv = 190\neye_width_ui = 0.8\nber_log10_100uapp = -13\nsensitivity_uapp = 90\n"
        write(drawn / "model" / corner, "command.log", model)
        write(doubled / "model" / corner, "command.log", model.replace("190", "188"))
    lane = "bit_errors = 0\nbits_compared = 144\neye_height_mv = 183.6\neye_width_ui = 0.876\nmodel_eye_error_pct = 3.9\n"
    write(drawn / "lane" / "slow", "command.log", lane)
    write(doubled / "lane" / "slow", "command.log", lane.replace("183.6", str(lane_doubled_height)))
    return drawn, doubled


def test_table_gives_each_figure_as_drawn_doubled_and_the_change(tmp_path):
    drawn, doubled = spec_trees(tmp_path)
    text = wire_loads.table(drawn, doubled)
    assert "     - 49.76 dBOhm\n     - 49.70 dBOhm\n     - -0.06 dBOhm" in text
    assert "     - 4.41 uArms\n     - 4.43 uArms\n     - +0.02 uArms" in text
    assert "     - 0.500 MHz\n     - 0.600 MHz\n     - +0.100 MHz" in text
    assert "     - 190.0 mVppd\n     - 188.0 mVppd\n     - -2.0 mVppd" in text
    assert "     - 183.6 mVppd\n     - 180.0 mVppd\n     - -3.6 mVppd" in text
    assert text.count("   * - Lane eye height") == 1
    assert "   * - Loops, peaking\n     - slow\n     - 0.30 dB\n     - 0.30 dB\n     - 0.00 dB\n" in text


def test_each_side_is_read_from_its_own_tree(tmp_path):
    drawn, doubled = spec_trees(tmp_path, lane_doubled_height=190.0)
    assert "     - 183.6 mVppd\n     - 190.0 mVppd\n     - +6.4 mVppd" in wire_loads.table(drawn, doubled)


def test_trees_given_in_the_wrong_order_are_refused(tmp_path):
    drawn, doubled = spec_trees(tmp_path)
    with pytest.raises(wire_loads.WireLoadError, match="ran with tia_wire=2, not 1"):
        wire_loads.table(doubled, drawn)


def test_later_log_wins_and_garbled_lines_are_not_figures(tmp_path):
    folder = tmp_path / "run"
    write(folder, "run.log", "in_rms_ua = 4.0\nbw_ghz = four\n")
    write(folder, "post.log", "in_rms_ua = 4.5\n")
    found = wire_loads.figures(folder)
    assert found["in_rms_ua"] == 4.5
    assert "bw_ghz" not in found


def test_missing_run_or_figure_fails(tmp_path):
    drawn, doubled = spec_trees(tmp_path)
    (doubled / "lane" / "slow" / "command.log").write_text("bit_errors = 0\n")
    with pytest.raises(wire_loads.WireLoadError, match="printed no bits_compared"):
        wire_loads.table(drawn, doubled)
    drawn, doubled = spec_trees(tmp_path / "again")
    (doubled / "model" / "fast" / "command.log").unlink()
    with pytest.raises(wire_loads.WireLoadError, match="holds none"):
        wire_loads.table(drawn, doubled)
    with pytest.raises(wire_loads.WireLoadError, match="no run tia/typical under"):
        wire_loads.table(drawn, tmp_path / "nowhere")
    assert wire_loads.main([str(tmp_path / "nowhere"), str(doubled), "-o", str(tmp_path / "out.rst")]) == 1


def test_runs_may_sit_in_signoff_sim_out_folders(tmp_path):
    drawn, doubled = spec_trees(tmp_path)
    out = tmp_path / "out"
    (out / "lane_slow" / "spec").mkdir(parents=True)
    (drawn / "lane").rename(out / "lane_slow" / "spec" / "lane")
    for bench in ["tia", "noise", "loops", "model"]:
        for corner in wire_loads.CORNERS:
            (out / f"{bench}_{corner}" / "spec" / bench).mkdir(parents=True)
            (drawn / bench / corner).rename(out / f"{bench}_{corner}" / "spec" / bench / corner)
    assert "     - 183.6 mVppd\n     - 180.0 mVppd\n     - -3.6 mVppd" in wire_loads.table(out, doubled)


def test_two_runs_of_one_bench_are_refused(tmp_path):
    drawn, doubled = spec_trees(tmp_path)
    (doubled / "again" / "spec" / "lane" / "slow").mkdir(parents=True)
    with pytest.raises(wire_loads.WireLoadError, match="2 runs lane/slow"):
        wire_loads.table(drawn, doubled)
