###############################################################################
# Created by write_sdc
# Sun Dec 20 22:35:20 2026
###############################################################################
current_design plaq_ctrl
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk -period 10.0000 [get_ports {clk}]
set_clock_uncertainty -setup 0.2000 clk
set_clock_uncertainty -hold 0.0500 clk
set_propagated_clock [get_clocks {clk}]
create_clock -name clk2 -period 5.0000 [get_ports {clk2}]
set_clock_uncertainty -setup 0.2000 clk2
set_clock_uncertainty -hold 0.0500 clk2
set_propagated_clock [get_clocks {clk2}]
set_input_delay 0.1000 -clock [get_clocks {clk}] -min -add_delay [get_ports {cmp_out}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {cmp_out}]
set_input_delay 0.1000 -clock [get_clocks {clk}] -min -add_delay [get_ports {reg_addr[0]}]
set_input_delay 2.0000 -clock [get_clocks {clk}] -max -add_delay [get_ports {reg_addr[0]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {cmp_out}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin {X} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {reg_we}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
