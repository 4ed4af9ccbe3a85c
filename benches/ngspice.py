"""Runs ngspice decks for the command benches and reads back their figures."""

import fcntl
import hashlib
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


def run(body, name, folder=None, vdd=None, temp=None, minutes=30, shared=False):
    """Simulate body under the corner's header and the cells' netlist; return its figures.

    Any ngspice error, failed measure or time-out raises SimulationError. With shared,
    a deck that another run of the same sign-off has simulated already, byte for byte
    but for comments and the netlist's path, is not simulated again (see shared_log).
    """
    folder = Path(folder or os.environ["SIGNOFF_DIR"])
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    netlist = os.environ["SIGNOFF_NETLIST"]
    text_header = header(vdd, temp)
    deck.write_text(f"* {name}\n{text_header}\n.include \"{netlist}\"\n{body}\n.end\n")

    def simulate():
        try:
            done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                                  timeout=minutes * 60, stdin=subprocess.DEVNULL)
        except subprocess.TimeoutExpired:
            raise SimulationError(f"{name}: ngspice had not finished after {minutes} minutes") from None
        return done.stdout + done.stderr, done.returncode

    if shared:
        text, code, origin = shared_log(key(text_header, Path(netlist).read_text(), body), simulate, folder)
        if origin != folder.resolve():
            (folder / f"{name}.from").write_text(f"simulated in {origin}\n")
    else:
        text, code = simulate()
    log.write_text(text)
    found = failure(text)
    if code != 0 or found:
        raise SimulationError(f"{name}: ngspice failed ({found or f'exit {code}'}); see {log}")
    return parse(text)


def key(text_header, netlist, body):
    """Hash of what a deck simulates: the header without its comment lines, the netlist's text and the body."""
    kept = "\n".join(line for line in text_header.splitlines() if not line.lstrip().startswith("*"))
    digest = hashlib.sha256()
    for part in (kept, netlist, body):
        digest.update(part.encode())
        digest.update(b"\0")
    return digest.hexdigest()


def shared_folder(folder):
    """Where the runs of one sign-off keep the logs of shared decks: two folders above a run's own.

    signoff gives each run CONFIG_RUN/spec/BENCH/POINT and empties CONFIG_RUN at every
    sign-off, so nothing is kept from one sign-off to the next.
    """
    folder = Path(folder).resolve()
    if len(folder.parents) < 3 or folder.parent.parent.name != "spec":
        raise SimulationError(f"{folder} is not a run folder of the form .../spec/BENCH/POINT")
    return folder.parents[2] / "shared_decks"


def shared_log(digest, simulate, folder):
    """(log, exit code, folder that simulated it) of the deck with this hash.

    The first run to ask simulates and keeps a clean log; a run that asks meanwhile waits
    for it. A failed simulation is kept by nobody, so the next run simulates again.
    """
    store = shared_folder(folder)
    store.mkdir(exist_ok=True)
    kept, origin = store / f"{digest}.log", store / f"{digest}.from"
    with open(store / f"{digest}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if kept.exists() and origin.exists():
            return kept.read_text(), 0, Path(origin.read_text().strip())
        text, code = simulate()
        if code == 0 and not failure(text):
            origin.write_text(f"{Path(folder).resolve()}\n")
            partial = store / f"{digest}.part"
            partial.write_text(text)
            partial.rename(kept)
        return text, code, Path(folder).resolve()


def one(values, key):
    """The single value printed under key; a missing or repeated figure is an error."""
    found = values.get(key.lower(), [])
    if len(found) != 1:
        raise SimulationError(f"expected one value of {key}, got {len(found)}")
    return found[0]
