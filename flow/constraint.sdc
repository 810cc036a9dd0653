# Band-select constraints

# Clocks
create_clock -name clk_ref -period 25.0 [get_ports clk_ref]
create_clock -name lo_div -period 11.4 [get_ports lo_div]
set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# The count is sampled in clk_ref only once the counter's running flag, synchronised back,
# reads low, so it is static when read and no path between the two clocks is timed.
set_clock_groups -asynchronous -group [get_clocks clk_ref] -group [get_clocks lo_div]

# Drive and load
set data_inputs [get_ports {rst_n start target_count[*]}]
set data_outputs [get_ports {code[*] tune_min busy done lo_dead out_of_band}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $data_inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports {clk_ref lo_div}]
set_load 0.02 $data_outputs

# Port budgets in the clk_ref domain
# rst_n reaches only the two reset synchronisers. Its release is timed against clk_ref, and the
# clock groups leave the lo_div synchroniser to resolve it.
set_input_delay -clock clk_ref -max 5.0 $data_inputs
set_input_delay -clock clk_ref -min 0.5 $data_inputs
set_output_delay -clock clk_ref -max 5.0 $data_outputs
set_output_delay -clock clk_ref -min 0.0 $data_outputs

# Derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05
