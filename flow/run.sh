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

# ---- stock flow to detailed routing and extraction ----
results=$work/results/ihp-sg13g2/seq/base
logs=$work/logs/ihp-sg13g2/seq/base
reports=$work/reports/ihp-sg13g2/seq/base
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES=2 "$logs/6_report.log" "$results/6_final.sdc" > "$run/flow.log" 2>&1 \
  || { tail -40 "$run/flow.log"; echo "flow failed: $run/flow.log" >&2; exit 1; }

# ---- router violations: the last iteration's count, and the report's entries ----
drc=$reports/5_route_drc.rpt
[ -f "$drc" ] || { echo "no detailed-routing report: $drc" >&2; exit 1; }
last=$(sed -n 's/.*DRT-0199\] *Number of violations = \([0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -1)
[ -n "$last" ] || { echo "no violation count in $logs/5_2_route.log" >&2; exit 1; }
listed=$(grep -c 'violation type' "$drc" || true)
echo "violations = $(( last > listed ? last : listed ))"

# ---- slack, one corner at a time ----
lib=$FLOW_HOME/platforms/ihp-sg13g2/lib
for corner in slow fast; do
  case $corner in
    slow) file=sg13g2_stdcell_slow_1p08V_125C.lib ;;
    fast) file=sg13g2_stdcell_fast_1p32V_m40C.lib ;;
  esac
  STA_RESULTS=$results STA_CORNER=$corner STA_LIB=$lib/$file \
    openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "$run/sta_$corner.log" 2>&1 \
    || { tail -20 "$run/sta_$corner.log"; exit 1; }
done
python3 - "$run" <<'PY'
import pathlib, re, sys
run = pathlib.Path(sys.argv[1])
for kind in ("setup", "hold"):
    values = []
    for corner in ("slow", "fast"):
        text = (run / f"sta_{corner}.log").read_text()
        match = re.search(rf"^{kind}_slack_ns_{corner} = (\S+)$", text, re.MULTILINE)
        if not match:
            sys.exit(f"no {kind} slack at {corner}")
        values.append(float(match.group(1)))
        print(f"{kind}_slack_ns_{corner} = {values[-1]:.3f}")
    print(f"{kind}_slack_ns = {min(values):.3f}")
PY

# ---- routed netlist in the sequencer bench, activity for power ----
iverilog -g2012 -o "$run/seq_gates.vvp" "$results/6_final.v" \
  "$FLOW_HOME/platforms/ihp-sg13g2/verilog/sg13g2_stdcell.v" "$root/tb/seq_tb.sv"
vvp -n "$run/seq_gates.vvp" +vcd="$run/seq_gates.vcd" > "$run/seq_gates.log"
grep -q '^[0-9]* passed, 0 failed$' "$run/seq_gates.log" \
  || { cat "$run/seq_gates.log"; echo "routed netlist fails the sequencer bench" >&2; exit 1; }

STA_RESULTS=$results STA_CORNER=typ STA_LIB=$lib/sg13g2_stdcell_typ_1p20V_25C.lib \
  STA_VCD=$run/seq_gates.vcd \
  openroad -no_init -no_splash -exit "$root/flow/sta.tcl" > "$run/sta_typ.log" 2>&1 \
  || { tail -20 "$run/sta_typ.log"; exit 1; }
grep -E '^(cells|cell_area_um2) = ' "$run/sta_typ.log"
awk '$1 == "Total" && NF >= 6 { printf "power_uW = %.3f\n", $5 * 1e6; found = 1 }
     END { exit !found }' "$run/sta_typ.log"
