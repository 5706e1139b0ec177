current_design dem_encoder

# CLOCK
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
# Every register samples on the falling edge, so the inputs are timed from it.
set inputs [get_ports {code[*] freeze ptr[*] rst_n}]
set_input_delay -clock clk -clock_fall -max 2.0 $inputs
set_input_delay -clock clk -clock_fall -min 0.5 $inputs
set_input_transition 0.15 [all_inputs]

# OUTPUTS
# The switch-driver latches need every output to change between 0.3 ns (fast
# corner, against the latest latch clock) and 3.0 ns (slow corner) after the
# falling edge at the clk port. The slow bound is a setup check against the next
# falling edge, hence the period less 3.0 ns, and the fast bound a hold check.
set output_earliest 0.3
set output_latest 3.0
set outputs [get_ports {unit_on[*] lsb_on[*]}]
set_output_delay -clock clk -clock_fall -max [expr {$clk_period - $output_latest}] $outputs
set_output_delay -clock clk -clock_fall -min [expr {-$output_earliest}] $outputs

# 100 um of met2 to a switch driver (13 fF) and its input inverter
set_load 0.020 $outputs
