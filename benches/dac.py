"""DAC bench: the packet charge at every trim code, its range about mid-span and its largest step."""

import sys

from benches import ngspice, packet
from model import trim


def mid_span(charges):
    """Mean of the charges at the two end codes."""
    return (charges[0] + charges[-1]) / 2


def range_pct(charges):
    """Smaller reach of the two end codes from mid-span, as a share of mid-span, in %."""
    if len(charges) != trim.CODES:
        raise ValueError(f"expected {trim.CODES} charges, got {len(charges)}")
    middle = mid_span(charges)
    if middle <= 0:
        raise ValueError(f"mid-span charge {middle} is not positive")
    return min(charges[-1] - middle, middle - charges[0]) / middle * 100


def step_pct(charges):
    """Largest change between neighbouring codes, as a share of mid-span, in %.

    A step against the direction of the span counts by its size, so a
    non-monotonic code shows as a large step.
    """
    if len(charges) != trim.CODES:
        raise ValueError(f"expected {trim.CODES} charges, got {len(charges)}")
    middle = mid_span(charges)
    if middle <= 0:
        raise ValueError(f"mid-span charge {middle} is not positive")
    rising = charges[-1] > charges[0]
    worst = 0.0
    for lower, upper in zip(charges, charges[1:]):
        step = upper - lower if rising else lower - upper
        worst = max(worst, abs(step) if step >= 0 else middle)
    return worst / middle * 100


def main():
    ngspice.corner()

    # SWEEP
    charges = []
    for code in range(trim.CODES):
        charge = packet.q0_fc(code, loads=False, name=f"dac_{code}")
        print(f"q0_code{code}_fc = {charge:.5f}")
        charges.append(charge)

    # FIGURES
    print(f"range_pct = {range_pct(charges):.4f}")
    print(f"step_pct = {step_pct(charges):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"dac bench: {error}", file=sys.stderr)
        sys.exit(1)
