import math

import pytest

from model import trim


def linear_charge(code):
    """Packet charge of an ideal 5-bit DAC: 4.30 fC at code 0, 1 % of 5 fC a step."""
    return 4.30 + 0.05 * code


def counts(code):
    """Production read-out: 20 nA for 1 ms, so counts fall as the charge rises."""
    return 20e-9 * 1e-3 / (linear_charge(code) * 1e-15)


def test_charge_rising_finds_nearest_code():
    code, value, seen = trim.search(linear_charge, 5.02)
    assert code == 14
    assert value == pytest.approx(5.00)
    assert len(seen) <= 7


def test_counts_falling_finds_the_same_code():
    code, value, _ = trim.search(counts, 3984, rising=False)
    assert code == 14
    assert value == pytest.approx(4000.0)


def test_bracketing_code_is_kept_when_nearer():
    # Target just below the upper code of its bracket: the binary search stops below it.
    code, value, _ = trim.search(linear_charge, 5.044)
    assert code == 15
    assert value == pytest.approx(5.05)


def test_error_stays_within_half_a_step():
    for target in [4.31 + 0.0037 * step for step in range(420)]:
        code, value, _ = trim.search(linear_charge, target)
        assert abs(value - target) <= 0.025 + 1e-12


def test_table_out_of_reach_ends_at_the_ends():
    assert trim.search(linear_charge, 3.0)[0] == 0
    assert trim.search(linear_charge, 7.0)[0] == 31


def test_failed_measurement_raises():
    with pytest.raises(ValueError):
        trim.search(lambda code: math.nan, 5.02)
