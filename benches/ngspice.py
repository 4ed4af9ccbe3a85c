"""Runs ngspice decks for the command benches and reads back their figures."""

import os
import re
import subprocess
from pathlib import Path

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
VALUE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUMBER})(?:\s|$)")
FAILURES = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                      r"unable to open|undefined parameter|too (few|many) parameters|"
                      r"could not find a valid modelname|no such vector|^\s*\.?meas(ure)?\s+\w+\s+\S+.*failed!|"
                      r"^\s*\S+\s*=\s*failed\s*$|^warning: ic on non-existent node|^warning from checkvalid|"
                      r"^warning: (upper|lower) limit", re.I | re.M)


class SimulationError(RuntimeError):
    pass


def corner():
    """The run's conditions as signoff gives them in the environment."""
    try:
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "process": os.environ["SIGNOFF_PROCESS"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "vddl": float(os.environ["SIGNOFF_VDDL"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "seed": os.environ.get("SIGNOFF_SEED", ""),
        }
    except KeyError as missing:
        raise SimulationError(f"not started by signoff: {missing.args[0]} is not set") from None


def header(vdd=None, temp=None):
    """The corner's header, with its supply and temperature replaced where asked.

    The process, passives and mismatch draw stay those of the run, so a trim at
    27 C and 3.3 V sees the same devices as the measurement after it.
    """
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if vdd is not None:
        text, count = re.subn(r"(?m)^\.param vdd=\S+$", f".param vdd={vdd}", text)
        if count != 1:
            raise SimulationError("the header has no single '.param vdd' line")
    if temp is not None:
        text, count = re.subn(r"(?m)^\.temp \S+$", f".temp {temp}", text)
        if count != 1:
            raise SimulationError("the header has no single '.temp' line")
    return text


def parse(text):
    """{name: [values]} of the 'name = number' lines that ngspice printed."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            values.setdefault(match[1].lower(), []).append(float(match[2]))
    return values


def failure(text):
    """The first line of ngspice's output that voids a run, or ""."""
    found = FAILURES.search(text)
    return found[0].strip() if found else ""


def run(body, name, folder=None, vdd=None, temp=None, minutes=30):
    """Simulate body under the corner's header and the cells' netlist; return its figures.

    The deck and its log stay in the run's folder. Any ngspice error, failed measure or
    time-out raises SimulationError.
    """
    folder = Path(folder or os.environ["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    deck.write_text(f"* {name}\n{header(vdd, temp)}\n.include \"{os.environ['SIGNOFF_NETLIST']}\"\n{body}\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60, stdin=subprocess.DEVNULL)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice had not finished after {minutes} minutes") from None
    text = done.stdout + done.stderr
    log.write_text(text)
    found = failure(text)
    if done.returncode != 0 or found:
        raise SimulationError(f"{name}: ngspice failed ({found or f'exit {done.returncode}'}); see {log}")
    return parse(text)


def one(values, key):
    """The single value printed under key; a missing or repeated figure is an error."""
    found = values.get(key.lower(), [])
    if len(found) != 1:
        raise SimulationError(f"expected one value of {key}, got {len(found)}")
    return found[0]
