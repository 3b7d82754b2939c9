#!/usr/bin/env bash
# Runs bluvane_cal through the stock OpenROAD flow on sky130hd and times the routed design at the slow and fast corners.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:?usage: flow/run.sh WORK_FOLDER}
mkdir -p "$work"
work=$(cd "$work" && pwd)
threads=${FLOW_THREADS:-1}

# STOCK FLOW
# The platform's DRC deck asks for four threads, so it runs from a copy that takes ours.
# The flow's own lvs target fails as installed and is left out.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$work/timing"
sed "s/^threads(.*)/threads($threads)/" "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$work/sky130hd.lydrc"
grep -q "^threads($threads)" "$work/sky130hd.lydrc"
make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  BLUVANE_ROOT="$root" NUM_CORES="$threads" KLAYOUT_DRC_FILE="$work/sky130hd.lydrc" finish drc > "$work/flow.log" 2>&1 \
  || { tail -n 30 "$work/flow.log" >&2; echo "flow failed, log in $work/flow.log" >&2; exit 1; }

# TIMING ON THE ROUTED DESIGN
# One corner's Liberty at a time, with parasitics extracted from its own RC rules.
results="$work/results/sky130hd/bluvane_cal/base"
liberty="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
rules="$PDK_ROOT/sky130A/libs.tech/openlane"
mkdir -p "$work/timing"
for corner in slow:ss_100C_1v60:max fast:ff_n40C_1v95:min; do
  IFS=: read -r name lib rc <<< "$corner"
  FLOW_ODB="$results/6_final.odb" FLOW_SDC="$root/flow/bluvane_cal.sdc" \
    FLOW_LIB="$liberty/sky130_fd_sc_hd__$lib.lib" FLOW_RCX="$rules/rules.openrcx.sky130A.$rc.calibre" \
    FLOW_SPEF="$work/timing/$name.spef" \
    openroad -exit -no_init -threads "$threads" "$root/flow/timing.tcl" > "$work/timing/$name.log" 2>&1 \
    || { tail -n 30 "$work/timing/$name.log" >&2; echo "timing at $name failed" >&2; exit 1; }
done
