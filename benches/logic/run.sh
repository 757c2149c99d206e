#!/usr/bin/env bash
# Compiles and runs the decoder's Icarus benches in $SIGNOFF_DIR and passes on their figures.
set -euo pipefail

if [ -z "${SIGNOFF_DIR:-}" ]; then
    echo "Error: SIGNOFF_DIR must name the run folder" >&2
    exit 2
fi
mkdir -p "$SIGNOFF_DIR"
folder=$(cd "$SIGNOFF_DIR" && pwd)
cd "$(dirname "$0")/../.."

cells="${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/verilog"
for file in "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
    [ -f "$file" ] || { echo "Error: $file is missing" >&2; exit 1; }
done

# BENCH AND THE FIGURES IT MUST PRINT
run() {
    local bench=$1
    shift
    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s "$bench" -o "$folder/$bench.vvp" \
        "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" \
        rtl/stadac_decoder.sv model/stadac_model.sv benches/logic/stadac_bench.sv "benches/logic/$bench.sv" \
        || { echo "Error: iverilog failed on $bench" >&2; exit 1; }

    echo "--- $bench"
    local status=0
    vvp -n "$folder/$bench.vvp" > "$folder/$bench.log" 2>&1 || status=$?
    cat "$folder/$bench.log"
    if [ $status -ne 0 ]; then
        echo "Error: vvp exited with $status on $bench" >&2
        exit 1
    fi
    for figure in "$@"; do
        grep -Eq "^$figure = [0-9]+$" "$folder/$bench.log" \
            || { echo "Error: $bench printed no $figure" >&2; exit 1; }
    done
}

run stadac_logic_tb failures checks
run stadac_reset_tb reset_unknowns failures checks
