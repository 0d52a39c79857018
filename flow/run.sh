#!/usr/bin/env bash
# Trim logic flow and routed timing
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
log=$out/flow.log
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
results=$out/results/ihp-sg13g2/efpa_trim_sar/base

# Yosys's abc hangs under a long TMPDIR
export TMPDIR=/tmp

fail() {
    echo "$1, see $2" >&2
    tail -n 20 "$2" >&2
    exit 1
}

# Start from an empty run folder, because the flow does not rebuild on a changed configuration
mkdir -p "$out"
rm -rf "$out"/logs "$out"/objects "$out"/reports "$out"/results "$out"/sta "$log"
mkdir -p "$out"/sta

# Run the flow stage by stage on two threads
start=$SECONDS
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage"
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=2 \
        "$stage" >> "$log" 2>&1 || fail "flow stage $stage failed" "$log"
done
echo "flow: done in $((SECONDS - start)) s"

# Time the routed block at each corner on the SPEF that the flow extracted from 6_final.odb
for corner in slow fast; do
    case $corner in
        slow) liberty=$lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    FLOW_CORNER=$corner FLOW_LIBERTY=$liberty FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef \
        FLOW_SDC=$root/flow/constraint.sdc FLOW_REPORT=$out/sta/$corner.rpt \
        openroad -no_init -threads 2 -exit "$root/flow/sta.tcl" > "$out/sta/$corner.log" 2>&1 \
        || fail "timing at the $corner corner failed" "$out/sta/$corner.log"
    echo "sta: $corner corner written to $out/sta/$corner.rpt"
done

# Print the figures
cd "$root"
python3 -m efpa.flow_report "$out"
