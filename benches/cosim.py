"""Puts the d_cosim counter's compiled logic into a run folder and includes its subcircuit."""

import os
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMPILED = ROOT / "build" / "rtl" / "lfsr_counter.vvp"
SUBCIRCUIT = ROOT / "spice" / "lfsr_counter_cosim.spice"


def model_file():
    """The file name that sim_args gives in spice/lfsr_counter_cosim.spice."""
    found = re.findall(r'sim_args\s*=\s*\[\s*"([^"]+)"\s*\]', SUBCIRCUIT.read_text())
    if len(found) != 1:
        raise ValueError(f"{SUBCIRCUIT} has {len(found)} sim_args entries, not one")
    name = found[0]
    # ngspice lowers the case of the netlist, so the name must already be lower case.
    if name != name.lower() or "/" in name:
        raise ValueError(f"sim_args {name!r} must be a lower-case name in the run folder")
    return name


def link(folder):
    """Link build/rtl/lfsr_counter.vvp into folder under the name the .model line opens."""
    if not COMPILED.is_file():
        raise FileNotFoundError(f"{COMPILED} is missing; run make rtl")
    target = Path(folder) / model_file()
    if target.is_symlink() or target.exists():
        target.unlink()
    target.symlink_to(COMPILED)
    return target


def include(folder=None):
    """The deck's .include line for the counter, after linking its logic into the run folder.

    The run folder is the one ngspice starts in: $SIGNOFF_DIR unless given.
    """
    link(folder or os.environ["SIGNOFF_DIR"])
    return f'.include "{SUBCIRCUIT}"'
