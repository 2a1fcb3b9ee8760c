#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
: "${PDK_ROOT:?PDK_ROOT must name the PDK folder}"

# The stock makefile breaks under a parent make's jobserver (make test runs two
# configurations with -j2), so it starts without one.
unset MAKEFLAGS MFLAGS MAKELEVEL

work="$(realpath -m "${SIGNOFF_DIR:-build/flow}")"
mkdir -p "$work"

# start from synthesis every time, because the stock makefile does not rerun
# a stage when only the constraints or the settings change
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

# yosys's abc hangs on a long TMPDIR
export TMPDIR=/tmp

# place and route
start=$(date +%s)
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PWD/flow/config.mk" \
        WORK_HOME="$work" FLOW_HOME="$FLOW_HOME" NUM_CORES=3 >"$work/flow.log" 2>&1; then
    echo "flow: make failed, see $work/flow.log" >&2
    tail -n 30 "$work/flow.log" >&2
    exit 1
fi
echo "flow wall time $(( $(date +%s) - start )) s" >&2

results="$work/results/sky130hd/kw_corr/base"
logs="$work/logs/sky130hd/kw_corr/base"

# sign-off timing, one corner at a time
lib_dir="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
for corner in slow fast; do
    case $corner in
        slow) lib="$lib_dir/sky130_fd_sc_hd__ss_100C_1v40.lib" ;;
        fast) lib="$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib" ;;
    esac
    if ! TIMING_LIB="$lib" TIMING_ODB="$results/6_final.odb" TIMING_SPEF="$results/6_final.spef" \
            TIMING_SDC="$PWD/flow/constraint.sdc" \
            openroad -no_init -no_splash -exit flow/timing.tcl >"$work/timing_$corner.log" 2>&1; then
        echo "flow: timing at the $corner corner failed, see $work/timing_$corner.log" >&2
        tail -n 20 "$work/timing_$corner.log" >&2
        exit 1
    fi
done

python3 flow/figures.py "$logs/5_2_route.json" "$work/timing_slow.log" "$work/timing_fast.log"
