#!/usr/bin/env bash
# Sequencer through the stock flow

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
if [[ ! -f $FLOW_HOME/Makefile ]]; then
  echo "flow: no OpenROAD flow at $FLOW_HOME" >&2
  exit 1
fi

orfs() {
  make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" "$@"
}

setting() {
  orfs -s "print-$1" | sed -n "s/^$1: //p"
}

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work/sta"

# Run synthesis to the final report
echo "flow: running rtl/wake_seq.sv through $FLOW_HOME (log in $work/flow.log)"
if ! orfs > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: the stock flow failed" >&2
  exit 1
fi

# Check that the arming latch is still the kit's latch with reset
results=$(setting RESULTS_DIR)
if ! grep -Eq '^ *sky130_fd_sc_hd__dlrtn_[0-9]+ arming ' "$results/6_final.v"; then
  echo "flow: the arming latch is not a dlrtn cell in $results/6_final.v" >&2
  exit 1
fi

# Time the routed design one corner at a time
for corner in slow fast; do
  lib=$(setting "${corner^^}_LIB_FILES")
  echo "flow: timing the routed design at $corner (${lib##*/})"
  if ! CORNER_LIB=$lib RESULTS=$results SDC=$root/flow/constraint.sdc PATHS=$work/sta/${corner}_paths.rpt \
      sta -no_splash -exit "$root/flow/corner_sta.tcl" > "$work/sta/$corner.rpt" 2>&1; then
    tail -n 20 "$work/sta/$corner.rpt" >&2
    echo "flow: OpenSTA failed at $corner" >&2
    exit 1
  fi
done

# Read the figures
"${PYTHON:-python3}" -m measure.flow "$work"
