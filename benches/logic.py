"""Logic bench: the counter's self-checking testbench on the RTL, and the reset test on the RTL and on the flow's synthesised netlist."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "lfsr_counter.sv"
CHECK_BENCH = ROOT / "tb" / "lfsr_counter_check.sv"
RESET_BENCH = ROOT / "tb" / "lfsr_counter_reset.sv"
FLOW = ROOT / "flow" / "run.sh"
SYNTH_NETLIST = Path("results/ihp-sg13g2/lfsr_counter/base/1_2_yosys.v")
SHOWN_FAILURES = 20

CHECK_LINE = re.compile(r"checked (\d+) falling edges of the single counter")
FAILURE_LINE = re.compile(r"failure (\d+) (\S+) at [-0-9.]+ ns: .+")
FAILURES_LINE = re.compile(r"failures = (\d+)")
UNKNOWN_LINE = re.compile(r"unknown (SDOUT|STATE\[\d+\]) at [0-9.]+ ns")
UNKNOWNS_LINE = re.compile(r"reset_unknowns = (\d+)")


class LogicError(Exception):
    pass


def cell_models():
    folder = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
    models = [folder / "sg13g2_stdcell.v", folder / "sg13g2_udp.v"]
    for model in models:
        if not model.is_file():
            raise LogicError(f"missing cell model {model}")
    return models


def simulate(folder, name, sources, timeout=600):
    """Compile the sources with Icarus and run them; the log is kept as NAME.log."""
    compiled = folder / f"{name}.vvp"
    compiling = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-o", str(compiled), *map(str, sources)],
                               capture_output=True, text=True, timeout=300)
    (folder / f"{name}.compile.log").write_text(compiling.stdout + compiling.stderr)
    if compiling.returncode != 0 or not compiled.is_file():
        raise LogicError(f"{name}: iverilog exit {compiling.returncode}\n{compiling.stderr[-2000:]}")
    running = subprocess.run(["vvp", "-n", str(compiled.resolve())], cwd=folder, capture_output=True, text=True,
                             timeout=timeout, stdin=subprocess.DEVNULL)
    (folder / f"{name}.log").write_text(running.stdout + running.stderr)
    if running.returncode != 0:
        raise LogicError(f"{name}: vvp exit {running.returncode}\n{running.stderr[-2000:]}")
    return running.stdout.splitlines()


def named_and_counted(lines, item, count, what, extra=None):
    """Lines matching item, and the one count line, which must equal their number.

    A line that matches extra is returned apart; any other line fails."""
    named, total, extras = [], None, []
    for line in lines:
        if item.fullmatch(line):
            named.append(line)
        elif match := count.fullmatch(line):
            if total is not None:
                raise LogicError(f"two counts in the {what}'s log")
            total = int(match.group(1))
        elif extra and (match := extra.fullmatch(line)):
            extras.append(int(match.group(1)))
        else:
            raise LogicError(f"unparsed line in the {what}'s log: {line!r}")
    if total is None:
        raise LogicError(f"the {what}'s log has no count")
    if total != len(named):
        raise LogicError(f"the {what} counts {total} and names {len(named)}")
    return total, named, extras


def parse_check(lines):
    """Failures of the self-checking testbench, as (count, [failure lines]); it must have checked edges."""
    total, named, checked = named_and_counted(lines, FAILURE_LINE, FAILURES_LINE, "testbench", CHECK_LINE)
    if not named and not any(checked):
        raise LogicError("the testbench checked no edge")
    return total, named


def parse_reset(lines):
    """Outputs left unknown after reset, as (count, [unknown lines])."""
    total, named, _ = named_and_counted(lines, UNKNOWN_LINE, UNKNOWNS_LINE, "reset test")
    return total, named


def synthesise(folder):
    """The counter through the stock flow's synthesis, in its own folder; returns the netlist."""
    work = folder / "flow"
    done = subprocess.run([str(FLOW), str(work), "synth"], capture_output=True, text=True, timeout=1200,
                          stdin=subprocess.DEVNULL)
    (folder / "synth.log").write_text(done.stdout + done.stderr)
    netlist = work / SYNTH_NETLIST
    if done.returncode != 0:
        raise LogicError(f"the flow's synthesis ended with exit {done.returncode}; see synth.log")
    if not netlist.is_file():
        raise LogicError(f"the flow's synthesis wrote no {SYNTH_NETLIST}")
    if not re.search(r"\bmodule\s+lfsr_counter\b", netlist.read_text()):
        raise LogicError(f"no module lfsr_counter in {netlist}")
    return netlist


def report(label, total, named):
    print(label)
    for line in named[:SHOWN_FAILURES]:
        print(f"  {line}")
    if len(named) > SHOWN_FAILURES:
        print(f"  and {len(named) - SHOWN_FAILURES} more in the log")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ".")).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    # SELF-CHECKING TESTBENCH
    total, named = parse_check(simulate(folder, "check", [CHECK_BENCH, RTL]))
    report("self-checking testbench on the RTL (check.log)", total, named)
    print(f"failures = {total}")

    # RESET TEST
    total, named = parse_reset(simulate(folder, "reset_rtl", [RESET_BENCH, RTL]))
    report("reset test on the RTL (reset_rtl.log)", total, named)
    print(f"reset_unknowns = {total}")

    netlist = synthesise(folder)
    total, named = parse_reset(simulate(folder, "reset_gates", [RESET_BENCH, netlist, *cell_models()]))
    report(f"reset test on the flow's netlist with the kit's cell models (reset_gates.log, {netlist.relative_to(folder)})",
           total, named)
    print(f"reset_unknowns = {total}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, subprocess.TimeoutExpired, OSError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
