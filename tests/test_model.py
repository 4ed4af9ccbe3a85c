import math
import re
from pathlib import Path

import pytest

from benches import model as bench
from benches import ngspice
from model import channel, lfsr

ROOT = Path(__file__).resolve().parent.parent
FLAT = channel.Curve([1, 2], [1.0, 1.0])


def ideal(q0=5e-15, leak=0.0, rate=FLAT):
    """A channel with a fixed packet, no detector shunt and a constant current drawn from INT."""
    levels = [0.01 * step for step in range(80)]
    return channel.Channel(
        q0=[q0] * 32, rate=rate, vref=1.2, c_int=130e-15,
        int_current=channel.Curve([0.0, 3.0], [leak, leak]),
        m1=channel.Curve(levels, [1e-6 * math.exp(-level / 0.035) for level in levels], logarithmic=True),
        c_in=100e-15, r_shunt=1e30)


# CURVES

def test_curve_is_straight_between_points_and_flat_beyond():
    curve = channel.Curve([2.0, 1.0], [20.0, 10.0])
    assert curve(1.5) == pytest.approx(15.0)
    assert curve(0.0) == 10.0 and curve(9.0) == 20.0


def test_logarithmic_curve_interpolates_on_a_log_scale():
    curve = channel.Curve([0.0, 0.1], [1e-6, 1e-8], logarithmic=True)
    assert curve(0.05) == pytest.approx(1e-7)


@pytest.mark.parametrize("xs, ys", [([1.0], [1.0]), ([1.0, 1.0], [1.0, 2.0]), ([1.0, 2.0], [1.0, float("nan")])])
def test_garbled_curve_fails(xs, ys):
    with pytest.raises(channel.ModelError):
        channel.Curve(xs, ys)


def test_curve_asked_at_nan_fails():
    with pytest.raises(channel.ModelError):
        channel.Curve([1.0, 2.0], [1.0, 2.0])(float("nan"))


def test_mean_of_a_straight_capacitance():
    curve = channel.Curve([2.0, 3.0], [10e-15, 12e-15])
    assert curve.mean(2.5, 3.0) == pytest.approx(11.5e-15)


# PACKET

def test_packet_charge_is_c_x_times_the_swing_plus_the_switch_charge():
    assert channel.packet_charge(3.3, 2.8, 10e-15, -0.1e-15) == pytest.approx(4.9e-15)


def test_spill_ends_at_the_weak_inversion_current():
    # 52 fF on an exponential M2 (n UT 30 mV): after 20 ns the current is C n UT / t.
    levels = [2.5 + 0.005 * step for step in range(120)]
    m2 = channel.Curve(levels, [100e-9 * math.exp((level - 2.8) / 0.030) for level in levels], logarithmic=True)
    spill = channel.Spill(c_x=1e-15, c_m=1e-15, c_s=channel.Curve([1e-9, 1e-5], [50e-15, 50e-15]),
                          r_a=10e3, r_b=10e3, m2=m2, duration=20e-9)
    *_, current = spill.end(3.0, 3.0, 3.0, steps=20000)
    assert current == pytest.approx(52e-15 * 0.030 / 20e-9, rel=0.03)


def test_spill_leaves_x_above_s_by_the_switch_drop():
    levels = [2.5 + 0.005 * step for step in range(120)]
    m2 = channel.Curve(levels, [100e-9 * math.exp((level - 2.8) / 0.030) for level in levels], logarithmic=True)
    spill = channel.Spill(c_x=10e-15, c_m=8e-15, c_s=channel.Curve([1e-9, 1e-5], [30e-15, 30e-15]),
                          r_a=50e3, r_b=50e3, m2=m2, duration=20e-9)
    x_end, m_end, s_end, _ = spill.end(3.3, 2.8, 2.78)
    assert x_end > m_end > s_end


# FRAME

@pytest.mark.parametrize("photo", [2e-9, 20e-9, 40e-9])
def test_frame_at_constant_packet_counts_i_t_over_q0(photo):
    expected = photo * channel.FRAME_CYCLES * channel.PERIOD / 5e-15
    assert channel.count(ideal(), 0, photo) == pytest.approx(expected, abs=1)


def test_leakage_drawn_from_int_adds_counts():
    # 10 pA drawn over 2 ms is 20 fC, four packets of 5 fC.
    assert channel.count(ideal(leak=10e-12), 0, 20e-9) - channel.count(ideal(), 0, 20e-9) == pytest.approx(4, abs=1)


def test_counter_stops_at_its_last_state():
    assert channel.count(ideal(q0=2e-15), 0, 40e-9) == lfsr.LAST_COUNT


