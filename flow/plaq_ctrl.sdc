# plaq_ctrl constraints

# Word and gear clocks
# Both come from one source with their rising edges aligned, so paths between them are timed as synchronous.
create_clock -name clk -period 10.0 [get_ports clk]
create_clock -name clk2 -period 5.0 [get_ports clk2]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# On-chip variation on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Port drive and load
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.01 [all_outputs]

# Port budgets
# The serialiser planes, strobe mode and slicer clock gate leave on the gear clock, every other port on
# the word clock. Inputs count from the clock's source edge, so hold repair delays them by the tree's
# insertion delay.
set gear_outputs [get_ports {plane_msb[*] plane_lsb[*] dqs_mode[*] clk_gate}]
set word_outputs {}
foreach port [all_outputs] {
  if {![regexp {^(plane_msb|plane_lsb|dqs_mode|clk_gate)} [get_name $port]]} {
    lappend word_outputs $port
  }
}
set_input_delay -clock clk -max 2.0 $inputs
set_input_delay -clock clk -min 0.1 $inputs
set_output_delay -clock clk -max 2.0 $word_outputs
set_output_delay -clock clk -min 0.0 $word_outputs
set_output_delay -clock clk2 -max 1.0 $gear_outputs
set_output_delay -clock clk2 -min 0.0 $gear_outputs
