current_design cal_fsm

# the platform reads the synthesis period from this line
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports CLK]

# DOUT is valid 4.0 ns after CLK
set_input_delay 4.0 -clock clk [get_ports DECISION]

# RST_N is released 3 ns ahead of a rising edge
set_input_delay 7.0 -clock clk [get_ports RST_N]

# TRIM and CAL_DONE must settle before SAE rises 1.5 ns after CLK
set_output_delay 8.5 -clock clk [get_ports {TRIM[*] CAL_DONE}]

set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {DECISION RST_N}]
set_load 0.01 [all_outputs]

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
