#!/bin/bash
# Stock OpenROAD flow on galtone_ctrl: flow/run.sh WORK_FOLDER
set -euo pipefail
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the folder of the sky130A kit}"

flow=$(cd "$(dirname "$0")" && pwd)
work=$(realpath -m "${1:?usage: flow/run.sh WORK_FOLDER}")

# FLOW_MAX_CORES caps the threads where other runs share the machine
cores=$(nproc)
if [ -n "${FLOW_MAX_CORES:-}" ] && [ "$FLOW_MAX_CORES" -lt "$cores" ]; then
  cores=$FLOW_MAX_CORES
fi

# a fresh run, inside the work folder, where ORFS leaves stray files
for folder in logs objects reports results; do
  rm -rf "$work/$folder/sky130hd/galtone_ctrl"
done
mkdir -p "$work"
cd "$work"

# Called from a parallel make (make test runs the configurations side by side), the flow's make
# would inherit its job flags and jobserver and run its steps out of order; it runs as from a shell.
unset MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES

make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="$cores" FLOW_VARIANT=base
