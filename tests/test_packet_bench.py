import pytest

from benches import dac, ngspice, packet, packet_rate


def linear(base=4.30, step=0.05):
    return [base + step * code for code in range(32)]


# PACKET CHARGE

def test_charges_are_differences_of_the_marks():
    values = {f"mark_{index}": [mark] for index, mark in enumerate([0.0, 6.1, 11.2, 16.2])}
    assert packet.charges(values, 3) == pytest.approx([6.1, 5.1, 5.0])


def test_missing_mark_fails():
    values = {"mark_0": [0.0], "mark_1": [5.0]}
    with pytest.raises(ngspice.SimulationError):
        packet.charges(values, 2)


def test_steady_state_of_a_geometric_series():
    # 5.0 + 0.8 * 0.1**k: the limit is 5.0, not the last term 5.0008
    series = [5.0 + 0.8 * 0.1 ** k for k in range(1, 4)]
    assert packet.steady(series) == pytest.approx(5.0, abs=1e-9)


def test_steady_state_settling_from_below():
    series = [5.0 - 0.5 * 0.2 ** k for k in range(1, 4)]
    assert packet.steady(series) == pytest.approx(5.0, abs=1e-9)


def test_steady_state_of_an_alternating_series():
    series = [5.0 + 0.1 * (-0.25) ** k for k in range(1, 4)]
    assert packet.steady(series) == pytest.approx(5.0, abs=1e-9)


def test_settled_series_is_its_value():
    assert packet.steady([5.0, 5.0, 5.0]) == 5.0


def test_series_within_the_noise_is_settled():
    assert packet.steady([4.06619, 4.06616, 4.06610]) == 4.06610


def test_slow_drift_below_the_threshold_gives_the_last_packet():
    assert packet.steady([5.0270, 5.0276, 5.0280]) == 5.0280


def test_series_that_does_not_settle_fails():
    with pytest.raises(ValueError):
        packet.steady([5.0, 5.2, 5.4])
    with pytest.raises(ValueError):
        packet.steady([5.0, 5.1, 4.9])
    with pytest.raises(ValueError):
        packet.steady([5.0, 5.1])


def test_drift_sign_and_size():
    assert packet.drift_pct(5.05, 5.00) == pytest.approx(1.0)
    assert packet.drift_pct(4.95, 5.00) == pytest.approx(-1.0)
    with pytest.raises(ValueError):
        packet.drift_pct(5.0, 0.0)


def test_dec_is_high_on_packet_cycles_only():
    # packets on cycles 0, 1 and 4, and on cycle 5 where the last window ends: DEC rises for
    # cycle 0, falls in cycle 2, rises for cycle 4 and falls in cycle 6
    points = packet.dec_source([1, 3, 1]).split()
    times = [float(word) for word in points[0::2]]
    levels = points[1::2]
    assert times == sorted(times)
    assert levels.count("{vdd}") == 4
    rises = [times[index] for index in range(1, len(levels)) if levels[index] == "{vdd}" and levels[index - 1] == "0"]
    falls = [times[index] for index in range(1, len(levels)) if levels[index] == "0" and levels[index - 1] == "{vdd}"]
    assert rises == pytest.approx([packet.rising(0) + 6e-9, packet.rising(4) + 6e-9])
    assert falls == pytest.approx([packet.rising(2) + 6e-9, packet.rising(6) + 6e-9])


def test_dec_stays_high_past_the_last_window():
    # consecutive packets: no edge of DEC between the first and the last mark
    spans = packet.windows([1, 1, 1])
    points = packet.dec_source([1, 1, 1]).split()
    edges = [float(word) for word in points[0::2]][1:]
    assert not [time for time in edges if spans[0][0] < time < spans[-1][1]]
    assert max(edges) > spans[-1][1]


def test_dec_rejects_a_gap_of_zero():
    with pytest.raises(ValueError):
        packet.dec_source([1, 0])


def test_windows_span_the_gaps():
    spans = packet.windows([1, 3])
    assert spans[0][1] - spans[0][0] == pytest.approx(packet.PERIOD)
    assert spans[1][1] - spans[1][0] == pytest.approx(3 * packet.PERIOD)


# TRIM DAC

def test_range_and_step_of_a_linear_dac():
    charges = linear()
    middle = (4.30 + 4.30 + 31 * 0.05) / 2
    assert dac.range_pct(charges) == pytest.approx(15.5 * 0.05 / middle * 100)
    assert dac.step_pct(charges) == pytest.approx(0.05 / middle * 100)


