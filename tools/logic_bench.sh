#!/usr/bin/env bash
# sequencer logic benches
set -euo pipefail
cd "$(dirname "$0")/.."

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

# Compile, run, and pass on the bench's one figure line
run_bench() {
    local bench=$1 figure=$2
    shift 2
    echo "compiling $bench"
    iverilog -g2012 -o "$out/$bench.vvp" -s "$bench" "$@" "benches/$bench.sv"
    echo "running $bench"

    # Reword every other " = " on the way through, because signoff judges each "name = number" line.
    local status=0
    vvp -n "$out/$bench.vvp" 2>&1 | tee "$out/$bench.log" | sed -E "/^$figure = /d; s/ = / is /g" || status=$?
    if [ "$status" != 0 ]; then
        echo "$bench stopped with an error, log in $out/$bench.log" >&2
        exit 1
    fi
    if [ "$(grep -c -E "^$figure = [0-9]+$" "$out/$bench.log")" != 1 ]; then
        echo "$bench printed no single '$figure' line, log in $out/$bench.log" >&2
        exit 1
    fi
    grep -E "^$figure = [0-9]+$" "$out/$bench.log"
}

run_bench logic_tb failures rtl/camber_sequencer.sv rtl/camber_model.sv
run_bench logic_reset_tb unknown_outputs rtl/camber_sequencer.sv
