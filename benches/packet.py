"""Packet bench: trim at 27 C and 3.3 V, then the packet charge at the run's supply and temperature."""

import os
import sys
from pathlib import Path

from benches import ngspice
from model import trim

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 50e-9
DELAY = 10e-9               # first rising edge of CLK
# The first packet carries the start from the operating point, 20 % off at 3.63 V; the last
# three set the extrapolation. Four packets read 0.002 to 0.018 % below five (37 decks at
# typ over mismatch, both supplies and both temperature ends) and take a fifth less time.
PACKETS = 4
TARGET_FC = 5.02
# VG recovers through the DAC's impedance and CVG in about 1 us, so consecutive packets
# keep drifting by up to 0.02 % a packet after S and W have settled. The drift is common to
# every code of a DAC sweep, so it hardly moves a step.
SETTLED = 1e-3              # relative change taken as settled
TRIM_VDD = 3.3
TRIM_TEMP = 27
# S floats between packets; every deck starts it near VG, where the kick leaves it.
S_START = ".ic v(xpacket.s)={vdd - 1.2}"
STEP_SHARE = 0.00984        # the DAC's design step, a share of the packet, for the trim's first guess
# A packet of 5 fC needs a charge tolerance far below the default. reltol 3e-4 moves a
# packet by at most 0.03 % from 1e-4, well inside SETTLED.
OPTIONS = "chgtol=1e-16 reltol=3e-4"


LOADS = [
    "xinput vdd 0 in int vb vclamp vref direct_injection",
    "xdetector in 0 detector photo=0",
    "xcomparator vdd 0 clk int vref vbn decision comparator",
    "cdecision decision 0 5f",
]


def rising(cycle):
    return DELAY + 0.5e-9 + cycle * PERIOD


def windows(gaps):
    """Start and end of each packet's window, 10 ns after a rising edge, before the spill."""
    starts, cycle = [], 0
    for gap in gaps:
        starts.append(rising(cycle) + 10e-9)
        cycle += gap
    starts.append(rising(cycle) + 10e-9)
    return list(zip(starts[:-1], starts[1:]))


def dec_source(gaps):
    """PWL of the DEC source: high for the cycle of each packet, set 5 ns after its rising edge.

    DEC also asks for a packet in the cycle where the last window ends, which spills after
    the last mark, so that the last window ends on a packet cycle as the others do: a fall
    of DEC inside it moves the extracted block's charge by about 0.1 %.
    """
    if not gaps or min(gaps) < 1:
        raise ValueError(f"gaps must be whole cycles of at least 1, got {gaps}")
    fired, cycle = set(), 0
    for gap in gaps:
        fired.add(cycle)
        cycle += gap
    fired.add(cycle)
    points, level = [(0.0, 0)], 0
    for cycle in range(cycle + 2):
        wanted = int(cycle in fired)
        if wanted != level:
            change = rising(cycle) + 5e-9
            points += [(change, level), (change + 1e-9, wanted)]
            level = wanted
    return " ".join(f"{time:.6g} {'{vdd}' if high else 0}" for time, high in points)


def deck(code, gaps, loads=True, analysis=None, options=OPTIONS):
    """Packet generator and trim DAC, with the comparator and the input stage as INT's load.

    INT is held at VREF as the trim DAC makes it at the deck's corner, where the loop holds
    it; the default analysis prints INT's level as int_v. The packet generator's current
    into INT runs through the ammeter vpacket, whose charge the integrator node charge
    holds in fC.
    """
    pins = " ".join(f"trim{bit}" for bit in reversed(range(5)))
    lines = [
        f'.include "{ROOT}/benches/sources.spice"',
        f".options {options}",
        "",
        "* DEVICE UNDER TEST",
        f"xdac vdd 0 iref {pins} vg vb vref vclamp vbn vlow vbp trim_dac",
        "xpacket vdd 0 clk dec vg vlow int_packet vbp packet_generator",
        "vpacket int_packet int 0",
        "xreference iref 0 reference_current",
        "* S floats between packets; it starts near VG, where the kick leaves it.",
        S_START,
        "",
        "* NEXT STAGE",
        *(LOADS if loads else []),
        "* INT at VREF, sensed and not loaded",
        "eint int 0 vref 0 1",
        "",
        *stimulus(gaps),
    ]
    for bit in reversed(range(5)):
        level = "{vdd}" if code >> bit & 1 else "0"
        lines += [f"vtrim{bit} trim{bit}_source 0 {level}", f"rtrim{bit} trim{bit}_source trim{bit} 1k"]
    lines += integrator(gaps, [int_level(gaps)]) if analysis is None else analysis
    return "\n".join(lines)


def stimulus(gaps):
    """Supply, clock and DEC sources of a packet run."""
    return [
        "* SUPPLY AND INPUTS",
        "vsupply vdd 0 {vdd}",
        f"vclock clock_source 0 pulse(0 {{vdd}} {DELAY} 1n 1n 24n {PERIOD})",
        "rclock clock_source clk 1k",
        f"vdec dec_source 0 pwl({dec_source(gaps)})",
        "rdec dec_source dec 1k",
    ]


