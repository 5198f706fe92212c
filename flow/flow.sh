#!/bin/sh
# flex-reach logic through the stock ORFS flow, then worst slack one corner at a time
# (flow.sh RUN synth stops after synthesis and times the interpolator lines at the slow corner)
set -eu
here=$(cd "$(dirname "$0")" && pwd)
work=$(mkdir -p "${1:?run folder}" && cd "$1" && pwd)
stage="${2:-finish}"
case "$stage" in
  finish|synth) ;;
  *) echo "flow.sh: unknown stage $stage" >&2; exit 2 ;;
esac

# The flow's Makefile runs its steps in order only, so no parallel make above may pass it a
# jobserver.
unset MAKEFLAGS MFLAGS MAKELEVEL

NUM_CORES="${FLOW_CORES:-4}" make -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" \
  WORK_HOME="$work" "$stage" > "$work/flow.log" 2>&1 || {
  tail -n 30 "$work/flow.log" >&2
  exit 1
}

flow() {
  make -s -C "$FLOW_HOME" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" "$@"
}

results=$(flow print-RESULTS_DIR | sed -n "s/^RESULTS_DIR: //p")
if [ "$stage" = synth ]; then
  libs=$(flow print-SLOW_LIB_FILES | sed -n "s/^[A-Z_]*: //p")
  CORNER_LIBS="$libs" RESULTS_DIR="$results" LOGIC_SDC="$here/constraint.sdc" \
    openroad -no_init -no_splash -exit "$here/synth_timing.tcl" > "$work/timing_synth.log" 2>&1
  exit 0
fi
for corner in slow fast; do
  libs=$(flow print-$(echo $corner | tr a-z A-Z)_LIB_FILES | sed -n "s/^[A-Z_]*: //p")
  CORNER_NAME=$corner CORNER_LIBS="$libs" RESULTS_DIR="$results" LOGIC_SDC="$here/constraint.sdc" \
    openroad -no_init -no_splash -exit "$here/timing.tcl" > "$work/timing_$corner.log" 2>&1
done
