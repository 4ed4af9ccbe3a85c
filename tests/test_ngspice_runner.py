import pytest

from benches import ngspice

HEADER = """.lib /kit/cornerMOShv.lib mos_ss
.option seed=7 method=gear
.temp 0
.param vdd=2.97
.param vddl=1.08
"""


@pytest.fixture
def header(tmp_path, monkeypatch):
    path = tmp_path / "header.spice"
    path.write_text(HEADER)
    monkeypatch.setenv("SIGNOFF_HEADER", str(path))
    return path


def test_header_keeps_process_and_seed_and_moves_supply_and_temperature(header):
    text = ngspice.header(vdd=3.3, temp=27)
    assert ".param vdd=3.3\n" in text
    assert ".temp 27\n" in text
    assert "mos_ss" in text and "seed=7" in text
    assert "2.97" not in text and ".temp 0" not in text


def test_header_unchanged_without_arguments(header):
    assert ngspice.header() == HEADER


def test_header_without_supply_line_fails(header):
    header.write_text(".temp 27\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.header(vdd=3.3)


def test_parse_reads_measures_and_echoes():
    text = "q0 = 5.012e-15 at= 1e-07\n  count = 80\nno figure here\ntemp = -3.5e+01\n"
    assert ngspice.parse(text) == {"q0": [5.012e-15], "count": [80.0], "temp": [-35.0]}


def test_one_refuses_missing_and_repeated_figures():
    with pytest.raises(ngspice.SimulationError):
        ngspice.one({"q0": [1.0, 2.0]}, "q0")
    with pytest.raises(ngspice.SimulationError):
        ngspice.one({}, "q0")
    assert ngspice.one({"q0": [1.0]}, "Q0") == 1.0


def test_corner_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(ngspice.SimulationError):
        ngspice.corner()


def test_failed_measure_is_an_error(tmp_path, header, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    body = """v1 a 0 pwl(0 0 1u 1)
r1 a 0 1k
.tran 10n 1u
.meas tran never when v(a)=5
"""
    header.write_text(".temp 27\n.param vdd=3.3\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.run(body, "failing", folder=tmp_path)


def test_run_returns_figures(tmp_path, header, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    header.write_text(".temp 27\n.param vdd=3.3\n")
    body = """v1 a 0 pwl(0 0 1u {vdd})
r1 a 0 1k
.tran 10n 1u
.meas tran crossing when v(a)=1.65
"""
    values = ngspice.run(body, "ramp", folder=tmp_path)
    assert ngspice.one(values, "crossing") == pytest.approx(0.5e-6, rel=1e-3)


def test_failure_lines_that_void_a_run():
    assert ngspice.failure("Warning: IC on non-existent node - xdut.in, ignored\n")
    assert ngspice.failure("doAnalyses: TRAN:  Timestep too small; time = 1e-07\n")
    assert ngspice.failure("meas tran settle when v(dec)=1.65 fall=1 failed!\n")
    assert ngspice.failure("Error: measure  sdout_3  : no such vector\n")
    assert ngspice.failure("q0_fc = 5.02\nsettle_time = 1.2e-06\nNote: no compatibility mode selected\n") == ""


# DECKS SHARED WITHIN ONE SIGN-OFF

def run_folder(root, point):
    folder = root / "config" / "spec" / "packet" / point
    folder.mkdir(parents=True)
    return folder


def test_key_ignores_comments_and_follows_everything_else():
    base = ngspice.key("* typ temp=0\n.option seed=1\n.temp 27\n", "netlist", "body")
    assert base == ngspice.key("* typ temp=70\n.option seed=1\n.temp 27\n", "netlist", "body")
    assert base != ngspice.key("* typ temp=0\n.option seed=2\n.temp 27\n", "netlist", "body")
    assert base != ngspice.key("* typ temp=0\n.option seed=1\n.temp 27\n", "netlist 2", "body")
    assert base != ngspice.key("* typ temp=0\n.option seed=1\n.temp 27\n", "netlist", "body 2")
    # a part may not run into the next
    assert ngspice.key("a", "bc", "") != ngspice.key("ab", "c", "")


def test_shared_deck_is_simulated_once(tmp_path):
    calls = []

    def simulate():
        calls.append(1)
        return "q0 = 5.0\n", 0

    first, second = run_folder(tmp_path, "typ_temp_0"), run_folder(tmp_path, "typ_temp_70")
    assert ngspice.shared_log("abc", simulate, first) == ("q0 = 5.0\n", 0, first.resolve())
    assert ngspice.shared_log("abc", simulate, second) == ("q0 = 5.0\n", 0, first.resolve())
    assert len(calls) == 1
    ngspice.shared_log("abd", simulate, second)
    assert len(calls) == 2


def test_failed_shared_deck_is_not_kept(tmp_path):
    outcomes = [("Error: no such vector\n", 0), ("q0 = 5.0\n", 1), ("q0 = 5.0\n", 0)]
    first = run_folder(tmp_path, "slow_temp_0")
    assert ngspice.shared_log("abc", lambda: outcomes.pop(0), first)[0].startswith("Error")
    assert ngspice.shared_log("abc", lambda: outcomes.pop(0), first)[1] == 1
    assert ngspice.shared_log("abc", lambda: outcomes.pop(0), first) == ("q0 = 5.0\n", 0, first.resolve())
    assert outcomes == []


def test_shared_deck_needs_a_run_folder(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        ngspice.shared_folder(tmp_path)


def test_run_shares_a_deck_between_two_points(tmp_path, header, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    body = """v1 a 0 pwl(0 0 1u {vdd})
r1 a 0 1k
.tran 10n 1u
.meas tran crossing when v(a)=1.65
"""
    first, second = run_folder(tmp_path, "typ_temp_0"), run_folder(tmp_path, "typ_temp_70")
    header.write_text("* typ temp=0\n.temp 0\n.param vdd=3.3\n")
    values = ngspice.run(body, "ramp", folder=first, temp=27, shared=True)
    header.write_text("* typ temp=70\n.temp 70\n.param vdd=3.3\n")
    again = ngspice.run(body, "ramp", folder=second, temp=27, shared=True)
    assert again == values
    assert (second / "ramp.log").read_text() == (first / "ramp.log").read_text()
    assert str(first.resolve()) in (second / "ramp.from").read_text()
    assert not (first / "ramp.from").exists()
    # a relative run folder is the same folder
    monkeypatch.chdir(tmp_path)
    ngspice.run(body, "ramp_again", folder=first.relative_to(tmp_path), temp=0, shared=True)
    assert not (first / "ramp_again.from").exists()
    changed = ngspice.run(body, "ramp", folder=second, temp=70, shared=True)
    assert ngspice.one(changed, "crossing") == pytest.approx(ngspice.one(values, "crossing"), rel=1e-3)
