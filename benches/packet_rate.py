"""Packet-rate bench: the packet charge in steady state at packet gaps from 1 to 1,000 cycles, and VG before the last packet."""

import concurrent.futures
import sys
from pathlib import Path

from benches import ngspice, packet

ROOT = Path(__file__).resolve().parent.parent
GAPS = [1, 2, 10, 100, 1000]
SETTLE = [2, 2]             # packets that bring S to its level before the long gaps
SETTLED_CYCLES = 150        # VG settles through the DAC's impedance and CVG in about 1 us
REPEATS = 3                 # packets at least at the gap under test, all three extrapolated
# The trim DAC's schematic makes VG, VBP and VLOW at a fixed code, its inputs driven through
# 1 kOhm as in the packet bench. Code 16 sets the tap at mid-span, where the string's
# impedance at VG is highest. INT is held at the VREF that the DAC makes at the run's corner,
# as the loop holds it, by a controlled source that loads VREF with nothing.
CODE = 16


def circuit(code=CODE):
    """The packet generator and the trim DAC at the code, with INT held at the DAC's VREF."""
    pins = " ".join(f"trim{bit}" for bit in reversed(range(5)))
    lines = [
        # reltol 3e-4 as in the packet bench: a quarter fewer time points, and the change from
        # a gap of 1 to a gap of 10 cycles moved by 0.003 % from 1e-4.
        ".options chgtol=1e-16 reltol=3e-4",
        "",
        f'.include "{ROOT}/benches/sources.spice"',
        "* DEVICE UNDER TEST",
        "xpacket vdd 0 clk dec vg vlow int_packet vbp packet_generator",
        "vpacket int_packet int 0",
        f"xdac vdd 0 iref {pins} vg vb vref vclamp vbn vlow vbp trim_dac",
        "xreference iref 0 reference_current",
        "eint int 0 vref 0 1",
    ]
    for bit in reversed(range(5)):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines += [f"vtrim{bit} trim{bit}_source 0 {level}", f"rtrim{bit} trim{bit}_source trim{bit} 1k"]
    return lines + [""]


def deck(gaps):
    """Packets at the gaps; charge into INT integrated in fC, S just before the last window."""
    last = packet.windows(gaps)[-1][0]
    lines = [
        *circuit(),
        packet.S_START,
        *packet.stimulus(gaps),
        *packet.integrator(gaps, ["meas tran leak find i(vpacket) at=0", "meas tran vg_rest find v(vg) at=1n",
                                   "meas tran int_v find v(int) at=1n",
                                   f"meas tran vg_last find v(vg) at={last}",
                                   f"meas tran s_gap find v(xpacket.s) at={last}"]),
    ]
    return "\n".join(lines)


def hold_deck(level):
    """Operating point between packets with S held at its level in a gap: the current into S.

    The transient's operating point holds S by its initial condition, so the current that
    S collects from its junctions in a gap is missing from the leak that it reads.
    """
    return "\n".join([
        *circuit(),
        f"vhold xpacket.s 0 {level}",
        *packet.stimulus([1]),
        ".control",
        "op",
        "let s_leak = i(vhold)",
        "print s_leak",
        ".endc",
    ])


def without_leakage(charges, gaps, leak):
    """Charges less what the DC leakage delivers to INT over each window, in fC.

    leak is the generator's DC current into INT, straight in or by way of S: the junctions on
    S charge it between packets and the next spill passes that charge on, at any packet rate.
    It is INT leakage, held by the integration_leakage row, and grows with the gap, so it is
    taken out here to leave the packet itself.
    """
    if len(charges) != len(gaps):
        raise ValueError(f"{len(charges)} charges for {len(gaps)} gaps")
    return [charge - leak * gap * packet.PERIOD * 1e15 for charge, gap in zip(charges, gaps)]


def rate_pct(charges):
    """Largest departure of the charge at any gap from the charge at the first gap, in %."""
    if len(charges) < 2:
        raise ValueError(f"need the charge at two gaps at least, got {len(charges)}")
    reference = charges[0]
    if reference <= 0:
        raise ValueError(f"the reference charge {reference} is not positive")
    return max(abs(charge - reference) for charge in charges[1:]) / reference * 100


def at_gap(gap):
    """Steady-state charge at one gap, VG's movement before the last packet, S's current, INT's leak and level."""
    gaps = SETTLE + [gap] * max(REPEATS, SETTLED_CYCLES // gap)
    # The gap of 1,000 cycles took 35 minutes beside one other run, and more than 55 in CI.
    values = ngspice.run(deck(gaps), f"rate_{gap}", minutes=85)
    packet.operating_point_held(f"rate_{gap}")
    leak = ngspice.one(values, "leak")
    held = ngspice.run(hold_deck(ngspice.one(values, "s_gap")), f"rate_{gap}_hold")
    packet.operating_point_held(f"rate_{gap}_hold")
    into_s = ngspice.one(held, "s_leak")
    charge = packet.steady(without_leakage(packet.charges(values, len(gaps)), gaps, leak + into_s))
    moved = ngspice.one(values, "vg_last") - ngspice.one(values, "vg_rest")
    return charge, moved, into_s, leak, ngspice.one(values, "int_v")


def main():
    ngspice.corner()

    # GAPS
    # Two ngspice runs at a time: the gap of 1,000 cycles in one, the other gaps one after
    # another in the other, which end well before it.
    order = sorted(GAPS, reverse=True)
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        found = dict(zip(order, pool.map(at_gap, order)))
    results = [found[gap] for gap in GAPS]

    # FIGURES
    for gap, (charge, moved, into_s, *_) in zip(GAPS, results):
        print(f"q0_gap{gap}_fc = {charge:.5f}")
        print(f"vg_gap{gap}_mv = {moved * 1e3:.4f}")
        print(f"s_gap{gap}_pa = {into_s * 1e12:.3f}")
    print(f"leak_pa = {results[-1][3] * 1e12:.3f}")
    print(f"int_v = {results[-1][4]:.4f}")
    print(f"rate_pct = {rate_pct([charge for charge, *_ in results]):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"packet_rate bench: {error}", file=sys.stderr)
        sys.exit(1)
