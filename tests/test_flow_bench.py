import shutil
from pathlib import Path

import pytest

from metra import flow_bench
from metra.flow_bench import FlowError

CASES = Path(__file__).parent / "cases" / "flow"


def run_folder(tmp_path, sdc="final.sdc", route="route.log", finish="finish.rpt", report="report.log",
               stat="synth_stat.txt", netlist="final.v"):
    results, logs, reports = flow_bench.folders(tmp_path)
    for folder in (results, reports):
        folder.mkdir(parents=True)
    shutil.copytree(CASES / "logs", logs)
    for case, target in ((sdc, results / "6_final.sdc"), (route, logs / "5_2_route.log"),
                         (finish, reports / "6_finish.rpt"), (report, logs / "6_report.log"),
                         (stat, reports / "synth_stat.txt"), (netlist, results / "6_final.v")):
        if case:
            shutil.copy(CASES / case, target)
    return tmp_path


def sta(name):
    return flow_bench.parse_sta((CASES / name).read_text())


# FIGURES

def test_figures_of_a_finished_run(tmp_path):
    slack = {"slow": sta("sta_slow.log"), "fast": sta("sta_fast.log")}
    values = flow_bench.figures(run_folder(tmp_path), slack)
    assert values["route_violations"] == 0
    assert values["setup_slack_ps"] == pytest.approx(-212.57)
    assert values["hold_slack_ps"] == pytest.approx(4.91)
    assert values["derate_pct"] == pytest.approx(5)
    assert values["logic_power_mw"] == pytest.approx(0.348)
    assert values["logic_power_slow_mw"] == pytest.approx(0.238)
    assert values["logic_cells"] == 20085 - 782
    assert values["logic_area_um2"] == pytest.approx(2408)
    assert values["synth_cells"] == 5873
    assert (values["tie_cells"], values["cell_types"]) == (3, 4)
    assert values["flow_threads"] == 2
    assert values["cpu_4_1_cts_minutes"] == pytest.approx(20)
    assert values["cpu_1_2_yosys_minutes"] == pytest.approx(14.6 / 60)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_the_worst_corner_is_taken_for_setup_and_hold_in_either_order(tmp_path, order):
    slack = {"slow": (-212.57, 18.04), "fast": (301.66, 4.91)}
    values = flow_bench.figures(run_folder(tmp_path), {corner: slack[corner] for corner in order})
    assert values["setup_slack_ps"] == pytest.approx(-212.57)
    assert values["hold_slack_ps"] == pytest.approx(4.91)
    assert (values["setup_slack_fast_ps"], values["hold_slack_slow_ps"]) == (301.66, 18.04)


def test_slack_is_read_with_its_sign():
    assert sta("sta_slow.log") == (pytest.approx(-212.57), pytest.approx(18.04))
    assert sta("sta_fast.log") == (pytest.approx(301.66), pytest.approx(4.91))


def test_the_last_router_count_is_taken():
    assert flow_bench.route_violations((CASES / "route.log").read_text()) == 0
    assert flow_bench.route_violations((CASES / "route_unfinished.log").read_text()) == 3


def test_derate_is_read_from_the_final_sdc():
    assert flow_bench.derate_pct((CASES / "final.sdc").read_text()) == pytest.approx(5)
    assert flow_bench.derate_pct((CASES / "final_late_three.sdc").read_text()) == pytest.approx(3)
    assert flow_bench.derate_pct((CASES / "final_no_derate.sdc").read_text()) == 0


def test_cells_of_the_final_netlist_leave_out_taps_fill_and_decaps():
    cells = flow_bench.netlist_cells((CASES / "final.v").read_text())
    assert cells == {"AND2x2_ASAP7_75t_L": 2, "DFFASRHQNx1_ASAP7_75t_L": 2,
                     "TIEHIx1_ASAP7_75t_L": 2, "TIELOx1_ASAP7_75t_L": 1}
    assert flow_bench.tie_cells(cells) == 3


