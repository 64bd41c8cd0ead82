#!/usr/bin/env bash
# lna_ctrl flow
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
cd "$root"
work=build/flow
results=$work/results/ihp-sg13g2/lna_ctrl/base
logs="${SIGNOFF_DIR:-$root/$work}/logs"
cells_spice="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
threads=2

orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$root/$work" \
        LOG_DIR="$logs" NUM_CORES=$threads "$@"
}

fail() {
    echo "run.sh: $1" >&2
    exit 1
}

echo "== flow: clean $work, logs in $logs"
rm -rf "$work"
mkdir -p "$work" "$logs"

# run the stock flow stage by stage
for stage in synth floorplan place cts route finish; do
    echo "== flow: $stage"
    orfs $stage >> "$logs/make.log" 2>&1 || { tail -n 20 "$logs/make.log" >&2; fail "$stage failed"; }
done

# measure one corner at a time
for corner in slow fast; do
    echo "== flow: figures at $corner"
    variable="${corner^^}_LIB_FILES"
    liberty="$(orfs -s "print-$variable" | sed -n "s/^$variable: //p")"
    [ -f "$liberty" ] || fail "no Liberty for $corner ($liberty)"
    FLOW_CORNER=$corner FLOW_LIBERTY="$liberty" FLOW_RESULTS="$results" FLOW_LOGS="$logs" \
        LNA_CTRL_SDC="$root/flow/constraint.sdc" \
        openroad -no_init -no_splash -threads $threads -exit flow/figures.tcl \
        > "$logs/figures_$corner.log" 2>&1 || { tail -n 20 "$logs/figures_$corner.log" >&2; fail "figures at $corner failed"; }
    grep '^flow_' "$logs/figures_$corner.log" >> "$work/figures.txt" || fail "no figures at $corner"
done

echo "== flow: SPICE netlist"
tools="OpenROAD $(openroad -version | tr -d ' ') and $(yosys -V | cut -d' ' -f1,2)"
python3 flow/netlist_spice.py "$results/6_final.v" "$cells_spice" "$work/lna_ctrl.sp" \
    --run "flow/run.sh with $tools"

# compare with the committed netlist
status=0
diff "$work/lna_ctrl.sp" ip/lna_ctrl.sp > "$work/lna_ctrl.diff" || status=$?
[ $status -le 1 ] || fail "can't compare $work/lna_ctrl.sp with ip/lna_ctrl.sp"
echo "flow_netlist_differences = $(grep -c '^[<>]' "$work/lna_ctrl.diff" || true)" >> "$work/figures.txt"

# check and print the figures
echo "== flow: figures"
for name in flow_drc_violations flow_antenna_violations flow_setup_slack_slow_ns flow_hold_slack_fast_ns \
    flow_area_um2 flow_cells flow_sleep_ua_slow flow_sleep_ua_fast flow_clock_gates flow_gated_flops \
    flow_netlist_differences; do
    [ "$(grep -Ec "^$name = -?[0-9]+(\.[0-9]+)?$" "$work/figures.txt")" = 1 ] || fail "no single figure $name"
done
cat "$work/figures.txt"
