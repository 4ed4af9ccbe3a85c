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
