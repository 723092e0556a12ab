import pytest

from metra import crossings

MET = "row tia_bandwidth, met on the schematic: 17.2 GHz (at least 16) at slow temp=0.0"
MISSED = "row tia_transimpedance, missed on the schematic: 47.5 dBOhm (at least 48) at slow cap_scale=0.85 res_scale=0.85"
UNMEASURED = "row loops_corner, not measured: 1 of 1 runs gave no value: at slow temp=0.0, ngspice: Timestep too small"


def write_runs(folder, logs):
    for crossing in crossings.CROSSINGS:
        (folder / crossing).mkdir(parents=True)
        for bench, text in logs.items():
            (folder / crossing / f"{bench}.log").write_text(text)


def test_rows_keep_their_status_value_and_limit(tmp_path):
    log = tmp_path / "tia.log"
    log.write_text(f"tia slow: zt_dbohm=47.5\n{MET}\n{MISSED}\nNot a sign-off.\n")
    rows, failure = crossings.read_run(log)
    assert failure is None
    assert [(row["row"], row["status"], row["value"], row["unit"]) for row in rows] == [
        ("tia_bandwidth", "met", "17.2", "GHz"), ("tia_transimpedance", "missed", "47.5", "dBOhm")]
    assert rows[1]["limit"] == "at least 48"


def test_a_row_with_no_value_is_recorded_as_not_measured(tmp_path):
    log = tmp_path / "loops.log"
    log.write_text(f"{UNMEASURED}\n")
    rows, _ = crossings.read_run(log)
    assert rows[0]["row"] == "loops_corner" and rows[0]["status"].startswith("not measured: 1 of 1 runs")


def test_a_run_that_failed_is_recorded_as_such(tmp_path):
    write_runs(tmp_path, {"lane": "lane slow: command exited with 1: lane: ngspice failed on lane.sp\n",
                          "tia": f"{MISSED}\n"})
    text = crossings.table(tmp_path)
    assert "did not run: lane slow: command exited with 1" in text
    assert "missed" in text and text.count(".. list-table::") == len(crossings.CROSSINGS)


@pytest.mark.parametrize("content", [None, "", "some output with no row\n"])
def test_a_missing_or_unread_log_fails(tmp_path, content):
    log = tmp_path / "tia.log"
    if content is not None:
        log.write_text(content)
    with pytest.raises(crossings.CrossingError):
        crossings.read_run(log)


def test_a_crossing_with_no_runs_fails(tmp_path):
    (tmp_path / "slow_cold").mkdir()
    with pytest.raises(crossings.CrossingError, match="no runs"):
        crossings.table(tmp_path)
