# ==================================================================
# sta.tcl  routed sequencer: slack at one corner, or power
# ==================================================================
# Environment: STA_RESULTS (the flow's results folder), STA_CORNER (slow, fast or typ),
# STA_LIB, and STA_VCD for power at typ.

# ---- routed design and parasitics ----
read_liberty $::env(STA_LIB)
read_db $::env(STA_RESULTS)/6_final.odb
read_sdc $::env(STA_RESULTS)/6_final.sdc
read_spef $::env(STA_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# ---- slack, 5% derate ----
if { $::env(STA_CORNER) != "typ" } {
  set_timing_derate -early 0.95
  set_timing_derate -late 1.05
  check_setup -verbose
  report_checks -path_delay max -format full_clock_expanded -digits 3
  report_checks -path_delay min -format full_clock_expanded -digits 3
  puts "setup_slack_ns_$::env(STA_CORNER) = [format %.3f [sta::worst_slack -max]]"
  puts "hold_slack_ns_$::env(STA_CORNER) = [format %.3f [sta::worst_slack -min]]"
  exit
}

# ---- cells and power, typical library ----
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if { ![string match CORE* [$master getType]] || [$master getType] == "CORE_SPACER" } {
    continue
  }
  incr cells
  set area [expr { $area + double([$master getWidth]) * [$master getHeight] / $micron / $micron }]
}

read_vcd -scope seq_tb/dut $::env(STA_VCD)
puts "cells = $cells"
puts "cell_area_um2 = [format %.1f $area]"
report_power -digits 9
