"""Flow bench: the counter through the kit's stock OpenROAD flow, then its routing violations,
its slack at the slow and the fast corner, each loaded alone, and its size and power."""

import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from benches import logic

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "lfsr_counter"
VARIANT = "base"

# Liberty and wire RC against the extraction rules' nominal, a corner each.
CORNERS = {
    "slow": ("sg13g2_stdcell_slow_1p08V_125C.lib", 1.11),
    "fast": ("sg13g2_stdcell_fast_1p32V_m40C.lib", 0.89),
}
TYPICAL = "sg13g2_stdcell_typ_1p20V_25C.lib"

FLOW_MINUTES = 25                   # about 1 minute alone on 2 cores
STA_MINUTES = 5

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
CHECK = re.compile(rf"^(setup|hold) (register|latch|gate|output|recovery|removal) (\S+) ({NUMBER})$")
VALUE = re.compile(rf"^([a-z_0-9]+) = ({NUMBER})$")
SIZE_AND_POWER = ("cells", "cell_area_um2", "block_area_um2", "annotated_pins", "power_uw")
ACTIVITY_BENCH = ROOT / "tb" / "lfsr_counter_activity.sv"
ACTIVITY = re.compile(r"activity over (\d+) cycles with (\d+) counted")
COUNTED = (0.35, 0.45)              # full scale: 16,000 counts in 40,000 cycles


class FlowError(RuntimeError):
    pass


@dataclass(frozen=True)
class Check:
    side: str                       # setup or hold
    kind: str                       # register, latch, gate, output, recovery or removal
    pin: str
    slack: float                    # ns


# REPORTS

