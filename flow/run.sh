#!/usr/bin/env bash
# tether_ctrl through the stock OpenROAD-flow-scripts flow on asap7: flow/run.sh WORK
set -euo pipefail
[ $# -eq 1 ] || { echo "usage: flow/run.sh WORK" >&2; exit 2; }
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "flow: FLOW_HOME does not hold OpenROAD-flow-scripts" >&2; exit 1; }
for tool in yosys openroad; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not on the PATH" >&2; exit 1; }
done
[ -f /opt/signoff/sdc.tcl ] || { echo "flow: the SDC needs signoff's /opt/signoff/sdc.tcl" >&2; exit 1; }

here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
work=$(cd "$1" && pwd)

# the stamp that benches/flow.py checks, taken before the run and written after it
rm -f "$work/inputs.sha256"
inputs=$(cd "$here/.." && sha256sum rtl/tether_ctrl.sv flow/config.mk flow/tether_ctrl.sdc flow/post_cts.tcl flow/run.sh)

# Yosys's abc hangs on a long TMPDIR
export TMPDIR=/tmp
make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" NUM_CORES="${FLOW_CORES:-1}"
echo "$inputs" > "$work/inputs.sha256"
