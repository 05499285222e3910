#!/bin/sh
# ----------------------------------------------------------------------------
# run.sh   gvs_decoder through the stock ORFS flow, then corner timing
# ----------------------------------------------------------------------------

set -eu

if [ $# -ne 1 ]; then
  echo "usage: flow/run.sh RUN_FOLDER" >&2
  exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must point to the ORFS flow folder}"

FLOW=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
RUN=$(cd "$1" && pwd)
DESIGN=ihp-sg13g2/gvs_decoder
RESULTS=$RUN/results/$DESIGN/base

# Yosys's abc hangs where TERM is unset and TMPDIR is long.
export TMPDIR=/tmp
export TERM="${TERM:-dumb}"

# Fresh run
for stage in logs objects reports results; do
  rm -rf "${RUN:?}/$stage/$DESIGN"
done
rm -f "$RUN"/timing_slow.* "$RUN"/timing_fast.*

# Stock flow
cd "$RUN"
make --no-print-directory -f "$FLOW_HOME/Makefile" \
  DESIGN_CONFIG="$FLOW/config.mk" WORK_HOME="$RUN" FLOW_VARIANT=base \
  NUM_CORES=1 finish

# Corner timing, one Liberty per session
for corner in slow fast; do
  case $corner in
    slow) liberty=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) liberty=$FLOW_HOME/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  log=$RUN/timing_$corner.log
  if ! GVS_CORNER=$corner GVS_LIBERTY=$liberty GVS_RESULTS=$RESULTS \
       GVS_SDC=$FLOW/constraint.sdc GVS_REPORT=$RUN/timing_$corner.rpt \
       openroad -exit -no_init -threads 1 "$FLOW/timing.tcl" >"$log" 2>&1; then
    cat "$log"
    echo "run.sh: $corner timing failed" >&2
    exit 1
  fi
done
