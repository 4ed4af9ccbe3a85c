import os
import shutil
import subprocess
from pathlib import Path

from benches.ngspice import FAILURES, parse
from model import lfsr

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "tests" / "cases" / "lfsr_counter_cells.sp"
NETLIST = ROOT / "build" / "rtl" / "lfsr_counter_cells.spice"
COUNTED = 5
VDDL = 1.2


def test_cell_netlist_counts_on_kit_transistors(tmp_path):
    assert NETLIST.is_file(), f"{NETLIST} is missing; run make rtl"
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    spiceinit = (kit / "libs.tech" / "ngspice" / ".spiceinit").read_text()
    (tmp_path / ".spiceinit").write_text(spiceinit + "set num_threads=1\n")
    shutil.copy(DECK, tmp_path / "deck.sp")
    (tmp_path / NETLIST.name).symlink_to(NETLIST)
    environment = dict(os.environ, PDK_ROOT=str(kit.parent), PDK="ihp-sg13g2")
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=600, stdin=subprocess.DEVNULL, env=environment)
    log = done.stdout + done.stderr
    assert done.returncode == 0, log[-2000:]
    assert not FAILURES.search(log), FAILURES.search(log)[0]
    values = parse(log)

    levels = {}
    for name in [f"state{bit}" for bit in range(14)]:
        (voltage,) = values[name]
        assert min(abs(voltage), abs(voltage - VDDL)) < 0.05 * VDDL, (name, voltage)
        levels[name] = int(voltage > VDDL / 2)
    state = sum(levels[f"state{bit}"] << bit for bit in range(14))
    assert lfsr.decode(state) == COUNTED