def test_largest_step_is_found_wherever_it_is():
    for where in (0, 15, 30):
        charges = linear()
        for code in range(where + 1, 32):
            charges[code] += 0.02
        middle = (charges[0] + charges[-1]) / 2
        assert dac.step_pct(charges) == pytest.approx(0.07 / middle * 100)


def test_dac_running_the_wrong_way_has_negative_range():
    # code 0 must give the smallest packet
    charges = list(reversed(linear()))
    assert dac.range_pct(charges) == pytest.approx(-dac.range_pct(linear()))
    assert dac.range_pct(charges) < 0


def test_falling_dac_is_judged_by_its_own_direction():
    charges = list(reversed(linear()))
    middle = (charges[0] + charges[-1]) / 2
    assert dac.step_pct(charges) == pytest.approx(0.05 / middle * 100)


def test_non_monotonic_code_shows_as_a_large_step():
    charges = linear()
    charges[20] = charges[18]
    assert dac.step_pct(charges) == pytest.approx(100.0)


def test_wrong_number_of_codes_fails():
    with pytest.raises(ValueError):
        dac.step_pct(linear()[:31])
    with pytest.raises(ValueError):
        dac.range_pct(linear() + [6.0])


def test_non_positive_mid_span_fails():
    with pytest.raises(ValueError):
        dac.range_pct([-code for code in linear()])


# PACKET RATE

def test_rate_is_the_largest_departure_in_both_orders():
    assert packet_rate.rate_pct([5.00, 5.01, 4.98, 5.00]) == pytest.approx(0.4)
    assert packet_rate.rate_pct([5.00, 4.98, 5.01, 5.00]) == pytest.approx(0.4)


def test_rate_needs_two_gaps():
    with pytest.raises(ValueError):
        packet_rate.rate_pct([5.0])


def test_leakage_is_taken_out_per_cycle_of_the_window():
    # 1 pA over 1,000 cycles of 50 ns is 0.05 fC
    found = packet_rate.without_leakage([5.05, 5.0], [1000, 2], 1e-12)
    assert found == pytest.approx([5.0, 5.0 - 1e-4])


def test_leakage_needs_one_gap_per_charge():
    with pytest.raises(ValueError):
        packet_rate.without_leakage([5.0, 5.0], [2], 1e-12)



def test_lost_operating_point_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "good.log").write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    (tmp_path / "bad.log").write_text("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n")
    packet.operating_point_held("good")
    with pytest.raises(ngspice.SimulationError):
        packet.operating_point_held("bad")
    with pytest.raises(FileNotFoundError):
        packet.operating_point_held("missing")


def test_offset_fit_recovers_a_known_line():
    drops = [0.42 + 0.006 * code for code in range(32)]
    charges = [8.5 * (drop + 0.050) for drop in drops]
    capacitance, offset = dac.offset_fit(drops, charges)
    assert capacitance == pytest.approx(8.5)
    assert offset == pytest.approx(50.0)


def test_offset_fit_sign_of_the_offset():
    drops = [0.42 + 0.006 * code for code in range(32)]
    _, offset = dac.offset_fit(drops, [8.5 * (drop - 0.020) for drop in drops])
    assert offset == pytest.approx(-20.0)


def test_offset_fit_rejects_bad_input():
    with pytest.raises(ValueError):
        dac.offset_fit([0.4, 0.5], [4.0])
    with pytest.raises(ValueError):
        dac.offset_fit([0.5, 0.5, 0.5], [4.0, 4.1, 4.2])
    with pytest.raises(ValueError):
        dac.offset_fit([0.4, 0.5, 0.6], [5.0, 4.5, 4.0])


def test_sweep_sets_each_code_on_the_trim_pins():
    deck = dac.sweep(3.3, codes=[5, 26], fitted=(26,))
    lines = deck.splitlines()
    first = lines.index("alter vtrim4 dc=0")
    assert lines[first:first + 5] == ["alter vtrim4 dc=0", "alter vtrim3 dc=0", "alter vtrim2 dc=3.3",
                                      "alter vtrim1 dc=0", "alter vtrim0 dc=3.3"]
    second = lines.index("alter vtrim4 dc=3.3")
    assert lines[second:second + 5] == ["alter vtrim4 dc=3.3", "alter vtrim3 dc=3.3", "alter vtrim2 dc=0",
                                        "alter vtrim1 dc=3.3", "alter vtrim0 dc=0"]
    assert "meas tran code26_mark_0 find v(charge)" in deck
    assert "code5_mark_0" not in deck
    assert "meas tran code5_vg find v(vg)" in deck
    assert deck.count("\ntran 1n ") == 2