def route_violations(metrics, drc_report):
    """Violations left by detailed routing, from its metrics and its DRC report, which must agree."""
    try:
        count = json.loads(metrics)["detailedroute__route__drc_errors"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise FlowError(f"no routing violation count in the detailed route's metrics ({error})") from None
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise FlowError(f"the detailed route's metrics give {count!r} violations")
    listed = len(re.findall(r"(?m)^violation type:", drc_report))
    if listed != count:
        raise FlowError(f"the detailed route's metrics give {count} violations, its DRC report lists {listed}")
    return count


def timing_checks(text):
    """The endpoint lines that flow/timing.tcl printed, each endpoint's worst path."""
    checks = []
    for line in text.splitlines():
        line = line.strip()
        if line.startswith("check_setup:"):
            raise FlowError(f"check_setup reports: {line[len('check_setup:'):].strip()}")
        if line.startswith(("Error", "[ERROR")):
            raise FlowError(f"the timing run stopped: {line}")
        if line.startswith(("setup ", "hold ")):
            match = CHECK.match(line)
            if not match:
                raise FlowError(f"unparsed timing line: {line!r}")
            checks.append(Check(match[1], match[2], match[3], float(match[4])))
    return checks


def worst(checks, side):
    """The check with the least slack on one side; the flops' and the clock gate's checks must be there."""
    mine = [check for check in checks if check.side == side]
    for kind in ("register", "gate"):
        if not any(check.kind == kind for check in mine):
            raise FlowError(f"no {side} check of kind {kind}: the flops or the clock gate went untimed")
    return min(mine, key=lambda check: check.slack)


def activity_run(lines):
    """Cycles and counts of the activity run, whose counted share must be near full scale."""
    found = [ACTIVITY.fullmatch(line) for line in lines if not line.startswith("VCD info:")]
    if len(found) != 1 or found[0] is None:
        raise FlowError(f"the activity run printed {lines!r}, not one line of cycles and counts")
    cycles, counted = int(found[0][1]), int(found[0][2])
    if not COUNTED[0] <= counted / max(cycles, 1) <= COUNTED[1]:
        raise FlowError(f"the activity run counted {counted} of {cycles} cycles, not about 40 %")
    return cycles, counted


def size_and_power(text):
    """{name: value} of the figures that flow/power.tcl printed, each once."""
    values = {}
    for line in text.splitlines():
        match = VALUE.match(line.strip())
        if match and match[1] in SIZE_AND_POWER:
            if match[1] in values:
                raise FlowError(f"{match[1]} printed twice")
            values[match[1]] = float(match[2])
    missing = [name for name in SIZE_AND_POWER if name not in values]
    if missing:
        raise FlowError(f"the size and power run printed no {', '.join(missing)}")
    return values


# RUNS

def run(command, log, minutes, env=None):
    """Runs a command from the project's root into a log; a failure or time-out stops the bench."""
    with open(log, "w") as out:
        try:
            result = subprocess.run([str(part) for part in command], cwd=ROOT, stdout=out,
                                    stderr=subprocess.STDOUT, timeout=minutes * 60,
                                    env=None if env is None else {**os.environ, **env})
        except subprocess.TimeoutExpired:
            raise FlowError(f"{command[0]} did not finish in {minutes} minutes; see {log}") from None
    text = Path(log).read_text(errors="replace")
    if result.returncode != 0:
        tail = "\n".join(text.splitlines()[-15:])
        raise FlowError(f"{command[0]} exited with {result.returncode}; the end of {log}:\n{tail}")
    return text


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except OSError as error:
        raise FlowError(f"the flow left no {path}: {error.strerror}") from None


def openroad(script, log, env):
    return run(["openroad", "-no_init", "-threads", "1", "-exit", FLOW / script], log, STA_MINUTES, env)


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        platform = Path(os.environ["FLOW_HOME"]) / "platforms" / PLATFORM
    except KeyError as missing:
        raise FlowError(f"{missing.args[0]} is not set") from None

    # FLOW
    work = folder / "flow"
    shutil.rmtree(work, ignore_errors=True)
    run([FLOW / "run.sh", work], folder / "flow.log", FLOW_MINUTES)
    results = work / "results" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    for name in ("6_final.odb", "6_final.gds", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {results / name}")

    # ROUTING
    violations = route_violations(read(logs / "5_2_route.json"), read(reports / "5_route_drc.rpt"))

    # TIMING, one corner loaded at a time
    design = {"COUNTER_ODB": str(results / "6_final.odb"), "COUNTER_SDC": str(FLOW / "lfsr_counter.sdc"),
              "COUNTER_RCX": str(platform / "rcx_patterns.rules")}
    checks = {}
    for corner, (liberty, rc_scale) in CORNERS.items():
        env = {**design, "COUNTER_LIB": str(platform / "lib" / liberty), "COUNTER_RC_SCALE": str(rc_scale),
               "COUNTER_SPEF": str(folder / f"{corner}.spef")}
        checks[corner] = timing_checks(openroad("timing.tcl", folder / f"timing_{corner}.log", env))
    setup = worst(checks["slow"], "setup")
    hold = worst(checks["fast"], "hold")

    # SIZE AND POWER, typical corner, with the routed netlist's activity at full scale
    try:
        lines = logic.simulate(folder, "activity", [ACTIVITY_BENCH, results / "6_final.v", *logic.cell_models()])
    except logic.LogicError as error:
        raise FlowError(f"the activity run failed: {error}") from None
    cycles, counted = activity_run(lines)
    vcd = folder / "activity.vcd"
    if not vcd.is_file():
        raise FlowError("the activity run wrote no activity.vcd")
    env = {**design, "COUNTER_LIB": str(platform / "lib" / TYPICAL), "COUNTER_SPEF": str(results / "6_final.spef"),
           "COUNTER_VCD": str(vcd)}
    figures = size_and_power(openroad("power.tcl", folder / "power.log", env))

    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup.slack:.4f}")
    print(f"hold_slack_ns = {hold.slack:.4f}")
    print(f"worst setup at slow: {setup.kind} {setup.pin}; worst hold at fast: {hold.kind} {hold.pin}")
    print(f"setup_slack_fast_ns = {worst(checks['fast'], 'setup').slack:.4f}")
    print(f"hold_slack_slow_ns = {worst(checks['slow'], 'hold').slack:.4f}")
    print(f"cells = {figures['cells']:.0f}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.2f}")
    print(f"block_area_um2 = {figures['block_area_um2']:.2f}")
    print(f"power at the typical corner from the activity of {cycles} cycles with {counted} counted")
    print(f"power_uw = {figures['power_uw']:.3f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
