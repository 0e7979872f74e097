current_design skipctl

set period 100.0
set io_share 0.2

create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty 0.25 [get_clocks clk]

# CMP and EN are asynchronous to CLK in the circuit. They are bounded by the clock here so
# that their paths are timed.
set_input_delay [expr {$period * $io_share}] -clock clk [get_ports {EN REGDIS CMP}]
set_output_delay [expr {$period * $io_share}] -clock clk [get_ports {CLKG SKIP}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports {EN REGDIS CMP}]
set_load 0.02 [get_ports {CLKG SKIP}]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
