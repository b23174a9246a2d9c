current_design haltank_logic

# CLOCKS
set ref_period 500.0
set lo_period  5.85

create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name lo_div16 -period $lo_period [get_ports lo_div16]

# The window and its answer cross through two-stage synchronisers, and the count is read only
# after the handshake says it stands still, so no path between the two domains is timed.
set_clock_groups -asynchronous -group [get_clocks ref_clk] -group [get_clocks lo_div16]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set ref_inputs [get_ports {start fine_only target[*] load coarse_in[*] fine_in[*]}]
set_input_delay -clock ref_clk -max [expr 0.2 * $ref_period] $ref_inputs
set_input_delay -clock ref_clk -min 0.0 $ref_inputs
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# rst_n is asserted asynchronously and released through a two-stage synchroniser in each
# domain, so nothing from the pin itself is timed.
set_false_path -from [get_ports rst_n]

# OUTPUTS
# The codes drive the oscillator's banks and the flags go to the firmware, both on ref_clk.
set_output_delay -clock ref_clk -max [expr 0.2 * $ref_period] [all_outputs]
set_output_delay -clock ref_clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]
