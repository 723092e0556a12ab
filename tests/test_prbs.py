import numpy as np
import pytest

from metra.prbs import prbs7, prbs31


def runs(bits):
    edges = np.flatnonzero(np.diff(bits)) + 1
    bounds = np.concatenate(([0], edges, [bits.size]))
    return np.diff(bounds), bits[bounds[:-1]]


def test_period_is_127():
    bits = prbs7(127 * 3)
    assert np.array_equal(bits[127:], bits[:-127])
    for shift in range(1, 127):
        assert not np.array_equal(bits[shift:shift + 254], bits[:254]), shift


def test_every_period_holds_64_ones():
    bits = prbs7(127 * 2)
    for start in (0, 1, 50, 126):
        window = bits[start:start + 127]
        assert np.count_nonzero(window) == 64
        assert np.count_nonzero(window == 0) == 63


def test_longest_runs():
    # Two periods, so the run that wraps around a period is seen whole
    lengths, values = runs(prbs7(127 * 3)[60:314])
    assert lengths[values == 1].max() == 7
    assert lengths[values == 0].max() == 6
    assert lengths.max() < 8


def test_taps_are_seven_and_six():
    bits = prbs7(400).astype(int)
    assert np.array_equal(bits[7:], bits[1:-6] ^ bits[:-7])
    assert not np.array_equal(bits[7:], bits[6:-1] ^ bits[:-7])


def test_seeds_give_shifts_of_one_sequence():
    reference = np.tile(prbs7(127), 2)
    for seed in (0x01, 0x40, 0x55):
        bits = prbs7(127, seed=seed)
        shifts = [shift for shift in range(127) if np.array_equal(reference[shift:shift + 127], bits)]
        assert len(shifts) == 1, seed
    assert not np.array_equal(prbs7(127, seed=0x01), prbs7(127, seed=0x02))


def test_output_type_and_length():
    bits = prbs7(10)
    assert bits.dtype == np.uint8 and bits.shape == (10,)
    assert set(np.unique(prbs7(127))) == {0, 1}
    assert prbs7(0).size == 0


@pytest.mark.parametrize("seed", [0, 0x80, -1, 1.5])
def test_bad_seed_raises(seed):
    with pytest.raises(ValueError):
        prbs7(127, seed=seed)


@pytest.mark.parametrize("count", [-1, 2.5, "127"])
def test_bad_count_raises(count):
    with pytest.raises(ValueError):
        prbs7(count)


def test_prbs31_follows_its_recurrence_and_is_balanced():
    bits = prbs31(5000).astype(int)
    assert np.array_equal(bits[31:], bits[:-31] ^ bits[3:-28])
    assert abs(bits.mean() - 0.5) < 0.03
    # x^31 + x^28 + 1 is not x^31 + x^3 + 1 in this form: the mirrored taps give another sequence
    assert not np.array_equal(bits[31:], bits[:-31] ^ bits[28:-3])


def test_prbs31_refuses_bad_arguments():
    for count, seed in ((-1, 1), (10, 0), (10, 1 << 31), (2.5, 1)):
        with pytest.raises(ValueError):
            prbs31(count, seed)
