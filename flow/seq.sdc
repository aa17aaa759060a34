create_clock -name clk -period 40 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# pd is asynchronous and fast and partial drive analog switches
set_false_path -from [get_ports pd]
set_false_path -to [get_ports {fast partial}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk pd}]
set_load 0.02 [get_ports {fast partial}]
