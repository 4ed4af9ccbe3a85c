"""Channel model: the packet from block figures, the frame cycle by cycle, the production trim and the noise."""

import bisect
import math
from dataclasses import dataclass

from model import lfsr, trim

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
PERIOD = 50e-9
FRAME_CYCLES = 40_000                # 2 ms
TRIM_PHOTO = 20e-9
TRIM_CYCLES = 20_000                 # 1 ms
TRIM_TARGET = 3984                   # counts: 20 nA for 1 ms over 5.02 fC
NOMINAL_Q0 = 5.00e-15
MID_CODE = 16
SETTLED_V = 1e-7                     # IN within this of its DC level counts as settled


class ModelError(ValueError):
    pass


# CURVES

class Curve:
    """y(x) through measured points, straight between them and held flat beyond the ends.

    With logarithmic, y is interpolated on a log scale (a subthreshold current), so every
    y must be positive.
    """

    def __init__(self, xs, ys, logarithmic=False):
        points = sorted(zip(xs, ys))
        if len(points) < 2:
            raise ModelError(f"a curve needs two points, got {len(points)}")
        self.xs = [x for x, _ in points]
        if any(b <= a for a, b in zip(self.xs, self.xs[1:])):
            raise ModelError("a curve's x values must differ")
        values = [y for _, y in points]
        if any(not math.isfinite(y) for y in values + self.xs):
            raise ModelError("a curve holds a value that is not a number")
        if logarithmic:
            if min(values) <= 0:
                raise ModelError("a logarithmic curve needs positive values")
            values = [math.log(y) for y in values]
        self.ys = values
        self.logarithmic = logarithmic

    def __call__(self, x):
        xs, ys = self.xs, self.ys
        if not math.isfinite(x):
            raise ModelError(f"a curve was asked for its value at {x}")
        if x <= xs[0]:
            y = ys[0]
        elif x >= xs[-1]:
            y = ys[-1]
        else:
            k = bisect.bisect(xs, x)
            y = ys[k - 1] + (ys[k] - ys[k - 1]) * (x - xs[k - 1]) / (xs[k] - xs[k - 1])
        return math.exp(y) if self.logarithmic else y

    def mean(self, low, high, steps=64):
        """Mean of y over [low, high] (trapezoids)."""
        if high <= low:
            raise ModelError(f"an empty span {low} to {high}")
        width = (high - low) / steps
        total = sum(self(low + k * width) for k in range(1, steps)) + (self(low) + self(high)) / 2
        return total / steps


def solve(function, low, high, iterations=60):
    """Root of an increasing function between low and high, by bisection."""
    if function(low) > 0 or function(high) < 0:
        raise ModelError(f"no root between {low:.6g} and {high:.6g}")
    for _ in range(iterations):
        middle = (low + high) / 2
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


# PACKET

@dataclass
class Spill:
    """The island X, M, S at the end of the spill, S2A and S2B between them and M2 from S.

    C_X dV_X/dt = -(V_X - V_M)/R_A
    C_M dV_M/dt =  (V_X - V_M)/R_A - (V_M - V_S)/R_B
    C_S dV_S/dt =  (V_M - V_S)/R_B - I_M2(V_S)
    from X full, M at W and S where the kick left it, over the spill. C_S, which holds M2's
    gate charge, grows with M2's current. M2's gate VG and well W start the spill away from
    their DC levels and follow S down through M2's capacitances, so M2 conducts as at DC with
    its source lower by offset + follow (V_S - V_S,start).
    """
    c_x: float
    c_m: float
    c_s: Curve                      # against M2's current
    r_a: float
    r_b: float
    m2: Curve                       # M2's DC current against S's level (logarithmic)
    duration: float
    offset: float = 0.0
    follow: float = 0.0

    def current(self, s, s_start):
        return self.m2(s - self.offset - self.follow * (s - s_start))

    def end(self, x_start, m_start, s_start, steps=4000):
        """(V_X, V_M, V_S, I_M2) at the end of the spill; second-order Runge-Kutta."""
        def slopes(x, m, s):
            through_a = (x - m) / self.r_a
            through_b = (m - s) / self.r_b
            current = self.current(s, s_start)
            return (-through_a / self.c_x, (through_a - through_b) / self.c_m,
                    (through_b - current) / self.c_s(current))

        step = self.duration / steps
        x, m, s = x_start, m_start, s_start
        for _ in range(steps):
            first = slopes(x, m, s)
            middle = slopes(*(value + rate * step / 2 for value, rate in zip((x, m, s), first)))
            x, m, s = (value + rate * step for value, rate in zip((x, m, s), middle))
        return x, m, s, self.current(s, s_start)


def packet_charge(vdd, x_end, c_x, q_switch):
    """Q0 = C_X (VDD - V_X,end) + q_switch, where V_X,end = VG + VSG(M2, end) and S2's drop."""
    return c_x * (vdd - x_end) + q_switch


# FRAME

