#!/usr/bin/env bash
# ==================================================================
# run.sh  logic bench around the column model, and reset test
# ==================================================================
set -euo pipefail

run=${SIGNOFF_DIR:-build/logic}
mkdir -p "$run"

# ---- compile ----
iverilog -g2012 -o "$run/column_tb.vvp" rtl/seq.sv model/melcor_column.sv tb/column_tb.sv
iverilog -g2012 -o "$run/reset_tb.vvp" rtl/seq.sv tb/reset_tb.sv

# ---- run; each bench must print its figure ----
vvp -n "$run/column_tb.vvp" +melcor_params=tb/column_design.params | tee "$run/column_tb.log"
vvp -n "$run/reset_tb.vvp" | tee "$run/reset_tb.log"
grep -q '^failures = [0-9][0-9]*$' "$run/column_tb.log" \
  || { echo "column_tb printed no failure count" >&2; exit 1; }
grep -q '^reset_unknown = [0-9][0-9]*$' "$run/reset_tb.log" \
  || { echo "reset_tb printed no unknown count" >&2; exit 1; }