def test_sweep_runs_only_the_fitted_codes_through_their_packets():
    deck = dac.sweep(3.3, codes=[5, 26], fitted=(26,))
    stops = [float(line.split()[2]) for line in deck.splitlines() if line.startswith("tran 1n ")]
    first_window = packet.windows([1] * dac.PACKETS)[0][0]
    assert stops[0] == pytest.approx(first_window + 1e-9)
    assert stops[1] > 5 * packet.PERIOD


# CUBIC IN THE TAP DROP

def test_polynomial_recovers_a_known_cubic():
    drops = [0.40 + 0.006 * code for code in range(0, 32, 6)]
    cubic = [4.0 + 8.5 * (d - 0.5) + 3.0 * (d - 0.5) ** 2 - 20.0 * (d - 0.5) ** 3 for d in drops]
    curve = dac.polynomial(drops, cubic)
    assert curve(0.55) == pytest.approx(4.0 + 8.5 * 0.05 + 3.0 * 0.05 ** 2 - 20.0 * 0.05 ** 3, abs=1e-12)


def test_polynomial_rejects_too_few_or_repeated_points():
    with pytest.raises(ValueError):
        dac.polynomial([0.4, 0.5, 0.6, 0.7], [4.0, 4.5, 5.0, 5.5])
    with pytest.raises(ValueError):
        dac.polynomial([0.5] * 5, [4.0, 4.1, 4.2, 4.3, 4.4])
    with pytest.raises(ValueError):
        dac.polynomial([0.4, 0.5, 0.5, 0.5, 0.5], [4.0, 4.1, 4.2, 4.3, 4.4])
    with pytest.raises(ValueError):
        dac.polynomial([0.4, 0.5], [4.0])


def test_levels_follow_the_drops_and_a_short_step_shows():
    # taps 0.006 V apart with one of 0.009 V at code 20: C of 8.5 fF
    drops = [0.40 + 0.006 * code + (0.003 if code > 20 else 0.0) for code in range(32)]
    measured = {code: 8.5 * drops[code] for code in dac.FITTED}
    fitted, _ = dac.levels(drops, measured, degree=1)
    middle = (fitted[0] + fitted[-1]) / 2
    assert fitted[20] == pytest.approx(8.5 * drops[20])
    assert dac.step_pct(fitted) == pytest.approx(8.5 * 0.009 / middle * 100)


def test_levels_report_the_residual_of_a_kink():
    drops = [0.40 + 0.006 * code for code in range(32)]
    smooth = {code: 8.5 * drops[code] for code in dac.FITTED}
    _, residual = dac.levels(drops, smooth)
    assert residual < 1e-9
    kinked = dict(smooth)
    kinked[16] += 0.01
    _, residual = dac.levels(drops, kinked)
    middle = (smooth[0] + smooth[31]) / 2
    assert 0.2 * 0.01 / middle * 100 < residual < 0.01 / middle * 100


def test_levels_need_the_end_codes():
    drops = [0.40 + 0.006 * code for code in range(32)]
    with pytest.raises(ValueError):
        dac.levels(drops, {code: 8.5 * drops[code] for code in (1, 8, 16, 23, 31)})
    with pytest.raises(ValueError):
        dac.levels(drops, {code: 8.5 * drops[code] for code in (0, 8, 16, 23, 30)})


def test_hold_deck_holds_s_at_the_gap_level_and_prints_its_current():
    text = packet_rate.hold_deck(2.342)
    assert "vhold xpacket.s 0 2.342" in text
    assert ".ic v(xpacket.s)" not in text
    assert ngspice.one(ngspice.parse("s_leak = 6.89e-13\n"), "s_leak") == pytest.approx(6.89e-13)
    with pytest.raises(ngspice.SimulationError):
        ngspice.one(ngspice.parse("s_leak = failed\n"), "s_leak")


def test_current_into_s_counts_as_leakage_with_the_sign_of_the_packet():
    # 0.69 pA into S over a gap of 1,000 cycles adds 34.5 aC to that packet.
    found = packet_rate.without_leakage([5.0345, 5.0], [1000, 1], 0.69e-12)
    assert found == pytest.approx([5.0, 5.0 - 0.0000345])
