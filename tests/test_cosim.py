import shutil
import subprocess
from pathlib import Path

import pytest

from benches import cosim
from benches.ngspice import FAILURES, parse
from model import lfsr

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "lfsr_counter_cosim.sp"
COUNTED = 23


def run_deck(folder, vddl):
    text = DECK.read_text()
    assert text.count(".param vddl=1.2\n") == 1
    (folder / "deck.sp").write_text(text.replace(".param vddl=1.2\n", f".param vddl={vddl}\n"))
    shutil.copy(cosim.SUBCIRCUIT, folder)
    cosim.link(folder)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True,
                          timeout=300, stdin=subprocess.DEVNULL)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert not FAILURES.search(log), FAILURES.search(log)[0]
    return parse(log)


def level(values, name, vddl):
    """The logic level of a measured node; anything away from both rails fails."""
    found = values[name]
    assert len(found) == 1, name
    voltage = found[0]
    if abs(voltage) < 0.05 * vddl:
        return 0
    if abs(voltage - vddl) < 0.05 * vddl:
        return 1
    raise AssertionError(f"{name} = {voltage} V is neither 0 nor {vddl} V")


@pytest.mark.parametrize("vddl", [1.08, 1.2, 1.32])
def test_cosim_counter_counts_and_shifts_out(tmp_path, vddl):
    values = run_deck(tmp_path, vddl)
    state = sum(level(values, f"state{bit}", vddl) << bit for bit in range(14))
    assert lfsr.decode(state) == COUNTED
    serial = [level(values, f"serial{index}", vddl) for index in range(1, 15)]
    assert lfsr.decode_serial(serial) == COUNTED
    assert all(level(values, f"shifted{bit}", vddl) == 0 for bit in range(14))


def test_model_line_names_a_lower_case_file_in_the_run_folder():
    assert cosim.model_file() == "lfsr_counter.vvp"


def test_missing_compiled_counter_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(cosim, "COMPILED", tmp_path / "absent.vvp")
    with pytest.raises(FileNotFoundError):
        cosim.link(tmp_path)


def test_include_links_the_counter_into_the_signoff_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert cosim.include() == f'.include "{cosim.SUBCIRCUIT}"'
    assert (tmp_path / "lfsr_counter.vvp").resolve() == cosim.COMPILED.resolve()
