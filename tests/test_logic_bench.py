import os
import subprocess
from pathlib import Path

import pytest

from benches import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT_LIB = (Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
           / "sg13g2_stdcell_typ_1p20V_25C.lib")


def case_lines(name):
    return (CASES / name).read_text().splitlines()


def planted_copy(folder, old, new):
    """A copy of the RTL with one line changed, for a known answer."""
    text = logic.RTL.read_text()
    assert text.count(old) == 1, old
    copy = folder / "lfsr_counter.sv"
    copy.write_text(text.replace(old, new))
    return copy


# PARSING
def test_check_log_gives_its_named_failures():
    total, named = logic.parse_check(case_lines("logic_check_two_failures.log"))
    assert total == 2
    assert [line.split()[2] for line in named] == ["count", "chain_skew_-20.0"]


@pytest.mark.parametrize("change", ["drop_count", "drop_failure", "garble", "second_count", "no_edges"])
def test_broken_check_log_fails(change):
    lines = case_lines("logic_check_two_failures.log")
    if change == "drop_count":
        lines = lines[:-1]
    elif change == "drop_failure":
        lines = lines[1:]
    elif change == "garble":
        lines.insert(1, "failure two count at 5 ns")
    elif change == "second_count":
        lines.append("failures = 2")
    else:
        lines = ["failures = 0"]
    with pytest.raises(logic.LogicError):
        logic.parse_check(lines)


def test_reset_log_gives_its_unknown_outputs():
    total, named = logic.parse_reset(case_lines("logic_reset_two_unknowns.log"))
    assert total == 2
    assert named[1].startswith("unknown SDOUT")


@pytest.mark.parametrize("lines", [
    ["reset_unknowns = 0", "VCD info: dumpfile"],
    ["unknown STATE[1] at 136.0 ns", "reset_unknowns = 0"],
    ["unknown STATE[1] at 136.0 ns"],
    [],
])
def test_broken_reset_log_fails(lines):
    with pytest.raises(logic.LogicError):
        logic.parse_reset(lines)


# TESTBENCH ON THE RTL
def test_rtl_passes_the_testbench(tmp_path):
    total, _ = logic.parse_check(logic.simulate(tmp_path, "check", [logic.CHECK_BENCH, logic.RTL]))
    assert total == 0


def test_moved_feedback_tap_fails_the_testbench(tmp_path):
    patched = tmp_path / "patched"
    (patched / "rtl").mkdir(parents=True)
    (patched / "rtl" / "lfsr_counter.sv").write_text(logic.RTL.read_text())
    subprocess.run(["git", "apply", str(ROOT / "tests" / "faults" / "feedback_tap.patch")], cwd=patched,
                   check=True, timeout=60)
    total, named = logic.parse_check(logic.simulate(tmp_path, "check", [logic.CHECK_BENCH,
                                                                        patched / "rtl" / "lfsr_counter.sv"]))
    assert total > 1000
    assert any(line.split()[2] == "count" for line in named)


def test_sdout_on_the_falling_edge_fails_the_chains(tmp_path):
    copy = planted_copy(tmp_path, "always_ff @(posedge CLKL or negedge RSTN)", "always_ff @(negedge CLKL or negedge RSTN)")
    _, named = logic.parse_check(logic.simulate(tmp_path, "check", [logic.CHECK_BENCH, copy]))
    assert {line.split()[2] for line in named} >= {"sdout", "chain_skew_20.0", "chain_skew_-20.0"}


def test_counting_past_the_last_state_fails(tmp_path):
    copy = planted_copy(tmp_path, "(DECL & (STATE != LAST))", "DECL")
    _, named = logic.parse_check(logic.simulate(tmp_path, "check", [logic.CHECK_BENCH, copy]))
    assert "stop" in {line.split()[2] for line in named}


# RESET TEST
def test_rtl_passes_the_reset_test(tmp_path):
    assert logic.parse_reset(logic.simulate(tmp_path, "reset", [logic.RESET_BENCH, logic.RTL]))[0] == 0


def test_sdout_without_reset_is_one_unknown_output(tmp_path):
    copy = planted_copy(tmp_path, "always_ff @(posedge CLKL or negedge RSTN)", "always_ff @(posedge CLKL)")
    total, named = logic.parse_reset(logic.simulate(tmp_path, "reset", [logic.RESET_BENCH, copy]))
    assert total == 1
    assert named[0].startswith("unknown SDOUT")


def test_state_without_reset_is_fourteen_unknown_outputs(tmp_path):
    copy = planted_copy(tmp_path, "always_ff @(negedge state_clock or negedge RSTN)", "always_ff @(negedge state_clock)")
    assert logic.parse_reset(logic.simulate(tmp_path, "reset", [logic.RESET_BENCH, copy]))[0] == 14


def gate_netlist(folder):
    """The RTL mapped on the kit's cells by a plain Yosys run, standing in for the flow's synthesis."""
    netlist = folder / "gates.v"
    script = (f"read_slang {logic.RTL} --top lfsr_counter; synth -flatten -top lfsr_counter; "
              f"dfflibmap -liberty {KIT_LIB}; abc -liberty {KIT_LIB}; opt_clean -purge; "
              f"write_verilog -noattr {netlist}")
    subprocess.run(["yosys", "-q", "-p", script], check=True, timeout=300, capture_output=True,
                   env=dict(os.environ, TMPDIR="/tmp"))
    return netlist


def test_gate_netlist_with_kit_models_passes_and_a_flop_without_reset_fails(tmp_path):
    netlist = gate_netlist(tmp_path)
    models = logic.cell_models()
    assert logic.parse_reset(logic.simulate(tmp_path, "gates", [logic.RESET_BENCH, netlist, *models]))[0] == 0

    # The flop of STATE[1] with its reset pin tied high.
    text = netlist.read_text()
    flop = text.index(".Q(STATE[1])")
    start, end = text.rindex("sg13g2_dfrbpq", 0, flop), text.index(");", flop)
    planted = tmp_path / "planted.v"
    planted.write_text(text[:start] + text[start:end].replace(".RESET_B(RSTN)", ".RESET_B(1'b1)") + text[end:])
    assert planted.read_text() != text
    total, named = logic.parse_reset(logic.simulate(tmp_path, "planted", [logic.RESET_BENCH, planted, *models]))
    assert total == 1
    assert named[0].startswith("unknown STATE[1]")


def test_missing_cell_model_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(logic.LogicError):
        logic.cell_models()


def test_compile_error_fails(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module broken; initial begin end\n")
    with pytest.raises(logic.LogicError):
        logic.simulate(tmp_path, "broken", [broken])
