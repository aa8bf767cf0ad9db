import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from gangtrack.prbs import DEFAULT_SEED, PERIOD, prbs7, prbs7_string  # noqa: E402


def test_first_bits_by_hand():
    # Seed 0x7f sends seven ones. Then a[k] = a[k-6] ^ a[k-7] gives
    # a7..a12 = 1^1 = 0, a13 = a7^a6 = 1, a14 = a8^a7 = 0, a15 = a9^a8 = 0.
    assert DEFAULT_SEED == 0x7F
    assert prbs7_string(16) == "1111111000000100"


def test_period_is_127():
    bits = prbs7(3 * PERIOD)
    assert PERIOD == 127
    assert np.array_equal(bits[:PERIOD], bits[PERIOD:2 * PERIOD])
    assert np.array_equal(bits[:PERIOD], bits[2 * PERIOD:])
    one = bits[:PERIOD]
    assert not any(np.array_equal(one, np.roll(one, p)) for p in range(1, PERIOD))


def test_ones_per_period():
    bits = prbs7(PERIOD)
    assert int(bits.sum()) == 64
    assert set(np.unique(bits)) == {0, 1}


def test_every_seed_is_a_phase_of_one_sequence():
    reference = prbs7_string(2 * PERIOD)
    for seed in (1, 0x40, 0x55, 0x7E):
        assert prbs7_string(PERIOD, seed) in reference


def test_seed_and_count_checks():
    for seed in (0, 128, -1):
        with pytest.raises(ValueError):
            prbs7(16, seed)
    with pytest.raises(TypeError):
        prbs7(16, 1.5)
    with pytest.raises(ValueError):
        prbs7(-1)
    assert len(prbs7(0)) == 0
    assert prbs7_string(3) == "111"
