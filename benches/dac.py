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


def largest_step(charges):
    """Lower code of the largest change between neighbouring codes, and that change as a share of mid-span, in %.

    A step against the direction of the span counts as the whole mid-span, so a
    non-monotonic code shows as a large step. Of equal steps the first is given.
    """
    if len(charges) != trim.CODES:
        raise ValueError(f"expected {trim.CODES} charges, got {len(charges)}")
    if any(charge != charge for charge in charges):
        raise ValueError("a charge is not a number")
    middle = mid_span(charges)
    if middle <= 0:
        raise ValueError(f"mid-span charge {middle} is not positive")
    rising = charges[-1] > charges[0]
    where, worst = 0, -1.0
    for code, (lower, upper) in enumerate(zip(charges, charges[1:])):
        step = upper - lower if rising else lower - upper
        size = step if step >= 0 else middle
        if size > worst:
            where, worst = code, size
    return where, worst / middle * 100


def step_pct(charges):
    """Largest change between neighbouring codes, as a share of mid-span, in % (see largest_step)."""
    return largest_step(charges)[1]


def around(code, span=2):
    """The codes within span on each side of the step from code to code + 1, inside the DAC's codes."""
    if not 0 <= code < trim.CODES - 1:
        raise ValueError(f"no step starts at code {code}")
    return list(range(max(code - span + 1, 0), min(code + span, trim.CODES - 1) + 1))


def merged(fitted, measured):
    """The fitted packet at every code, with the simulated packet in place wherever there is one."""
    if len(fitted) != trim.CODES:
        raise ValueError(f"expected {trim.CODES} fitted charges, got {len(fitted)}")
    if any(not 0 <= code < trim.CODES for code in measured):
        raise ValueError(f"simulated codes {sorted(measured)} are not all trim codes")
    return [measured.get(code, charge) for code, charge in enumerate(fitted)]


# A step is 1 % of the packet. At reltol 1e-4 the packets of a full sweep scattered by about
# 0.005 % from code to code, and by 0.001 % at 5e-5, as large as the cubic's bound; the codes
# simulated through their packets run at 1e-5 (residual 0.0002 % at typ), the short runs to
# each code's first window, which give only its tap drop, at 5e-5.
OPTIONS = "chgtol=1e-16 reltol=5e-5"
PACKET_RELTOL = 1e-5

# The packet generator sees the code only through VG: VBP, VBN and VLOW do not move with it.
# Every code's tap drop comes from a short run up to its first window. The end codes and
# three between are simulated through their packets, and a cubic in the drop through them
# finds the largest step; the two codes on each side of it are then simulated as well, and
# the step is read from their packets. The cubic, refitted through every simulated code,
# gives the other codes; on the 13 full sweeps of a CI run a cubic through the five codes
# below gave the largest step within 0.0023 % of the simulated one (doc/notes/bench_run_time.rst).
FITTED = (0, 8, 16, 23, 31)
DEGREE = 3
FIT_LIMIT_PCT = 0.001       # largest residual of the cubic at the simulated codes, a share of mid-span
ROUNDS = 3                  # decks that may follow the sweep to reach the largest step
# Five packets a code: with four the cubic's residual rose from 0.0001 % to 0.0004 to 0.0010 %.
PACKETS = 5


def sweep(vdd, codes=range(trim.CODES), fitted=FITTED, gaps=(1,) * PACKETS):
    """One ngspice run: every code in turn by alter, each from its own operating point.

    Each code gets the tap drop VBP - VG (IREF times the string above the tap) at the
    start of its first window; the fitted codes run on through their packets and marks.
    INT, held at VREF, is read as int_v at the first code's first window.
    """
    spans = packet.windows(gaps)
    end = spans[-1][1] + 1e-9
    lines = [f".tran 1n {end}", ".control"]
    for index, code in enumerate(codes):
        for bit in reversed(range(5)):
            lines.append(f"alter vtrim{bit} dc={vdd if code >> bit & 1 else 0}")
        lines += [f"option reltol={PACKET_RELTOL if code in fitted else 5e-5:g}",
                  f"tran 1n {end if code in fitted else spans[0][0] + 1e-9}",
                  f"meas tran code{code}_vbp find v(vbp) at={spans[0][0]}",
                  f"meas tran code{code}_vg find v(vg) at={spans[0][0]}"]
        if index == 0:
            lines.append(f"meas tran int_v find v(int) at={spans[0][0]}")
        if code in fitted:
            lines += [f"meas tran code{code}_mark_{index} find v(charge) at={start}"
                      for index, (start, _) in enumerate(spans)]
            lines.append(f"meas tran code{code}_mark_{len(spans)} find v(charge) at={spans[-1][1]}")
        lines.append("destroy all")
    lines.append(".endc")
    return packet.deck(0, list(gaps), loads=False, analysis=packet.charge_meter() + lines, options=OPTIONS)


