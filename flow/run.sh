#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

export PROJECT_ROOT=$PWD
export WORK_HOME=$PWD/build/flow
export NUM_CORES=${NUM_CORES:-3}
export TMPDIR=/tmp
platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$WORK_HOME/results/ihp-sg13g2/sequencer/base
reports=$WORK_HOME/reports/ihp-sg13g2/sequencer/base

# ROUTED LAYOUT
rm -rf "$WORK_HOME"
mkdir -p "$WORK_HOME"
if ! (cd "$WORK_HOME" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PROJECT_ROOT/flow/config.mk" \
    WORK_HOME="$WORK_HOME" NUM_CORES="$NUM_CORES") >"$WORK_HOME/flow.log" 2>&1; then
  tail -n 40 "$WORK_HOME/flow.log" >&2
  echo "the ORFS flow failed, see $WORK_HOME/flow.log" >&2
  exit 1
fi

# CORNER TIMING
for corner in slow fast; do
  case $corner in
    slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib factor=1.11 ;;
    fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib factor=0.89 ;;
  esac
  CORNER_LIBERTY=$liberty CORNER_RC_FACTOR=$factor CORNER_SPEF=$results/6_final_$corner.spef \
    RESULTS_DIR=$results RCX_RULES=$platform/rcx_patterns.rules SEQUENCER_SDC=$PROJECT_ROOT/flow/constraint.sdc \
    openroad -no_init -exit "$PROJECT_ROOT/flow/corner_timing.tcl" >"$reports/timing_$corner.rpt" 2>&1 ||
    { tail -n 20 "$reports/timing_$corner.rpt" >&2; echo "timing at the $corner corner failed" >&2; exit 1; }
done
