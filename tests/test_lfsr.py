import pytest

from model import lfsr

# The state that tb/shift_chain_tb.sv prints for channel A after 80 counts in Icarus.
STATE_80 = 0x0D79
SERIAL_80 = [0, 0, 1, 1, 0, 1, 0, 1, 1, 1, 1, 0, 0, 1]


def test_first_states_follow_the_xnor_feedback():
    # 0 -> 1 (XNOR of zeros is 1), 1 -> 3, 3 -> 6 (tap 2 set), 6 -> 12, 12 -> 25
    assert lfsr.STATES[:6] == [0, 1, 3, 6, 12, 25]
    assert [lfsr.decode(state) for state in (0, 1, 3, 6, 12, 25)] == [0, 1, 2, 3, 4, 5]


def test_last_state_is_the_msb_alone_and_wraps_to_reset():
    assert lfsr.LAST == 0x2000
    assert lfsr.decode(0x2000) == 16382
    assert lfsr.advance(0x2000) == lfsr.RESET


def test_full_cycle_without_the_lockup_state():
    assert len(set(lfsr.STATES)) == 16383
    assert lfsr.LOCKUP not in lfsr.COUNTS
    assert lfsr.advance(lfsr.LOCKUP) == lfsr.LOCKUP


def test_known_state_of_80_counts():
    assert lfsr.decode(STATE_80) == 80
    assert lfsr.decode_serial(SERIAL_80) == 80
    assert lfsr.serial_bits(80) == SERIAL_80


def test_wrong_bit_order_does_not_give_the_count():
    for count in (80, 12345, 16382):
        bits = lfsr.serial_bits(count)
        try:
            wrong = lfsr.decode_serial(bits[::-1])
        except lfsr.DecodeError:
            continue
        assert wrong != count


def test_serial_round_trip():
    for count in (0, 1, 80, 4000, 16381, 16382):
        assert lfsr.decode_serial(lfsr.serial_bits(count)) == count


@pytest.mark.parametrize("state", [0x3FFF, 0x4000, -1, 1.0, "0d79", None, True])
def test_state_outside_the_sequence_raises(state):
    with pytest.raises(lfsr.DecodeError):
        lfsr.decode(state)


@pytest.mark.parametrize("bits", [
    SERIAL_80[:13],
    SERIAL_80 + [0],
    SERIAL_80[:13] + [2],
    SERIAL_80[:13] + [None],
    [1] * 14,
    [],
])
def test_garbled_serial_input_raises(bits):
    with pytest.raises(lfsr.DecodeError):
        lfsr.decode_serial(bits)


def test_count_outside_the_range_raises():
    with pytest.raises(lfsr.DecodeError):
        lfsr.serial_bits(16383)