def test_larger_packet_after_a_long_gap_lowers_the_count_at_low_current():
    rate = channel.Curve([1, 4], [1.0, 1.01])
    assert channel.count(ideal(rate=rate), 0, 1e-9) < channel.count(ideal(), 0, 1e-9)
    assert channel.count(ideal(rate=rate), 0, 100e-9, cycles=1000) == channel.count(ideal(), 0, 100e-9, cycles=1000)


def test_in_level_balances_m1_against_the_photocurrent():
    loop = ideal()
    level = loop.in_level(20e-9)
    assert loop.m1(level) == pytest.approx(20e-9, rel=1e-6)


def test_in_settles_after_a_step_of_photocurrent():
    loop = ideal()
    _, state = channel.frame(loop, 0, 1e-9, 20_000, channel.regulated(loop, 40e-9))
    assert state.v_in == pytest.approx(loop.in_level(1e-9), abs=1e-6)


# LINEARITY

def test_endpoint_inl_of_a_known_bow():
    currents = [step * 1e-9 for step in range(1, 41)]
    counts = [400 * step + 8 * math.sin(math.pi * (step - 1) / 39) for step in range(1, 41)]
    assert channel.endpoint_inl(currents, counts) == pytest.approx(8.0, abs=0.05)
    assert channel.endpoint_inl(currents, [400 * step for step in range(1, 41)]) == pytest.approx(0.0, abs=1e-9)


def test_endpoint_departures_keep_their_sign():
    currents = [1e-9, 2e-9, 3e-9]
    assert channel.endpoint_departures(currents, [10, 26, 30]) == pytest.approx([0, 6, 0])
    assert channel.endpoint_departures(currents, [10, 14, 30]) == pytest.approx([0, -6, 0])


def test_endpoint_inl_picks_the_worst_in_either_order():
    currents = [1e-9, 2e-9, 3e-9, 4e-9]
    early, late = [10, 23, 30, 40], [10, 20, 36, 40]
    assert channel.endpoint_inl(currents, early) == pytest.approx(3.0)
    assert channel.endpoint_inl(currents, late) == pytest.approx(6.0)
    assert channel.endpoint_inl(list(reversed(currents)), list(reversed(late))) == pytest.approx(6.0)


def test_endpoint_inl_needs_matching_points():
    with pytest.raises(channel.ModelError):
        channel.endpoint_inl([1e-9, 2e-9, 3e-9], [1, 2])


# TRIM

def stepped(low, step=0.01):
    """A channel whose packet rises by a share of 5 fC a code from low (in fC)."""
    loop = ideal()
    loop.q0 = [(low + step * 5 * code) * 1e-15 for code in range(32)]
    return loop


@pytest.mark.parametrize("low, expected", [(5.02, 0), (5.02 - 31 * 0.05, 31), (4.30, 14)])
def test_production_trim_finds_the_nearest_code_from_either_end(low, expected):
    code, counted, error = channel.production_trim(stepped(low))
    assert code == expected
    assert abs(counted - channel.TRIM_TARGET) <= 21
    assert error == pytest.approx((counted - channel.TRIM_TARGET) / channel.TRIM_TARGET * 100)


def test_production_trim_out_of_reach_ends_at_code_31_with_a_large_error():
    code, _, error = channel.production_trim(stepped(2.5))
    assert code == 31
    assert error > 5


# NOISE

def test_ktc_term_of_a_full_frame():
    terms = channel.noise_terms(40e-9, 2e-3, 5e-15, 10e-15, 70.0, {})
    expected = math.sqrt(2 * 16000 * channel.BOLTZMANN * 343.15 * 10e-15)
    assert math.sqrt(terms["ktc"]) == pytest.approx(expected)
    assert math.sqrt(terms["shot"]) == pytest.approx(math.sqrt(channel.ELECTRON * 40e-9 * 2e-3))
    assert channel.circuit_noise(terms) == pytest.approx(expected)


def test_circuit_noise_adds_the_noise_terms_and_leaves_out_shot_and_quantisation():
    terms = channel.noise_terms(40e-9, 2e-3, 5e-15, 10e-15, 70.0, {"m2": 0.3e-15})
    assert channel.circuit_noise(terms) == pytest.approx(math.sqrt(terms["ktc"] + 0.09e-30))


# BENCH MEASUREMENTS

def test_shunt_is_taken_out_by_two_sweeps():
    true, k = [1e-12, -2e-12], [1.2, 0.4]
    first = [one + factor / 1e13 for one, factor in zip(true, k)]
    second = [one + factor / 2e13 for one, factor in zip(true, k)]
    assert bench.without_shunt(first, second, 1e13, 2e13) == pytest.approx(true, abs=1e-18)
    with pytest.raises(ValueError):
        bench.without_shunt(first, second[:1], 1e13, 2e13)


