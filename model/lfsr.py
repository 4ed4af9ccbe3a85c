"""Decoding of the channel's 14-bit LFSR count, from STATE or from the bits shifted out of SDOUT.

Bit order: STATE[13] is the most significant bit of a state, so a state is the
integer sum of STATE[i] * 2**i. Counting shifts the state up one place and puts
the feedback into STATE[0]. Shifting moves STATE[13] out first, so the 14 bits
read from SDOUT come most significant first.
"""

BITS = 14
MASK = (1 << BITS) - 1
TAPS = (14, 13, 12, 2)
RESET = 0
LOCKUP = MASK
LAST_COUNT = (1 << BITS) - 2


class DecodeError(ValueError):
    pass


def feedback(state):
    """XNOR of the tapped bits; tap n is STATE[n - 1]."""
    parity = 0
    for tap in TAPS:
        parity ^= (state >> (tap - 1)) & 1
    return parity ^ 1


def advance(state):
    return ((state << 1) & MASK) | feedback(state)


def sequence():
    """The states from reset, one per count, up to the last state the counter holds."""
    states = [RESET]
    for _ in range(LAST_COUNT):
        states.append(advance(states[-1]))
    return states


STATES = sequence()
COUNTS = {state: count for count, state in enumerate(STATES)}
LAST = STATES[-1]


def decode(state):
    """The count that left the counter in this state, 0 to 16,382."""
    if isinstance(state, bool) or not isinstance(state, int):
        raise DecodeError(f"a state is an integer, not {state!r}")
    if not 0 <= state <= MASK:
        raise DecodeError(f"state {state} does not fit in {BITS} bits")
    if state not in COUNTS:
        raise DecodeError(f"state {state:#06x} is not in the counting sequence")
    return COUNTS[state]


def state_of(bits):
    """The state from its 14 bits in the order they leave SDOUT, STATE[13] first."""
    bits = list(bits)
    if len(bits) != BITS:
        raise DecodeError(f"{len(bits)} bits, not {BITS}")
    state = 0
    for bit in bits:
        if isinstance(bit, bool) or bit not in (0, 1):
            raise DecodeError(f"bit {bit!r} is neither 0 nor 1")
        state = (state << 1) | bit
    return state


def decode_serial(bits):
    """The count from the 14 bits read from SDOUT, STATE[13] first."""
    return decode(state_of(bits))


def serial_bits(count):
    """The 14 bits that SDOUT gives for a count, STATE[13] first."""
    if not 0 <= count <= LAST_COUNT:
        raise DecodeError(f"count {count} is outside 0 to {LAST_COUNT}")
    state = STATES[count]
    return [(state >> bit) & 1 for bit in range(BITS - 1, -1, -1)]
