import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from metra import monitor_threshold as mt

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CODES = np.arange(256)
STEP = 3e-3


def linear_dac(step=STEP):
    return step * (CODES - 128.0)


def trips(dac, offset=-0.01, gain_low=1.1, gain_high=0.9, hysteresis=(0.002, 0.002, 0.002), trim_step=0.002):
    """Trip points in the order of mt.SEARCHES for a monitor with the given offset, gains and trim step, and the
    hysteresis at codes 128, 0 and 255 (trip after a 0 less trip after a 1)."""
    result = []
    for code, trim, preset in mt.SEARCHES:
        gain = gain_low if code < 128 else gain_high
        width = {128: hysteresis[0], 0: hysteresis[1], 255: hysteresis[2]}[code]
        value = offset + gain * (dac[code] - dac[128]) + trim * trim_step
        result.append(value - width / 2 if preset > 0 else value + width / 2)
    return np.array(result)


# TRANSFER
def test_known_monitor_gives_its_range_step_offset_and_trim():
    dac = linear_dac()
    result = mt.transfer(dac, trips(dac))
    assert result["threshold_low_mv"] == pytest.approx(1.1 * 128 * 3, rel=1e-9)
    assert result["threshold_high_mv"] == pytest.approx(0.9 * 127 * 3, rel=1e-9)
    assert result["threshold_step_mv"] == pytest.approx(3.3, rel=1e-9)
    assert result["threshold_reversals"] == 0
    assert result["offset_mv"] == pytest.approx(-10, abs=1e-9)
    assert result["hysteresis_mv"] == pytest.approx(2, abs=1e-9)
    assert result["trim_step_mv"] == pytest.approx(2, rel=1e-9)
    pairs = dict(result["pairs"])
    assert len(pairs) == 256
    assert pairs[128] == 0 and pairs[0] == pytest.approx(-0.4224) and pairs[255] == pytest.approx(0.3429)


def test_hysteresis_at_each_code_and_the_range_after_one_preset():
    dac = linear_dac()
    result = mt.transfer(dac, trips(dac, hysteresis=(0.002, 0.005, 0.003)))
    assert result["hysteresis_mv"] == pytest.approx(2, abs=1e-9)
    assert result["hysteresis_low_mv"] == pytest.approx(5, abs=1e-9)
    assert result["hysteresis_high_mv"] == pytest.approx(3, abs=1e-9)
    # every trip after a 1, so each end moves by half its hysteresis less half the zero code's
    assert result["threshold_low_mv"] == pytest.approx(1.1 * 128 * 3 + 1.5, rel=1e-9)
    assert result["threshold_high_mv"] == pytest.approx(0.9 * 127 * 3 - 0.5, rel=1e-9)


@pytest.mark.parametrize("gains, step", [((1.3, 0.9), 3.9), ((0.9, 1.3), 3.9)])
def test_largest_step_is_found_on_either_side(gains, step):
    dac = linear_dac()
    result = mt.transfer(dac, trips(dac, gain_low=gains[0], gain_high=gains[1]))
    assert result["threshold_step_mv"] == pytest.approx(step, rel=1e-9)


@pytest.mark.parametrize("code", [40, 200])
def test_a_step_backwards_counts_and_sets_the_largest_step(code):
    dac = linear_dac()
    dac[code:] -= 4 * STEP  # one step of -3 codes
    result = mt.transfer(dac, trips(dac, gain_low=1.0, gain_high=1.0))
    assert result["threshold_reversals"] == 1
    assert result["threshold_step_mv"] == pytest.approx(9, rel=1e-6)


def test_trim_sign_follows_the_trips():
    dac = linear_dac()
    assert mt.transfer(dac, trips(dac, trim_step=-0.0015))["trim_step_mv"] == pytest.approx(-1.5)


def test_threshold_falling_with_the_code_fails():
    dac = linear_dac()
    with pytest.raises(mt.ThresholdError, match="does not rise"):
        mt.transfer(dac, trips(dac, gain_low=-1.0, gain_high=-1.0))
    with pytest.raises(mt.ThresholdError, match="DAC output does not rise"):
        mt.transfer(-dac, trips(dac))


@pytest.mark.parametrize("dac, found", [
    (np.zeros(255), None),
    (np.r_[linear_dac()[:-1], np.nan], None),
    (linear_dac(), np.zeros(len(mt.SEARCHES) - 1)),
    (linear_dac(), np.full(len(mt.SEARCHES), np.inf)),
])
def test_garbled_inputs_fail(dac, found):
    if found is None:
        found = trips(linear_dac())
    with pytest.raises(mt.ThresholdError):
        mt.transfer(dac, found)


