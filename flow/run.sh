#!/bin/sh
# The counter through the kit's stock OpenROAD flow, in a folder of its own.
#   flow/run.sh WORK_FOLDER [make targets...]
# With no target it runs to the final GDS. After `synth` the netlist is
# WORK_FOLDER/results/ihp-sg13g2/lfsr_counter/base/1_2_yosys.v.
set -eu
if [ $# -lt 1 ]; then
    echo "usage: $0 WORK_FOLDER [make targets...]" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
flow_dir=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
shift
cd "$work"
# Yosys's abc hangs where TMPDIR is long.
export TMPDIR=/tmp
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" "$@"
