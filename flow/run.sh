#!/usr/bin/env bash
# camber logic through the stock OpenROAD flow
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
: "${FLOW_HOME:?must name the OpenROAD flow scripts}" "${PDK_ROOT:?must name the kit}"
out=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
design=$out/work/results/sky130hd/camber_logic/base
threads=2

# check the tools
for tool in make yosys openroad sta klayout python3; do
    command -v "$tool" >/dev/null || { echo "missing $tool"; exit 1; }
done
[ -f "$FLOW_HOME/Makefile" ] || { echo "missing the flow under FLOW_HOME"; exit 1; }
[ -d "$kit_lib" ] || { echo "missing $kit_lib"; exit 1; }

# run one step, and show its log's end if it fails
step() {
    local log=$1
    shift
    if ! "$@" > "$log" 2>&1; then
        echo "failed, see $log"
        tail -n 30 "$log"
        exit 1
    fi
}

# synthesis to routing and DRC
rm -rf "$out/work" "$out/timing"
mkdir -p "$out/timing"
echo "running the flow in $out/work"
step "$out/flow.log" make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out/work" NUM_CORES=$threads finish
echo "running KLayout DRC"
step "$out/drc.log" make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out/work" NUM_CORES=$threads drc

# The flow must leave the phase delay's cells as synthesis wrote them.
phase_cells() {
    grep -oE '^\s*sky130_fd_sc_hd__\S+ \\phase_delay\.\S+' "$1" | awk '{print $1, $2}' | sort
}
echo "comparing the phase delay cells before and after the flow"
if ! diff <(phase_cells "$design/1_2_yosys.v") <(phase_cells "$design/6_final.v") > "$out/phase_cells.diff" \
    || [ "$(phase_cells "$design/6_final.v" | wc -l)" -eq 0 ]; then
    echo "the phase delay cells changed, see $out/phase_cells.diff"
    exit 1
fi

# time each library alone, two temperatures for each corner
libraries="slow_hot:ss_100C_1v60 slow_cold:ss_n40C_1v60 fast_cold:ff_n40C_1v95 fast_hot:ff_100C_1v95"
for entry in $libraries; do
    name=${entry%%:*}
    library=${entry#*:}
    echo "timing $name ($library)"
    step "$out/timing/$name.rpt" env TIMING_LIB="$kit_lib/sky130_fd_sc_hd__$library.lib" \
        TIMING_NETLIST="$design/6_final.v" TIMING_SPEF="$design/6_final.spef" TIMING_SDC="$root/flow/camber_logic.sdc" \
        sta -no_init -no_splash -exit -threads $threads "$root/flow/timing.tcl"
done

# read the figures
python3 tools/flow_figures.py \
    --route "$out/work/logs/sky130hd/camber_logic/base/5_2_route.json" \
    --drc "$out/work/reports/sky130hd/camber_logic/base/6_drc.lyrdb" \
    --slow "$out/timing/slow_hot.rpt" "$out/timing/slow_cold.rpt" \
    --fast "$out/timing/fast_cold.rpt" "$out/timing/fast_hot.rpt"
