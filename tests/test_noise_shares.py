from pathlib import Path

import pytest

from metra import noise_shares
from metra.noise_shares import NoiseError

CASE = Path(__file__).parent / "cases" / "noise_totals.txt"


def test_shares_of_power_largest_first():
    shares = noise_shares.device_shares(noise_shares.read_totals(CASE.read_text()))
    assert [name for name, _ in shares] == ["r.xfe.xs2d.rlp_p", "n.xfe.xsig.nsink", "r.xfe.xs2d.rlp"]
    # shares of power, not of rms: 1.2 mV of 2 mV is 36 %, 1 mV is 25 %
    assert shares[0][1] == pytest.approx(36.0)
    assert shares[1][1] == pytest.approx(25.0)
    assert shares[2][1] == pytest.approx(9.0)


def test_order_does_not_depend_on_the_file():
    lines = CASE.read_text().splitlines()
    forward = noise_shares.device_shares(noise_shares.read_totals("\n".join(lines)))
    backward = noise_shares.device_shares(noise_shares.read_totals("\n".join(reversed(lines))))
    assert forward == backward


def test_main_prints_ranked_figures(capsys):
    assert noise_shares.main([str(CASE), "--count", "2"]) == 0
    out = capsys.readouterr().out
    assert "source 1: r.xfe.xs2d.rlp_p" in out
    assert "share_1_pct = 36.000" in out
    assert "share_2_pct = 25.000" in out


@pytest.mark.parametrize("text", [
    "",
    "onoise_total_n.x.m1 = 1e-3\nonoise_total_n.x.m1_id = 1e-3\n",
    "onoise_total = 2e-3\nonoise_total_n.x.m1 = 1e-3\n",
    "onoise_total = 2e-3\nonoise_total_n.x.m1 = garbled\n",
    "onoise_total = 2e-3\nthis is no figure\n",
    "onoise_total = nan\nonoise_total_n.x.m1 = 1e-3\nonoise_total_n.x.m1_id = 1e-3\n",
])
def test_garbled_or_missing_totals_fail(text):
    with pytest.raises(NoiseError):
        noise_shares.device_shares(noise_shares.read_totals(text))


def test_missing_file_fails(tmp_path):
    assert noise_shares.main([str(tmp_path / "absent.txt")]) == 1


def test_too_few_devices_fails():
    assert noise_shares.main([str(CASE), "--count", "4"]) == 1
