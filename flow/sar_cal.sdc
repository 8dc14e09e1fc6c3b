# sar_cal constraints, 50 MHz
current_design sar_cal

create_clock -name clk -period 20.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ports
# CMP comes back from the comparator in the same period that STROBE leaves, so it is given
# half the period for the level shifter, the decision and the latch.
set_input_delay -clock clk -max 10.0 [get_ports CMP]
set_input_delay -clock clk -min 0.0 [get_ports CMP]
set_input_delay -clock clk -max 4.0 [get_ports RST_N]
set_input_delay -clock clk -min 0.0 [get_ports RST_N]
set_output_delay -clock clk -max 4.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
