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


# EACH RUN ITS OWN DECKS

def test_each_run_simulates_in_its_own_folder(tmp_path, header, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* no cells\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    header.write_text(".temp 27\n.param vdd=3.3\n")
    body = """v1 a 0 pwl(0 0 1u {vdd})
r1 a 0 1k
.tran 10n 1u
.meas tran crossing when v(a)=1.65
"""
    first, second = tmp_path / "config" / "typ_temp_0", tmp_path / "config" / "typ_temp_70"
    first.mkdir(parents=True)
    second.mkdir()
    values = ngspice.run(body, "ramp", folder=first)
    again = ngspice.run(body, "ramp", folder=second)
    assert again == values
    for folder in (first, second):
        assert sorted(path.name for path in folder.iterdir()) == ["ramp.log", "ramp.sp"]
        assert "crossing" in (folder / "ramp.log").read_text()
    assert sorted(path.name for path in (tmp_path / "config").iterdir()) == ["typ_temp_0", "typ_temp_70"]
    # a relative run folder is the same folder
    monkeypatch.chdir(tmp_path)
    ngspice.run(body, "ramp_again", folder=first.relative_to(tmp_path))
    assert (first / "ramp_again.log").exists()