def test_step_cpu_adds_user_and_system_time():
    steps = flow_bench.step_cpu_minutes(CASES / "logs")
    assert steps == {"1_2_yosys": pytest.approx(14.6 / 60), "2_1_floorplan": pytest.approx(10.55 / 60),
                     "4_1_cts": pytest.approx(20)}
    assert flow_bench.threads(CASES / "logs") == 2


@pytest.mark.parametrize("report", ["finish.rpt", "finish_fast_first.rpt"])
def test_power_is_read_under_its_own_corner(report):
    power = flow_bench.power_mw((CASES / report).read_text())
    assert power == {"slow": pytest.approx(0.238), "fast": pytest.approx(0.348)}


# MISSING OR GARBLED REPORTS

@pytest.mark.parametrize("missing", ["sdc", "route", "finish", "report", "stat", "netlist"])
def test_a_missing_report_fails(tmp_path, missing):
    slack = {"slow": (1.0, 1.0), "fast": (1.0, 1.0)}
    with pytest.raises(FlowError, match="missing"):
        flow_bench.figures(run_folder(tmp_path, **{missing: None}), slack)


def test_a_route_log_without_a_count_fails():
    with pytest.raises(FlowError, match="no count"):
        flow_bench.route_violations((CASES / "route_garbled.log").read_text())


def test_a_garbled_derate_fails():
    with pytest.raises(FlowError, match="factor"):
        flow_bench.derate_pct((CASES / "final_garbled.sdc").read_text())


def test_corners_of_timing_paths_are_not_taken_for_power():
    report = (CASES / "finish.rpt").read_text()
    without_power = report[:report.index("finish report_power")]
    assert "Corner: fast" in without_power
    with pytest.raises(FlowError, match="no report_power"):
        flow_bench.power_mw(without_power)


def test_power_without_the_fast_corner_fails():
    with pytest.raises(FlowError, match="fast"):
        flow_bench.power_mw((CASES / "finish_no_fast.rpt").read_text())


@pytest.mark.parametrize("log, message", [("sta_error.log", "error"), ("sta_no_hold.log", "hold")])
def test_a_timing_run_with_an_error_or_no_hold_slack_fails(log, message):
    with pytest.raises(FlowError, match=message):
        sta(log)


def test_synthesis_cells_with_the_area_in_exponent_form():
    stat = (CASES / "synth_stat.txt").read_text().replace(" 5873  985.331 cells", " 8157 1.11E+03 cells")
    assert flow_bench.synthesis_cells(stat) == 8157


def test_synthesis_statistics_without_a_cell_total_fail():
    with pytest.raises(FlowError, match="cell total"):
        flow_bench.synthesis_cells((CASES / "synth_stat_garbled.txt").read_text())


@pytest.mark.parametrize("netlist, message", [("final_no_cells.v", "no cell"), ("final_two_modules.v", "found 2")])
def test_a_netlist_with_no_cells_or_two_modules_fails(netlist, message):
    with pytest.raises(FlowError, match=message):
        flow_bench.netlist_cells((CASES / netlist).read_text())


def test_step_logs_without_time_or_threads_fail(tmp_path):
    (tmp_path / "2_1_floorplan.log").write_text("read_db 2_floorplan.odb\n")
    with pytest.raises(FlowError, match="CPU time"):
        flow_bench.step_cpu_minutes(tmp_path)
    with pytest.raises(FlowError, match="thread"):
        flow_bench.threads(tmp_path)


def test_a_cell_usage_without_a_total_fails():
    text = (CASES / "report.log").read_text().replace("  Total", "  Sum")
    with pytest.raises(FlowError, match="total"):
        flow_bench.cell_count(text)


def test_the_bench_exits_non_zero_on_a_run_folder_with_no_flow(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    assert flow_bench.main(["--out", str(tmp_path), "--no-flow"]) == 1
    assert capsys.readouterr().err.startswith("flow: ")
