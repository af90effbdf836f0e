#!/usr/bin/env bash
# tether_ctrl through the stock OpenROAD-flow-scripts flow on asap7: flow/run.sh WORK [--from-cts]
set -euo pipefail
usage="usage: flow/run.sh WORK [--from-cts]"
[ $# -eq 1 ] || [ $# -eq 2 ] || { echo "$usage" >&2; exit 2; }
from_cts=0
if [ $# -eq 2 ]; then
  [ "$2" = "--from-cts" ] || { echo "$usage" >&2; exit 2; }
  from_cts=1
fi
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2; exit 1; }
for tool in yosys openroad; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on the PATH" >&2; exit 1; }
done
[ -f /opt/signoff/sdc.tcl ] || { echo "flow: the SDC needs signoff's /opt/signoff/sdc.tcl" >&2; exit 1; }

here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-1}")

# the stamp that benches/flow.py checks, taken before the run and written after it
rm -f "$work/inputs.sha256"
inputs=$(cd "$here/.." && sha256sum rtl/tether_ctrl.sv flow/config.mk flow/tether_ctrl.sdc flow/post_cts.tcl flow/run.sh)

# Yosys's abc hangs on a long TMPDIR
export TMPDIR=/tmp

# A change that first acts in the clock tree's timing repair (the hold margin) keeps synthesis,
# floorplan and placement, so only the clock tree, routing and finish run again. The flow's
# do- targets run each step without make's file times, which would start the flow over from
# synthesis (its clock period file is written on every call).
if [ $from_cts = 1 ]; then
  results="$work/results/asap7/tether_ctrl/base"
  for placed in 3_place.odb 3_place.sdc; do
    [ -s "$results/$placed" ] || { echo "flow: --from-cts needs a placed design, and $results/$placed is missing" >&2; exit 1; }
  done
  "${flow[@]}" clean_cts clean_route clean_finish
  "${flow[@]}" do-cts do-route do-finish
else
  "${flow[@]}"
fi
echo "$inputs" > "$work/inputs.sha256"