def charge_meter():
    """The charge through the ammeter vpacket, integrated in fC on node charge."""
    return [
        "",
        "* CHARGE INTO INT",
        "fcharge 0 charge vpacket 1",
        "ccharge charge 0 1f",
        "rcharge charge 0 1e16",
        ".ic v(charge)=0",
    ]


def integrator(gaps, measures=()):
    """The charge through the ammeter vpacket, integrated in fC, and marked at each window's edges."""
    spans = windows(gaps)
    lines = [
        *charge_meter(),
        "",
        f".tran 1n {spans[-1][1] + 1e-9}",
        ".control",
        "run",
    ]
    lines += [f"meas tran mark_{index} find v(charge) at={start}" for index, (start, _) in enumerate(spans)]
    lines += [f"meas tran mark_{len(spans)} find v(charge) at={spans[-1][1]}", *measures, ".endc"]
    return lines


def int_level(gaps):
    """Measure of INT's mean level over the packets' windows, int_v."""
    spans = windows(gaps)
    return f"meas tran int_v avg v(int) from={spans[0][0]} to={spans[-1][1]}"


def charges(values, count):
    """Charge of each packet in fC, from the integrator's marks."""
    marks = [ngspice.one(values, f"mark_{index}") for index in range(count + 1)]
    return [later - earlier for earlier, later in zip(marks, marks[1:])]


def steady(series):
    """Steady-state value of a series that settles geometrically, from its last three terms.

    Each packet's end point depends weakly on where the previous one left node S,
    so the charges settle by a constant ratio per packet, of either sign. A ratio
    of 0.5 or more in size is an error, unless both changes are already below the
    simulation's noise (SETTLED, relative).
    """
    if len(series) < 3:
        raise ValueError(f"need three packets to extrapolate, got {len(series)}")
    first, second, third = series[-3:]
    before, after = second - first, third - second
    if max(abs(before), abs(after)) <= SETTLED * abs(third):
        return third
    if before == 0:
        raise ValueError(f"the charges {first}, {second}, {third} do not settle")
    ratio = after / before
    if not -0.5 < ratio < 0.5:
        raise ValueError(f"the charges {first:.5f}, {second:.5f}, {third:.5f} do not settle geometrically")
    return third + after * ratio / (1 - ratio)


def operating_point_held(name):
    """Fail when ngspice gave up on the operating point and fell back to a transient one."""
    log = Path(os.environ["SIGNOFF_DIR"]) / f"{name}.log"
    if "source stepping failed" in log.read_text().lower():
        raise ngspice.SimulationError(f"{name}: no operating point was found; see {log}")


def packet_level(code, vdd=None, temp=None, gaps=None, loads=True, name=None):
    """Steady-state packet charge in fC and INT's level in V at the code, from one deck.

    The deck runs at the run's corner, or at the given supply and temperature. By default
    the packets come on consecutive cycles, which the packet_rate row shows to give the
    charge of sparser packets.
    """
    gaps = gaps or [1] * PACKETS
    name = name or f"packet_{code}_{vdd or 'run'}_{temp if temp is not None else 'run'}"
    values = ngspice.run(deck(code, gaps, loads), name, vdd=vdd, temp=temp)
    operating_point_held(name)
    return steady(charges(values, len(gaps))), ngspice.one(values, "int_v")


def q0_fc(code, vdd=None, temp=None, gaps=None, loads=True, name=None):
    """Steady-state packet charge in fC at the code, at the run's corner or the given supply and temperature."""
    return packet_level(code, vdd, temp, gaps, loads, name)[0]


def drift_pct(charge, reference):
    """Change of charge from the reference, in %."""
    if reference <= 0:
        raise ValueError(f"the reference charge {reference} is not positive")
    return (charge - reference) / reference * 100


def trimmed(levels=None):
    """Trim code and packet charge after the search at 27 C and 3.3 V on the run's process; both are printed.

    The search interpolates, and ends on the code that the production trim's binary search
    would give on the same charges, after about three packet runs in place of six. levels,
    a dict if given, gets INT's level at each code searched.
    """
    levels = {} if levels is None else levels

    def measure(code):
        charge, levels[code] = packet_level(code, vdd=TRIM_VDD, temp=TRIM_TEMP)
        return charge

    code, charge, _ = trim.interpolated(measure, TARGET_FC, STEP_SHARE * TARGET_FC)
    print(f"trim_code = {code}")
    print(f"q0_trim_fc = {charge:.5f}")
    return code, charge


def main():
    corner = ngspice.corner()

    # TRIM
    levels = {}
    code, q0_trim = trimmed(levels)

    # CHARGE AT THE RUN'S SUPPLY AND TEMPERATURE
    same = corner["vdd"] == TRIM_VDD and corner["temp"] == TRIM_TEMP
    q0, int_v = (q0_trim, levels[code]) if same else packet_level(code)
    print(f"q0_fc = {q0:.5f}")
    print(f"int_v = {int_v:.4f}")

    # DRIFT FROM 27 C AT THE RUN'S SUPPLY
    if corner["temp"] == TRIM_TEMP:
        reference = q0
    elif corner["vdd"] == TRIM_VDD:
        reference = q0_trim
    else:
        reference = q0_fc(code, temp=TRIM_TEMP)
    print(f"drift_pct = {drift_pct(q0, reference):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        print(f"packet bench: {error}", file=sys.stderr)
        sys.exit(1)
