import subprocess
from pathlib import Path

import pytest

from benches.ngspice import failure, one, parse

ROOT = Path(__file__).resolve().parent.parent


def section(deck, start):
    """The bench's lines from the comment 'start' to its end, without the .end."""
    text = (ROOT / "benches" / deck).read_text()
    assert text.count(start) == 1, start
    body = text[text.index(start):]
    assert body.rstrip().endswith(".end")
    return body.rstrip()[:-len(".end")]


def simulate(folder, circuit, measures):
    (folder / "deck.sp").write_text(f"* stand-in for the bench's measures\n{circuit}\n{measures}\n.end\n")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=300, stdin=subprocess.DEVNULL)
    return done.returncode, done.stdout + done.stderr


# LEAKAGE BENCH
# INT is 100 fF with a known current out of it, S 20 fF inside the packet stand-in, started
# at 1.5 V, with a known current into it from 1 us on, IN a fixed level.
def channel_stand_in(out_of_int, into_s, with_s=True):
    packet = (".subckt packet_stub VSS\n"
              "Cs S VSS 20f\n"
              f"Is VSS S pwl(0 0 1u 0 1.001u {into_s})\n"
              ".ends\n"
              ".ic v(xpacket.s)=1.5\n") if with_s else (".subckt packet_stub VSS\nRdummy VSS n 1k\n.ends\n")
    return (f"Vref vref 0 1.2\nCint int 0 100f\nIleak int 0 {out_of_int}\nVin in 0 0.6\n"
            f"{packet}Xpacket 0 packet_stub\n")


# At 10 TOhm the shunts on INT and on the clamp's sense node take 0.24 pA at 1.22 V, and the
# shunt on S 0.15 pA at 1.5 V.
INT_SHUNTS = 2 * 1.22 / 1e13 * 1e12
S_SHUNT = 1.5 / 1e13 * 1e12


def leakage(folder, out_of_int, into_s, with_s=True):
    code, log = simulate(folder, channel_stand_in(out_of_int, into_s, with_s), section("leakage.sp", "* BENCH PHASES"))
    assert code == 0 and not failure(log), failure(log) or log[-2000:]
    return parse(log)


def test_leakage_adds_the_charge_on_s_to_int(tmp_path):
    values = leakage(tmp_path, "5p", "2p")
    assert one(values, "int_cap_ff") == pytest.approx(100, rel=0.01)
    assert one(values, "s_cap_ff") == pytest.approx(20, rel=0.02)
    assert one(values, "int_pa") == pytest.approx(-5, abs=0.05)
    assert one(values, "s_pa") == pytest.approx(2, abs=0.05)
    assert one(values, "leak_pa") == pytest.approx(3, abs=0.05)
    assert one(values, "in_drift_mv_per_ms") == pytest.approx(0, abs=1e-3)


def test_leakage_takes_the_shunts_out(tmp_path):
    values = leakage(tmp_path, "5p", "2p")
    assert one(values, "int_pa_shunted") == pytest.approx(-5 - INT_SHUNTS, abs=0.05)
    assert one(values, "s_pa_shunted") == pytest.approx(2 - S_SHUNT, abs=0.05)
    assert one(values, "int_pa") - one(values, "int_pa_shunted") == pytest.approx(INT_SHUNTS, abs=0.03)
    assert one(values, "s_pa") - one(values, "s_pa_shunted") == pytest.approx(S_SHUNT, abs=0.03)


def test_leakage_into_int_and_onto_s_add_up(tmp_path):
    values = leakage(tmp_path, "-5p", "2p")
    assert one(values, "int_pa") == pytest.approx(5, abs=0.05)
    assert one(values, "leak_pa") == pytest.approx(7, abs=0.05)


def test_leakage_is_the_size_of_a_negative_sum(tmp_path):
    values = leakage(tmp_path, "5p", "-2p")
    assert one(values, "s_pa") == pytest.approx(-2, abs=0.05)
    assert one(values, "leak_pa") == pytest.approx(7, abs=0.05)


def test_clamp_margin_is_positive_when_int_sinks(tmp_path):
    (tmp_path / "sinking").mkdir()
    (tmp_path / "sourcing").mkdir()
    sinking = leakage(tmp_path / "sinking", "5p", "0")
    sourcing = leakage(tmp_path / "sourcing", "-5p", "0")
    # The shunts are taken out, so the margin is the stand-in's current alone.
    assert one(sinking, "clamp_margin_pa") == pytest.approx(5, abs=0.05)
    assert one(sourcing, "clamp_margin_pa") == pytest.approx(-5, abs=0.05)


def test_leakage_without_node_s_fails(tmp_path):
    code, log = simulate(tmp_path, channel_stand_in("5p", "2p", with_s=False), section("leakage.sp", "* BENCH PHASES"))
    assert code != 0 or failure(log)


def test_leakage_without_the_second_shunt_fails(tmp_path):
    measures = section("leakage.sp", "* BENCH PHASES").replace("foreach shunt 1e13 5e12", "foreach shunt 1e13")
    code, log = simulate(tmp_path, channel_stand_in("5p", "2p"), measures)
    assert code != 0 or failure(log)


# INPUT LEAKAGE BENCH
# The detector's shunt current passes through the input stand-in from INT to IN, and a
# known leakage leaves INT beside it.
def input_stand_in(leak):
    return ("Vref vref 0 1.2\nVb vb 0 0.8\nVclamp vclamp 0 1.5\n"
            "Rchannel int in 10meg\n"
            f"Ileak int 0 {leak}\n"
            "Vdetsense in detector 0\n"
            "Rshunt detector 0 10g\n"
            "Cdetector detector 0 100f\n"
            ".tran 10n 20u\n")


@pytest.mark.parametrize("leak, expected", [("3p", 3.0), ("-3p", 3.0), ("0.3p", 0.3)])
def test_input_leakage_subtracts_the_detector_current(tmp_path, leak, expected):
    code, log = simulate(tmp_path, input_stand_in(leak),
                         section("input_leakage.sp", "* INT HELD").replace(".tran 10n 20u", ""))
    assert code == 0 and not failure(log), failure(log) or log[-2000:]
    values = parse(log)
    assert one(values, "detector_pa") == pytest.approx(1.22 / 10e9 * 1e12, rel=0.01)
    assert one(values, "leak_pa") == pytest.approx(expected, abs=0.02)


def test_input_leakage_without_the_detector_sense_fails(tmp_path):
    circuit = input_stand_in("3p").replace("Vdetsense in detector 0\n", "Rsense in detector 1\n")
    code, log = simulate(tmp_path, circuit,
                         section("input_leakage.sp", "* INT HELD").replace(".tran 10n 20u", ""))
    assert code != 0 or failure(log)

