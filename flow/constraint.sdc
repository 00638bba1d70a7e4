current_design twila_ctrl

set period 20.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

set bus_inputs [get_ports {cfg_we cfg_addr cfg_wdata[*]}]
set trim_outputs [get_ports {gain[*] slope[*] sel_ptat sel_idiff pd}]

# bus from the host's registers on the same clock
set_input_delay -max 6.0 -clock clk $bus_inputs
set_input_delay -min 0.5 -clock clk $bus_inputs
set_input_transition 0.3 $bus_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $bus_inputs

# the host samples cfg_rdata with its own register
set_output_delay -max 6.0 -clock clk [get_ports {cfg_rdata[*]}]
set_output_delay -min -0.5 -clock clk [get_ports {cfg_rdata[*]}]

# the level shifters have no clock, so their inputs only need to settle
# well inside the cycle
set_output_delay -max 8.0 -clock clk $trim_outputs
set_output_delay -min 0.0 -clock clk $trim_outputs
set_load 0.01 [all_outputs]

# reset is asserted asynchronously, and its release comes from the host's registers
set_input_delay -max 6.0 -clock clk [get_ports rst_n]
set_input_delay -min 0.5 -clock clk [get_ports rst_n]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
