set period 20.0
set io_share 0.2

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# start and target come from the clock's domain; en, tune, trim_in and osc are timed
# as if they did, which bounds the paths that they drive
set_input_delay [expr {$period * $io_share}] -clock clk [all_inputs -no_clocks]
set_output_delay [expr {$period * $io_share}] -clock clk [all_outputs]

# the specification's 5% derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
