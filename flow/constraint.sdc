# column_logic at 10 MHz
current_design column_logic

set clk_period 100.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# 5% derate on every path
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs
# The comparator's SR latch settles at most 15 ns after the rising edge, and the counter samples it on
# the falling edge. vddh good is asynchronous and goes through the sequencer's own synchronizer.
set_input_delay -clock clk 15.0 [get_ports decision]
set_input_delay -clock clk 20.0 [get_ports {start rst_n}]
set_false_path -from [get_ports supply_good]
set_input_transition 1.0 [all_inputs]

# Outputs to the row drivers, the core and the readout bus
set_output_delay -clock clk 20.0 [all_outputs]
set_load 0.02 [all_outputs]
