#!/usr/bin/env bash
# ==================================================================
# run.sh  sequencer through the stock OpenROAD flow, slack and power
# ==================================================================
set -euo pipefail

root=$(pwd)
run=${SIGNOFF_DIR:-$root/build/flow}
work=$run/orfs
mkdir -p "$run"
rm -rf "$work"

# Yosys's abc hangs with TERM unset or dumb, or with a long TMPDIR.
export TERM=xterm TMPDIR=/tmp
export MELCOR_ROOT=$root

platform=$FLOW_HOME/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/seq/base
logs=$work/logs/ihp-sg13g2/seq/base
reports=$work/reports/ihp-sg13g2/seq/base

# ---- stock flow to detailed routing and extraction ----
make -C "$run" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=2 "$logs/6_report.log" "$results/6_final.sdc" > "$run/flow.log" 2>&1 \
  || { tail -40 "$run/flow.log"; echo "flow failed: $run/flow.log" >&2; exit 1; }

# ---- timing, one corner at a time ----
sta() {
  STA_RESULTS=$results STA_CORNER=$1 STA_LIB=$platform/lib/$2.lib STA_VCD=${3:-} \
    openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "$run/sta_$1.log" 2>&1 \
    || { tail -20 "$run/sta_$1.log"; echo "openroad failed: $run/sta_$1.log" >&2; exit 1; }
}
sta slow sg13g2_stdcell_slow_1p08V_125C
sta fast sg13g2_stdcell_fast_1p32V_m40C

# ---- routed netlist in the sequencer bench, its activity for power ----
iverilog -g2012 -o "$run/seq_gates.vvp" "$results/6_final.v" "$platform/verilog/sg13g2_stdcell.v" \
  "$root/tb/seq_tb.sv" > "$run/seq_gates_compile.log" 2>&1 \
  || { tail "$run/seq_gates_compile.log"; exit 1; }
vvp -n "$run/seq_gates.vvp" +vcd="$run/seq_gates.vcd" > "$run/seq_gates.log"
grep -q '^[0-9]* passed, 0 failed$' "$run/seq_gates.log" \
  || { cat "$run/seq_gates.log"; echo "the routed netlist fails the sequencer bench" >&2; exit 1; }
sta typ sg13g2_stdcell_typ_1p20V_25C "$run/seq_gates.vcd"

# ---- figures ----
python3 -m melcor.flow --route-log "$logs/5_2_route.log" --drc-report "$reports/5_route_drc.rpt" \
  --sta slow="$run/sta_slow.log" --sta fast="$run/sta_fast.log" --power "$run/sta_typ.log"
