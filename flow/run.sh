#!/usr/bin/env bash
# flow: the loop controller (rtl/sirdop_ctrl.sv, as it stands) through the kit's stock OpenROAD
# flow on sky130hd (flow/config.mk, flow/constraint.sdc), synthesis to routing and the flow's
# final report, then the library power of the routed block (flow/power.tcl). Prints the figures
# of sirdop.flow. Every file goes under the run folder ($SIGNOFF_DIR, or build/flow by hand).
# The fast slack is timed with the kit's fastest Liberty, ff -40 C 1.95 V: the channel's 1.98 V
# maximum is 30 mV above it, and no view of the kit covers that.
set -euo pipefail

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
OUT=$(realpath -m "${SIGNOFF_DIR:-$ROOT/build/flow}")
: "${FLOW_HOME:?FLOW_HOME is not set}" "${PDK_ROOT:?PDK_ROOT is not set}"
command -v openroad >/dev/null || { echo "flow: no openroad on PATH" >&2; exit 1; }
cd "$ROOT"

WORK=$OUT/orfs
RESULTS=$WORK/results/sky130hd/sirdop_ctrl/base
LIBS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
LEAK_LIB=$LIBS/sky130_fd_sc_hd__ff_100C_1v95.lib
TYP_LIB=$LIBS/sky130_fd_sc_hd__tt_025C_1v80.lib
rm -rf "$WORK"
mkdir -p "$WORK"

# One core unless FLOW_CORES says otherwise: the machine's cores are shared with the simulations.
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$ROOT/flow/config.mk" WORK_HOME="$WORK" \
     NUM_CORES="${FLOW_CORES:-1}" finish > "$OUT/flow.log" 2>&1; then
  echo "flow: the stock flow stopped; the end of $OUT/flow.log:" >&2
  tail -n 30 "$OUT/flow.log" | sed 's/^/  | /' >&2
  exit 1
fi

if ! RESULTS_DIR="$RESULTS" LEAK_LIB="$LEAK_LIB" TYP_LIB="$TYP_LIB" POWER_RPT="$OUT/power.rpt" \
     openroad -no_init -no_splash -threads 1 -exit flow/power.tcl > "$OUT/power.log" 2>&1; then
  echo "flow: the power run stopped; the end of $OUT/power.log:" >&2
  tail -n 20 "$OUT/power.log" | sed 's/^/  | /' >&2
  exit 1
fi

python3 -m sirdop.flow "$WORK" "$OUT/power.rpt" "$LEAK_LIB"
