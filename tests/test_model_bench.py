import pytest

from metra import lane, model_bench


def test_seed_replaces_the_lane_draw(monkeypatch, capsys):
    monkeypatch.setattr(lane, "LANE_MISMATCH_SEED", lane.LANE_MISMATCH_SEED)
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit) as stopped:
        model_bench.main(["lane", "--seed", "7202"])
    assert stopped.value.code == 1
    assert lane.LANE_MISMATCH_SEED == 7202
    assert "mismatch_seed = 7202" in capsys.readouterr().out


@pytest.mark.parametrize("seed", ["0", "-3", "two"])
def test_bad_seed_is_refused(monkeypatch, seed):
    monkeypatch.setattr(lane, "LANE_MISMATCH_SEED", lane.LANE_MISMATCH_SEED)
    kept = lane.LANE_MISMATCH_SEED
    with pytest.raises(SystemExit) as stopped:
        model_bench.main(["lane", "--seed", seed])
    assert stopped.value.code == 2
    assert lane.LANE_MISMATCH_SEED == kept


def test_cpu_minutes_count_waited_children():
    import subprocess
    before = model_bench.cpu_minutes()
    subprocess.run(["python3", "-c", "sum(range(3_000_000))"], check=True)
    assert model_bench.cpu_minutes() > before
