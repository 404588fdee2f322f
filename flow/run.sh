#!/usr/bin/env bash
# plaq_ctrl through the stock OpenROAD flow
set -euo pipefail

flow_dir=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(dirname "$flow_dir")
work=$(realpath -m "${1:-$root/build/flow}")

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
case "$work/" in
  "$root/rtl/"* | "$flow_dir/"*) echo "run.sh: $work lies among the sources" >&2; exit 1 ;;
esac
mkdir -p "$work"
cd "$work"

# Keep the temporary folder short
# Yosys's abc hangs where TERM is unset or dumb and TMPDIR is long.
export TMPDIR=/tmp

# Use eight threads
# The flow is the last bench of a CI run, when the other benches have mostly finished, so it takes every
# core of the 8-core runner. Its wall time is the tail of the whole run. Note that global placement
# runs slower, not faster, on eight threads when other jobs hold the cores.
export NUM_CORES=8

# Drop the caller's make flags
# make test runs signoff under make -j2, and the flow's make inherited that jobserver and asked for a
# floorplan file before the step that writes it.
unset MAKEFLAGS MFLAGS MAKELEVEL

# Run up to the final report
# The report step times the routed, filled design at both corners with extracted parasitics.
# The flow's own make lvs is left out because it fails as installed on this machine.
echo "run.sh: ORFS in $work with $NUM_CORES cores"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
  "$work/logs/ihp-sg13g2/plaq_ctrl/base/6_report.log"
