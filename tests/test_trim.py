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


# INTERPOLATED SEARCH (the benches' trim of the circuit)

def bowed_charge(code):
    """A DAC whose step grows from 0.03 to 0.07 fC over the codes."""
    return 4.30 + 0.03 * code + 0.04 * code * code / 62


def test_interpolated_finds_the_binary_search_code():
    for table in (linear_charge, bowed_charge):
        for target in [table(0) - 0.2 + 0.0071 * step for step in range(300)]:
            assert trim.interpolated(table, target, 0.05)[0] == trim.search(table, target)[0]


def test_interpolated_falling_counts_finds_the_same_code():
    for target in (3500, 3984, 4400):
        assert trim.interpolated(counts, target, -40, rising=False)[0] == trim.search(counts, target, rising=False)[0]


def test_interpolated_needs_three_measurements_on_a_linear_dac():
    code, value, seen = trim.interpolated(linear_charge, 5.02, 0.05)
    assert (code, len(seen)) == (14, 3)
    assert value == pytest.approx(5.00)


def test_interpolated_survives_a_wrong_expected_step():
    # Expected step twice and half the real one, and a non-monotonic pair of measurements.
    for step in (0.1, 0.025):
        assert trim.interpolated(linear_charge, 5.044, step)[0] == 15
    wobbly = [4.30 + 0.05 * code for code in range(32)]
    wobbly[17], wobbly[18] = wobbly[18], wobbly[17]
    assert trim.interpolated(wobbly.__getitem__, 5.02, 0.05)[0] == trim.search(wobbly.__getitem__, 5.02)[0]


def test_interpolated_ends_at_the_ends():
    assert trim.interpolated(linear_charge, 3.0, 0.05)[0] == 0
    assert trim.interpolated(linear_charge, 7.0, 0.05)[0] == 31


def test_interpolated_refuses_a_failed_measurement_or_a_backward_step():
    with pytest.raises(ValueError):
        trim.interpolated(lambda code: math.nan, 5.02, 0.05)
    with pytest.raises(ValueError):
        trim.interpolated(linear_charge, 5.02, -0.05)
