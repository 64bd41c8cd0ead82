#!/usr/bin/env bash
# Run one of lna_ctrl's Icarus benches: sim.sh lna_ctrl_tb or sim.sh lna_ctrl_reset_tb.
# Compiles rtl/lna_ctrl.sv (RTL, or the file in LNA_CTRL_RTL) with the bench, its reference
# model and the clock gate's function into the run folder ($SIGNOFF_DIR, or a temporary
# folder), runs it and prints what it prints. Fails where Icarus fails to compile or run, or
# where the bench ends without its figures.
set -euo pipefail
bench="${1:?usage: sim.sh BENCH}"
here="$(cd "$(dirname "$0")" && pwd)"
rtl="${LNA_CTRL_RTL:-$here/../../rtl/lna_ctrl.sv}"
work="${SIGNOFF_DIR:-$(mktemp -d)}"
case "$bench" in
    lna_ctrl_tb)       figures="failures comparisons" ;;
    lna_ctrl_reset_tb) figures="unknown_outputs samples" ;;
    *) echo "sim.sh: no bench $bench" >&2; exit 2 ;;
esac
iverilog -g2012 -Wall -Wno-timescale -o "$work/$bench.vvp" -s "$bench" \
    "$here/$bench.sv" "$here/lna_ctrl_ref.sv" "$here/openroad_clkgate.sv" "$rtl"
vvp -n "$work/$bench.vvp" | tee "$work/$bench.log"
for figure in $figures; do
    grep -q "^$figure = [0-9][0-9]*$" "$work/$bench.log" \
        || { echo "sim.sh: $bench printed no $figure" >&2; exit 1; }
done
