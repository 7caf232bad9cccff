#!/usr/bin/env bash
set -euo pipefail

root="$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)"
work="$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")"
rules="$PDK_ROOT/sky130A/libs.tech/openlane/rules.openrcx.sky130A"
# Every core: signoff starts the flow last, with the flow rows, when the machine is nearly idle.
# getconf, since signoff sets OMP_NUM_THREADS=1 for its one-thread ngspice runs and nproc follows it.
orfs=(make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$(getconf _NPROCESSORS_ONLN)")

# ORFS FLOW
# make only compares dates, so every run starts from an empty work folder
rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"
# Yosys's abc hangs where TMPDIR is long
export TMPDIR=/tmp
"${orfs[@]}" > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; echo "the flow failed, see $work/flow.log" >&2; exit 1; }

variables="$("${orfs[@]}" -s print-RESULTS_DIR print-REPORTS_DIR print-LOG_DIR \
    print-SLOW_LIB_FILES print-FAST_LIB_FILES print-POWER_LIB_FILES)"
value() {
    local found
    found="$(sed -n "s/^$1: //p" <<< "$variables")"
    [ -n "$found" ] || { echo "the flow has no $1" >&2; exit 1; }
    echo "$found"
}
results="$(value RESULTS_DIR)"
reports="$(value REPORTS_DIR)"
logs="$(value LOG_DIR)"
slow_lib="$(value SLOW_LIB_FILES)"
fast_lib="$(value FAST_LIB_FILES)"
power_lib="$(value POWER_LIB_FILES)"

# SIGN-OFF TIMING AND POWER
# One Liberty corner a session, with its own extraction
export ADC_SDC_FILE="$root/flow/constraint.sdc"
export FLOW_ODB="$results/6_final.odb"
signoff() {
    FLOW_CORNER=$1 FLOW_LIBERTY=$2 FLOW_RC_RULES="$rules.$3.calibre" FLOW_REPORT="$work/signoff_$1.rpt" \
        openroad -no_init -no_splash -exit "$root/flow/signoff.tcl" > "$work/signoff_$1.log" 2>&1 \
        || { tail -20 "$work/signoff_$1.log"; echo "sign-off at $1 failed" >&2; exit 1; }
}
signoff slow "$slow_lib" max
signoff fast "$fast_lib" min
signoff typical "$power_lib" nom

python3 "$root/scripts/flow_figures.py" --route-log "$logs/5_2_route.log" --drc-report "$reports/5_route_drc.rpt" \
    --slow "$work/signoff_slow.rpt" --fast "$work/signoff_fast.rpt" --typical "$work/signoff_typical.rpt"
