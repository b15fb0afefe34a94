# idac8_logic constraints

current_design idac8_logic

# Clock at 50 MHz
set clk_period 20.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# Derate every delay by 5 %
# The platform has no derate file, so the derate is set here for both corners.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs from the macro's input buffers
set data_inputs [get_ports {d[*]}]
set_driving_cell -lib_cell sg13g2_buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [get_ports en]
set_driving_cell -lib_cell sg13g2_buf_8 -pin X [get_ports clk]

# Let the code arrive within 30 % of the period
set_input_delay -max 6.0 -clock clk $data_inputs
set_input_delay -min 0.5 -clock clk $data_inputs

# Leave en untimed
# It clears the synchroniser asynchronously, and its release is retimed by two registers.
set_input_delay 0.0 -clock clk [get_ports en]
set_false_path -from [get_ports en]

# Load the outputs with a switch driver and its wire
# A weight-16 driver's input is about 10 fF of gate, so 20 fF covers the widest segment and the route to it.
set_load 0.020 [all_outputs]

# Settle the outputs within 30 % of the period
# The drivers are not clocked, so the remaining 70 % is left for the current cells to settle.
set_output_delay -max 14.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
