current_design pll_ctrl

# clocks
create_clock -name clk_ctrl -period 15.6 [get_ports clk_ctrl]
create_clock -name fb_half -period 14.0 [get_ports fb_half]

# the counter and the watchdog cross between the two domains only through synchronisers
set_clock_groups -asynchronous -group [get_clocks clk_ctrl] -group [get_clocks fb_half]

set_clock_uncertainty -setup 0.1 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [get_ports {rst_n pd_wide reg_addr[*] reg_wdata[*] reg_we reg_re}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 [all_outputs]

set_input_delay -clock clk_ctrl -max 3.0 $inputs
set_input_delay -clock clk_ctrl -min 0.5 $inputs
set_output_delay -clock clk_ctrl -max 3.0 [all_outputs]
set_output_delay -clock clk_ctrl -min 0.0 [all_outputs]
