"""Production trim of the packet charge: binary search on the 5-bit code, then one more look."""

BITS = 5
CODES = 1 << BITS


def search(measure, target, bits=BITS, rising=True):
    """The code whose measured value lies nearest target, and that value.

    measure(code) returns a figure that is monotonic in the code: rising with
    it (packet charge) or falling with it (rising=False, a count). The binary
    search ends beside the target on one side only, so the code on the other
    side of it is measured as well and the nearer of the two is kept.
    """
    top = (1 << bits) - 1
    seen = {}

    def value(code):
        if code not in seen:
            result = measure(code)
            if result != result or result in (float("inf"), float("-inf")):
                raise ValueError(f"code {code} measured {result}")
            seen[code] = result
        return seen[code]

    def beyond(code):
        """Whether the code's value lies past the target, on the side of larger codes."""
        return value(code) > target if rising else value(code) < target

    # BINARY SEARCH
    code = 0
    for bit in reversed(range(bits)):
        if not beyond(code | 1 << bit):
            code |= 1 << bit

    # BRACKETING CODE
    other = min(code + 1, top)
    best = min((code, other), key=lambda one: (abs(value(one) - target), one))
    return best, value(best), dict(seen)


def interpolated(measure, target, step, bits=BITS, rising=True):
    """The same code as search(), found by interpolation: fewer measurements on a near-linear DAC.

    step is the expected change of the measured value per code, used until two codes have
    been measured. Every measured code stays on one side of the target, so the codes left
    between the two sides shrink on each measurement and the search ends at the same
    bracket as the binary search: the last code at or before the target and the one after.
    """
    top = (1 << bits) - 1
    sign = 1 if rising else -1
    if sign * step <= 0:
        raise ValueError(f"the expected step {step} does not go the way the value does")
    seen = {}

    def value(code):
        if code not in seen:
            result = measure(code)
            if result != result or result in (float("inf"), float("-inf")):
                raise ValueError(f"code {code} measured {result}")
            seen[code] = result
        return seen[code]

    # BRACKET
    below, above = -1, top + 1          # codes known at or before the target, and past it
    code = 1 << (bits - 1)
    while True:
        if sign * (value(code) - target) > 0:
            above = code
        else:
            below = code
        if above - below <= 1:
            break
        nearest = sorted(seen, key=lambda one: abs(one - code))[:2]
        slope = step
        if len(nearest) == 2:
            rise = (seen[nearest[0]] - seen[nearest[1]]) / (nearest[0] - nearest[1])
            slope = rise if sign * rise > 0 else step
        guess = code + round((target - seen[code]) / slope)
        code = min(max(guess, below + 1), above - 1)

    # NEARER OF THE TWO
    candidates = [one for one in (below, above) if 0 <= one <= top]
    best = min(candidates, key=lambda one: (abs(value(one) - target), one))
    return best, value(best), dict(seen)
