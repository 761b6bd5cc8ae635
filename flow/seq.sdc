# ==================================================================
# seq.sdc  sequencer constraints at the 10 MHz bench clock
# ==================================================================
current_design seq

# ---- clock ----
set clock_period 100.0
create_clock -name clk -period $clock_period [get_ports clk]
set_clock_transition 0.5 [get_clocks clk]

# ---- inputs ----
# cmp comes from the comparator's down-shifter and settles within 20 ns of the edge that
# ended the comparator clock; the tester pins and rst_n are set from a tester on the same clock.
set inputs [delete_from_list [all_inputs] [get_ports clk]]
set_input_delay 20.0 -clock clk $inputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X $inputs
set_input_transition 0.5 [get_ports clk]

# ---- outputs ----
# each output drives an inverter and an up-shifter's 4 um pull-down, about 20 fF with its wire
set_output_delay 20.0 -clock clk [all_outputs]
set_load 0.020 [all_outputs]
