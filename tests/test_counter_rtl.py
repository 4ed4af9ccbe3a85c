import re
import subprocess
from pathlib import Path

import pytest

from model import lfsr

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "lfsr_counter.sv"
COUNTER_BENCH = ROOT / "tb" / "lfsr_counter_tb.sv"
CHAIN_BENCH = ROOT / "tb" / "shift_chain_tb.sv"
SHIFT_PATTERN = 0x2A5C
COUNT_A = 80
COUNT_B = 12345
HALF_PERIOD = 25.0


def simulate(folder, bench, *arguments):
    """Compile bench with the RTL, run it and return its printed lines."""
    compiled = folder / f"{bench.stem}.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(compiled), str(bench), str(RTL)],
                   check=True, capture_output=True, text=True, timeout=60)
    done = subprocess.run(["vvp", "-n", str(compiled), *arguments], capture_output=True, text=True,
                          timeout=120, stdin=subprocess.DEVNULL)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert not any(line.startswith("error") for line in lines), lines
    return lines


def fields(lines, label):
    return [line.split()[1:] for line in lines if line.split()[:1] == [label]]


@pytest.fixture(scope="module")
def counter_run(tmp_path_factory):
    return simulate(tmp_path_factory.mktemp("counter"), COUNTER_BENCH)


def test_reset_leaves_no_unknown_output(counter_run):
    resets = fields(counter_run, "reset")
    assert resets == [["0000", "0"], ["0000", "0"]]


def test_no_unknown_value_anywhere(counter_run):
    labels = ("reset", "pulses", "bit", "shifted", "asynchronous")
    printed = [line.split() for line in counter_run if line.split()[:1] and line.split()[0] in labels]
    assert len(printed) == 2 + 101 + 15 + 14 + 1 + 1
    for label, *values in printed:
        assert all(re.fullmatch(r"[0-9a-f]+", value) for value in values), (label, values)


def test_counts_follow_the_model_and_skip_cycles_without_decl(counter_run):
    pulses = [(int(count), int(state, 16)) for count, state in fields(counter_run, "pulses")]
    early = [pair for pair in pulses if pair[0] <= 100]
    assert [count for count, _ in early] == list(range(101))
    for count, state in early:
        assert lfsr.decode(state) == count


def test_counter_stops_at_its_last_state(counter_run):
    late = [(int(count), int(state, 16)) for count, state in fields(counter_run, "pulses") if int(count) > 100]
    assert [count for count, _ in late] == list(range(16373, 16388))
    for count, state in late:
        assert lfsr.decode(state) == min(count, lfsr.LAST_COUNT)


def test_shift_moves_the_state_out_msb_first_and_sdin_in(counter_run):
    bits = {int(index): int(value) for index, value in fields(counter_run, "bit")}
    assert sorted(bits) == list(range(14))
    assert lfsr.decode_serial([bits[index] for index in range(14)]) == lfsr.LAST_COUNT
    assert fields(counter_run, "shifted") == [[f"{SHIFT_PATTERN:04x}"]]


def test_reset_is_asynchronous(counter_run):
    assert fields(counter_run, "asynchronous") == [["0000"]]


# SHIFT CHAIN
# Skews up to 20 ns of the 25 ns half period, B's CLKL late and early.
@pytest.mark.parametrize("skew", [0.0, 0.6, -0.6, 5.0, -5.0, 12.5, -12.5, 20.0, -20.0])
def test_chained_channels_shift_out_both_counts(tmp_path, skew):
    assert abs(skew) < HALF_PERIOD
    lines = simulate(tmp_path, CHAIN_BENCH, f"+skew={skew}")
    assert fields(lines, "skew") == [[f"{skew:.3f}"]]
    (state_a, label, state_b), = fields(lines, "state_a")
    assert label == "state_b"
    assert lfsr.decode(int(state_a, 16)) == COUNT_A
    assert lfsr.decode(int(state_b, 16)) == COUNT_B
    bits = [int(value) for _, value in fields(lines, "bit")]
    assert len(bits) == 28
    assert lfsr.decode_serial(bits[:14]) == COUNT_B
    assert lfsr.decode_serial(bits[14:]) == COUNT_A
