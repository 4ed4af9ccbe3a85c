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


# A step is 1 % of the packet. At reltol 1e-4 neighbouring steps scatter by about 0.005 %,
# which the largest step picks up; 5e-5 cuts the scatter fivefold for a fifth more time.
OPTIONS = "chgtol=1e-16 reltol=5e-5"


def sweep(vdd, codes=range(trim.CODES), gaps=(1,) * packet.PACKETS):
    """One ngspice run: every code in turn by alter, each from its own operating point.

    Each code gets the packet bench's packets and marks, and the tap drop VBP - VG
    (IREF times the string above the tap) before its first packet.
    """
    spans = packet.windows(gaps)
    lines = [f".tran 1n {spans[-1][1] + 1e-9}", ".control"]
    for code in codes:
        for bit in reversed(range(5)):
            lines.append(f"alter vtrim{bit} dc={vdd if code >> bit & 1 else 0}")
        lines += [f"tran 1n {spans[-1][1] + 1e-9}",
                  f"meas tran code{code}_vbp find v(vbp) at={spans[0][0]}",
                  f"meas tran code{code}_vg find v(vg) at={spans[0][0]}"]
        lines += [f"meas tran code{code}_mark_{index} find v(charge) at={start}"
                  for index, (start, _) in enumerate(spans)]
        lines += [f"meas tran code{code}_mark_{len(spans)} find v(charge) at={spans[-1][1]}", "destroy all"]
    lines.append(".endc")
    return packet.deck(0, list(gaps), loads=False, analysis=packet.charge_meter() + lines, options=OPTIONS)


def offset_fit(drops, charges):
    """Least-squares line Q = C (drop + offset): C in fF and the offset in mV.

    The offset is what the packet carries beyond IREF times the string: VSG(P0)
    less VSG(M2) at the end of the spill, and the switch charge on X over C.
    """
    if len(drops) != len(charges) or len(drops) < 2:
        raise ValueError(f"need matching drops and charges, got {len(drops)} and {len(charges)}")
    count = len(drops)
    mean_drop, mean_charge = sum(drops) / count, sum(charges) / count
    spread = sum((drop - mean_drop) ** 2 for drop in drops)
    if spread == 0:
        raise ValueError("every code gave the same tap drop")
    slope = sum((drop - mean_drop) * (charge - mean_charge) for drop, charge in zip(drops, charges)) / spread
    if slope <= 0:
        raise ValueError(f"the charge does not rise with the tap drop (slope {slope})")
    return slope, (mean_charge / slope - mean_drop) * 1e3


def main():
    corner = ngspice.corner()

    # SWEEP
    values = ngspice.run(sweep(corner["vdd"]), "dac")
    packet.operating_point_held("dac")
    charges, drops = [], []
    for code in range(trim.CODES):
        marks = {f"mark_{index}": values.get(f"code{code}_mark_{index}", []) for index in range(packet.PACKETS + 1)}
        charge = packet.steady(packet.charges(marks, packet.PACKETS))
        print(f"q0_code{code}_fc = {charge:.5f}")
        charges.append(charge)
        drops.append(ngspice.one(values, f"code{code}_vbp") - ngspice.one(values, f"code{code}_vg"))

    # FIGURES
    capacitance, offset = offset_fit(drops, charges)
    print(f"c_x_ff = {capacitance:.4f}")
    print(f"offset_mv = {offset:.2f}")
    print(f"range_pct = {range_pct(charges):.4f}")
    print(f"step_pct = {step_pct(charges):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"dac bench: {error}", file=sys.stderr)
        sys.exit(1)
