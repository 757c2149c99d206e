#!/usr/bin/env bash
set -euo pipefail

if [[ $# -ne 1 || -z $1 ]]; then
    echo "usage: flow/run.sh OUT" >&2
    exit 2
fi
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK}"
root=$(cd "$(dirname "$0")/.." && pwd)
mkdir -p "$1"
out=$(cd "$1" && pwd)
cores=${NUM_CORES:-2}
results=$out/results/sky130hd/stadac_decoder/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

fail() {
    echo "Error: flow: $1; see $2" >&2
    tail -n 20 "$2" >&2
    exit 1
}

# STOCK FLOW
# make runs in the output folder because some steps write into their working folder.
rm -rf "$out/results" "$out/logs" "$out/reports" "$out/objects"
(cd "$out" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" \
    NUM_CORES="$cores" finish drc) > "$out/flow.log" 2>&1 || fail "the flow stopped" "$out/flow.log"

# FINAL DESIGN
RESULTS=$results NETLIST=$out/stadac_decoder.v CDL=$out/stadac_decoder.cdl \
    MASTERS=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice openroad -no_init -exit "$root/flow/final.tcl" \
    > "$out/final.log" 2>&1 || fail "the antenna check or the netlist failed" "$out/final.log"
cp "$results/6_final.spef" "$out/stadac_decoder.spef"

# EACH CORNER ALONE
for corner in slow fast; do
    case $corner in
        slow) library=$liberty/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) library=$liberty/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
    esac
    RESULTS=$results LIBERTY=$library SDC=$root/flow/constraint.sdc \
        openroad -no_init -exit "$root/flow/timing.tcl" > "$out/timing_$corner.log" 2>&1 \
        || fail "timing at the $corner corner failed" "$out/timing_$corner.log"
done

# FIGURES
cd "$root"
python3 -m flow.figures "$out"
