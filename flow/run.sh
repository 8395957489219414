#!/usr/bin/env bash
# ==============================================================================
# run.sh: dapple_seq through the stock ORFS flow, then its figures
# ==============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD

# A run under signoff works in its own run folder, so runs never share one.
work=$(realpath -m "${SIGNOFF_DIR:-$root/build}/flow")

results=$work/results
reports=$work/reports
cores=${FLOW_CORES:-1}

fail() { echo "flow: $*" >&2; exit 1; }

# ---- Tools -------------------------------------------------------------------
: "${FLOW_HOME:?flow: FLOW_HOME is not set: it names the ORFS flow folder}"
: "${PDK_ROOT:?flow: PDK_ROOT is not set: it names the folder that holds the ihp-sg13g2 kit}"
for tool in make yosys openroad python3 signoff; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done

# The SDC measures the registers' mean clock arrival with signoff's own helper.
signoff_home=$(dirname "$(dirname "$(readlink -f "$(command -v signoff)")")")
export CLOCK_ARRIVAL_TCL=$signoff_home/sdc.tcl
[ -f "$CLOCK_ARRIVAL_TCL" ] || fail "signoff's clock-arrival helper is missing"

# ---- Flow --------------------------------------------------------------------
rm -rf "$work"
mkdir -p "$work/home"

# KLayout and OpenROAD keep settings in HOME, which CI leaves empty: they get the run's own.
export HOME=$work/home

started=$(date +%s)
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" FLOW_VARIANT=base NUM_CORES="$cores" \
    WORK_HOME="$work" RESULTS_DIR="$results" REPORTS_DIR="$reports" \
    LOG_DIR="$work/logs" OBJECTS_DIR="$work/objects" finish > "$work/flow.log" 2>&1 \
    || { tail -30 "$work/flow.log" >&2; fail "the stock flow stopped ($work/flow.log)"; }
echo "# flow: $(( $(date +%s) - started )) s on $cores thread(s)"

# ---- Figures -----------------------------------------------------------------
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
declare -A corner_lib=(
    [slow]=$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib
    [fast]=$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib
)
for corner in slow fast; do
    SEQ_CORNER=$corner SEQ_LIB=${corner_lib[$corner]} SEQ_RESULTS=$results \
        SEQ_SDC_FILE=$root/flow/constraint.sdc \
        openroad -no_init -no_splash -exit -threads 1 flow/figures.tcl > "$work/figures_$corner.log" 2>&1 \
        || { tail -20 "$work/figures_$corner.log" >&2; fail "the timing session at $corner stopped"; }
done

python3 flow/figures.py --route-log "$work/logs/5_2_route.log" --drc "$reports/5_route_drc.rpt" \
    "$work/figures_slow.log" "$work/figures_fast.log"
