import pytest

from benches import channel, ngspice


def test_timeline_counts_two_hundred_falling_edges_then_shifts_fourteen():
    times = channel.timeline(release=60, counted=200)
    assert times["release"] == pytest.approx(10e-9 + 0.5e-9 + 60 * 50e-9 + 5e-9)
    assert times["shift"] == pytest.approx(10e-9 + 0.5e-9 + 260 * 50e-9 + 5e-9)
    # SDOUT is read just before each falling edge, after the rising edge that set it.
    first = times["samples"][0]
    assert first == pytest.approx(10e-9 + 0.5e-9 + 260 * 50e-9 + 25e-9 - 3e-9)
    assert times["shift"] < first
    assert len(times["samples"]) == 14
    assert times["samples"][1] - first == pytest.approx(50e-9)
    assert times["state"] < times["shift"]
    assert times["stop"] > times["samples"][-1]


def test_count_window_holds_exactly_the_counted_falling_edges():
    times = channel.timeline(release=10, counted=7)
    edges = [channel.falling(cycle) for cycle in range(40)]
    inside = [edge for edge in edges if times["release"] < edge < times["shift"]]
    assert len(inside) == 7


def test_bits_reads_levels_in_order():
    values = {"sdout_0": [1.19], "sdout_1": [0.01], "sdout_2": [1.2]}
    assert channel.bits(values, "sdout", 3, 1.2) == [1, 0, 1]


def test_bits_refuses_a_level_near_mid_rail():
    values = {"sdout_0": [0.6]}
    with pytest.raises(ngspice.SimulationError):
        channel.bits(values, "sdout", 1, 1.2)


def test_bits_refuses_a_missing_sample():
    with pytest.raises(ngspice.SimulationError):
        channel.bits({"sdout_0": [1.2]}, "sdout", 2, 1.2)


def test_deck_sets_the_trim_code_msb_first(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    text = channel.deck(0b10110, 1.2)
    levels = {line.split()[0]: line.split()[3] for line in text.splitlines() if line.startswith("vtrim")}
    assert levels == {"vtrim4": "{vdd}", "vtrim3": "{0}", "vtrim2": "{vdd}", "vtrim1": "{vdd}", "vtrim0": "{0}"}