def test_settled_takes_the_mean_of_three_that_jitter():
    assert bench.settled([6.0, 5.40, 5.42, 5.41]) == pytest.approx(5.41)


def test_settled_extrapolates_a_slow_geometric_approach():
    # 2.5, 2.6, 2.66: steps of 0.1 then 0.06, ratio 0.6, so 0.09 more to come
    assert bench.settled([2.5, 2.6, 2.66]) == pytest.approx(2.75)
    assert bench.settled([2.9, 2.8, 2.74]) == pytest.approx(2.65)


@pytest.mark.parametrize("charges", [[5.0, 5.2, 5.4], [5.0, 5.2, 5.0], [5.0, 5.1]])
def test_settled_fails_on_packets_that_do_not_settle(charges):
    with pytest.raises(ValueError):
        bench.settled(charges)


def test_dark_state_holds_int_at_vref_when_everything_draws():
    loop = ideal(leak=1e-12)
    loop.r_shunt = 10e9
    assert bench.dark_state(loop).v_int == pytest.approx(loop.vref)


def test_dark_state_rises_to_the_upper_clamp_when_current_flows_in():
    loop = ideal()
    loop.r_shunt = 10e9
    loop.int_current = channel.Curve([1.0, 1.2, 1.6, 1.7], [-50e-12, -50e-12, -50e-12, 1e-9])
    level = bench.dark_state(loop).v_int
    assert 1.6 < level < 1.7
    assert loop.int_current(level) + loop.in_level(0.0) / loop.r_shunt == pytest.approx(0.0, abs=1e-15)


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_table_reads_named_columns(run_folder):
    (run_folder / "t.txt").write_text(" i-sweep v(x)\n 1.0e-08 2.5\n 2.0e-08 2.6\n")
    assert bench.table("t.txt", ["current", "x"]) == {"current": [1e-8, 2e-8], "x": [2.5, 2.6]}


@pytest.mark.parametrize("text", [None, "", " a b\n 1 2\n", " a b\n 1 2\n 1 nan\n", " a b\n 1 2\n 3\n",
                                  " a b\n 1 2\n x y\n"])
def test_missing_or_garbled_table_fails(run_folder, text):
    if text is not None:
        (run_folder / "t.txt").write_text(text)
    with pytest.raises(ngspice.SimulationError):
        bench.table("t.txt", ["a", "b"])


def test_detector_matches_the_benches_detector():
    text = (ROOT / "benches" / "sources.spice").read_text()
    assert re.search(r"(?mi)^cdetector IN VSS 100f$", text)
    assert re.search(r"(?mi)^rshunt IN VSS 10g$", text)
    assert (bench.DETECTOR_C, bench.DETECTOR_R) == (100e-15, 10e9)


# INT'S CAPACITANCE
# Stand-ins with 50, 30 and 20 fF on INT and 1 pA drawn from it, which leaves INT 1 mV below VREF
# through the deck's 1 GOhm.
STAND_INS = """
.subckt direct_injection VDD VSS IN INT VB VCLAMP VREF
Cin INT VSS 50f
Rin IN VSS 1g
.ends
.subckt comparator VDD VSS CLK INT VREF VBN DEC
Cint INT VSS 30f
.ends
.subckt packet_generator VDD VSS CLK DEC VG VLOW INT VBP
Cint INT VSS 20f
Idrawn INT VSS 1p
Rs S VSS 1g
.ends
"""
BIAS = {"vref": 1.2, "vb": 0.9, "vclamp": 1.5, "vbn": 0.56, "vlow": 1.26, "vbp": 2.8}


@pytest.fixture
def stand_in_run(run_folder, monkeypatch):
    """Conditions for ngspice.run: a header with the supply, the stand-ins as the cells' netlist."""
    (run_folder / "header.spice").write_text(".param vdd=3.3\n")
    (run_folder / "cells.spice").write_text(STAND_INS)
    monkeypatch.setenv("SIGNOFF_HEADER", str(run_folder / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(run_folder / "cells.spice"))
    return run_folder


def test_int_cap_deck_reads_int_capacitance_near_vref(stand_in_run):
    deck = bench.int_cap_deck(3.3, BIAS, 2.3)
    assert deck.count("\nop\n") == 1
    values = ngspice.run(deck.replace("\nop\n", "\nop\nlet int_op = v(int)\nprint int_op\n"), "int_cap")
    assert ngspice.one(values, "int_cap") == pytest.approx(100e-15, rel=0.01)
    assert ngspice.one(values, "int_op") == pytest.approx(BIAS["vref"] - 1e-3, abs=2e-4)


def test_int_cap_deck_without_its_stand_ins_fails(stand_in_run):
    (stand_in_run / "cells.spice").write_text("* no cells\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(bench.int_cap_deck(3.3, BIAS, 2.3), "int_cap")
