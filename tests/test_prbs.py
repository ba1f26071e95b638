# =============================================================================
# test_prbs.py     PRBS-7 generator
# =============================================================================

import pytest

from muscat.prbs import prbs7


def runs(bits):
    lengths, current, count = [], bits[0], 0
    for bit in bits:
        if bit == current:
            count += 1
        else:
            lengths.append((current, count))
            current, count = bit, 1
    lengths.append((current, count))
    return lengths


def test_period_and_balance():
    bits = prbs7(254)
    assert bits[:127] == bits[127:]
    assert sum(bits[:127]) == 64
    for shorter in range(1, 127):
        assert bits[:127] != bits[shorter:shorter + 127]


def test_start_and_longest_runs():
    bits = prbs7(127)
    assert bits[:14] == [1] * 7 + [0] * 6 + [1]
    assert max(count for bit, count in runs(bits) if bit == 1) == 7
    assert max(count for bit, count in runs(bits) if bit == 0) == 6


def test_bad_seed_fails():
    with pytest.raises(ValueError):
        prbs7(seed=0)
    with pytest.raises(ValueError):
        prbs7(seed=0x80)
