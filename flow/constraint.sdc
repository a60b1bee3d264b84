current_design secmask_controller

# bench clock of the macro
set period 100.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5 % derate on cells and nets at every corner
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.010 [all_outputs]

# The comparator evaluates on the falling edge and its decision settles within
# 20 ns at slow, then holds until the next falling edge.
set_input_delay -clock clk -max [expr {$period / 2 + 20.0}] [get_ports decision]
set_input_delay -clock clk -min [expr {$period / 2}] [get_ports decision]

# Outputs change on the rising edge and must settle well before the comparator
# evaluates on the falling edge.
set_output_delay -clock clk -max [expr {$period / 2 - 10.0}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# rst_n is asynchronous and only clears the two synchroniser flops, so it keeps
# a bound on its delay but no hold check.
set_max_delay 10.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
