current_design alcora_band_select

# clocks
create_clock -name clk_ref -period 31.25 [get_ports clk_ref]

# the VCO at 1.2 times the top of the tuning plane (2.791 GHz) over 16
create_clock -name fb_clk -period 4.778 [get_ports fb_clk]

# the count crosses from fb_clk to clk_ref only once it has stopped, and the gate and acknowledge
# cross through two-flop synchronisers, so no path between the clocks is timed
set_clock_groups -asynchronous -group {clk_ref} -group {fb_clk}

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ports
set inputs [get_ports {rst_n start target[*]}]
set outputs [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports {clk_ref fb_clk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_load 0.01 $outputs
set_input_delay -clock clk_ref -max 6.25 $inputs
set_input_delay -clock clk_ref -min 0.5 $inputs
set_output_delay -clock clk_ref -max 6.25 $outputs
set_output_delay -clock clk_ref -min 0.5 $outputs

# rst_n and start enter through synchronisers, so they keep their setup and recovery bound but
# get no hold or removal check, which would only add delay buffers on the ports
set_false_path -hold -from [get_ports {rst_n start}]

set_max_transition 1.5 [current_design]
set_max_fanout 16 [current_design]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