@dataclass
class Channel:
    """The loop around INT at one corner, code by code."""
    q0: list                        # static packet at each code, C
    rate: Curve                     # packet at a gap of so many cycles, over the packet at a gap of 1
    vref: float
    c_int: float
    int_current: Curve              # drawn from INT by all but M1 (leakage, clamps), against INT's level
    m1: Curve                       # M1's current against IN's level (logarithmic)
    c_in: float
    r_shunt: float

    def packet(self, code, gap):
        return self.q0[code] * self.rate(min(gap, self.rate.xs[-1]))

    def in_level(self, photo):
        """IN's DC level: M1 carries the photocurrent and the detector shunt's current."""
        return solve(lambda level: photo + level / self.r_shunt - self.m1(level),
                     self.m1.xs[0], self.m1.xs[-1])


@dataclass
class State:
    v_int: float
    v_in: float
    gap: int = 1000                 # cycles since the last packet
    lfsr_state: int = lfsr.RESET
    settled: bool = False


def regulated(channel, photo):
    """The loop in regulation at a photocurrent: INT at VREF, IN at its DC level."""
    return State(v_int=channel.vref, v_in=channel.in_level(photo), settled=True)


def frame(channel, code, photo, cycles, state):
    """Count over cycles clocks from RSTN; returns the decoded count and the state after.

    At each rising edge the comparator fires when INT is below VREF; a fired cycle spills
    Q0(gap) into INT and advances the counter, which holds at its last state. Between edges
    INT loses M1's current and the leakage, and IN follows M1 and the detector.
    """
    dc_in = channel.in_level(photo)
    settled = abs(state.v_in - dc_in) < SETTLED_V
    state = State(state.v_int, dc_in if settled else state.v_in, state.gap, lfsr.RESET, settled)
    m1_current = photo + dc_in / channel.r_shunt
    for _ in range(cycles):
        # DECISION AND PACKET
        if state.v_int < channel.vref:
            state.v_int += channel.packet(code, state.gap) / channel.c_int
            state.gap = 1
            if state.lfsr_state != lfsr.LAST:
                state.lfsr_state = lfsr.advance(state.lfsr_state)
        else:
            state.gap += 1

        # INPUT
        if not state.settled:
            m1_current = input_step(channel, photo, state)

        # INT
        drawn = channel.int_current(state.v_int)
        if abs(drawn) < 1e-9:
            state.v_int -= (m1_current + drawn) * PERIOD / channel.c_int
        else:
            start = state.v_int
            state.v_int = solve(lambda level: channel.c_int * (level - start) / PERIOD
                                + m1_current + channel.int_current(level),
                                start - 2.0, start + 2.0)
    return lfsr.decode(state.lfsr_state), state


def input_step(channel, photo, state):
    """One clock of IN by backward Euler: C_IN dV/dt = I_M1(V) - photo - V/R. Returns M1's current."""
    start = state.v_in
    state.v_in = solve(lambda level: channel.c_in * (level - start) / PERIOD
                       - channel.m1(level) + photo + level / channel.r_shunt,
                       channel.m1.xs[0], channel.m1.xs[-1])
    if abs(state.v_in - channel.in_level(photo)) < SETTLED_V:
        state.settled = True
    return channel.m1(state.v_in)


def count(channel, code, photo, cycles=FRAME_CYCLES):
    """The count of a frame in regulation at a constant photocurrent."""
    return frame(channel, code, photo, cycles, regulated(channel, photo))[0]


# LINEARITY

def endpoint_departures(currents, counts):
    """Departure in codes of each count from the line through the first and last point, by current."""
    if len(currents) != len(counts) or len(currents) < 3:
        raise ModelError(f"need three matching currents and counts, got {len(currents)} and {len(counts)}")
    pairs = sorted(zip(currents, counts))
    (low, first), (high, last) = pairs[0], pairs[-1]
    if high == low:
        raise ModelError("the end currents are equal")
    slope = (last - first) / (high - low)
    return [value - (first + slope * (current - low)) for current, value in pairs]


def endpoint_inl(currents, counts):
    """INL in codes: the largest departure from the endpoint line."""
    return max(abs(one) for one in endpoint_departures(currents, counts))


# TRIM

def production_trim(channel):
    """Binary search of the code on the count of 20 nA for 1 ms, then the bracketing code.

    Returns (code, count, error in %). The count falls as the code (and Q0) rises.
    """
    code, counted, _ = trim.search(lambda one: count(channel, one, TRIM_PHOTO, TRIM_CYCLES),
                                   TRIM_TARGET, rising=False)
    return code, counted, (counted - TRIM_TARGET) / TRIM_TARGET * 100


# NOISE

def noise_terms(photo, frame_time, q0, c0, temp_c, circuit):
    """Variance terms of a frame in C^2: qIT, 2N kT C0, Q0^2/12 and the circuit's .noise terms.

    circuit maps each .noise contributor to its frame share in C (rms).
    """
    if q0 <= 0 or c0 <= 0:
        raise ModelError(f"packet {q0} and C0 {c0} must be positive")
    packets = photo * frame_time / q0
    kelvin = temp_c + 273.15
    terms = {
        "shot": ELECTRON * photo * frame_time,
        "ktc": 2 * packets * BOLTZMANN * kelvin * c0,
        "quantisation": q0 ** 2 / 12,
    }
    terms.update({name: share ** 2 for name, share in circuit.items()})
    return terms


def circuit_noise(terms):
    """The circuit's share of a frame's noise, in C rms: all but shot noise and quantisation."""
    return math.sqrt(sum(value for name, value in terms.items() if name not in ("shot", "quantisation")))
