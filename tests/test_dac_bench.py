import pytest

from benches import dac, ngspice


def linear(base=4.30, step=0.05):
    return [base + step * code for code in range(32)]


# LARGEST STEP

def test_largest_step_known_answer():
    charges = linear()
    for code in range(13, 32):
        charges[code] += 0.03
    middle = (charges[0] + charges[-1]) / 2
    where, size = dac.largest_step(charges)
    assert where == 12
    assert size == pytest.approx(0.08 / middle * 100)
    assert dac.step_pct(charges) == size


def test_largest_step_found_in_both_orders():
    # two unequal wide steps, the larger one first and then last
    first = linear()
    for code in range(4, 32):
        first[code] += 0.03
    for code in range(25, 32):
        first[code] += 0.01
    second = linear()
    for code in range(4, 32):
        second[code] += 0.01
    for code in range(25, 32):
        second[code] += 0.03
    assert dac.largest_step(first)[0] == 3
    assert dac.largest_step(second)[0] == 24
    assert dac.largest_step(first)[1] == pytest.approx(dac.largest_step(second)[1])


def test_largest_step_of_a_falling_dac():
    charges = linear()
    charges = [charge + (0.02 if code > 9 else 0.0) for code, charge in enumerate(charges)]
    falling = list(reversed(charges))
    where, size = dac.largest_step(falling)
    assert where == 31 - 10
    assert size == pytest.approx(dac.largest_step(charges)[1])


def test_step_against_the_span_is_the_whole_mid_span():
    charges = linear()
    charges[20] = charges[18]
    # code 20 falls below code 19: the step from 19 is against the span
    assert dac.largest_step(charges) == (19, pytest.approx(100.0))


def test_largest_step_rejects_garbled_charges():
    with pytest.raises(ValueError):
        dac.largest_step(linear()[:31])
    with pytest.raises(ValueError):
        dac.largest_step([-charge for charge in linear()])
    garbled = linear()
    garbled[7] = float("nan")
    with pytest.raises(ValueError):
        dac.largest_step(garbled)


# CODES AROUND THE STEP

def test_two_codes_on_each_side_of_the_step():
    assert dac.around(12) == [11, 12, 13, 14]


def test_codes_around_a_step_at_either_end_stay_inside():
    assert dac.around(0) == [0, 1, 2]
    assert dac.around(30) == [29, 30, 31]


def test_no_step_outside_the_codes():
    with pytest.raises(ValueError):
        dac.around(31)
    with pytest.raises(ValueError):
        dac.around(-1)


# SIMULATED PACKETS IN PLACE OF FITTED ONES

def test_merged_puts_the_simulated_packets_in_place():
    fitted = linear()
    charges = dac.merged(fitted, {0: 4.0, 12: 4.95})
    assert charges[0] == 4.0 and charges[12] == 4.95
    assert charges[1:12] == fitted[1:12] and charges[13:] == fitted[13:]


def test_merged_rejects_bad_input():
    with pytest.raises(ValueError):
        dac.merged(linear()[:30], {0: 4.0})
    with pytest.raises(ValueError):
        dac.merged(linear(), {32: 4.0})


def test_simulated_step_sets_the_figure_over_the_fit():
    # the fit reads the step at 12 as 0.05 fC; the packets simulated there give 0.07 fC
    fitted = linear()
    measured = {11: fitted[11], 12: fitted[12], 13: fitted[13] + 0.02, 14: fitted[14] + 0.02}
    charges = dac.merged(fitted, measured)
    middle = (charges[0] + charges[-1]) / 2
    assert dac.largest_step(charges) == (12, pytest.approx(0.07 / middle * 100))


# PACKETS OF A SWEEP

def test_packets_read_each_simulated_code():
    values = {}
    for code, base in ((3, 0.0), (9, 1.0)):
        for index, mark in enumerate([0.0, 6.0, 11.0, 16.0, 21.0, 26.0]):
            values[f"code{code}_mark_{index}"] = [base + mark]
    assert dac.packets(values, [3, 9]) == {3: pytest.approx(5.0), 9: pytest.approx(5.0)}


def test_packets_of_a_code_with_a_missing_mark_fail():
    values = {f"code3_mark_{index}": [5.0 * index] for index in range(5)}
    with pytest.raises(ngspice.SimulationError):
        dac.packets(values, [3])


def test_sweep_reads_int_once():
    deck = dac.sweep(3.3, codes=[5, 26], fitted=(26,))
    assert deck.count("meas tran int_v find v(int)") == 1
    assert "eint int 0 vref 0 1" in deck