# CODES
def test_code_levels():
    assert mt.threshold_levels(128, 0.7) == [0.0] * 7 + [0.7]
    assert mt.threshold_levels(1, 0.7) == [0.7] + [0.0] * 7
    assert mt.trim_levels(-1, 0.7) == [0.7] * 6
    assert mt.trim_levels(-32, 0.7) == [0.0] * 5 + [0.7]
    assert mt.trim_levels(8, 0.7) == [0.0, 0.0, 0.0, 0.7, 0.0, 0.0]
    for bad in (256, -1, 1.5):
        with pytest.raises(mt.ThresholdError):
            mt.threshold_levels(bad, 0.7)
    for bad in (32, -33):
        with pytest.raises(mt.ThresholdError):
            mt.trim_levels(bad, 0.7)


# LOGS AND NETLISTS
def test_dac_log_gives_every_code():
    dac, common = mt.dac_output((CASES / "monitor_dac_log.txt").read_text())
    assert dac.shape == (256,) and common.shape == (256,)
    assert dac[128] == pytest.approx(0, abs=2e-3)
    assert dac[0] < -0.3 and dac[255] > 0.3
    assert (np.diff(dac) > 0).all()
    assert 0.4 < common[128] < 0.6


def test_garbled_dac_log_fails():
    with pytest.raises(mt.ThresholdError, match="refp_77"):
        mt.dac_output((CASES / "monitor_dac_log_garbled.txt").read_text())


def test_values_refuse_a_missing_or_infinite_value():
    with pytest.raises(mt.ThresholdError, match="gives no trip_1"):
        mt.values("trip_0 = 1e-3\n", ["trip_0", "trip_1"])
    for text in ("trip_0 = nan\n", "trip_0 = inf\n", "trip_0 = 1e-3 mV\n"):
        with pytest.raises(mt.ThresholdError, match="trip_0"):
            mt.values(text, ["trip_0"])


def test_dac_nets_from_a_netlist():
    text = """.subckt thr_dac thr0 thr1 thr2 thr3 thr4 thr5 thr6 thr7 refp refn vdd vss
N1 legn0 thr0 vdd vdd pmos_lvt l=21n nfin={ 8 }
R1 legn0 an0 { 80k *res_scale}
C1 refp vss { 200f *cap_scale}
.ends thr_dac
"""
    nets = mt.slice_nets(text)
    assert nets == {"refp": "refp", "refn": "refn", "legn0": "xthr.legn0", "an0": "xthr.an0"}
    with pytest.raises(mt.ThresholdError, match="no subcircuit"):
        mt.slice_nets(text.replace("thr_dac", "other"))
    with pytest.raises(mt.ThresholdError, match="ports"):
        mt.slice_nets(text.replace(" refn vdd", " vdd", 1))


def test_trip_deck_holds_every_search():
    start = {code: {"refp": 0.5, "xthr.an0": 0.3} for code, _, _ in mt.SEARCHES}
    text = mt.trip_deck("h.spice", "n.spice", 0.7, 0.49, [0.0] * len(mt.SEARCHES), ["xarm.n1"], ["n1"],
                        [1e-3], start)
    for k in range(len(mt.SEARCHES)):
        assert f"\nxs{k} inp{k} inn{k} ckb{k} " in text
        assert f".ic v(xs{k}.xthr.an0)=0.300000" in text
        assert f"alter @n.xs{k}.xthr.n1[delvtrand] = 1.000000e-03" in text
    assert f"repeat {mt.SEARCH_STEPS}" in text and text.count("tran ") == 1
    assert "PULSE" not in text and "PWL(" not in text and text.count("\nB") == 5


# BENCH
def test_bench_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "metra.monitor_bench"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "SIGNOFF_DIR is not set" in done.stderr


def test_pairs_file_holds_every_code(tmp_path):
    from metra import monitor_bench
    dac = linear_dac()
    path = tmp_path / "pairs.txt"
    monitor_bench.write_pairs(path, mt.transfer(dac, trips(dac))["pairs"], "typical")
    rows = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert [int(row[0]) for row in rows] == list(range(256))
    assert float(rows[0][1]) == pytest.approx(-0.4224) and float(rows[128][1]) == 0


def test_a_dac_with_an_unknown_device_fails():
    text = ".subckt thr_dac thr0 refp refn vdd vss\nE1 refp vss thr0 vss 1\n.ends thr_dac\n"
    with pytest.raises(mt.ThresholdError, match="not a transistor"):
        mt.cell_nets(text, "thr_dac")
