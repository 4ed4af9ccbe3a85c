import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DRAWN = ("comparator", "direct_injection", "packet_generator")

# Stands in for klayout: notes the temp folder it was given and writes its -rd out= file,
# or exits 1 where FAIL is set.
STUB = """#!/bin/sh
[ -n "$FAIL" ] && exit 1
[ -d "$TMPDIR" ] || { echo "no temp folder $TMPDIR"; exit 1; }
for arg in "$@"; do
  case "$arg" in out=*) out="${arg#out=}" ;; esac
done
echo "$TMPDIR" >> "$LOG"
echo gds > "$out"
"""


def make_copy(tmp_path):
    copy = tmp_path / "copy"
    copy.mkdir()
    shutil.copy(ROOT / "Makefile", copy)
    shutil.copytree(ROOT / "layout", copy / "layout")
    (copy / "cells").mkdir()
    shutil.copy(ROOT / "cells" / "packet_generator.sch", copy / "cells")
    stubs = tmp_path / "bin"
    stubs.mkdir()
    (stubs / "klayout").write_text(STUB)
    (stubs / "klayout").chmod(0o755)
    outer = tmp_path / "outer"
    outer.mkdir()
    env = dict(os.environ, PATH=f"{stubs}:{os.environ['PATH']}", TMPDIR=str(outer),
               LOG=str(tmp_path / "tmpdirs.log"))
    env.pop("FAIL", None)
    return copy, outer, env


def run_make(copy, env):
    targets = [f"build/layout/{cell}.gds" for cell in DRAWN]
    return subprocess.run(["make", "-j3", *targets], cwd=copy, env=env,
                          capture_output=True, text=True, timeout=120)


def test_each_klayout_has_its_own_temp_folder(tmp_path):
    copy, outer, env = make_copy(tmp_path)
    result = run_make(copy, env)
    assert result.returncode == 0, result.stdout + result.stderr
    folders = (tmp_path / "tmpdirs.log").read_text().split()
    assert sorted(folders) == sorted(str(copy / "build" / "tmp" / f"{cell}.gds") for cell in DRAWN)
    assert str(outer) not in folders
    assert not list(outer.iterdir())


def test_a_failed_klayout_fails_the_build(tmp_path):
    copy, _, env = make_copy(tmp_path)
    env["FAIL"] = "1"
    result = run_make(copy, env)
    assert result.returncode != 0
    assert not list((copy / "build" / "layout").glob("*.gds"))
