# Durqan logic constraints

set period 8.0
set io_share 0.2

# 125 MHz clock
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# quantizer bits and static settings, against the same clock
set inputs [list [get_ports qi] [get_ports qq] [get_ports cal_bypass] [get_ports {trim_in[*]}]]
set_input_delay [expr {$period * $io_share}] -clock clk $inputs
set_output_delay [expr {$period * $io_share}] -clock clk [all_outputs]

# The reset is asynchronous and goes only to the two-stage synchroniser.
set_false_path -from [get_ports rst_n]

# 5% derate at every corner
set_timing_derate -early 0.95
set_timing_derate -late 1.05