def polynomial(xs, ys, degree=DEGREE):
    """Least-squares polynomial y(x) of the given degree; it needs one point more than its terms."""
    if len(xs) != len(ys) or len(xs) < degree + 2:
        raise ValueError(f"a fit of degree {degree} needs {degree + 2} matching points, got {len(xs)} and {len(ys)}")
    centre = sum(xs) / len(xs)
    scale = max(abs(x - centre) for x in xs)
    if scale == 0:
        raise ValueError("every point has the same x")
    us = [(x - centre) / scale for x in xs]
    terms = degree + 1
    normal = [[sum(u ** (row + col) for u in us) for col in range(terms)] + [sum(y * u ** row for u, y in zip(us, ys))]
              for row in range(terms)]
    for pivot in range(terms):
        best = max(range(pivot, terms), key=lambda row: abs(normal[row][pivot]))
        if abs(normal[best][pivot]) < 1e-12 * len(xs):
            raise ValueError(f"the points do not fix a polynomial of degree {degree}")
        normal[pivot], normal[best] = normal[best], normal[pivot]
        for row in range(terms):
            if row != pivot:
                factor = normal[row][pivot] / normal[pivot][pivot]
                normal[row] = [a - factor * b for a, b in zip(normal[row], normal[pivot])]
    coefficients = [normal[row][terms] / normal[row][row] for row in range(terms)]
    return lambda x: sum(c * ((x - centre) / scale) ** power for power, c in enumerate(coefficients))


def levels(drops, measured, degree=DEGREE):
    """Packet at every code from the cubic in the tap drop, and the fit's largest residual in % of mid-span.

    measured maps each simulated code to its packet; the end codes must be among them.
    """
    last = len(drops) - 1
    if 0 not in measured or last not in measured:
        raise ValueError("the end codes must be simulated")
    curve = polynomial([drops[code] for code in measured], list(measured.values()), degree)
    middle = mid_span([measured[0], measured[last]])
    if middle <= 0:
        raise ValueError(f"mid-span charge {middle} is not positive")
    residual = max(abs(charge - curve(drops[code])) for code, charge in measured.items())
    return [curve(drop) for drop in drops], residual / middle * 100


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


def packets(values, codes):
    """Steady packet in fC of each code that a sweep ran through its packets."""
    found = {}
    for code in codes:
        marks = {f"mark_{index}": values.get(f"code{code}_mark_{index}", []) for index in range(PACKETS + 1)}
        found[code] = packet.steady(packet.charges(marks, PACKETS))
    return found


def main():
    corner = ngspice.corner()

    # SWEEP
    values = ngspice.run(sweep(corner["vdd"]), "dac")
    packet.operating_point_held("dac")
    drops = [ngspice.one(values, f"code{code}_vbp") - ngspice.one(values, f"code{code}_vg")
             for code in range(trim.CODES)]
    measured = packets(values, FITTED)
    print(f"int_v = {ngspice.one(values, 'int_v'):.4f}")

    # LARGEST STEP, SIMULATED ON BOTH SIDES
    for attempt in range(1, ROUNDS + 1):
        where, _ = largest_step(merged(levels(drops, measured)[0], measured))
        missing = [code for code in around(where) if code not in measured]
        if not missing:
            break
        name = f"dac_step_{attempt}"
        values = ngspice.run(sweep(corner["vdd"], codes=missing, fitted=missing), name)
        packet.operating_point_held(name)
        measured.update(packets(values, missing))
    else:
        where, _ = largest_step(merged(levels(drops, measured)[0], measured))
        if any(code not in measured for code in around(where)):
            raise ngspice.SimulationError(f"the largest step moved on after {ROUNDS} decks; "
                                          f"codes simulated: {sorted(measured)}")
    for code in sorted(measured):
        print(f"q0_code{code}_fc = {measured[code]:.5f}")

    # EVERY CODE
    fitted, residual = levels(drops, measured)
    for code, charge in enumerate(fitted):
        print(f"q0_fit_code{code}_fc = {charge:.5f}")
    print(f"fit_residual_pct = {residual:.4f}")
    if residual > FIT_LIMIT_PCT:
        raise ngspice.SimulationError(f"the cubic in the tap drop misses a simulated packet by {residual:.4f} % "
                                      f"of mid-span, more than {FIT_LIMIT_PCT} %")

    # FIGURES
    charges = merged(fitted, measured)
    where, step = largest_step(charges)
    capacitance, offset = offset_fit([drops[code] for code in measured], list(measured.values()))
    print(f"c_x_ff = {capacitance:.4f}")
    print(f"offset_mv = {offset:.2f}")
    print(f"range_pct = {range_pct(charges):.4f}")
    print(f"step_code = {where}")
    print(f"step_pct = {step:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"dac bench: {error}", file=sys.stderr)
        sys.exit(1)
